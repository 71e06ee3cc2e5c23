import argparse
import re
import sys
import time
from collections import Counter, defaultdict
from fractions import Fraction
from pathlib import Path

import klayout.db as db

# LAYERS
CAPM = (89, 44)
MET4 = (71, 20)
VIA3 = (70, 44)
MET3 = (70, 20)
VIA2 = (69, 44)
MET2 = (69, 20)
VIA1 = (68, 44)
MET1 = (68, 20)
MCON = (67, 44)
LI1 = (67, 20)
LICON = (66, 44)
POLY = (66, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# BANK RULES
# A cell with this many MIM shapes is a bank even when its port labels are missing, since the
# smallest grid with a dummy ring is 3 x 3. Fewer MIM shapes and no t<k>/b<k> labels make a switch cell.
BANK_UNITS_MIN = 9
PORT = re.compile(r"^([tb])([0-9]+)$")
GROUND = "vss"
GDS_HEADER = b"\x00\x06\x00\x02"
GAP_CLOSING_STEPS_UM = (0.05, 0.2, 0.5, 1.0, 2.0)


class LayoutError(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def where(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)}) um"


def steps(value):
    if value == 0:
        return "0"
    if value.denominator == 1:
        return f"{int(value):+d}"
    return f"{float(value):+.3f}".rstrip("0")


def units_text(count):
    return f"{count} unit" if count == 1 else f"{count} units"


def place_text(place):
    return f"({steps(place[0]).lstrip('+')}, {steps(place[1]).lstrip('+')})"


