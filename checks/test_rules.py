import json
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

import drawn
import wide_space

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"
VICTILE = ROOT / "target" / "release" / "victile"
SCRIPTS = ("latch_up", "wide_space", "contacts")
VERDICT = {"pass": 0, "fail": 1}

# reported figures are read to 1 nm, and a distance found by growing the
# ties may read up to 1 nm long
TOLERANCE = 0.0015

run_folder = None


def setUpModule():
    global run_folder
    run_folder = Path(tempfile.mkdtemp(prefix="rules-"))


def tearDownModule():
    shutil.rmtree(run_folder)


def kit_rules():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def disagreements(tech, rules, kit):
    """Each value that the scripts read against the kit's DRC rule table,
    in which Metal2 to Metal5 share the rules Mn."""

    def kit_name(rule):
        name = rule.replace(".", "_")
        return "Mn" + name[2:] if name[:2] in ("M2", "M3", "M4", "M5") else name

    found = []
    wanted = [(rule, rules.get(rule)) for rule in ("LU.a", "LU.b", "Cnt.a", "CntB.a", "CntB.a1")]
    for row in tech["wide_space"]:
        rule = row["rule"]
        wanted += [(rule, rules.get(rule)), (f"{rule}_w", row["width"]), (f"{rule}_cr", row["run"])]
    for rule, ours in wanted:
        theirs = kit.get(kit_name(rule))
        if ours is None or theirs is None or abs(ours - theirs) > 1e-9:
            found.append(f"{rule}: {ours} against the kit's {theirs}")
    return found


def run(script, gds, *extra):
    done = subprocess.run(
        [sys.executable, str(ROOT / "checks" / f"{script}.py"), str(gds), *extra],
        capture_output=True,
        text=True,
        timeout=120,
    )
    return done.returncode, done.stdout


def figures(stdout):
    last = stdout.strip().splitlines()[-1]
    head = last.split(":")[0]
    return dict(token.split("=", 1) for token in head.split()[2:])


def draw(shapes, parts, path):
    tech, _ = drawn.read_tech()
    layout = db.Layout()
    layout.dbu = drawn.DBU
    top = layout.create_cell("case")

    def nm(value):
        return drawn.nm(value)

    def put(shape):
        if "part" in shape:
            for inner in parts[shape["part"]]:
                put(inner)
            return
        layer = layout.layer(*tech["layers"][shape["layer"]])
        if "box" in shape:
            top.shapes(layer).insert(db.Box(*[nm(v) for v in shape["box"]]))
        else:
            top.shapes(layer).insert(db.Polygon([db.Point(nm(x), nm(y)) for x, y in shape["points"]]))

    for shape in shapes:
        put(shape)
    layout.write(str(path))
    return path


class Cases(unittest.TestCase):
    def run_cases(self, script):
        book = tomllib.loads((CASES / f"{script}.toml").read_text())
        parts = book.get("parts", {})
        self.assertGreater(len(book["case"]), 0)
        for case in book["case"]:
            with self.subTest(case=case["name"]):
                gds = draw(case["shapes"], parts, run_folder / f"{script}_{case['name']}.gds")
                code, out = run(script, gds)
                self.assertEqual(code, VERDICT[case["verdict"]], out)
                found = figures(out)
                for rule, expected in case["figures"].items():
                    self.assertIn(rule, found, out)
                    if isinstance(expected, str):
                        self.assertEqual(found[rule], expected, out)
                    else:
                        self.assertAlmostEqual(float(found[rule]), expected, delta=TOLERANCE, msg=out)

    def test_latch_up_cases(self):
        self.run_cases("latch_up")

    def test_wide_space_cases(self):
        self.run_cases("wide_space")

    def test_contact_cases(self):
        self.run_cases("contacts")


class KitValues(unittest.TestCase):
    def test_the_rules_agree_with_the_kit_rule_table(self):
        tech, rules = drawn.read_tech()
        self.assertEqual(disagreements(tech, rules, kit_rules()), [])
        self.assertEqual(len(tech["wide_space"]), 11)

    def test_a_wrong_value_is_caught(self):
        tech, rules = drawn.read_tech()
        kit = kit_rules()
        kit["Mn_e_w"] = 0.4
        kit["LU_b"] = 10.0
        found = disagreements(tech, rules, kit)
        self.assertIn("LU.b: 20.0 against the kit's 10.0", found)
        self.assertEqual(sum(f.endswith(".e_w: 0.39 against the kit's 0.4") for f in found), 4)


