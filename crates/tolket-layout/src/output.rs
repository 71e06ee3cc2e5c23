use std::path::Path;
use std::str::FromStr;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geometry::{Drawing, Layer, Rect};

const LABEL_DATATYPE: i16 = 5;
const PIN_DATATYPE: i16 = 16;

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let points = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

pub fn gds_struct(drawing: &Drawing) -> GdsStruct {
    let mut cell = GdsStruct::new(&drawing.name);
    for (layer, rects) in &drawing.shapes {
        for rect in rects {
            cell.elems.push(boundary(layer.gds(), rect));
        }
    }
    for pin in &drawing.pins {
        cell.elems.push(boundary((pin.layer.gds().0, PIN_DATATYPE), &pin.rect));
    }
    for label in &drawing.labels {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.gds().0,
            texttype: LABEL_DATATYPE,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    cell
}

/// Writes one GDS library with the drawing as its only cell, in units of 1 nm.
pub fn write_gds(drawing: &Drawing, path: &Path) -> Result<(), String> {
    let mut library = GdsLibrary::new(&drawing.name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(gds_struct(drawing));
    library.save(path).map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(rect.x0), um(rect.y0)), LefPoint::new(um(rect.x1), um(rect.y1))))
}

/// Pin directions and uses, by port name.
pub struct PortKind {
    pub name: String,
    pub direction: LefPinDirection,
    pub usage: LefPinUse,
}

/// How a LEF abstract covers the metal that is not a pin.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Obstruction {
    /// every shape on its own
    Shapes,
    /// the whole cell on each layer that carries no pin, and every shape on its own where a pin is
    Whole,
}

/// Writes a LEF abstract of a drawing whose lower-left corner is at the origin. Metal that is not
/// a pin is an obstruction on its layer.
pub fn write_lef(drawing: &Drawing, ports: &[PortKind], obstruction: Obstruction, header: &str, path: &Path) -> Result<(), String> {
    let bbox = drawing.bbox().ok_or_else(|| format!("{} has no shapes", drawing.name))?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(format!("{} does not start at the origin", drawing.name));
    }
    let mut cell = LefMacro::new(&drawing.name);
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.foreign = Some(LefForeign { cell_name: drawing.name.clone(), pt: Some(LefPoint::new(um(0), um(0))), orient: None });
    cell.origin = Some(LefPoint::new(um(0), um(0)));
    cell.size = Some((um(bbox.x1), um(bbox.y1)));
    for port in ports {
        let rects: Vec<_> = drawing.pins.iter().filter(|pin| pin.name == port.name).collect();
        if rects.is_empty() {
            return Err(format!("{} has no pin shape for port {}", drawing.name, port.name));
        }
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for pin in rects {
            let name = pin.layer.lef_name().ok_or_else(|| format!("pin {} is not on a routing layer", pin.name))?;
            match layers.iter_mut().find(|l| l.layer_name == name) {
                Some(entry) => entry.geometries.push(lef_rect(&pin.rect)),
                None => layers.push(LefLayerGeometries {
                    layer_name: name.to_string(),
                    geometries: vec![lef_rect(&pin.rect)],
                    ..Default::default()
                }),
            }
        }
        let mut pin = LefPin { name: port.name.to_string(), ports: vec![LefPort { class: None, layers }], ..Default::default() };
        pin.direction = Some(port.direction.clone());
        pin.use_ = Some(port.usage.clone());
        cell.pins.push(pin);
    }
    for (layer, rects) in &drawing.shapes {
        let Some(name) = layer.lef_name() else { continue };
        if obstruction == Obstruction::Whole && !drawing.pins.iter().any(|pin| pin.layer == *layer) {
            cell.obs.push(LefLayerGeometries { layer_name: name.to_string(), geometries: vec![lef_rect(&bbox)], ..Default::default() });
            continue;
        }
        let geometries: Vec<_> = rects
            .iter()
            .filter(|rect| !drawing.pins.iter().any(|pin| pin.layer == *layer && pin.rect == **rect))
            .map(lef_rect)
            .collect();
        if !geometries.is_empty() {
            cell.obs.push(LefLayerGeometries { layer_name: name.to_string(), geometries, ..Default::default() });
        }
    }
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::from_str("5.8").map_err(|e| e.to_string())?);
    library.macros.push(cell);
    let text = library.to_string().map_err(|e| format!("cannot write the LEF of {}: {e:?}", drawing.name))?;
    std::fs::write(path, format!("# {header}\n{text}")).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

pub fn routing_layers() -> [Layer; 5] {
    [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4]
}