def inside_point(polygon):
    """A point strictly inside a polygon, from the first piece of its trapezoid decomposition (convex, so its vertex mean is inside)."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


# READING

def read_top_cell(path):
    """The layout and its only top cell, flattened. Raises LayoutError for a missing, non-GDS or unreadable file and for a count of top cells other than one."""
    if not path.is_file():
        raise LayoutError("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError("not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable GDS: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LayoutError(f"expected one top cell, found {len(tops)} ({names})")
    top = tops[0]
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# CONNECTIVITY

class Nets:
    """Nets of the flattened top cell, named by the labels on the metal label layers."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.faults = []
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name, layer in (("capm", CAPM), ("met4", MET4), ("via3", VIA3), ("met3", MET3), ("via2", VIA2), ("met2", MET2),
                            ("via1", VIA1), ("met1", MET1), ("mcon", MCON), ("li1", LI1), ("licon", LICON), ("poly", POLY),
                            ("diff", DIFF), ("tap", TAP)):
            index = layout.find_layer(*layer)
            if index is None:
                index = layout.layer(*layer)
            self.layers[name] = self.extractor.make_polygon_layer(index, name)
        self._connect()
        self.extractor.extract_netlist()
        self.labels = defaultdict(set)
        self._read_labels(layout, top)

    def _connect(self):
        layers = self.layers
        extractor = self.extractor

        # Split cuts and channels
        # A via3 on capm lands on the MIM top plate and not on the met3 below it. Diff under poly is a
        # channel, so only the source and drain parts of diff conduct.
        on_capm = layers["via3"] & layers["capm"]
        off_capm = layers["via3"] - layers["capm"]
        source_drain = layers["diff"] - layers["poly"]
        extractor.register(on_capm, "via3_capm")
        extractor.register(off_capm, "via3_met3")
        extractor.register(source_drain, "source_drain")

        for name in ("capm", "met4", "met3", "met2", "met1", "li1", "poly", "tap"):
            extractor.connect(layers[name])
        extractor.connect(source_drain)
        for lower, cut, upper in ((layers["capm"], on_capm, layers["met4"]), (layers["met3"], off_capm, layers["met4"]),
                                  (layers["met2"], layers["via2"], layers["met3"]), (layers["met1"], layers["via1"], layers["met2"]),
                                  (layers["li1"], layers["mcon"], layers["met1"]), (layers["tap"], layers["licon"], layers["li1"]),
                                  (source_drain, layers["licon"], layers["li1"]), (layers["poly"], layers["licon"], layers["li1"])):
            extractor.connect(lower, cut)
            extractor.connect(cut, upper)

    def _read_labels(self, layout, top):
        nets_of_label = defaultdict(set)
        for metal, layer in LABELS.items():
            index = layout.find_layer(*layer)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.text
                point = db.Point(text.x, text.y)
                net = self.net_at(metal, point)
                if net is None:
                    self.faults.append(f"label: {text.string} on {metal} at {where(point, self.dbu)} lies on no {metal}")
                    continue
                self.labels[net].add(text.string)
                nets_of_label[text.string].add(net)
        for name, nets in sorted(nets_of_label.items()):
            if len(nets) > 1:
                self.faults.append(f"open: label {name} names {len(nets)} separate nets")
        for names in sorted({tuple(sorted(names)) for names in self.labels.values() if len(names) > 1}):
            self.faults.append(f"short: labels {', '.join(names)} are on one net")

    def net_at(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return (net.circuit().name, net.cluster_id)

    def name(self, net):
        """The net's label, several joined by '+', or None for a floating net."""
        names = self.labels.get(net)
        if not names:
            return None
        return "+".join(sorted(names))


# GUARD RING

def guard_ring_faults(name, taps, devices, dbu):
    """Faults of the p+ tap ring, which must be one polygon with a hole that holds every device."""
    if taps.is_empty():
        return [f"guard ring: open or missing around cell {name}: no p+ tap (tap under psdm)"]
    if enclosing_ring(taps, devices) is not None:
        return []

    # Locate a gap
    # Closing the taps by a growing step bridges the narrowest gap first, and what the closing adds
    # to the ring that then forms is where the ring is open.
    for step_um in GAP_CLOSING_STEPS_UM:
        step = round(step_um / dbu)
        ring = enclosing_ring(taps.sized(step).sized(-step), devices)
        if ring is None:
            continue
        gaps = list((db.Region(ring) - taps).merged().each())
        gaps.sort(key=lambda gap: gap.area(), reverse=True)
        places = ", ".join(where(gap.bbox().center(), dbu) for gap in gaps[:3])
        return [f"guard ring: open or missing around cell {name}: gap at {places}"]

    # Devices outside a closed ring
    rings = [polygon for polygon in taps.each() if polygon.holes()]
    if rings:
        ring = max(rings, key=lambda polygon: polygon.area())
        outside = list((devices - hole_region(ring)).each())
        return [f"guard ring: open or missing around cell {name}: {len(outside)} device shapes lie outside the ring, "
                f"one at {where(outside[0].bbox().center(), dbu)}"]
    return [f"guard ring: open or missing around cell {name}: the p+ tap forms no closed ring"]


def hole_region(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])


def enclosing_ring(taps, devices):
    """The tap polygon one of whose holes holds every device, or None."""
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inside).is_empty():
                return polygon
    return None


# BANK

class Unit:
    def __init__(self, box, top, bottom, faults):
        self.box = box
        self.top = top
        self.bottom = bottom
        self.faults = faults
        self.place = None

    def kind(self):
        """'dummy', the capacitor index as an int for an active unit, or None for a unit with a plate fault."""
        if self.faults:
            return None
        if self.top == GROUND and self.bottom == GROUND:
            return "dummy"
        top, bottom = PORT.match(self.top), PORT.match(self.bottom)
        if top and bottom and top[1] == "t" and bottom[1] == "b" and int(top[2]) == int(bottom[2]):
            return int(top[2])
        return None


def is_bank(capm, nets):
    if capm.count() >= BANK_UNITS_MIN:
        return True
    return any(PORT.match(name) for names in nets.labels.values() for name in names)


