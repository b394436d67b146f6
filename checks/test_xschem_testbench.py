import contextlib
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import xschem_testbench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "xschem"
DECKS = CASES / "decks"
LOGS = CASES / "logs"
SCRIPT = ROOT / "checks" / "xschem_testbench.py"


def log(name):
    return (LOGS / name).read_text()


class Tolerance(unittest.TestCase):
    def test_just_inside_passes(self):
        self.assertTrue(xschem_testbench.within(58.3389, 58.239))
        self.assertTrue(xschem_testbench.within(58.1391, 58.239))

    def test_just_past_fails(self):
        self.assertFalse(xschem_testbench.within(58.3391, 58.239))
        self.assertFalse(xschem_testbench.within(58.1389, 58.239))


class Verdict(unittest.TestCase):
    """check() with the tools replaced by the logged outputs, loop_dm's gain
    being 58.239 dB."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="xschem_testbench_"))
        self.saved = xschem_testbench.netlist, xschem_testbench.simulate, xschem_testbench.loop_dm
        xschem_testbench.netlist = lambda schematic, folder, env: DECKS / "included.spice"
        xschem_testbench.loop_dm = lambda folder, env: xschem_testbench.gain_from_signoff(log("signoff.out"))

    def tearDown(self):
        xschem_testbench.netlist, xschem_testbench.simulate, xschem_testbench.loop_dm = self.saved
        shutil.rmtree(self.folder)

    def check(self, gain):
        text = log("ngspice.out").replace("gain_db = 5.823939e+01", f"gain_db = {gain}")
        xschem_testbench.simulate = lambda deck, folder, env: text
        with open(os.devnull, "w") as quiet, contextlib.redirect_stdout(quiet):
            return xschem_testbench.check(CASES / "loop_dm.sch", self.folder / "run")

    def test_just_inside_passes(self):
        self.assertEqual(self.check("5.833890e+01"), 0)

    def test_just_past_fails(self):
        self.assertEqual(self.check("5.833910e+01"), 1)


class NgspiceGain(unittest.TestCase):
    def test_the_printed_gain_is_read(self):
        self.assertEqual(xschem_testbench.gain_from_ngspice(log("ngspice.out")), 58.23939)

    def test_no_gain_line_is_an_error(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "gain_db 0 times"):
            xschem_testbench.gain_from_ngspice(log("ngspice_no_gain.out"))

    def test_an_unparsed_number_is_an_error(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "'nan' is not a number"):
            xschem_testbench.gain_from_ngspice(log("ngspice_nan_gain.out"))

    def test_two_gain_lines_are_an_error(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "gain_db 2 times"):
            xschem_testbench.gain_from_ngspice(log("ngspice.out") * 2)


class SignoffGain(unittest.TestCase):
    def test_the_summary_line_is_read(self):
        self.assertEqual(xschem_testbench.gain_from_signoff(log("signoff.out")), 58.239)

    def test_a_failed_run_is_an_error(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "printed 0 lines"):
            xschem_testbench.gain_from_signoff(log("signoff_fault.out"))

    def test_an_unparsed_number_is_an_error(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "'58.2.39' is not a number"):
            xschem_testbench.gain_from_signoff(log("signoff_garbled_gain.out"))


class BlockInDeck(unittest.TestCase):
    def test_an_included_block_passes(self):
        self.assertEqual(xschem_testbench.block_in_deck(DECKS / "included.spice"), (DECKS / "block.spice", 2))

    def test_a_block_in_the_deck_passes(self):
        self.assertEqual(xschem_testbench.block_in_deck(DECKS / "inline.spice"), (DECKS / "inline.spice", 1))

    def test_an_empty_stub_fails(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "holds no card"):
            xschem_testbench.block_in_deck(DECKS / "stub.spice")

    def test_a_deck_without_the_subckt_fails(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "no .subckt ota_fd"):
            xschem_testbench.block_in_deck(DECKS / "no_subckt.spice")

    def test_a_missing_include_fails(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "cannot read .*not_built/ota_fd.spice"):
            xschem_testbench.block_in_deck(DECKS / "missing_include.spice")

    def test_swapped_ports_fail(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "ports vdd vss vinn vinp"):
            xschem_testbench.block_in_deck(DECKS / "swapped_ports.spice")

    def test_two_definitions_fail(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "2 definitions"):
            xschem_testbench.block_in_deck(DECKS / "twice.spice")

    def test_a_deck_without_an_instance_fails(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "no instance of ota_fd"):
            xschem_testbench.block_in_deck(DECKS / "no_instance.spice")


class Tools(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="xschem_testbench_"))
        (self.folder / "home").mkdir()
        self.env = dict(os.environ, HOME=str(self.folder / "home"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def simulate(self, deck):
        shutil.copy(DECKS / deck, self.folder / deck)
        return xschem_testbench.simulate(self.folder / deck, self.folder, self.env)

    def test_ngspice_exiting_non_zero_fails(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "ngspice exited with 1"):
            self.simulate("missing_include.spice")

    def test_an_error_that_ngspice_exits_0_on_fails(self):
        with self.assertRaisesRegex(xschem_testbench.InputError, "frobnicate: no such command"):
            self.simulate("unknown_command.spice")

    def test_a_symbol_without_the_netlist_gives_a_stub_that_fails(self):
        # the symbol as it was before it named the block's netlist
        symbols = self.folder / "symbols"
        symbols.mkdir()
        lines = (ROOT / "xschem" / "ota_fd.sym").read_text().splitlines(True)
        (symbols / "ota_fd.sym").write_text("".join(line for line in lines if not line.startswith("spice_sym_def=")))
        saved = xschem_testbench.SYMBOLS
        xschem_testbench.SYMBOLS = symbols
        try:
            deck = xschem_testbench.netlist(CASES / "loop_dm.sch", self.folder, self.env)
        finally:
            xschem_testbench.SYMBOLS = saved
        with self.assertRaisesRegex(xschem_testbench.InputError, "holds no card"):
            xschem_testbench.block_in_deck(deck)

    def test_a_check_without_xschem_is_an_error(self):
        env = dict(self.env, PATH=str(self.folder))
        done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "loop_dm.sch"), str(self.folder / "run")],
                              capture_output=True, text=True, env=env)
        self.assertEqual(done.returncode, 2)
        self.assertIn("XSCHEM_TESTBENCH ERROR: xschem is not on the PATH", done.stdout)

    def test_a_missing_schematic_is_an_error(self):
        done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "none.sch"), str(self.folder / "run")],
                              capture_output=True, text=True, env=self.env)
        self.assertEqual(done.returncode, 2)
        self.assertIn("XSCHEM_TESTBENCH ERROR: SCHEMATIC: no file", done.stdout)


if __name__ == "__main__":
    unittest.main()
