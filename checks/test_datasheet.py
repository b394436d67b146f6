import hashlib
import json
import shutil
import statistics
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "datasheet"))

import collect  # noqa: E402
import render  # noqa: E402

LIMITS = """
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.2
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.2
temp = -40

[[spec]]
name = "dc_gain"
figure = "loop_dm.gain_db"
min = 50
unit = "dB"
about = "gain"
samples = 3

[[spec]]
name = "idd"
figure = "op.idd_ua"
max = 400
unit = "uA"
about = "supply current"

[[spec]]
name = "area"
figure = "ota_fd.area_um2"
max = 4000
unit = "um2"
about = "area"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3
unit = "mV"
about = "offset"
samples = 3
statistic = "sigma"
stretch = true
"""

DESCRIPTION = """# block

## Ports

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.2 V |

## Next
"""

DECK = """title
vcm vocm 0 dc 0.6
iref vdd ibias dc 10u
cloadp voutp 0 1p
"""

RUN = """run = "build/signoff/ota_fd"
command = "signoff run signoff/ota_fd.toml"
verdict = "OPEN"
signoff = "1.6c"
commit = "0123456789ab"
extractor = "Magic"
sims = []
"""


def figures_rows(gain, idd, offsets):
    rows = []
    for corner, value in gain.items():
        rows.append(("loop_dm", corner, "gain_db", value))
    for corner, value in idd.items():
        rows.append(("op", corner, "idd_ua", value))
    for number, value in enumerate(offsets, 1):
        rows.append(("offset", f"tt sample {number}", "vos_mv", value))
    for corner in render.CORNERS:
        for bench, figure in (("noise", "vn_nv_rthz"), ("noise", "vn_uv"), ("step", "settle_ns"),
                              ("loop_dm", "cm_err_mv"), ("loop_cm", "ugf_mhz"), ("loop_cm", "cm_range_ua")):
            rows.append((bench, corner, figure, 1.0))
    for number in range(1, 4):
        rows.append(("cmrr", f"tt sample {number}", "cmrr_db", 60.0 + number))
        rows.append(("psrr", f"tt sample {number}", "psrr_db", 80.0 + number))
        rows.append(("psrr", f"tt sample {number}", "vdd_to_cm_db", -40.0 - number))
        rows.append(("loop_dm", f"tt sample {number}", "cm_err_mv", 2.0 + number))
    return rows


class Fixture:
    def __init__(self, gain=None, idd=None, offsets=(1.0, 2.0, 4.0), area=3595.3):
        self.gain = gain or {"tt": 58.0, "slow": 55.0, "fast": 59.0,
                             "tt sample 1": 57.5, "tt sample 2": 58.5, "tt sample 3": 58.0}
        self.idd = idd or {"tt": 262.0, "slow": 264.0, "fast": 266.0}
        self.offsets = offsets
        self.area = area
        self.folder = Path(tempfile.mkdtemp(prefix="datasheet_"))
        self.data = self.folder / "datasheet"
        self.data.mkdir()
        self.write()

    def write(self):
        values = ["row,where,value,unit,netlist"]
        for where, value in self.gain.items():
            if where.startswith("tt sample"):
                values.append(f"dc_gain,{where},{value},dB,extracted")
        for corner, value in self.idd.items():
            values.append(f"idd,{corner},{value},uA,extracted")
        values.append(f"area,ota_fd,{self.area},um2,layout")
        values.append(f"offset_sigma,tt sigma of 3 samples,{statistics.stdev(self.offsets)},mV,extracted")
        (self.data / "values.csv").write_text("\n".join(values) + "\n")
        lines = ["bench,where,figure,value"]
        for bench, where, figure, value in figures_rows(self.gain, self.idd, self.offsets):
            lines.append(f"{bench},{where},{figure},{value!r}")
        (self.data / "figures.csv").write_text("\n".join(lines) + "\n")
        (self.data / "run.toml").write_text(RUN)
        for name, _ in render.PLOTS:
            (self.data / name).write_bytes(b"")
        (self.folder / "limits.toml").write_text(LIMITS)
        (self.folder / "description.md").write_text(DESCRIPTION)
        (self.folder / "deck.sp").write_text(DECK)

    def render(self):
        return render.render(self.data, self.folder / "limits.toml", self.folder / "description.md",
                             self.folder / "deck.sp")

    def close(self):
        shutil.rmtree(self.folder)


def line_of(text, words):
    return next(line for line in text.splitlines() if line.startswith(f"| {words} |"))


