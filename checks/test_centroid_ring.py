import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
VICTILE = ROOT / "target" / "release" / "victile"
CHECK = ROOT / "checks" / "centroid_ring.py"
SCRATCH = Path("/tmp/check_centroid")
UNIT = "sg13_lv_nmos:w=2u,l=0.5u"
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
POLYRES = (128, 0)
VIA2 = (29, 0)
RING_LAYERS = [ACTIV, PSD, METAL1]

run_folder = None


def setUpModule():
    global run_folder
    if not VICTILE.is_file():
        raise RuntimeError(f"{VICTILE} is missing; run cargo build --release")
    SCRATCH.mkdir(parents=True, exist_ok=True)
    run_folder = Path(tempfile.mkdtemp(prefix="run-", dir=SCRATCH))


def victile(*args):
    done = subprocess.run([str(VICTILE), *args], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"victile {' '.join(args)}: {done.stderr.strip()}")


def compile_inpair(name):
    return compile_cell(name, "ABBA/BAAB", "--dummies", "1", "--ring", "ptap")


def compile_pmirror(name):
    return compile_cell(name, "ABAB", "--dummies", "1", "--ring", "ntap", unit="sg13_lv_pmos:w=4u,l=1u")


def compile_cell(name, pattern, *options, unit=UNIT):
    folder = run_folder / name
    folder.mkdir()
    stem = folder / name
    victile("array", "--unit", unit, "--pattern", pattern, "-o", str(stem), *options)
    return Path(f"{stem}.gds"), Path(f"{stem}.tile.toml")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def toml_text(table, prefix=""):
    def scalar(v):
        return not isinstance(v, (dict, list)) or isinstance(v, list) and not any(isinstance(e, dict) for e in v)

    def value_text(v):
        return "[" + ", ".join(toml_value(e) for e in v) + "]" if isinstance(v, list) else toml_value(v)

    lines = [f"{k} = {value_text(v)}" for k, v in table.items() if scalar(v)]
    for key, value in table.items():
        name = f"{prefix}{key}"
        if scalar(value):
            continue
        if isinstance(value, dict):
            lines += ["", f"[{name}]", toml_text(value, f"{name}.")]
        elif isinstance(value, list):
            for entry in value:
                lines += ["", f"[[{name}]]", toml_text(entry, f"{name}.")]
    return "\n".join(lines)


def write_tile(tile, path):
    path.write_text(toml_text(tile) + "\n")


def render(tile, name):
    """Redraw an edited description into its own folder."""
    folder = run_folder / name
    folder.mkdir()
    stem = folder / tile["cell"]
    tile_path = Path(f"{stem}.tile.toml")
    write_tile(tile, tile_path)
    victile("render", "--tile", str(tile_path), "-o", str(stem))
    return Path(f"{stem}.gds"), tile_path


def read_tile(path):
    return tomllib.loads(path.read_text())


def slot_at(tile, row, column):
    for slot in tile["slot"]:
        if slot["row"] == row and slot["column"] == column:
            return slot
    raise KeyError((row, column))


