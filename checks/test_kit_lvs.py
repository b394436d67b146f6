import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import kit_lvs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_lvs"
VICTILE = ROOT / "target" / "release" / "victile"
SCRIPT = ROOT / "checks" / "kit_lvs.py"
INPAIR = ["array", "--unit", "sg13_lv_nmos:w=2u,l=0.5u", "--pattern", "ABBA/BAAB", "--dummies", "1", "--ring", "ptap"]


def run_script(*args, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, env=env)
    return result.returncode, result.stdout + result.stderr


class ReadStatus(unittest.TestCase):
    def test_a_matching_log_passes(self):
        self.assertEqual(kit_lvs.read_status(CASES / "match"), (True, "netlists match"))

    def test_a_mismatching_log_fails(self):
        matched, reason = kit_lvs.read_status(CASES / "mismatch")
        self.assertFalse(matched)
        self.assertEqual(reason, "status FAIL, Comparison mode: FAIL (netlists do not match).")

    def test_a_missing_folder_fails(self):
        self.assertEqual(kit_lvs.read_status(CASES / "nofolder"), (False, "no run folder"))

    def test_a_missing_log_fails(self):
        # the deck's own log says the netlists match, but run_lvs.py's log is missing
        self.assertEqual(kit_lvs.read_status(CASES / "no_log"), (False, "no run log"))

    def test_a_log_without_status_fails(self):
        self.assertEqual(kit_lvs.read_status(CASES / "no_status"), (False, "no status line"))

    def test_two_status_lines_fail(self):
        self.assertEqual(kit_lvs.read_status(CASES / "two_status"), (False, "2 status lines"))

    def test_two_run_logs_fail(self):
        self.assertEqual(kit_lvs.read_status(CASES / "two_logs"), (False, "2 run logs"))

    def test_a_pass_without_its_outcome_fails(self):
        self.assertEqual(kit_lvs.read_status(CASES / "no_outcome"), (False, "status PASS, but 0 outcome lines"))


class DeviceFree(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kit_lvs_free_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def stack(self):
        stem = self.folder / "stack"
        subprocess.run([str(VICTILE), "vias", "--from", "Metal1", "--to", "Metal3", "--w", "2", "-o", str(stem)], check=True, capture_output=True)
        return stem

    def run_folder(self, extracted):
        run = self.folder / "run"
        run.mkdir()
        (run / "stack_extracted.cir").write_text(extracted)
        return run

    def test_an_empty_extraction_and_one_net_pass(self):
        stem = self.stack()
        run = self.run_folder("* Extracted by KLayout\n")
        matched, reason = kit_lvs.device_free(str(run), f"{stem}.gds", ["a"])
        self.assertTrue(matched, reason)
        self.assertIn("the one-net check stands in: ONE_NET PASS", reason)

    def test_a_device_in_the_extraction_fails(self):
        stem = self.stack()
        run = self.run_folder("* Extracted by KLayout\n.SUBCKT stack a\nM1 a a a a sg13_lv_nmos W=1u L=1u\n.ENDS stack\n")
        matched, reason = kit_lvs.device_free(str(run), f"{stem}.gds", ["a"])
        self.assertFalse(matched)
        self.assertIn("where no device is drawn", reason)

    def test_a_wrong_port_fails_the_one_net_check(self):
        stem = self.stack()
        run = self.run_folder("")
        matched, reason = kit_lvs.device_free(str(run), f"{stem}.gds", ["b"])
        self.assertFalse(matched)
        self.assertIn("ONE_NET FAIL", reason)

    def test_no_extracted_netlist_fails(self):
        stem = self.stack()
        run = self.folder / "empty"
        run.mkdir()
        self.assertEqual(kit_lvs.device_free(str(run), f"{stem}.gds", ["a"]), (False, "no extracted netlist"))

    def test_the_cards_of_a_cdl_are_counted(self):
        cdl = self.folder / "x.cdl"
        cdl.write_text("* x\n.subckt x a b\nMA1 a b a a sg13_lv_nmos w=1u l=1u ng=1\n.ends x\n")
        self.assertEqual(kit_lvs.cdl_ports_and_cards(str(cdl)), (["a", "b"], 1))
        cdl.write_text("* nothing\n")
        with self.assertRaises(kit_lvs.InputError):
            kit_lvs.cdl_ports_and_cards(str(cdl))


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kit_lvs_"))
        self.build = self.folder / "build"
        self.build.mkdir()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def compile_inpair(self):
        subprocess.run([str(VICTILE), *INPAIR, "-o", str(self.build / "inpair")], check=True, capture_output=True)

    def test_bad_input_is_an_error(self):
        code, out = run_script(self.folder / "nofolder", self.folder / "runs")
        self.assertEqual(code, 2, out)
        self.assertEqual(out, f"KIT_LVS ERROR: BUILD: folder '{self.folder / 'nofolder'}' does not exist\n")
        code, out = run_script(self.build, self.folder / "runs")
        self.assertEqual((code, out), (2, f"KIT_LVS ERROR: BUILD: no GDS in '{self.build}'\n"))
        code, out = run_script(self.build, self.folder / "runs", "--jobs", "two")
        self.assertEqual(code, 2, out)
        self.assertEqual(len(out.splitlines()), 1, out)
        self.assertIn("--jobs", out)
        self.assertFalse((self.folder / "runs").exists())

    def test_a_missing_kit_is_an_error(self):
        self.compile_inpair()
        env = dict(os.environ, PDK_ROOT=str(self.folder / "nokit"))
        code, out = run_script(self.build, self.folder / "runs", env=env)
        self.assertEqual(code, 2, out)
        self.assertIn("KIT_LVS ERROR: PDK_ROOT: no ", out)
        env.pop("PDK_ROOT")
        code, out = run_script(self.build, self.folder / "runs", env=env)
        self.assertEqual((code, out), (2, "KIT_LVS ERROR: PDK_ROOT: not set\n"))

    def test_a_cell_without_its_cdl_fails(self):
        self.compile_inpair()
        (self.build / "inpair.cdl").unlink()
        code, out = run_script(self.build, self.folder / "runs")
        self.assertEqual(code, 1, out)
        self.assertIn("inpair = no match (no CDL view)", out)

    def test_inpair_matches_and_its_spice_view_does_not(self):
        self.compile_inpair()
        shutil.copy(self.build / "inpair.gds", self.build / "spiceview.gds")
        shutil.copy(self.build / "inpair.spice", self.build / "spiceview.cdl")
        code, out = run_script(self.build, self.folder / "runs", "--jobs", "2")
        self.assertEqual(code, 1, out)
        self.assertIn("inpair = match (netlists match)", out)
        self.assertIn("spiceview = no match (status FAIL, Comparison mode: FAIL (netlists do not match).)", out)
        self.assertIn("KIT_LVS FAIL: 1 of 2 cells do not match: spiceview", out)
        self.assertTrue((self.folder / "runs" / "inpair" / "inpair.lvsdb").is_file())

        (self.build / "spiceview.gds").unlink()
        code, out = run_script(self.build, self.folder / "runs")
        self.assertEqual(code, 0, out)
        self.assertTrue(out.endswith("KIT_LVS PASS: 1 of 1 cells match, and the one-net check stands in for 0 without a device\n"), out)


if __name__ == "__main__":
    unittest.main()