class RenderTest(unittest.TestCase):
    def fixture(self, **kwargs):
        fixture = Fixture(**kwargs)
        self.addCleanup(fixture.close)
        return fixture

    def test_committed_datasheet_is_what_the_committed_figures_give(self):
        text = render.render(ROOT / "doc" / "datasheet", ROOT / "signoff" / "ota_fd.limits.toml",
                             ROOT / "doc" / "ota_fd.md", ROOT / "benches" / "loop_dm.sp")
        self.assertEqual((ROOT / "doc" / "datasheet.md").read_text(), text)

    def test_rows_give_corners_samples_and_margin(self):
        text = self.fixture().render()
        self.assertEqual(line_of(text, "gain"),
                         "| gain | at least 50 | 58.00 | 55.00 | 59.00 | 57.50 | 0.5000 | 5.000 | dB | met |")
        self.assertEqual(line_of(text, "supply current"),
                         "| supply current | at most 400 | 262.0 | 264.0 | 266.0 |  |  | 134.0 | µA | met |")
        self.assertIn("| area | at most 4000 | 3595 |  |  |  |  | 404.7 | µm² | met |", text)
        self.assertIn("| `vdd` | supply | 1.2 V |", text)
        self.assertIn("each output with 1 pF, holds `vocm` at 0.6 V and sinks 10 µA", text)
        self.assertIn("| fast | ff | 1.2 | −40 | typical | typical |", text)

    def test_a_min_row_just_past_its_limit_is_missed(self):
        text = self.fixture(gain={"tt": 58.0, "slow": 49.99, "fast": 59.0, "tt sample 1": 57.5,
                                  "tt sample 2": 58.5, "tt sample 3": 58.0}).render()
        self.assertTrue(line_of(text, "gain").endswith("| −0.01000 | dB | missed |"))

    def test_a_max_row_just_past_its_limit_is_missed_in_either_order(self):
        for idd in ({"tt": 400.01, "slow": 300.0, "fast": 350.0}, {"tt": 300.0, "slow": 350.0, "fast": 400.01}):
            text = self.fixture(idd=idd).render()
            self.assertTrue(line_of(text, "supply current").endswith("| −0.01000 | µA | missed |"), idd)

    def test_a_min_row_takes_its_least_sample_in_either_order(self):
        for low, high in ((49.5, 58.0), (58.0, 49.5)):
            gain = {"tt": 58.0, "slow": 55.0, "fast": 59.0, "tt sample 1": low, "tt sample 2": high,
                    "tt sample 3": 58.2}
            line = line_of(self.fixture(gain=gain).render(), "gain")
            self.assertIn("| 49.50 |", line)
            self.assertTrue(line.endswith("| −0.5000 | dB | missed |"))

    def test_a_sigma_row_just_past_its_limit_is_missed(self):
        text = self.fixture(offsets=(0.0, 3.0, 6.02)).render()
        self.assertTrue(line_of(text, "offset").endswith("| 3.010 | −0.01001 | mV | missed |"))

    def test_a_garbled_value_fails(self):
        fixture = self.fixture()
        path = fixture.data / "values.csv"
        path.write_text(path.read_text().replace("262.0", "262.0x"))
        with self.assertRaises(render.RenderError):
            fixture.render()

    def test_a_figure_that_is_not_finite_fails(self):
        fixture = self.fixture()
        path = fixture.data / "figures.csv"
        path.write_text(path.read_text().replace("noise,slow,vn_uv,1.0", "noise,slow,vn_uv,nan"))
        with self.assertRaises(render.RenderError):
            fixture.render()

    def test_a_figure_that_disagrees_with_its_log_fails(self):
        fixture = self.fixture()
        path = fixture.data / "values.csv"
        path.write_text(path.read_text().replace("idd,slow,264.0", "idd,slow,265.0"))
        with self.assertRaises(render.RenderError):
            fixture.render()

    def test_a_missing_corner_fails(self):
        fixture = self.fixture(idd={"tt": 262.0, "slow": 264.0})
        with self.assertRaises(render.RenderError):
            fixture.render()

    def test_a_missing_sample_fails(self):
        fixture = self.fixture()
        path = fixture.data / "figures.csv"
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                                if not line.startswith("cmrr,tt sample 3,")))
        with self.assertRaises(render.RenderError):
            fixture.render()

    def test_a_missing_file_fails_and_writes_nothing(self):
        fixture = self.fixture()
        (fixture.data / "figures.csv").unlink()
        out = fixture.folder / "datasheet.md"
        result = subprocess.run(
            [sys.executable, str(ROOT / "doc" / "datasheet" / "render.py"), str(fixture.data), "-o", str(out),
             "--limits", str(fixture.folder / "limits.toml"), "--description", str(fixture.folder / "description.md"),
             "--deck", str(fixture.folder / "deck.sp")],
            capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1)
        self.assertFalse(out.exists())


class CollectTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="collect_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def test_the_last_value_under_a_name_is_taken(self):
        log = self.folder / "run.log"
        log.write_text("gain_db         =  5.9e+01\nDoing analysis at TEMP = 27.0 and TNOM = 27.0\ngain_db = 58.5\n")
        self.assertEqual(collect.read_figures(log), {"gain_db": 58.5})

    def test_a_garbled_figure_fails(self):
        log = self.folder / "run.log"
        log.write_text("gain_db = 5.8e+01dB\n")
        with self.assertRaises(collect.CollectError):
            collect.read_figures(log)

    def test_a_log_without_figures_fails(self):
        log = self.folder / "run.log"
        log.write_text("Error: no such vector\n")
        with self.assertRaises(collect.CollectError):
            collect.read_figures(log)
        with self.assertRaises(collect.CollectError):
            collect.read_figures(self.folder / "missing.log")

    def test_a_run_of_other_inputs_fails(self):
        source = self.folder / "bench.sp"
        source.write_text("deck\n")
        digest = hashlib.sha256(b"deck\n").hexdigest()
        collect.check_inputs({"inputs": {"bench.sp": digest}}, self.folder)
        source.write_text("deck, changed\n")
        with self.assertRaises(collect.CollectError):
            collect.check_inputs({"inputs": {"bench.sp": digest}}, self.folder)
        with self.assertRaises(collect.CollectError):
            collect.check_inputs({"inputs": {"gone.sp": digest}}, self.folder)
        with self.assertRaises(collect.CollectError):
            collect.check_inputs(json.loads("{}"), self.folder)


if __name__ == "__main__":
    unittest.main()