def edit_gds(gds, name, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    out = run_folder / name
    out.mkdir()
    path = out / gds.name
    layout.write(str(path))
    return path


def ring_sides(layout, cell, layer):
    """The ring's trapezoids on one layer: every shape that is no rectangle."""
    shapes = cell.shapes(layout.layer(*layer))
    return [s for s in shapes.each() if not s.is_box() and not s.polygon.is_box()]


def left_side(layout, cell, layer):
    # the top and bottom sides share the left side's outer edge, so take the
    # side that ends furthest left
    sides = ring_sides(layout, cell, layer)
    return min(sides, key=lambda s: s.bbox().right)


def slot_box(tile, slot):
    return db.Box(slot["x"], slot["y"], slot["x"] + tile["pitch_x"], slot["y"] + tile["pitch_y"])


def unit_shapes(layout, cell, tile, slot):
    """Every shape drawn inside one slot, as (layer index, shape)."""
    box = slot_box(tile, slot)
    # a shape on the edge between two slots belongs to the one that holds its centre
    core = box.enlarged(-1, -1)
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            bbox = shape.bbox()
            if box.contains(bbox.p1) and box.contains(bbox.p2) and core.contains(bbox.center()):
                found.append((index, shape))
    return found


def erase(layout, cell, shapes):
    for index, shape in shapes:
        cell.shapes(index).erase(shape)


def move_unit(layout, cell, tile, slot, dx=0, dy=0):
    for index, shape in unit_shapes(layout, cell, tile, slot):
        shape.transform(db.Trans(dx, dy))


def ring_frame(tile):
    """The ring's opening and its outer edge, from the description."""
    ring = tile["ring"]
    inner = db.Box(ring["inner"]["x0"], ring["inner"]["y0"], ring["inner"]["x1"], ring["inner"]["y1"])
    return inner, inner.enlarged(ring["width"], ring["width"])


def ring_contacts(layout, cell, tile, side):
    """The contacts of one side's straight run, in order along it."""
    inner, outer = ring_frame(tile)
    runs = {
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
    }
    run = runs[side]
    shapes = [s for s in cell.shapes(layout.layer(*CONT)).each() if run.contains(s.bbox().p1) and run.contains(s.bbox().p2)]
    return sorted(shapes, key=lambda s: (s.bbox().left, s.bbox().bottom))


def moved_unit(gds, tile, name, slot, dx=0, dy=0):
    return edit_gds(gds, name, lambda layout, cell: move_unit(layout, cell, tile, slot, dx, dy))


def replace_layer(layout, cell, layer, region):
    shapes = cell.shapes(layout.layer(*layer))
    shapes.clear()
    shapes.insert(region)


def right_side(layout, cell, layer):
    sides = ring_sides(layout, cell, layer)
    return max(sides, key=lambda s: s.bbox().left)


def run_check(gds, tile):
    done = subprocess.run(
        [sys.executable, str(CHECK), str(gds), str(tile)],
        capture_output=True,
        text=True,
    )
    lines = done.stdout.strip().splitlines()
    values = dict(line.split(" = ", 1) for line in lines[:-1])
    return done.returncode, values, lines[-1] if lines else "", done.stdout + done.stderr


class Verdicts(unittest.TestCase):
    def assertVerdict(self, gds, tile, code, says=None):
        rc, values, last, text = run_check(gds, tile)
        self.assertEqual(rc, code, text)
        head = {0: "CENTROID_RING PASS", 1: "CENTROID_RING FAIL: ", 2: "CENTROID_RING ERROR: "}[code]
        self.assertTrue(last.startswith(head), text)
        for part in [says] if isinstance(says, str) else says or ():
            self.assertIn(part, last, text)
        return values

    def test_inpair_passes(self):
        gds, tile = compile_inpair("inpair")
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["centroid_A_x_um"], values["centroid_B_x_um"])
        self.assertEqual(values["centroid_A_B_dx_um"], "0.0000")
        self.assertEqual(values["centroid_A_B_dy_um"], "0.0000")
        self.assertEqual(values["centroid_limit_um"], "0.0025")
        self.assertEqual(values["orientation_A"], "2 left, 2 right")
        # 4 A, 4 B and 16 dummies, one finger each
        self.assertEqual((values["slots"], values["gates_total"], values["gates_dummy"]), ("24", "24", "16"))
        for layer in ("activ", "metal1", "psd"):
            self.assertEqual(values[f"ring_{layer}_holes"], "1")
            self.assertEqual(values[f"ring_{layer}_gates_inside"], "24 of 24")
        for side in ("bottom", "left", "top", "right"):
            self.assertEqual(values[f"ring_contact_gap_{side}_um"], "0.1800")

    def test_pmirror_passes(self):
        gds, tile = compile_pmirror("pmirror")
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual((values["slots"], values["gates_total"], values["gates_dummy"]), ("18", "18", "14"))
        self.assertEqual(values["ring_metal1_gates_inside"], "18 of 18")
        self.assertEqual(values["ring_outside_nwell_um2"], "0.000000")
        self.assertEqual(values["ring_activ_on_psd_um2"], "0.000000")

    def test_all_dummies_deleted_fails(self):
        gds, tile_path = compile_inpair("no_dummies")
        tile = read_tile(tile_path)
        erased = []

        # the Via2 of a riser that lies over an end dummy joins the riser to
        # its bus and stays
        def delete(layout, cell):
            via2 = layout.layer(*VIA2)
            for slot in tile["slot"]:
                if slot["label"] == "dummy":
                    shapes = [(index, shape) for index, shape in unit_shapes(layout, cell, tile, slot) if index != via2]
                    erased.append(len(shapes))
                    erase(layout, cell, shapes)

        edited = edit_gds(gds, "no_dummies_deleted", delete)
        # 19 shapes in each of the 16 dummies, and a Via1 on the source and
        # drain of each of the 12 dummies under the vss bus over the dummy rows
        self.assertEqual((len(erased), sum(erased)), (16, 16 * 19 + 12 * 2))
        values = self.assertVerdict(edited, tile_path, 1, (
            "the layout holds 8 gates, where the description's 24 slots of 1 place 24",
            "the dummies have 0 gates on vss, the description places 16 units of 1",
        ))
        self.assertEqual(values["gates_total"], "8")

    def test_one_dummy_deleted_fails(self):
        gds, tile_path = compile_inpair("one_dummy")
        tile = read_tile(tile_path)
        last = [s for s in tile["slot"] if s["label"] == "dummy"][-1]
        edited = edit_gds(gds, "one_dummy_deleted", lambda layout, cell: erase(layout, cell, unit_shapes(layout, cell, tile, last)))
        values = self.assertVerdict(edited, tile_path, 1, (
            "the layout holds 23 gates, where the description's 24 slots of 1 place 24",
            "the dummies have 15 gates on vss",
        ))
        self.assertEqual((values["gates_A"], values["gates_B"]), ("4", "4"))

    def test_extra_device_fails(self):
        gds, tile_path = compile_inpair("extra")
        tile = read_tile(tile_path)
        # a floating gate between the first two rows, where only the buses run
        rows = sorted({s["y"] for s in tile["slot"]})
        y = (rows[0] + tile["pitch_y"] + rows[1]) // 2
        x = (tile["ring"]["inner"]["x0"] + tile["ring"]["inner"]["x1"]) // 2

        def add(layout, cell):
            cell.shapes(layout.layer(*ACTIV)).insert(db.Box(x - 500, y - 500, x + 500, y + 500))
            cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(x - 250, y - 700, x + 250, y + 700))

        edited = edit_gds(gds, "extra_added", add)
        values = self.assertVerdict(edited, tile_path, 1, "the layout holds 25 gates, where the description's 24 slots of 1 place 24")
        self.assertEqual(values["gates_dummy"], "16")
        self.assertEqual(values["ring_activ_gates_inside"], "25 of 25")

    def test_dummy_finger_deleted_fails(self):
        gds, tile_path = compile_cell("fingers", "AB", "--dummies", "1", unit="sg13_lv_nmos:w=2u,l=0.5u,ng=2")
        values = self.assertVerdict(gds, tile_path, 0)
        self.assertEqual((values["slots"], values["gates_expected"], values["gates_dummy"]), ("12", "24", "20"))
        tile = read_tile(tile_path)
        first = tile["slot"][0]
        self.assertEqual(first["label"], "dummy")

        def delete(layout, cell):
            shapes = unit_shapes(layout, cell, tile, first)
            activ = [s.bbox() for i, s in shapes if i == layout.layer(*ACTIV)]
            fingers = [(i, s) for i, s in shapes if i == layout.layer(*GATPOLY) and s.bbox().overlaps(activ[0])]
            self.assertEqual(len(fingers), 2)
            erase(layout, cell, fingers[:1])

        edited = edit_gds(gds, "fingers_deleted", delete)
        self.assertVerdict(edited, tile_path, 1, (
            "the layout holds 23 gates, where the description's 12 slots of 2 place 24",
            "the dummies have 19 gates on vss, the description places 10 units of 2",
        ))

    def test_resistor_dummy_deleted_fails(self):
        gds, tile_path = compile_cell("rdummies", "ABAB", "--dummies", "1", "--ring", "ntap", unit="rhigh:w=0.5u,l=8u")
        values = self.assertVerdict(gds, tile_path, 0)
        self.assertEqual((values["slots"], values["bodies_total"], values["bodies_dummy"]), ("6", "6", "2"))
        tile = read_tile(tile_path)
        first = tile["slot"][0]
        self.assertEqual(first["label"], "dummy")

        def delete(layout, cell):
            shapes = unit_shapes(layout, cell, tile, first)
            erase(layout, cell, [(i, s) for i, s in shapes if i == layout.layer(*POLYRES)])

        edited = edit_gds(gds, "rdummies_deleted", delete)
        self.assertVerdict(edited, tile_path, 1, (
            "the layout holds 5 bodies, where the description's 6 slots of 1 place 6",
            "the dummies have 1 bodies on vdd, the description places 2 units of 1",
        ))

    def test_extra_mim_fails(self):
        gds, tile_path = compile_cell("cextra", "ABAB", unit="cap_cmim:w=5u,l=5u")
        tile = read_tile(tile_path)
        inner, _ = ring_frame(tile)

        def add(layout, cell):
            # a least MIM above the row, clear of the units' MIMs
            mims = db.Region(cell.begin_shapes_rec(layout.layer(*MIM)))
            box = db.Box(inner.left + 500, mims.bbox().top + 500, inner.left + 1640, mims.bbox().top + 1640)
            self.assertTrue(inner.contains(box.p2))
            cell.shapes(layout.layer(*MIM)).insert(box)

        edited = edit_gds(gds, "cextra_added", add)
        values = self.assertVerdict(edited, tile_path, 1, "the layout holds 5 mims, where the description's 4 slots of 1 place 4")
        self.assertEqual(values["ring_activ_mims_inside"], "5 of 5")

    def test_pmos_in_an_ntap_ring_passes(self):
        gds, tile = compile_cell("pinpair", "ABBA/BAAB", "--dummies", "1", "--ring", "ntap", unit="sg13_lv_pmos:w=2u,l=0.5u")
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["ring_activ_gates_inside"], "24 of 24")

    def test_aabb_aabb_is_two_pitches_off(self):
        gds, tile = compile_cell("aabb_aabb", "AABB/AABB")
        self.assertVerdict(gds, tile, 1, "centroids of A and B are 2.7800 um apart in x")

    def test_aabb_bbaa_is_common_centroid(self):
        gds, tile = compile_cell("aabb_bbaa", "AABB/BBAA")
        self.assertVerdict(gds, tile, 0)

    def test_abab_holds_only_as_interdigitated(self):
        gds, tile = compile_cell("abab", "ABAB")
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["kind"], "interdigitated")
        gds, tile = compile_cell("abab_cc", "ABAB", "--kind", "common-centroid")
        self.assertVerdict(gds, tile, 1, "centroids of A and B are 1.3900 um apart in x")

    def test_resistor_chains_are_measured_by_their_bodies(self):
        unit = "rhigh:w=0.5u,l=8u"
        gds, tile = compile_cell("rabab", "ABAB", "--ring", "ntap", unit=unit)
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["bodies_A"], "2")
        self.assertEqual(values["ring_activ_bodies_inside"], "4 of 4")
        # the unit pitch is the body's 0.5 um and Gat.b's 0.18 um
        self.assertEqual(values["interdigit_A_B_dx_um"], "0.6800")
        gds, tile = compile_cell("rabba", "ABBA", "--ring", "ntap", unit=unit)
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["kind"], "common-centroid")
        gds, tile = compile_cell("raabb", "AABB", "--ring", "ntap", "--kind", "common-centroid", unit=unit)
        self.assertVerdict(gds, tile, 1, "centroids of A and B are 1.3600 um apart in x")

    def test_mim_units_are_measured_by_their_dielectric(self):
        unit = "cap_cmim:w=5u,l=5u"
        gds, tile = compile_cell("cabab", "ABAB", unit=unit)
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["mims_A"], "2")
        # the unit pitch is 5 um of MIM and 1.8 um beside it
        self.assertEqual(values["interdigit_A_B_dx_um"], "6.8000")
        gds, tile = compile_cell("caabb", "AABB", "--kind", "common-centroid", unit=unit)
        self.assertVerdict(gds, tile, 1, "centroids of A and B are 13.6000 um apart in x")

    def test_hand_calculation_of_abab(self):
        # ABAB, no dummies, w = 2 um, l = 0.5 um, one finger.
        # From the description: A sits in slots 0 and 2 at x = 700 and 3480 nm,
        # B in slots 1 and 3 at x = 2090 and 4870 nm; each gate centre is its
        # slot x + pitch_x / 2 = slot x + 695 nm, so A is at (1395 + 4175) / 2
        # = 2785 nm and B at (2785 + 5565) / 2 = 4175 nm.
        # From the unit: the gate starts 70 + 160 + 110 = 340 nm into the
        # 1180 nm Activ (Cnt.c, Cnt.a, Cnt.f) and is 500 nm long, so its centre
        # is the Activ centre, 590 nm; the slot adds half of Act.b, 105 nm, on
        # each side, so the gate centre is 695 nm from the slot edge, the slot
        # centre, flipped or not. The first slot edge is the ring margin,
        # 300 + 300 + 100 = 700 nm (space, ring width, implant; 4 x 1390 nm of
        # slots need no padding for 6 x 515 nm of risers), so
        # A = 700 + 695 + 1390 x (0 + 2) / 2 = 2785 nm and
        # B = 700 + 695 + 1390 x (1 + 3) / 2 = 4175 nm.
        # In y the gate is 180 + 90 = 270 nm above the slot edge (Gat.c, half
        # Gat.b) and 2000 / 2 nm into the Activ: 700 + 270 + 1000 = 1970 nm.
        gds, tile_path = compile_cell("abab_hand", "ABAB")
        tile = read_tile(tile_path)
        half = tile["pitch_x"] / 2
        for label, expected in (("A", 2785), ("B", 4175)):
            xs = [s["x"] + half for s in tile["slot"] if s["label"] == label]
            self.assertEqual(sum(xs) / len(xs), expected)
        values = self.assertVerdict(gds, tile_path, 0)
        self.assertAlmostEqual(float(values["centroid_A_x_um"]), 2.785, delta=0.001)
        self.assertAlmostEqual(float(values["centroid_B_x_um"]), 4.175, delta=0.001)
        self.assertAlmostEqual(float(values["centroid_A_y_um"]), 1.970, delta=0.001)
        self.assertAlmostEqual(float(values["interdigit_A_B_dx_um"]), 1.390, delta=0.001)

    def test_worst_pair_is_named_first_or_last(self):
        # AACBCB: A 0.5, C 3, B 4 pitches; A-B is the worst pair and comes first
        gds, tile = compile_cell("aacbcb", "AACBCB", "--kind", "common-centroid")
        values = self.assertVerdict(gds, tile, 1, "centroids of A and B are 4.8650 um apart in x")
        self.assertEqual(values["centroid_B_C_dx_um"], "1.3900")
        # BBACAC: B 0.5, A 3, C 4 pitches; B-C is the worst pair and comes last
        gds, tile = compile_cell("bbacac", "BBACAC", "--kind", "common-centroid")
        values = self.assertVerdict(gds, tile, 1, "centroids of B and C are 4.8650 um apart in x")
        self.assertEqual(values["centroid_A_C_dx_um"], "1.3900")

    def test_half_a_pitch_apart_is_no_common_centroid(self):
        # A at mean column 1.25 and B at 1.75, half of the 1390 nm pitch apart
        for name, pattern in (("abba_abab", "ABBA/ABAB"), ("abab_baab", "ABAB/BAAB")):
            with self.subTest(pattern):
                gds, tile = compile_cell(name, pattern, "--kind", "common-centroid")
                values = self.assertVerdict(gds, tile, 1, "centroids of A and B are 0.6950 um apart in x, over 0.0025 um")
                self.assertEqual(values["centroid_A_B_dy_um"], "0.0000")
        # several rows are common-centroid without --kind
        gds, tile = compile_cell("abba_abab_default", "ABBA/ABAB")
        values = self.assertVerdict(gds, tile, 1, "centroids of A and B are 0.6950 um apart in x")
        self.assertEqual(values["kind"], "common-centroid")

    # A listed miss of the compiler, not of the check. Odd rows are mirrored
    # top to bottom and the gate does not sit at the middle of its slot, so
    # with three rows A's gates lie 0.966 um higher on average than B's. The
    # compiler still calls the tile common-centroid.
    @unittest.expectedFailure
    def test_three_rows_of_unequal_counts_are_common_centroid(self):
        gds, tile = compile_cell("aba_bab_aba", "ABA/BAB/ABA")
        self.assertVerdict(gds, tile, 0)

    def test_common_centroid_x_bound_at_and_past_half_a_grid_step(self):
        # the A and B centroids of ABBA coincide; A has two units of equal gate
        # area, so one A unit moved by d moves A's centroid by d / 2
        gds, tile_path = compile_cell("abba_x", "ABBA")
        values = self.assertVerdict(gds, tile_path, 0)
        self.assertEqual(values["centroid_A_B_dx_um"], "0.0000")
        tile = read_tile(tile_path)
        first_a = next(s for s in tile["slot"] if s["label"] == "A")
        for d, code, dx in ((5, 0, "0.0025"), (-5, 0, "0.0025"), (6, 1, "0.0030"), (-6, 1, "0.0030")):
            with self.subTest(d):
                edited = moved_unit(gds, tile, f"abba_x_{d}", first_a, dx=d)
                says = f"centroids of A and B are {dx} um apart in x, over 0.0025 um" if code else None
                values = self.assertVerdict(edited, tile_path, code, says)
                self.assertEqual(values["centroid_A_B_dx_um"], dx)
                self.assertEqual(values["centroid_A_B_dy_um"], "0.0000")

    def test_common_centroid_y_bound_at_and_past_half_a_grid_step(self):
        # as in x; the units are moved up, towards their buses, so that their
        # strips stay on the stubs
        gds, tile_path = compile_cell("abba_y", "ABBA")
        tile = read_tile(tile_path)
        first_a = next(s for s in tile["slot"] if s["label"] == "A")
        first_b = next(s for s in tile["slot"] if s["label"] == "B")
        for name, slot, d, code, dy in (("A5", first_a, 5, 0, "0.0025"), ("A6", first_a, 6, 1, "0.0030"), ("B6", first_b, 6, 1, "0.0030")):
            with self.subTest(name):
                edited = moved_unit(gds, tile, f"abba_y_{name}", slot, dy=d)
                says = f"centroids of A and B are {dy} um apart in y, over 0.0025 um" if code else None
                values = self.assertVerdict(edited, tile_path, code, says)
                self.assertEqual(values["centroid_A_B_dy_um"], dy)
                self.assertEqual(values["centroid_A_B_dx_um"], "0.0000")

    def test_common_centroid_worst_axis_first_or_last(self):
        gds, tile_path = compile_cell("abba_xy", "ABBA")
        tile = read_tile(tile_path)
        first_a = next(s for s in tile["slot"] if s["label"] == "A")
        for axis, dx, dy in (("x", 8, 6), ("y", 6, 8)):
            with self.subTest(axis):
                edited = moved_unit(gds, tile, f"abba_xy_{axis}", first_a, dx=dx, dy=dy)
                values = self.assertVerdict(edited, tile_path, 1, f"centroids of A and B are 0.0040 um apart in {axis}")
                self.assertEqual((values["centroid_A_B_dx_um"], values["centroid_A_B_dy_um"]), (f"{dx / 2000:.4f}", f"{dy / 2000:.4f}"))

    def test_rows_apart_are_no_common_centroid(self):
        gds, tile_path = compile_cell("aa_bb", "AA/BB")
        tile = read_tile(tile_path)
        ys = {}
        for slot in tile["slot"]:
            # gate centre 270 + 1000 nm from the slot edge that faces away from the buses
            offset = tile["pitch_y"] - 1270 if slot["fliph"] else 1270
            ys.setdefault(slot["label"], []).append(slot["y"] + offset)
        dy = sum(ys["B"]) / len(ys["B"]) - sum(ys["A"]) / len(ys["A"])
        values = self.assertVerdict(gds, tile_path, 1, f"centroids of A and B are {dy / 1000:.4f} um apart in y")
        self.assertEqual(values["centroid_A_B_dx_um"], "0.0000")

    def test_interdigitated_bounds_at_and_past_half_a_grid_step(self):
        # moving one of two A units moves A's centroid by half as much
        gds, tile_path = compile_cell("abab_id", "ABAB")
        cases = [
            ("x5", {"dx": -5}, 0, None),
            ("x6", {"dx": -6}, 1, "centroid of B is 1.3930 um from A in x, where 1.3900 um is wanted"),
            ("y5", {"dy": 5}, 0, None),
            ("y6", {"dy": 6}, 1, "centroid of B is -0.0030 um from A in y, where 0.0000 um is wanted"),
        ]
        tile = read_tile(tile_path)
        for name, move, code, says in cases:
            with self.subTest(name):
                edited = moved_unit(gds, tile, f"abab_id_{name}", slot_at(tile, 0, 0), **move)
                self.assertVerdict(edited, tile_path, code, says)

    def test_interdigitated_worst_pair_first_or_last(self):
        gds, tile_path = compile_cell("abcabc", "ABCABC")
        self.assertVerdict(gds, tile_path, 0)
        # A moved 20 nm (A-B 10 nm off) and C 12 nm (B-C 6 nm off), then the other way round
        tile = read_tile(tile_path)
        for name, a, c, says in (
            ("first", -20, 12, "centroid of B is 1.4000 um from A in x, where 1.3900 um is wanted"),
            ("last", -12, 20, "centroid of C is 1.4000 um from B in x, where 1.3900 um is wanted"),
        ):
            with self.subTest(name):

                def both(layout, cell, a=a, c=c):
                    move_unit(layout, cell, tile, slot_at(tile, 0, 0), a, 0)
                    move_unit(layout, cell, tile, slot_at(tile, 0, 2), c, 0)

                edited = edit_gds(gds, f"abcabc_{name}", both)
                self.assertVerdict(edited, tile_path, 1, says)

    def test_orientation_by_column_fails(self):
        gds, tile_path = compile_cell("abab_flip", "ABAB")
        tile = read_tile(tile_path)
        for slot in tile["slot"]:
            slot["flipv"] = slot["label"] == "B"
        gds, edited = render(tile, "abab_flip_by_column")
        values = self.assertVerdict(gds, edited, 1, "A has 0 drains left and 2 right of its gates")
        self.assertEqual(values["orientation_B"], "2 left, 0 right")

    def test_orientation_one_apart_passes(self):
        # B has one unit, so its counts differ by one
        gds, tile = compile_cell("aba", "ABA", "--kind", "common-centroid")
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["orientation_B"], "0 left, 1 right")

    def test_ring_without_a_side_fails(self):
        gds, tile = compile_cell("ring_side", "ABAB")

        def remove(layout, cell):
            for layer in RING_LAYERS:
                cell.shapes(layout.layer(*layer)).erase(left_side(layout, cell, layer))

        edited = edit_gds(gds, "ring_side_removed", remove)
        values = self.assertVerdict(edited, tile, 1, "no closed frame (1 polygons, 0 holes)")
        self.assertEqual(values["ring_activ_holes"], "0")

    def test_ring_gap_of_one_grid_step_fails(self):
        gds, tile = compile_cell("ring_gap", "ABAB")
        for layer, title in ((ACTIV, "Activ"), (METAL1, "Metal1"), (PSD, "pSD")):
            with self.subTest(title):

                def shorten(layout, cell):
                    shape = left_side(layout, cell, layer)
                    points = list(shape.polygon.each_point_hull())
                    top = sorted(points, key=lambda p: p.y)[-2:]
                    shape.polygon = db.Polygon([db.Point(p.x, p.y - 5) if p in top else p for p in points])

                edited = edit_gds(gds, f"ring_gap_{title}_cut", shorten)
                values = self.assertVerdict(edited, tile, 1, f"the ring {title} is no closed frame (1 polygons, 0 holes)")
                self.assertEqual(values[f"ring_{title.lower()}_holes"], "0")

    def test_gate_outside_the_ring_fails(self):
        gds, tile = compile_cell("outside", "ABAB")

        def add_gate(layout, cell):
            right = cell.bbox().right
            cell.shapes(layout.layer(1, 0)).insert(db.Box(right + 1000, 0, right + 2000, 1000))
            cell.shapes(layout.layer(5, 0)).insert(db.Box(right + 1250, -200, right + 1750, 1200))

        edited = edit_gds(gds, "outside_gate", add_gate)
        values = self.assertVerdict(edited, tile, 1, "1 of 5 gates lie outside the ring Activ opening")
        self.assertEqual(values["ring_activ_gates_inside"], "4 of 5")

    def test_ring_merged_into_a_device_fails(self):
        gds, tile_path = compile_cell("bridge", "ABAB")
        tile = read_tile(tile_path)
        inner_left = tile["ring"]["inner"]["x0"]
        first = tile["slot"][0]

        def bridge(layout, cell):
            # Activ from the ring's inner edge into the first unit's source
            y = first["y"] + 1500
            box = db.Box(inner_left - 100, y, first["x"] + 200, y + 100)
            cell.shapes(layout.layer(1, 0)).insert(box)

        edited = edit_gds(gds, "bridge_drawn", bridge)
        values = self.assertVerdict(edited, tile_path, 1, "1 of 4 gates lie outside the ring Activ opening")
        self.assertEqual(values["ring_activ_holes"], "1")

    def test_ptap_ring_psd_redrawn_on_nsd_fails(self):
        gds, tile_path = compile_inpair("psd_on_nsd")
        inner, outer = ring_frame(read_tile(tile_path))

        def redraw(layout, cell):
            for shape in ring_sides(layout, cell, PSD):
                cell.shapes(layout.layer(*NSD)).insert(shape.polygon)
                cell.shapes(layout.layer(*PSD)).erase(shape)

        edited = edit_gds(gds, "psd_on_nsd_redrawn", redraw)
        # the whole ring's Activ, 9.54 x 14.58 um less the 8.94 x 13.98 um opening
        area = f"{(outer.area() - inner.area()) / 1e6:.6f}"
        self.assertEqual(area, "14.112000")
        values = self.assertVerdict(edited, tile_path, 1, (
            "the ring pSD is no closed frame (0 polygons, 0 holes)",
            f"{area} um2 of the ring's Activ lie outside pSD",
            f"{area} um2 of the ptap ring's Activ lie on nSD",
        ))
        self.assertEqual(values["ring_activ_holes"], "1")

    def test_ntap_ring_nwell_deleted_fails(self):
        gds, tile_path = compile_pmirror("no_nwell")
        _, outer = ring_frame(read_tile(tile_path))
        edited = edit_gds(gds, "no_nwell_deleted", lambda layout, cell: cell.shapes(layout.layer(*NWELL)).clear())
        area = f"{outer.area() / 1e6:.6f}"
        values = self.assertVerdict(edited, tile_path, 1, f"{area} um2 of the ring and its opening lie outside NWell")
        self.assertEqual(values["ring_outside_nwell_um2"], area)
        self.assertEqual(values["ring_activ_holes"], "1")

    def test_ring_metal1_side_removed_fails(self):
        gds, tile_path = compile_inpair("metal1_side")
        inner, _ = ring_frame(read_tile(tile_path))
        # the ring net's label sits on the left side, so that side takes it
        # along; the Metal1 that ties the end dummy of each of the four rows
        # to the side stays as a polygon of its own
        cases = [
            ("right", right_side, "gates_dummy", "16"),
            ("left", left_side, "gates_total", "24"),
        ]
        for side, pick, figure, value in cases:
            with self.subTest(side):

                def remove(layout, cell):
                    cell.shapes(layout.layer(*METAL1)).erase(pick(layout, cell, METAL1))

                edited = edit_gds(gds, f"metal1_side_{side}_removed", remove)
                # the side's contacts lie under no Metal1 now
                values = self.assertVerdict(edited, tile_path, 1, (
                    "the ring Metal1 is no closed frame (5 polygons, 0 holes)",
                    f"the ring's {side} side runs {inner.height() / 1000:.4f} um without a contact (0 contacts)",
                ))
                self.assertEqual((values["ring_activ_holes"], values["ring_psd_holes"]), ("1", "1"))
                self.assertEqual(values[figure], value)

    def test_ring_contacts_of_one_side_removed_fails(self):
        gds, tile_path = compile_inpair("contacts_side")
        tile = read_tile(tile_path)
        inner, _ = ring_frame(tile)
        removed = []

        def remove(layout, cell):
            shapes = ring_contacts(layout, cell, tile, "left")
            removed.append(len(shapes))
            for shape in shapes:
                cell.shapes(layout.layer(*CONT)).erase(shape)

        edited = edit_gds(gds, "contacts_side_removed", remove)
        # (13.98 um - 2 x 0.07 um + 0.18 um) / 0.34 um, 41 contacts
        self.assertEqual(removed, [41])
        values = self.assertVerdict(edited, tile_path, 1, f"the ring's left side runs {inner.height() / 1000:.4f} um without a contact (0 contacts), over 0.3400 um")
        self.assertEqual(values["ring_contacts_left"], "0")
        self.assertEqual(values["ring_contacts_right"], "41")
        self.assertEqual(values["ring_metal1_holes"], "1")

    def test_ring_contact_gap_at_and_past_one_pitch(self):
        # a middle contact of the bottom side moved along it by d leaves
        # 180 + d nm to its neighbour
        gds, tile_path = compile_inpair("contact_gap")
        tile = read_tile(tile_path)
        for d, code, gap in ((160, 0, "0.3400"), (165, 1, "0.3450")):
            with self.subTest(d):

                def shift(layout, cell):
                    shapes = ring_contacts(layout, cell, tile, "bottom")
                    shapes[len(shapes) // 2].transform(db.Trans(d, 0))

                edited = edit_gds(gds, f"contact_gap_{d}", shift)
                says = f"the ring's bottom side runs {gap} um without a contact (26 contacts), over 0.3400 um" if code else None
                values = self.assertVerdict(edited, tile_path, code, says)
                self.assertEqual(values["ring_contact_gap_bottom_um"], gap)

    def test_ring_contact_worst_side_first_or_last(self):
        gds, tile_path = compile_inpair("contact_sides")
        tile = read_tile(tile_path)
        for worst, bottom, left in (("bottom", 170, 165), ("left", 165, 170)):
            with self.subTest(worst):

                def shift(layout, cell):
                    shapes = ring_contacts(layout, cell, tile, "bottom")
                    shapes[len(shapes) // 2].transform(db.Trans(bottom, 0))
                    shapes = ring_contacts(layout, cell, tile, "left")
                    shapes[len(shapes) // 2].transform(db.Trans(0, left))

                edited = edit_gds(gds, f"contact_sides_{worst}", shift)
                values = self.assertVerdict(edited, tile_path, 1, f"the ring's {worst} side runs 0.3500 um without a contact")
                self.assertEqual((values["ring_contact_gap_bottom_um"], values["ring_contact_gap_left_um"]), (f"{(180 + bottom) / 1000:.4f}", f"{(180 + left) / 1000:.4f}"))

    def test_ring_psd_at_and_past_the_activ_edge(self):
        # the ring's pSD redrawn as its Activ, then with the outer 5 nm of the
        # left side cut off
        gds, tile_path = compile_inpair("psd_edge")
        _, outer = ring_frame(read_tile(tile_path))
        for cut, code, bare in ((0, 0, "0.000000"), (5, 1, f"{5 * outer.height() / 1e6:.6f}")):
            with self.subTest(cut):

                def redraw(layout, cell):
                    activ = db.Region([s.polygon for s in ring_sides(layout, cell, ACTIV)])
                    strip = db.Region(db.Box(outer.left, outer.bottom, outer.left + cut, outer.top))
                    replace_layer(layout, cell, PSD, activ - strip)

                edited = edit_gds(gds, f"psd_edge_{cut}", redraw)
                says = f"{bare} um2 of the ring's Activ lie outside pSD" if code else None
                values = self.assertVerdict(edited, tile_path, code, says)
                self.assertEqual(values["ring_activ_outside_psd_um2"], bare)
                self.assertEqual(values["ring_psd_holes"], "1")

    def test_ring_nwell_at_and_past_the_activ_edge(self):
        # the NWell redrawn on the ring's outer edge, then 5 nm short of it on the left
        gds, tile_path = compile_pmirror("nwell_edge")
        _, outer = ring_frame(read_tile(tile_path))
        for cut, code, bare in ((0, 0, "0.000000"), (5, 1, f"{5 * outer.height() / 1e6:.6f}")):
            with self.subTest(cut):
                box = db.Box(outer.left + cut, outer.bottom, outer.right, outer.top)
                edited = edit_gds(gds, f"nwell_edge_{cut}", lambda layout, cell: replace_layer(layout, cell, NWELL, db.Region(box)))
                says = f"{bare} um2 of the ring and its opening lie outside NWell" if code else None
                values = self.assertVerdict(edited, tile_path, code, says)
                self.assertEqual(values["ring_outside_nwell_um2"], bare)

    def test_opposite_implant_on_the_ring_fails(self):
        # a 5 nm square in the middle of the left side
        cases = [
            ("nsd", compile_inpair, NSD, "ptap", "nSD"),
            ("nwell", compile_inpair, NWELL, "ptap", "NWell"),
            ("psd", compile_pmirror, PSD, "ntap", "pSD"),
        ]
        for name, build, layer, ring, title in cases:
            with self.subTest(name):
                gds, tile_path = build(f"opposite_{name}")
                _, outer = ring_frame(read_tile(tile_path))
                x = outer.left + 200
                y = outer.center().y

                def add(layout, cell):
                    cell.shapes(layout.layer(*layer)).insert(db.Box(x, y, x + 5, y + 5))

                edited = edit_gds(gds, f"opposite_{name}_added", add)
                values = self.assertVerdict(edited, tile_path, 1, f"0.000025 um2 of the {ring} ring's Activ lie on {title}")
                self.assertEqual(values[f"ring_activ_on_{name}_um2"], "0.000025")

    def test_unreadable_inputs_are_errors(self):
        gds, tile_path = compile_cell("errors", "ABAB")
        folder = run_folder / "errors"
        garbled = folder / "garbled.tile.toml"
        garbled.write_text(tile_path.read_text()[:200] + "\n[[slot\n")
        junk = folder / "junk.gds"
        junk.write_bytes(b"not a stream file\n" * 8)
        cases = [
            ("missing gds", folder / "none.gds", tile_path, "no such file"),
            ("missing tile", gds, folder / "none.tile.toml", "no such file"),
            ("garbled tile", gds, garbled, "tile description"),
            ("junk gds", junk, tile_path, "GDS"),
        ]
        for name, g, t, says in cases:
            with self.subTest(name):
                self.assertVerdict(g, t, 2, says)

    def test_description_errors(self):
        gds, tile_path = compile_cell("described", "ABAB")
        tile = read_tile(tile_path)
        no_device = dict(tile, label=tile["label"] + [{"name": "C", "nets": {"d": "dc", "g": "gc", "s": "sc"}}])
        no_key = {k: v for k, v in tile.items() if k != "pitch_x"}
        rhigh = dict(tile, unit=dict(tile["unit"], device="rhigh"))
        unknown = dict(tile, unit=dict(tile["unit"], device="sg13_hv_nmos"))
        no_ring = dict(tile, ring=dict(tile["ring"], kind="nokit"))
        cases = [
            ("label with no device", no_device, "no net is labelled 'gc'"),
            ("missing key", no_key, "has no 'pitch_x'"),
            ("rhigh labels with MOS nets", rhigh, "the nets of label 'A' has no 'a'"),
            ("unknown device", unknown, "unknown device 'sg13_hv_nmos'"),
            ("unknown ring", no_ring, "unknown ring 'nokit' (known: ptap, ntap)"),
        ]
        for name, edited, says in cases:
            with self.subTest(name):
                path = run_folder / "described" / f"{name.replace(' ', '_')}.tile.toml"
                write_tile(edited, path)
                self.assertVerdict(gds, path, 2, says)

    def test_no_ring_is_an_error(self):
        gds, tile = compile_cell("ringless", "ABAB")

        def remove(layout, cell):
            for layer in RING_LAYERS:
                for shape in ring_sides(layout, cell, layer):
                    cell.shapes(layout.layer(*layer)).erase(shape)

        edited = edit_gds(gds, "ringless_removed", remove)
        self.assertVerdict(edited, tile, 2, "no ring Activ")


if __name__ == "__main__":
    unittest.main()


GROUPS = ROOT / "tests" / "cases" / "groups" / "twogroups.toml"


def compile_list(name, text):
    folder = run_folder / name
    folder.mkdir()
    listing = folder / "cells.toml"
    listing.write_text(text)
    victile("cells", "--list", str(listing), "-o", str(folder))
    return folder / "twogroups.gds", folder / "twogroups.tile.toml"


class Groups(unittest.TestCase):
    assertVerdict = Verdicts.assertVerdict

    def test_two_groups_pass_each_by_its_kind(self):
        gds, tile = compile_list("groups", GROUPS.read_text())
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["group_inpair_kind"], "common-centroid")
        self.assertEqual(values["group_tail_kind"], "common-centroid")
        # the tail's diode and output share the gate net bias, and each
        # label is counted by its own drain
        self.assertEqual(values["gates_C"], "2")
        self.assertEqual(values["gates_D"], "2")
        self.assertEqual(values["gates_total"], "10")

    def test_a_non_centroid_group_fails_and_the_other_passes(self):
        text = GROUPS.read_text().replace('pattern = "ABBACDDC"', 'pattern = "AABBCDDC"')
        gds, tile = compile_list("groups_aabb", text)
        rc, values, last, out = run_check(gds, tile)
        self.assertEqual(rc, 1, out)
        self.assertIn("group inpair: centroids of A and B", last)
        self.assertNotIn("group tail", last)
        self.assertEqual(values["centroid_C_D_dx_um"], "0.0000")

    def test_a_missing_slot_fails(self):
        gds, tile = compile_list("groups_slot", GROUPS.read_text())
        description = read_tile(tile)
        description["slot"] = description["slot"][:-1]
        edited = run_folder / "groups_slot" / "edited.tile.toml"
        write_tile(description, edited)
        self.assertVerdict(gds, edited, 1, "the layout holds 10 gates, where the description's 9 slots of 1 place 9")

    def test_a_group_naming_a_label_twice_is_an_error(self):
        gds, tile = compile_list("groups_twice", GROUPS.read_text())
        description = read_tile(tile)
        description["group"][1]["labels"] = ["A", "D"]
        edited = run_folder / "groups_twice" / "edited.tile.toml"
        write_tile(description, edited)
        self.assertVerdict(gds, edited, 2, "group 'tail' names label 'A', which is no label of its own")
