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
RING_LAYERS = [(1, 0), (14, 0), (8, 0)]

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
    lines = [f"{k} = {toml_value(v)}" for k, v in table.items() if not isinstance(v, (dict, list))]
    for key, value in table.items():
        name = f"{prefix}{key}"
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


def move_slot(tile, row, column, dx=0, dy=0):
    for slot in tile["slot"]:
        if slot["row"] == row and slot["column"] == column:
            slot["x"] += dx
            slot["y"] += dy
            return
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
        if says:
            self.assertIn(says, last, text)
        return values

    def test_inpair_passes(self):
        gds, tile = compile_cell("inpair", "ABBA/BAAB", "--dummies", "1")
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["centroid_A_x_um"], values["centroid_B_x_um"])
        self.assertEqual(values["orientation_A"], "2 left, 2 right")
        self.assertEqual(values["ring_holes"], "1")
        self.assertEqual(values["ring_gates_inside"], "24 of 24")

    def test_pmos_in_an_ntap_ring_passes(self):
        gds, tile = compile_cell("pinpair", "ABBA/BAAB", "--dummies", "1", "--ring", "ntap", unit="sg13_lv_pmos:w=2u,l=0.5u")
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["ring_gates_inside"], "24 of 24")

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
        self.assertEqual(values["ring_bodies_inside"], "4 of 4")
        # the unit pitch is 1.32 um
        self.assertEqual(values["interdigit_A_B_dx_um"], "1.3200")
        gds, tile = compile_cell("rabba", "ABBA", "--ring", "ntap", unit=unit)
        values = self.assertVerdict(gds, tile, 0)
        self.assertEqual(values["kind"], "common-centroid")
        gds, tile = compile_cell("raabb", "AABB", "--ring", "ntap", "--kind", "common-centroid", unit=unit)
        self.assertVerdict(gds, tile, 1, "centroids of A and B are 2.6400 um apart in x")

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
        # From the description: A sits in slots 0 and 2 at x = 1000 and 3780 nm,
        # B in slots 1 and 3 at x = 2390 and 5170 nm; each gate centre is its
        # slot x + pitch_x / 2 = slot x + 695 nm, so A is at (1695 + 4475) / 2
        # = 3085 nm and B at (3085 + 5865) / 2 = 4475 nm.
        # From the unit: the gate starts 70 + 160 + 110 = 340 nm into the
        # 1180 nm Activ (Cnt.c, Cnt.a, Cnt.f) and is 500 nm long, so its centre
        # is the Activ centre, 590 nm; the slot adds half of Act.b, 105 nm, on
        # each side, so the gate centre is 695 nm from the slot edge, the slot
        # centre, flipped or not. The first slot edge is the ring margin,
        # 500 + 400 + 100 = 1000 nm (space, ring width, implant; 4 x 1390 nm of
        # slots need no padding for 6 x 515 nm of risers), so
        # A = 1000 + 695 + 1390 x (0 + 2) / 2 = 3085 nm and
        # B = 1000 + 695 + 1390 x (1 + 3) / 2 = 4475 nm.
        # In y the gate is 180 + 90 = 270 nm above the slot edge (Gat.c, half
        # Gat.b) and 2000 / 2 nm into the Activ: 1000 + 270 + 1000 = 2270 nm.
        gds, tile_path = compile_cell("abab_hand", "ABAB")
        tile = read_tile(tile_path)
        half = tile["pitch_x"] / 2
        for label, expected in (("A", 3085), ("B", 4475)):
            xs = [s["x"] + half for s in tile["slot"] if s["label"] == label]
            self.assertEqual(sum(xs) / len(xs), expected)
        values = self.assertVerdict(gds, tile_path, 0)
        self.assertAlmostEqual(float(values["centroid_A_x_um"]), 3.085, delta=0.001)
        self.assertAlmostEqual(float(values["centroid_B_x_um"]), 4.475, delta=0.001)
        self.assertAlmostEqual(float(values["centroid_A_y_um"]), 2.270, delta=0.001)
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

    def test_common_centroid_x_bound_at_and_past_half_a_pitch(self):
        # A sits at columns 0, 2 and 1, 2 (1.25 pitches), B at 1, 3 and 0, 3
        # (1.75 pitches): 695 nm apart, exactly half a pitch
        gds, tile_path = compile_cell("abab_baab", "ABAB/BAAB")
        values = self.assertVerdict(gds, tile_path, 0)
        self.assertEqual(values["centroid_A_B_dx_um"], "0.6950")
        # one A moved 5 nm left moves A's centroid 1.25 nm: 696.25 nm apart
        tile = read_tile(tile_path)
        move_slot(tile, 0, 0, dx=-5)
        gds, tile_path = render(tile, "abab_baab_past")
        self.assertVerdict(gds, tile_path, 1, "centroids of A and B are 0.6963 um apart in x")

    def test_common_centroid_y_bound_at_and_past_half_a_pitch(self):
        # the rows of a compiled cell lie several um apart, so the bound is
        # brought to the measured distance by editing pitch_y, not the layout
        gds, tile_path = compile_cell("aa_bb", "AA/BB")
        tile = read_tile(tile_path)
        ys = {}
        for slot in tile["slot"]:
            # gate centre 270 + 1000 nm from the slot edge that faces away from the buses
            offset = tile["pitch_y"] - 1270 if slot["fliph"] else 1270
            ys.setdefault(slot["label"], []).append(slot["y"] + offset)
        dy = sum(ys["B"]) / len(ys["B"]) - sum(ys["A"]) / len(ys["A"])
        self.assertEqual(dy, int(dy))
        tile["pitch_y"] = int(2 * dy)
        write_tile(tile, tile_path)
        self.assertVerdict(gds, tile_path, 0)
        tile["pitch_y"] = int(2 * dy) - 1
        write_tile(tile, tile_path)
        self.assertVerdict(gds, tile_path, 1, f"centroids of A and B are {dy / 1000:.4f} um apart in y")

    def test_interdigitated_bounds_at_and_past_half_a_grid_step(self):
        # moving one of two A units moves A's centroid by half as much
        gds, tile_path = compile_cell("abab_id", "ABAB")
        cases = [
            ("x5", {"dx": -5}, 0, None),
            ("x6", {"dx": -6}, 1, "centroid of B is 1.3930 um from A in x, where 1.3900 um is wanted"),
            ("y5", {"dy": 5}, 0, None),
            ("y6", {"dy": 6}, 1, "centroid of B is -0.0030 um from A in y, where 0.0000 um is wanted"),
        ]
        for name, move, code, says in cases:
            with self.subTest(name):
                tile = read_tile(tile_path)
                move_slot(tile, 0, 0, **move)
                gds, edited = render(tile, f"abab_id_{name}")
                self.assertVerdict(gds, edited, code, says)

    def test_interdigitated_worst_pair_first_or_last(self):
        gds, tile_path = compile_cell("abcabc", "ABCABC")
        self.assertVerdict(gds, tile_path, 0)
        # A moved 20 nm (A-B 10 nm off) and C 12 nm (B-C 6 nm off), then the other way round
        for name, a, c, says in (
            ("first", -20, 12, "centroid of B is 1.4000 um from A in x, where 1.3900 um is wanted"),
            ("last", -12, 20, "centroid of C is 1.4000 um from B in x, where 1.3900 um is wanted"),
        ):
            with self.subTest(name):
                tile = read_tile(tile_path)
                move_slot(tile, 0, 0, dx=a)
                move_slot(tile, 0, 2, dx=c)
                gds, edited = render(tile, f"abcabc_{name}")
                self.assertVerdict(gds, edited, 1, says)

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
        self.assertEqual(values["ring_holes"], "0")

    def test_ring_gap_of_one_grid_step_fails(self):
        gds, tile = compile_cell("ring_gap", "ABAB")

        def shorten(layout, cell):
            shape = left_side(layout, cell, (1, 0))
            points = list(shape.polygon.each_point_hull())
            top = sorted(points, key=lambda p: p.y)[-2:]
            shape.polygon = db.Polygon([db.Point(p.x, p.y - 5) if p in top else p for p in points])

        edited = edit_gds(gds, "ring_gap_cut", shorten)
        values = self.assertVerdict(edited, tile, 1, "no closed frame (1 polygons, 0 holes)")
        self.assertEqual(values["ring_holes"], "0")

    def test_gate_outside_the_ring_fails(self):
        gds, tile = compile_cell("outside", "ABAB")

        def add_gate(layout, cell):
            right = cell.bbox().right
            cell.shapes(layout.layer(1, 0)).insert(db.Box(right + 1000, 0, right + 2000, 1000))
            cell.shapes(layout.layer(5, 0)).insert(db.Box(right + 1250, -200, right + 1750, 1200))

        edited = edit_gds(gds, "outside_gate", add_gate)
        values = self.assertVerdict(edited, tile, 1, "1 of 5 gates lie outside the ring opening")
        self.assertEqual(values["ring_gates_inside"], "4 of 5")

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
        values = self.assertVerdict(edited, tile_path, 1, "1 of 4 gates lie outside the ring opening")
        self.assertEqual(values["ring_holes"], "1")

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
        cases = [
            ("label with no device", no_device, "no net is labelled 'gc'"),
            ("missing key", no_key, "has no 'pitch_x'"),
            ("rhigh labels with MOS nets", rhigh, "the nets of label 'A' has no 'a'"),
            ("unknown device", unknown, "unknown device 'sg13_hv_nmos'"),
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
