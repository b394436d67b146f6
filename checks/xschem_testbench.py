import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SYMBOLS = ROOT / "xschem"
SPEC = "signoff/ota_fd.toml"
KIT_OSDI = Path("ihp-sg13g2", "libs.tech", "ngspice", "osdi")
BLOCK = "ota_fd"
PORTS = ["vdd", "vss", "vinp", "vinn", "voutp", "voutn", "vocm", "ibias"]
TOLERANCE_DB = 0.1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NGSPICE_GAIN = re.compile(r"^\s*gain_db\s*=\s*(\S+)\s*$", re.M)
SIGNOFF_GAIN = re.compile(r"^loop_dm tt: .*?\bgain_db=([^,\s]*)", re.M)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))", re.I)
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
    r"could not find|unable to open|unknown subckt|too (few|many) parameters for subcircuit",
    re.I | re.M,
)


class InputError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise InputError(f"{what}: '{text}' is not a number")
    return float(text)


def gain_from_ngspice(text):
    """gain_db as the testbench's control block prints it, once."""
    found = NGSPICE_GAIN.findall(text)
    if len(found) != 1:
        raise InputError(f"ngspice printed gain_db {len(found)} times, where once is expected")
    return number(found[0], "ngspice's gain_db")


def gain_from_signoff(text):
    """gain_db of the summary line `loop_dm tt: ...` of signoff sim."""
    found = SIGNOFF_GAIN.findall(text)
    if len(found) != 1:
        raise InputError(f"signoff sim printed {len(found)} lines 'loop_dm tt: ... gain_db=', where one is expected")
    return number(found[0], "loop_dm's gain_db")


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]


def within(gain_db, reference_db, tolerance_db=TOLERANCE_DB):
    return abs(gain_db - reference_db) <= tolerance_db


def cards(path, seen=()):
    """The deck's cards, continuation lines joined, with the cards of every
    file that it includes in their place. A relative include is read from
    the including file's folder, as ngspice reads it first."""
    path = Path(path).resolve()
    if path in seen:
        raise InputError(f"{path}: includes itself")
    try:
        lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as e:
        raise InputError(f"cannot read {path}: {e.strerror}")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0] + " " + line[1:], joined[-1][1])
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append((line, path))
    out = []
    for line, where in joined:
        m = INCLUDE.match(line)
        if m:
            included = Path(next(group for group in m.groups() if group))
            out += cards(included if included.is_absolute() else where.parent / included, (*seen, path))
        else:
            out.append((line, where))
    return out


def block_in_deck(deck):
    """The file that defines the block's subcircuit for the deck, and its
    number of cards. The deck must instance the block, and define it once
    with the symbol's ports and at least one card."""
    found = []
    inside = None
    instanced = False
    for line, where in cards(deck):
        words = line.split()
        keyword = words[0].lower()
        if inside is not None:
            if keyword == ".ends":
                inside = None
            else:
                found[-1][2] += 1
        elif keyword == ".subckt" and len(words) > 1 and words[1].lower() == BLOCK:
            inside = where
            found.append([where, [word.lower() for word in words[2:]], 0])
        elif keyword.startswith("x") and words[-1].lower() == BLOCK:
            instanced = True
    if not instanced:
        raise InputError(f"{deck}: no instance of {BLOCK}")
    if not found:
        raise InputError(f"{deck}: no .subckt {BLOCK}, in the deck or a file it includes")
    if len(found) > 1:
        raise InputError(f"{deck}: {len(found)} definitions of .subckt {BLOCK}")
    where, ports, count = found[0]
    if ports != PORTS:
        raise InputError(f"{where}: .subckt {BLOCK} has ports {' '.join(ports)}, where {' '.join(PORTS)} are expected")
    if count == 0:
        raise InputError(f"{where}: .subckt {BLOCK} holds no card")
    return where, count


def tool(name):
    path = shutil.which(name)
    if not path:
        raise InputError(f"{name} is not on the PATH")
    return path