class BadInput(unittest.TestCase):
    def test_a_missing_gds_is_an_error(self):
        for script in SCRIPTS:
            code, out = run(script, run_folder / "nothing.gds")
            self.assertEqual(code, 2, out)
            self.assertIn("no such file", out)

    def test_a_garbled_gds_is_an_error(self):
        garbled = run_folder / "garbled.gds"
        garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
        for script in SCRIPTS:
            code, out = run(script, garbled)
            self.assertEqual(code, 2, out)
            self.assertIn("ERROR", out)

    def test_two_top_cells_are_an_error(self):
        layout = db.Layout()
        layout.create_cell("one")
        layout.create_cell("two")
        path = run_folder / "two_tops.gds"
        layout.write(str(path))
        for script in SCRIPTS:
            code, out = run(script, path)
            self.assertEqual(code, 2, out)
            self.assertIn("2 top cells", out)

    def test_a_wrong_command_line_is_an_error(self):
        for script in SCRIPTS:
            code, out = run(script, run_folder / "a.gds", "extra")
            self.assertEqual(code, 2, out)
            self.assertIn("usage", out)

    def test_a_garbled_technology_file_is_an_error(self):
        path = run_folder / "garbled.toml"
        path.write_text("[layers\n")
        with self.assertRaises(drawn.CheckError):
            drawn.read_tech(path)

    def test_a_technology_file_without_wide_rules_is_an_error(self):
        tech, rules = drawn.read_tech()
        gds = draw([{"layer": "Metal1", "box": [0, 0, 1, 1]}], {}, run_folder / "plain.gds")
        bare = dict(tech)
        del bare["wide_space"]
        with self.assertRaises(drawn.CheckError):
            wide_space.measure(drawn.Drawn(gds, (bare, rules)))


class CompiledCells(unittest.TestCase):
    def compile(self, name, *args):
        folder = run_folder / name
        folder.mkdir()
        done = subprocess.run([str(VICTILE), "array", *args, "-o", str(folder / name)], capture_output=True, text=True)
        return done, folder / f"{name}.gds"

    def test_inpair_passes_every_script(self):
        done, gds = self.compile("inpair", "--unit", "sg13_lv_nmos:w=2u,l=0.5u", "--pattern", "ABBA/BAAB", "--dummies", "1")
        self.assertEqual(done.returncode, 0, done.stderr)
        for script in SCRIPTS:
            code, out = run(script, gds)
            self.assertEqual(code, 0, out)

    def test_the_shrunk_contact_of_inpair_is_caught(self):
        done, gds = self.compile("shrunk", "--unit", "sg13_lv_nmos:w=2u,l=0.5u", "--pattern", "ABBA/BAAB", "--dummies", "1")
        self.assertEqual(done.returncode, 0, done.stderr)
        layout = db.Layout()
        layout.read(str(gds))
        shapes = layout.top_cell().shapes(layout.layer(*drawn.read_tech()[0]["layers"]["Cont"]))
        first = next(iter(shapes.each()))
        box = first.box
        shapes.replace(first, db.Box(box.left, box.bottom, box.left + 110, box.top))
        layout.write(str(gds))
        code, out = run("contacts", gds)
        self.assertEqual(code, 1, out)
        self.assertIn("CntB.a=0.110x0.160", out)

    def test_a_tile_just_inside_lu_b_is_drawn_and_measured_alike(self):
        pattern = "/".join(("AB" if row % 2 == 0 else "BA") * 13 for row in range(4))
        unit = "sg13_lv_nmos:w=10u,l=0.63u"
        done, gds = self.compile("inside", "--unit", unit, "--pattern", pattern)
        self.assertEqual(done.returncode, 0, done.stderr)
        code, out = run("latch_up", gds)
        self.assertEqual(code, 0, out)
        self.assertEqual(figures(out)["LU.b"], "19.955")

    def test_the_tile_of_four_rows_of_32_is_refused(self):
        pattern = "/".join(("AB" if row % 2 == 0 else "BA") * 16 for row in range(4))
        done, gds = self.compile("wide", "--unit", "sg13_lv_nmos:w=10u,l=0.5u", "--pattern", pattern)
        self.assertEqual(done.returncode, 1)
        self.assertIn("past LU.b", done.stderr)
        self.assertFalse(gds.exists())


if __name__ == "__main__":
    unittest.main()
