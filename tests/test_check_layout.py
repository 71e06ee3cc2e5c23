import contextlib
import io
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "build" / "reference" / "gds"
sys.path.insert(0, str(ROOT / "tools"))

import check_layout  # noqa: E402

# SYNTHETIC BANK GEOMETRY, IN NM
UNIT = 2000
PLATE = 2600
PITCH_X = 4000
WIRE = 400
CUT = 200
TRACK_STEP = 800
RING_MARGIN = 1500
RING_WIDTH = 600
IMPLANT_ENCLOSURE = 150

CAPM = (89, 44)
MET4 = (71, 20)
VIA3 = (70, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
MET3_LABEL = (70, 5)
VIA2 = (69, 44)
MET2 = (69, 20)
VIA1 = (68, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)


def clean_plates(size=5):
    """Places about the centre mapped to (top, bottom) nets: a ring of dummies, the parked t2/b2 at the centre,
    t1/b1 on the inner corners and t3/b3 beside the centre, and dummies on any other inner place."""
    half = size // 2
    plates = {}
    for column in range(-half, half + 1):
        for row in range(-half, half + 1):
            plates[(column, row)] = ("vss", "vss")
    for place in ((-1, -1), (1, -1), (-1, 1), (1, 1)):
        plates[place] = ("t1", "b1")
    for place in ((0, -1), (0, 1), (-1, 0), (1, 0)):
        plates[place] = ("t3", "b3")
    plates[(0, 0)] = ("t2", "b2")
    return plates


def box(layout_cell, layer, left, bottom, right, top):
    layout_cell.shapes(layout_cell.layout().layer(*layer)).insert(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Text(text, db.Trans(db.Point(x, y))))


def ring(cell, layer, left, bottom, right, top, width, gap=0, left_gap=0):
    """A ring of four abutting bars, the right and left bars cut by gaps of the given heights above mid-height."""
    box(cell, layer, left, bottom, right, bottom + width)
    box(cell, layer, left, top - width, right, top)
    middle = (bottom + top) // 2
    for side, cut in ((right - width, gap), (left, left_gap)):
        if cut:
            box(cell, layer, side, bottom, side + width, middle)
            box(cell, layer, side, middle + cut, side + width, top)
        else:
            box(cell, layer, side, bottom, side + width, top)


def write_bank(path, plates, ring_gap=0, psdm=True, shifts=None, unlabelled=(), extra=(), labels=()):
    """A bank drawn like the real one, simply: each unit takes its top plate up to met4 and its bottom plate down
    to met2, on private horizontal tracks below its row (the rightmost unit on the highest track, so no stub
    crosses a track), to one labelled met3 bus a net at the right. The vss bus drops onto the met1 ring."""
    shifts = shifts or {}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bank")
    columns = sorted({column for column, _ in plates})
    rows = sorted({row for _, row in plates})
    count = columns[-1] - columns[0] + 1
    pitch_y = PLATE + count * TRACK_STEP + WIRE
    nets = sorted({net for pair in plates.values() for net in pair if net != "vss"}, key=lambda net: (net[1:], net[0] == "b"))
    nets.append("vss")
    grid_right = (columns[-1] - columns[0]) * PITCH_X + PLATE // 2
    bus_x = {net: grid_right + 1200 + index * 1000 for index, net in enumerate(nets)}
    grid_bottom = -PLATE // 2 - count * TRACK_STEP - WIRE
    grid_top = (rows[-1] - rows[0]) * pitch_y + PLATE // 2
    left = -PLATE // 2 - RING_MARGIN
    right = bus_x["vss"] + WIRE + RING_MARGIN
    bottom = grid_bottom - RING_MARGIN
    top = grid_top + RING_MARGIN

    # Units and tracks
    for (column, row), (top_net, bottom_net) in plates.items():
        order = column - columns[0]
        x = order * PITCH_X + shifts.get((column, row), 0)
        y = (row - rows[0]) * pitch_y
        track = y - PLATE // 2 - 600 - (count - 1 - order) * TRACK_STEP
        square(cell, CAPM, x, y, UNIT)
        square(cell, MET3, x, y, PLATE)
        square(cell, VIA3, x, y, CUT)
        square(cell, VIA2, x, y, CUT)
        for metal, cut, net in ((MET4, VIA3, top_net), (MET2, VIA2, bottom_net)):
            box(cell, metal, x - WIRE // 2, y + WIRE // 2, x + WIRE // 2, track - WIRE // 2)
            box(cell, metal, x - WIRE // 2, track - WIRE // 2, bus_x[net] + WIRE // 2, track + WIRE // 2)
            square(cell, cut, bus_x[net], track, CUT)

    # Buses
    for net, x in bus_x.items():
        low = bottom + RING_WIDTH // 2 if net == "vss" else grid_bottom
        box(cell, MET3, x - WIRE // 2, low, x + WIRE // 2, grid_top)
        box(cell, MET3_PIN, x - WIRE // 2, low, x + WIRE // 2, grid_top)
        if net != "vss" and net not in unlabelled:
            label(cell, MET3_LABEL, net, x, (grid_bottom + grid_top) // 2)
    square(cell, VIA2, bus_x["vss"], bottom + RING_WIDTH // 2, CUT)
    square(cell, MET2, bus_x["vss"], bottom + RING_WIDTH // 2, WIRE)
    square(cell, VIA1, bus_x["vss"], bottom + RING_WIDTH // 2, CUT)

    # Guard ring
    ring(cell, TAP, left, bottom, right, top, RING_WIDTH, ring_gap)
    ring(cell, MET1, left, bottom, right, top, RING_WIDTH)
    if psdm:
        ring(cell, PSDM, left - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE,
             RING_WIDTH + 2 * IMPLANT_ENCLOSURE)
    if "vss" not in unlabelled:
        label(cell, MET1_LABEL, "vss", (left + right) // 2, bottom + RING_WIDTH // 2)

    for layer, shape in extra:
        box(cell, layer, *shape)
    for layer, text, x, y in labels:
        label(cell, layer, text, x, y)
    layout.write(str(path))
    return cell.bbox()


def write_switch(path, ring_gap=0, left_gap=0, outside=False, capacitors=True):
    """A switch cell: diff strips and two MIM capacitors of different sizes inside a p+ tap ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("switch")
    for index in range(4):
        box(cell, DIFF, 2000 + index * 3000, 2000, 3500 + index * 3000, 6000)
    if capacitors:
        square(cell, CAPM, 5000, 12000, 4000)
        square(cell, MET3, 5000, 12000, 4600)
        square(cell, CAPM, 11000, 12000, 2000)
        square(cell, MET3, 11000, 12000, 2600)
    if outside:
        box(cell, DIFF, 20000, 2000, 21000, 3000)
    ring(cell, TAP, 0, 0, 16000, 16000, RING_WIDTH, ring_gap, left_gap)
    ring(cell, PSDM, -150, -150, 16150, 16150, RING_WIDTH + 300)
    layout.write(str(path))


def run(*paths):
    """Exit code and output lines of the check's command line."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = check_layout.main([str(path) for path in paths])
    return code, output.getvalue().splitlines()


class CheckCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name) / "bank.gds"

    def faults(self, path=None):
        code, lines = run(path or self.path)
        faults = [line for line in lines if not line.startswith("checked ") and not line.startswith("layout check:")]
        self.assertEqual(lines[-1], "layout check: PASS" if not faults else f"layout check: FAIL ({len(faults)} faults)")
        self.assertEqual(code, 1 if faults else 0)
        return faults

    def assertFault(self, word, faults, text=None):
        matching = [fault for fault in faults if f": {word}" in fault and (text is None or text in fault)]
        self.assertTrue(matching, f"no {word!r} fault{'' if text is None else f' with {text!r}'} in {faults}")


# CLEAN CELLS

class CleanCells(unittest.TestCase):
    def test_clean_five_by_five_bank_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bank.gds"
            write_bank(path, clean_plates())
            code, lines = run(path)
        self.assertEqual(code, 0, lines)
        self.assertEqual(lines[-1], "layout check: PASS")
        self.assertIn("bank of 25 units on a 5 x 5 grid, 3 capacitors, 16 dummies", lines[0])

    def test_clean_seven_by_seven_bank_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bank.gds"
            write_bank(path, clean_plates(7))
            code, lines = run(path)
        self.assertEqual(code, 0, lines)

    def test_switch_cell_with_two_capacitors_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "switch.gds"
            write_switch(path)
            code, lines = run(path)
        self.assertEqual(code, 0, lines)
        self.assertIn("switch cell with 4 diff shapes and 2 MIM capacitors", lines[0])


# CENTROID

class Centroid(CheckCase):
    def test_one_unit_swapped_puts_both_capacitors_a_quarter_step_off(self):
        plates = clean_plates()
        plates[(1, 1)], plates[(1, 0)] = plates[(1, 0)], plates[(1, 1)]
        write_bank(self.path, plates)
        faults = self.faults()
        self.assertFault("centroid", faults, "capacitor t1/b1 (4 units) is off the centre by (0, -0.25) grid steps")
        self.assertFault("centroid", faults, "capacitor t3/b3 (4 units) is off the centre by (0, +0.25) grid steps")
        self.assertEqual(len(faults), 2, faults)

    def seven_by_seven(self, first, second):
        plates = clean_plates(7)
        for place in ((-1, -1), (1, -1), (-1, 1), (1, 1), (0, -1), (0, 1), (-1, 0), (1, 0)):
            plates[place] = ("vss", "vss")
        for net, places in ((1, first), (3, second)):
            for place in places:
                plates[place] = (f"t{net}", f"b{net}")
        return plates

    def test_whole_step_and_smaller_offset_in_both_orders(self):
        whole_step = ((1, -1), (1, 1), (2, 1), (0, -1))
        three_quarters = ((-1, -1), (-1, 1), (-2, 0), (1, 0))
        for first, second, expected_first, expected_second in ((whole_step, three_quarters, "(+1, 0)", "(-0.75, 0)"),
                                                               (three_quarters, whole_step, "(-0.75, 0)", "(+1, 0)")):
            with self.subTest(first=expected_first):
                write_bank(self.path, self.seven_by_seven(first, second))
                faults = self.faults()
                self.assertFault("centroid", faults, f"t1/b1 (4 units) is off the centre by {expected_first} grid steps")
                self.assertFault("centroid", faults, f"t3/b3 (4 units) is off the centre by {expected_second} grid steps")
                self.assertEqual(len(faults), 2, faults)

    def test_parked_unit_off_centre(self):
        plates = clean_plates()
        plates[(0, 0)], plates[(0, 1)] = plates[(0, 1)], plates[(0, 0)]
        write_bank(self.path, plates)
        faults = self.faults()
        self.assertFault("parked", faults, "the single unit of t2/b2 sits at (0, 1), not at the grid centre")
        self.assertFault("centroid", faults, "capacitor t2/b2 (1 unit) is off the centre by (0, +1)")

    def test_no_parked_unit(self):
        plates = clean_plates()
        plates[(0, 0)] = ("vss", "vss")
        write_bank(self.path, plates)
        self.assertFault("parked", self.faults(), "no capacitor has a single unit")


# DUMMY RING AND GRID

class DummyRing(CheckCase):
    def test_one_ring_dummy_removed(self):
        plates = clean_plates()
        del plates[(2, -1)]
        write_bank(self.path, plates)
        faults = self.faults()
        self.assertEqual(faults, [f"{self.path}: dummy ring: no unit at grid place (2, -1)"])

    def test_one_ring_corner_removed(self):
        plates = clean_plates()
        del plates[(-2, 2)]
        write_bank(self.path, plates)
        self.assertEqual(self.faults(), [f"{self.path}: dummy ring: no unit at grid place (-2, 2)"])

    def test_active_unit_swapped_onto_the_edge(self):
        plates = clean_plates()
        plates[(1, 1)], plates[(2, 1)] = plates[(2, 1)], plates[(1, 1)]
        write_bank(self.path, plates)
        faults = self.faults()
        self.assertFault("dummy ring", faults, "active unit of t1/b1 on the edge at (2, 1)")
        self.assertFault("centroid", faults, "capacitor t1/b1")

    def test_inner_place_empty(self):
        plates = clean_plates(7)
        del plates[(2, -1)]
        write_bank(self.path, plates)
        self.assertEqual(self.faults(), [f"{self.path}: grid: no unit at (2, -1)"])

    def test_unit_one_nanometre_off_the_grid(self):
        write_bank(self.path, clean_plates(), shifts={(2, 0): 1})
        faults = self.faults()
        self.assertFault("grid", faults, "(vss/vss) is off the grid")
        self.assertFault("dummy ring", faults, "no unit at grid place (2, 0)")
        self.assertEqual(len(faults), 2, faults)

    def test_even_number_of_columns(self):
        plates = clean_plates()
        for row in range(-2, 3):
            plates[(3, row)] = ("vss", "vss")
        write_bank(self.path, plates)
        faults = self.faults()
        self.assertFault("grid", faults, "even number of columns (6)")


# PLATES AND NETS

class Plates(CheckCase):
    def test_plates_of_two_capacitors(self):
        plates = clean_plates()
        plates[(1, 1)] = ("t1", "b3")
        write_bank(self.path, plates)
        self.assertFault("unit at (1, 1)", self.faults(), "plates t1/b3 are neither a t<k>/b<k> pair nor both vss")

    def test_dummy_with_one_plate_on_a_capacitor(self):
        plates = clean_plates()
        plates[(-2, 0)] = ("vss", "b1")
        write_bank(self.path, plates)
        self.assertFault("unit at (-2, 0)", self.faults(), "plates vss/b1")

    def test_unlabelled_bottom_plates_float(self):
        write_bank(self.path, clean_plates(), unlabelled={"b3"})
        faults = self.faults()
        for place in ("(0, -1)", "(0, 1)", "(-1, 0)", "(1, 0)"):
            self.assertFault(f"unit at {place}", faults, "floating bottom plate")

    def test_top_plate_cut_from_its_track_floats(self):
        write_bank(self.path, clean_plates())
        layout = db.Layout()
        layout.read(str(self.path))
        cell = layout.top_cell()
        vias = cell.shapes(layout.find_layer(*VIA3))
        centre = db.Point(2 * PITCH_X, 2 * (PLATE + 5 * TRACK_STEP + WIRE))
        for shape in list(vias.each()):
            if shape.bbox().center() == centre:
                vias.erase(shape)
        layout.write(str(self.path))
        self.assertFault("unit at (0, 0)", self.faults(), "floating top plate")

    def test_buses_shorted(self):
        bus_left = 4 * PITCH_X + PLATE // 2 + 1200
        write_bank(self.path, clean_plates(), extra=[(MET3, (bus_left, 0, bus_left + 1000, 400))])
        faults = self.faults()
        self.assertFault("short", faults, "labels b1, t1 are on one net")


    def test_label_on_no_metal(self):
        write_bank(self.path, clean_plates(), labels=[(MET3_LABEL, "t1", -900, -1600)])
        self.assertFault("label", self.faults(), "t1 on met3 at (-0.9, -1.6) um lies on no met3")

    def test_one_label_on_two_nets(self):
        write_bank(self.path, clean_plates(), extra=[(MET3, (-900, -3000, -500, -2600))], labels=[(MET3_LABEL, "t1", -700, -2800)])
        self.assertFault("open", self.faults(), "label t1 names 2 separate nets")


# BANK OR SWITCH CELL

def write_row_of_capacitors(path, count):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    for index in range(count):
        square(cell, CAPM, 3000 + index * PITCH_X, 3000, UNIT)
        square(cell, MET3, 3000 + index * PITCH_X, 3000, PLATE)
    ring(cell, TAP, 0, 0, 2000 + count * PITCH_X, 6000, RING_WIDTH)
    ring(cell, PSDM, -150, -150, 2150 + count * PITCH_X, 6150, RING_WIDTH + 300)
    layout.write(str(path))


class BankOrSwitch(CheckCase):
    def test_eight_unlabelled_capacitors_make_a_switch_cell(self):
        write_row_of_capacitors(self.path, 8)
        self.assertEqual(self.faults(), [])

    def test_nine_unlabelled_capacitors_make_a_bank(self):
        write_row_of_capacitors(self.path, 9)
        faults = self.faults()
        self.assertFault("unit at (-4, 0)", faults, "floating top plate")
        self.assertFault("parked", faults, "no capacitor has a single unit")

    def test_bank_with_every_label_removed_is_still_a_bank(self):
        write_bank(self.path, clean_plates(), unlabelled={"t1", "b1", "t2", "b2", "t3", "b3", "vss"})
        faults = self.faults()
        self.assertEqual(len([fault for fault in faults if "floating" in fault]), 50, faults)

    def test_hierarchical_bank_passes(self):
        write_bank(self.path, clean_plates())
        layout = db.Layout()
        layout.read(str(self.path))
        top = layout.top_cell()
        unit = layout.create_cell("unit")
        capm = layout.find_layer(*CAPM)
        unit.shapes(capm).insert(top.shapes(capm))
        top.shapes(capm).clear()
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
        layout.write(str(self.path))
        self.assertEqual(self.faults(), [])


# GUARD RING

class GuardRing(CheckCase):
    def test_one_nanometre_gap(self):
        write_bank(self.path, clean_plates(), ring_gap=1)
        faults = self.faults()
        self.assertEqual(len(faults), 1, faults)
        self.assertFault("guard ring", faults, "open or missing around cell bank: gap at")

    def test_gap_is_located(self):
        bounds = write_bank(self.path, clean_plates(), ring_gap=2000)
        faults = self.faults()
        right = (bounds.right - IMPLANT_ENCLOSURE - RING_WIDTH // 2) / 1000
        middle = ((bounds.bottom + bounds.top) // 2 + 1000) / 1000
        self.assertFault("guard ring", faults, f"gap at ({right:g}, {middle:g}) um")

    def test_tap_without_psdm(self):
        write_bank(self.path, clean_plates(), psdm=False)
        self.assertFault("guard ring", self.faults(), "no p+ tap")

    def test_device_outside_the_ring(self):
        write_switch(self.path, outside=True)
        self.assertFault("guard ring", self.faults(), "1 device shapes lie outside the ring")

    def test_two_gaps_listed_larger_first_in_both_orders(self):
        for right_gap, left_gap, expected in ((1000, 300, "gap at (15.7, 8.5) um, (0.3, 8.15) um"),
                                              (300, 1000, "gap at (0.3, 8.5) um, (15.7, 8.15) um")):
            with self.subTest(right_gap=right_gap):
                write_switch(self.path, ring_gap=right_gap, left_gap=left_gap)
                self.assertFault("guard ring", self.faults(), expected)

    def test_switch_ring_gap(self):
        write_switch(self.path, ring_gap=1)
        self.assertFault("guard ring", self.faults(), "open or missing around cell switch")


# INPUT FILES

class InputFiles(CheckCase):
    def test_missing_file(self):
        self.assertEqual(self.faults(Path(self.folder.name) / "absent.gds"), [f"{Path(self.folder.name) / 'absent.gds'}: no such file"])

    def test_random_bytes(self):
        self.path.write_bytes(random.Random(7).randbytes(4096))
        self.assertFault("not a GDS file", self.faults())

    def test_truncated_gds(self):
        write_bank(self.path, clean_plates())
        data = self.path.read_bytes()
        self.path.write_bytes(data[: len(data) // 2])
        self.assertFault("unreadable GDS", self.faults())

    def test_gds_header_then_random_bytes(self):
        write_bank(self.path, clean_plates())
        self.path.write_bytes(self.path.read_bytes()[:6] + random.Random(11).randbytes(4096))
        self.assertFault("unreadable GDS", self.faults())

    def test_no_top_cell(self):
        db.Layout().write(str(self.path))
        self.assertFault("expected one top cell", self.faults(), "found 0")

    def test_two_top_cells(self):
        layout = db.Layout()
        for name in ("first", "second"):
            square(layout.create_cell(name), CAPM, 0, 0, UNIT)
        layout.write(str(self.path))
        self.assertFault("expected one top cell", self.faults(), "found 2 (first, second)")

    def test_nothing_to_check(self):
        layout = db.Layout()
        box(layout.create_cell("empty"), MET1, 0, 0, 1000, 1000)
        layout.write(str(self.path))
        self.assertFault("cell empty holds no device", self.faults())

    def test_faults_of_several_files_are_added(self):
        write_bank(self.path, clean_plates(), ring_gap=1)
        code, lines = run(self.path, Path(self.folder.name) / "absent.gds")
        self.assertEqual(code, 1)
        self.assertEqual(lines[-1], "layout check: FAIL (2 faults)")

    def test_command_line(self):
        write_bank(self.path, clean_plates())
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "check_layout.py"), str(self.path)],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], "layout check: PASS")


# REAL CELLS

class ReferenceCells(unittest.TestCase):
    def test_reference_bank_and_switch_pass(self):
        paths = [REFERENCE / "cap_bank.gds", REFERENCE / "boot_switch.gds"]
        missing = [str(path) for path in paths if not path.is_file()]
        self.assertFalse(missing, f"missing {', '.join(missing)}: run `make views` first")
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "check_layout.py"), *map(str, paths)],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], "layout check: PASS")
        self.assertIn("cell cap_bank, bank of 165 units on a 11 x 15 grid, 7 capacitors, 78 dummies", result.stdout)


if __name__ == "__main__":
    unittest.main()