def grid_pitch(values):
    """The most common step between distinct unit centres, the smallest of equally common ones.

    On a clean grid every step is the pitch. Taking the most common step rather than the smallest keeps one
    shifted unit from shrinking the pitch, so that unit is reported as off the grid instead of the grid
    growing thousands of empty places.
    """
    distinct = sorted(set(values))
    differences = Counter(high - low for low, high in zip(distinct, distinct[1:]))
    if not differences:
        return None
    most = max(differences.values())
    return min(step for step, count in differences.items() if count == most)


def grid_indices(values):
    """Integer grid indices of the values, None for a value off the grid."""
    pitch = grid_pitch(values)
    if pitch is None:
        return [0 for _ in values]
    residues = Counter(value % pitch for value in values)
    most = max(residues.values())
    base = min(residue for residue, count in residues.items() if count == most)
    return [(value - base) // pitch if (value - base) % pitch == 0 else None for value in values]


def read_units(capm, met3, nets, dbu):
    units, faults = [], []
    for polygon in capm.each():
        box = polygon.bbox()
        if not polygon.is_box():
            faults.append(f"unit: capm at {where(box.center(), dbu)} is not a rectangle")
            continue
        plate_faults = []
        top = nets.name(nets.net_at("capm", box.center()))
        if top is None:
            plate_faults.append("floating top plate")
        pieces = list((met3 & db.Region(box)).merged().each())
        bottom_nets = {nets.net_at("met3", inside_point(piece)) for piece in pieces}
        bottom = None
        if not pieces:
            plate_faults.append("no met3 bottom plate under it")
        elif len(bottom_nets) > 1:
            plate_faults.append(f"its met3 bottom plate is {len(bottom_nets)} separate nets")
        else:
            bottom = nets.name(bottom_nets.pop())
            if bottom is None:
                plate_faults.append("floating bottom plate")
        units.append(Unit(box, top, bottom, plate_faults))
    return units, faults


def bank_faults(capm, met3, nets, dbu):
    """Faults of a bank of MIM units and a one-line summary."""
    units, faults = read_units(capm, met3, nets, dbu)
    if not units:
        return faults, "no rectangular MIM units"

    # Unit size
    sizes = Counter((unit.box.width(), unit.box.height()) for unit in units)
    size = sizes.most_common(1)[0][0]
    for unit in units:
        if (unit.box.width(), unit.box.height()) != size:
            faults.append(f"unit: capm at {where(unit.box.center(), dbu)} is {um(unit.box.width(), dbu)} x {um(unit.box.height(), dbu)} um, "
                          f"the other units {um(size[0], dbu)} x {um(size[1], dbu)} um")

    # Grid places
    columns = grid_indices([unit.box.center().x for unit in units])
    rows = grid_indices([unit.box.center().y for unit in units])
    placed = []
    for unit, column, row in zip(units, columns, rows):
        if column is None or row is None:
            faults.append(f"grid: unit at {where(unit.box.center(), dbu)} ({unit.top}/{unit.bottom}) is off the grid")
        else:
            placed.append((unit, column, row))
    if not placed:
        return faults, f"{len(units)} MIM units, none on a grid"
    column_range = (min(column for _, column, _ in placed), max(column for _, column, _ in placed))
    row_range = (min(row for _, _, row in placed), max(row for _, _, row in placed))
    for axis, (low, high) in (("columns", column_range), ("rows", row_range)):
        if (high - low + 1) % 2 == 0:
            faults.append(f"grid: the grid spans an even number of {axis} ({high - low + 1}), so it has no centre unit")
    centre = (Fraction(sum(column_range), 2), Fraction(sum(row_range), 2))
    by_place = {}
    for unit, column, row in placed:
        unit.place = (column - centre[0], row - centre[1])
        by_place[unit.place] = unit

    # Plates
    for unit in units:
        label = place_text(unit.place) if unit.place is not None else where(unit.box.center(), dbu)
        for fault in unit.faults:
            faults.append(f"unit at {label}: {fault}")
        if not unit.faults and unit.kind() is None:
            faults.append(f"unit at {label}: plates {unit.top}/{unit.bottom} are neither a t<k>/b<k> pair nor both {GROUND}")

    # Dummy ring and inner places
    for column in range(column_range[0], column_range[1] + 1):
        for row in range(row_range[0], row_range[1] + 1):
            place = (column - centre[0], row - centre[1])
            edge = column in column_range or row in row_range
            unit = by_place.get(place)
            if unit is None:
                faults.append(f"dummy ring: no unit at grid place {place_text(place)}" if edge else f"grid: no unit at {place_text(place)}")
            elif edge and isinstance(unit.kind(), int):
                faults.append(f"dummy ring: active unit of {unit.top}/{unit.bottom} on the edge at {place_text(place)}")

    # Centroids
    capacitors = defaultdict(list)
    for unit in units:
        if isinstance(unit.kind(), int):
            capacitors[unit.kind()].append(unit)
    for index, members in sorted(capacitors.items()):
        places = [unit.place for unit in members if unit.place is not None]
        if not places:
            continue
        offset = (sum(place[0] for place in places) / len(places), sum(place[1] for place in places) / len(places))
        if offset != (0, 0):
            faults.append(f"centroid: capacitor t{index}/b{index} ({units_text(len(members))}) is off the centre by "
                          f"({steps(offset[0])}, {steps(offset[1])}) grid steps")

    # Parked unit
    singles = [index for index, members in sorted(capacitors.items()) if len(members) == 1]
    if not singles:
        faults.append("parked: no capacitor has a single unit")
    elif len(singles) > 1:
        faults.append(f"parked: {len(singles)} capacitors have a single unit ({', '.join(f't{index}/b{index}' for index in singles)})")
    elif capacitors[singles[0]][0].place != (0, 0):
        unit = capacitors[singles[0]][0]
        at = place_text(unit.place) if unit.place is not None else where(unit.box.center(), dbu)
        faults.append(f"parked: the single unit of t{singles[0]}/b{singles[0]} sits at {at}, not at the grid centre")

    dummies = sum(1 for unit in units if unit.kind() == "dummy")
    summary = (f"bank of {len(units)} units on a {column_range[1] - column_range[0] + 1} x {row_range[1] - row_range[0] + 1} grid, "
               f"{len(capacitors)} capacitors, {dummies} dummies")
    return faults, summary


# CELL

def check_file(path):
    """The faults of one GDS file and a one-line summary."""
    started = time.perf_counter()
    try:
        layout, top = read_top_cell(path)
    except LayoutError as error:
        return [str(error)], None
    dbu = layout.dbu
    capm = region(layout, top, CAPM)
    devices = (region(layout, top, DIFF) + capm).merged()
    if devices.is_empty():
        return [f"cell {top.name} holds no device (diff or capm) to check"], None

    nets = Nets(layout, top)
    faults = list(nets.faults)
    taps = (region(layout, top, TAP) & region(layout, top, PSDM)).merged()
    faults += guard_ring_faults(top.name, taps, devices, dbu)
    if is_bank(capm, nets):
        found, kind = bank_faults(capm, region(layout, top, MET3), nets, dbu)
        faults += found
    else:
        kind = f"switch cell with {region(layout, top, DIFF).count()} diff shapes and {capm.count()} MIM capacitors"
    return faults, f"cell {top.name}, {kind}, checked in {time.perf_counter() - started:.2f} s"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check capacitor banks and guard rings in GDS files.")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    count = 0
    for path in arguments.gds:
        try:
            faults, summary = check_file(path)
        except Exception as error:
            faults, summary = [f"the check failed: {type(error).__name__}: {error}"], None
        if summary:
            print(f"checked {path}: {summary}")
        for fault in faults:
            print(f"{path}: {fault}")
        count += len(faults)
    if count:
        print(f"layout check: FAIL ({count} faults)")
        return 1
    print("layout check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