def run(command, folder, log, env, minutes):
    try:
        done = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as e:
        log.write_text(e.output or "")
        raise InputError(f"{Path(command[0]).name} ran past {minutes} minutes, see {log}")
    log.write_text(done.stdout)
    return done.returncode, done.stdout


def netlist(schematic, folder, env):
    # the symbol's folder joins xschem's library path, as a project's
    # xschemrc would add it
    deck = folder / f"{schematic.stem}.spice"
    command = [tool("xschem"), "-q", "-x", "-r", "-n", "-s", "--tcl", f"append XSCHEM_LIBRARY_PATH :{SYMBOLS}",
               "-o", str(folder), "--netlist_filename", deck.name, str(schematic)]
    status, _ = run(command, folder, folder / "xschem.log", env, 5)
    if status != 0 or not deck.is_file():
        raise InputError(f"xschem exited with {status}, see {folder / 'xschem.log'}")
    return deck


def simulate(deck, folder, env):
    """Runs the deck in the run folder with the kit's OSDI models loaded by a
    .spiceinit there, as signoff loads them, and returns ngspice's output."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise InputError("PDK_ROOT: not set")
    osdi = sorted(Path(root, KIT_OSDI).glob("*.osdi"))
    if not osdi:
        raise InputError(f"PDK_ROOT: no OSDI models in {Path(root, KIT_OSDI)}")
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    env = env | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    log = folder / "ngspice.log"
    status, text = run([tool("ngspice"), "-b", deck.name], folder, log, env, 10)
    if status != 0:
        raise InputError(f"ngspice exited with {status}, see {log}")
    if errors := ngspice_errors(text):
        raise InputError(f"ngspice reported '{errors[0]}', see {log}")
    return text


def loop_dm(folder, env):
    log = folder / "signoff.log"
    command = [tool("signoff"), "sim", SPEC, "loop_dm", "--schematic", "--corner", "tt", "--samples", "0"]
    status, text = run(command, ROOT, log, env, 10)
    try:
        return gain_from_signoff(text)
    except InputError as e:
        raise InputError(f"{e}; signoff sim exited with {status}, see {log}")


def check(schematic, folder):
    start = time.monotonic()
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise InputError(f"SCHEMATIC: no file '{schematic}'")
    folder = Path(folder).resolve()
    # a stale deck or log must never be read as this run's
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "home").mkdir(parents=True)
    # xschem writes ~/.xschem when it starts and fails where HOME is unset or
    # unwritable, and runs that start together would share it
    env = dict(os.environ, HOME=str(folder / "home"))

    deck = netlist(schematic, folder, env)
    where, count = block_in_deck(deck)
    print(f"deck = {deck}")
    print(f"subckt = {BLOCK} from {where}, {count} cards")

    gain_db = gain_from_ngspice(simulate(deck, folder, env))
    reference_db = loop_dm(folder, env)
    print(f"gain_db_xschem = {gain_db:.4f}")
    print(f"gain_db_loop_dm = {reference_db:.4f}")
    print(f"difference_db = {gain_db - reference_db:.4f}")
    print(f"seconds = {time.monotonic() - start:.0f}")
    if not within(gain_db, reference_db):
        print(f"XSCHEM_TESTBENCH FAIL: the testbench's loop gain differs from loop_dm's at tt by more than {TOLERANCE_DB} dB")
        return 1
    print(f"XSCHEM_TESTBENCH PASS: the testbench's loop gain is within {TOLERANCE_DB} dB of loop_dm's at tt")
    return 0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def main(argv):
    parser = Parser(prog="xschem_testbench.py")
    parser.add_argument("schematic", metavar="SCHEMATIC")
    parser.add_argument("folder", metavar="RUN")
    try:
        args = parser.parse_args(argv[1:])
        return check(args.schematic, args.folder)
    except InputError as e:
        print(f"XSCHEM_TESTBENCH ERROR: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
