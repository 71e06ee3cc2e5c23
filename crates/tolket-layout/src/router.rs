use std::collections::BTreeMap;

use crate::devices::{via1, Stub, STRIP};
use crate::geometry::{Drawing, Layer, Rect};

pub const TRACK: i64 = 260;
pub const TRACK_PITCH: i64 = 460;
const SAME_TRACK_GAP: i64 = 400;
const VIA_REACH: i64 = 215;

/// The met2 track of each net in a horizontal channel.
#[derive(Clone, Debug)]
pub struct Channel {
    pub y0: i64,
    pub tracks: BTreeMap<String, Rect>,
    pub height: i64,
}

/// Assigns one met2 track to each net that has stubs, packing nets whose spans do not overlap
/// onto one track, lowest track first. `reach` widens a net's span, for ports and supplies.
pub fn plan_channel(y0: i64, stubs: &[Stub], reach: &BTreeMap<String, (i64, i64)>) -> Channel {
    let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for stub in stubs {
        let span = spans.entry(stub.net.clone()).or_insert((stub.rect.x0, stub.rect.x1));
        span.0 = span.0.min(stub.rect.x0);
        span.1 = span.1.max(stub.rect.x1);
    }
    for (net, &(x0, x1)) in reach {
        let span = spans.entry(net.clone()).or_insert((x0, x1));
        span.0 = span.0.min(x0);
        span.1 = span.1.max(x1);
    }
    let mut order: Vec<_> = spans.into_iter().collect();
    order.sort_by_key(|(net, span)| (span.0, net.clone()));
    let mut ends: Vec<i64> = Vec::new();
    let mut tracks = BTreeMap::new();
    for (net, (x0, x1)) in order {
        let index = match ends.iter().position(|&end| end + SAME_TRACK_GAP <= x0) {
            Some(i) => i,
            None => {
                ends.push(i64::MIN / 2);
                ends.len() - 1
            }
        };
        ends[index] = x1;
        let cy = y0 + TRACK_PITCH / 2 + index as i64 * TRACK_PITCH;
        tracks.insert(net, Rect::new(x0, cy - TRACK / 2, x1, cy + TRACK / 2));
    }
    Channel { y0, tracks, height: ends.len() as i64 * TRACK_PITCH }
}

/// Draws the tracks, and runs every stub to its net's track with a via1 there.
pub fn draw_channel(drawing: &mut Drawing, channel: &Channel, stubs: &[Stub]) -> Result<(), String> {
    for track in channel.tracks.values() {
        drawing.add(Layer::Met2, *track);
    }
    for stub in stubs {
        let track = channel.tracks.get(&stub.net).ok_or_else(|| format!("net {} has no track", stub.net))?;
        let cx = stub.rect.cx();
        let ty = track.cy();
        let wire = if stub.rect.y1 <= ty {
            Rect::new(cx - STRIP / 2, stub.rect.y1 - 100, cx + STRIP / 2, ty + VIA_REACH)
        } else {
            Rect::new(cx - STRIP / 2, ty - VIA_REACH, cx + STRIP / 2, stub.rect.y0 + 100)
        };
        drawing.add(Layer::Met1, wire);
        via1(drawing, cx, ty);
    }
    Ok(())
}
