import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT = os.path.join(ROOT, "veriloga", "fit.py")
DATASHEET = os.path.join(ROOT, "doc", "datasheet")
MODEL = os.path.join(ROOT, "veriloga", "ota_fd.va")

spec = importlib.util.spec_from_file_location("fit", FIT)
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)


def run_fit(datasheet, output):
    return subprocess.run(
        [sys.executable, FIT, datasheet, "-o", output], capture_output=True, text=True, timeout=120
    )


class Generator(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="fit_")
        self.addCleanup(shutil.rmtree, self.folder)
        self.output = os.path.join(self.folder, "ota_fd.va")

    def copied_datasheet(self):
        copy = os.path.join(tempfile.mkdtemp(dir=self.folder), "datasheet")
        shutil.copytree(DATASHEET, copy)
        return copy

    def edited_datasheet(self, change):
        copy = self.copied_datasheet()
        path = os.path.join(copy, "figures.csv")
        with open(path) as handle:
            lines = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join(change(lines)) + "\n")
        return copy

    def assert_refused(self, result):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
        self.assertFalse(os.path.exists(self.output))

    def test_the_committed_model_is_what_fit_writes(self):
        result = run_fit(DATASHEET, self.output)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.output) as written, open(MODEL) as committed:
            self.assertEqual(written.read(), committed.read())

    def test_a_missing_figure_is_refused(self):
        datasheet = self.edited_datasheet(lambda lines: [l for l in lines if not l.startswith("step,tt,slew_v_us,")])
        result = run_fit(datasheet, self.output)
        self.assert_refused(result)
        self.assertIn("step.slew_v_us", result.stderr)

    def test_a_garbled_or_infinite_figure_is_refused(self):
        for value in ("41.9x", "", "nan", "inf"):
            with self.subTest(value=value):
                datasheet = self.edited_datasheet(
                    lambda lines: [
                        f"step,tt,slew_v_us,{value}" if l.startswith("step,tt,slew_v_us,") else l for l in lines
                    ]
                )
                result = run_fit(datasheet, self.output)
                self.assert_refused(result)
                self.assertIn("step.slew_v_us", result.stderr)

    def test_a_figure_given_twice_must_agree(self):
        def doubled(value):
            return lambda lines: lines + [f"step,tt,slew_v_us,{value}"]

        with open(os.path.join(DATASHEET, "figures.csv")) as handle:
            slew = next(l for l in handle if l.startswith("step,tt,slew_v_us,")).strip().split(",")[3]
        result = run_fit(self.edited_datasheet(doubled(slew)), self.output)
        self.assertEqual(result.returncode, 0, result.stderr)
        os.remove(self.output)
        result = run_fit(self.edited_datasheet(doubled(99.0)), self.output)
        self.assert_refused(result)
        self.assertIn("step.slew_v_us", result.stderr)

    def test_a_figure_at_another_corner_is_not_read(self):
        datasheet = self.edited_datasheet(lambda lines: [l.replace("step,tt,", "step,slow,") for l in lines])
        self.assert_refused(run_fit(datasheet, self.output))

    def test_a_missing_run_is_refused(self):
        copy = self.copied_datasheet()
        os.remove(os.path.join(copy, "run.toml"))
        self.assert_refused(run_fit(copy, self.output))


class Equations(unittest.TestCase):
    # The hand figures take the dominant pole at 90 degrees at the crossing
    # and the step as pure slewing over the 0.5 V.
    load = fit.LOAD + fit.OUTPUT_CAPACITANCE + fit.INPUT_CAPACITANCE

    def test_gm_and_rout_from_the_loop(self):
        gm, rout, fp2 = fit.differential_loop(58.0, 70e6, 66.0, self.load)
        hand_gm = 2 * math.pi * 70e6 * self.load / math.cos(math.radians(90 - 66.0))
        self.assertAlmostEqual(gm / hand_gm, 1, delta=0.01)
        self.assertAlmostEqual(gm * rout / 10 ** (58.0 / 20), 1, delta=1e-9)
        self.assertAlmostEqual(fp2 / (70e6 / math.tan(math.radians(90 - 66.0))), 1, delta=0.01)

    def test_current_limit_from_slew_and_load(self):
        parameters = {"gm": 700e-6, "rout": 1e6, "fp2": 160e6, "vlim": 0.4}
        jump = fit.INPUT_CAPACITANCE / self.load
        imax = fit.current_limit(40e6, parameters, self.load, jump)
        self.assertAlmostEqual(imax / (40e6 * self.load / 2), 1, delta=0.1)
        self.assertAlmostEqual(0.8 * fit.STEP / fit.step_rise(imax, parameters, self.load, jump) / 40e6, 1, delta=1e-3)

    def test_swing_limit_at_one_db(self):
        # tanh(u) = 0.33 where the gain sech^2(u) is 1 dB down
        vlim = fit.swing_limit(0.5)
        self.assertAlmostEqual(4 * 0.33 * vlim / 0.5, 1, delta=0.005)

    def test_common_mode_transconductance(self):
        gcm = fit.common_mode_loop(30e6, 1e6, 1.224e-12)
        self.assertAlmostEqual(gcm / (2 * math.pi * 30e6 * 1.224e-12), 1, delta=0.001)


if __name__ == "__main__":
    unittest.main()
