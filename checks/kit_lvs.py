import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

KIT_LVS = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
MATCH = "Comparison mode: PASS (netlists match)."
ROW = re.compile(r"\|\s*(Status|Outcome)\s*\|\s*(.*?)\s*\|\s*$")


STANDS_IN = "no device on either side"


class InputError(Exception):
    pass


def read_status(folder):
    """The verdict of one run folder of run_lvs.py, as (matched, reason).
    run_lvs.py exits 0 on a mismatch, so the verdict is read from the
    summary table of its own log."""
    if not os.path.isdir(folder):
        return False, "no run folder"
    logs = sorted(glob.glob(os.path.join(folder, "lvs_run_*.log")))
    if not logs:
        return False, "no run log"
    if len(logs) > 1:
        return False, f"{len(logs)} run logs"
    rows = {"Status": [], "Outcome": []}
    try:
        with open(logs[0], encoding="utf-8", errors="replace") as f:
            for line in f:
                m = ROW.search(line)
                if m:
                    rows[m.group(1)].append(m.group(2))
    except OSError as e:
        return False, f"cannot read the run log: {e}"
    status, outcome = rows["Status"], rows["Outcome"]
    if not status:
        return False, "no status line"
    if len(status) > 1:
        return False, f"{len(status)} status lines"
    said = outcome[0] if len(outcome) == 1 else f"{len(outcome)} outcome lines"
    if status[0] != "PASS":
        return False, f"status {status[0]}, {said}"
    if said != MATCH:
        return False, f"status PASS, but {said}"
    return True, "netlists match"


def kit_lvs_script():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise InputError("PDK_ROOT: not set")
    path = os.path.join(root, KIT_LVS)
    if not os.path.isfile(path):
        raise InputError(f"PDK_ROOT: no {KIT_LVS} under {root}")
    return path


def run_cell(script, gds, cdl, folder):
    # a stale log must never be read as this run's
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    command = [
        sys.executable,
        script,
        f"--layout={gds}",
        f"--netlist={cdl}",
        f"--run_dir={folder}",
        "--run_mode=flat",
    ]
    with open(os.path.join(folder, "run_lvs.out"), "w") as out:
        code = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode
    if code != 0:
        return False, f"run_lvs.py exited {code}"
    return read_status(folder)


def cdl_ports_and_cards(cdl):
    """The ports of the CDL's one subcircuit and the number of its device
    cards."""
    ports, cards = None, 0
    with open(cdl, encoding="utf-8", errors="replace") as f:
        for line in f:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                ports = words[2:]
            elif words[0][0].upper() in "MRCXQD":
                cards += 1
    if ports is None:
        raise InputError(f"{cdl}: no .subckt line")
    return ports, cards


def device_free(folder, gds, ports):
    """A cell with no device, which the kit's LVS cannot compare: it passes
    only where the extracted netlist holds no device either and the own
    one-net check passes on its GDS with its ports."""
    extracted = glob.glob(os.path.join(folder, "*_extracted.cir"))
    if len(extracted) != 1:
        return False, "no extracted netlist"
    with open(extracted[0], encoding="utf-8", errors="replace") as f:
        lines = [l for l in f if l.strip() and not l.lstrip().startswith("*")]
    if lines:
        return False, f"the extracted netlist holds {len(lines)} lines, where no device is drawn"
    one_net = os.path.join(os.path.dirname(os.path.abspath(__file__)), "one_net.py")
    done = subprocess.run([sys.executable, one_net, gds, *ports], capture_output=True, text=True)
    last = done.stdout.strip().splitlines()[-1] if done.stdout.strip() else "no verdict"
    if done.returncode != 0:
        return False, f"no device on either side, and the one-net check that stands in says {last}"
    return True, f"{STANDS_IN}, which the kit's LVS cannot compare; the one-net check stands in: {last}"


def check(build, runs, jobs):
    if not os.path.isdir(build):
        raise InputError(f"BUILD: folder '{build}' does not exist")
    if jobs < 1:
        raise InputError(f"--jobs: {jobs} is not a count of workers")
    cells = sorted(os.path.basename(p)[: -len(".gds")] for p in glob.glob(os.path.join(build, "*.gds")))
    if not cells:
        raise InputError(f"BUILD: no GDS in '{build}'")
    script = kit_lvs_script()
    os.makedirs(runs, exist_ok=True)

    def one(cell):
        gds = os.path.abspath(os.path.join(build, f"{cell}.gds"))
        cdl = os.path.abspath(os.path.join(build, f"{cell}.cdl"))
        if not os.path.isfile(cdl):
            return False, "no CDL view"
        folder = os.path.abspath(os.path.join(runs, cell))
        ports, cards = cdl_ports_and_cards(cdl)
        verdict = run_cell(script, gds, cdl, folder)
        if cards == 0 and not verdict[0]:
            return device_free(folder, gds, ports)
        return verdict

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        verdicts = list(pool.map(one, cells))
    seconds = time.monotonic() - start

    for cell, (matched, reason) in zip(cells, verdicts):
        said = "no match" if not matched else "one net" if reason.startswith(STANDS_IN) else "match"
        print(f"{cell} = {said} ({reason})")
    failed = [cell for cell, (matched, _) in zip(cells, verdicts) if not matched]
    stood_in = [cell for cell, (matched, reason) in zip(cells, verdicts) if matched and reason.startswith(STANDS_IN)]
    print(f"cells = {len(cells)}")
    print(f"matched = {len(cells) - len(failed) - len(stood_in)}")
    print(f"one_net_stands_in = {len(stood_in)}")
    print(f"seconds = {seconds:.0f}")
    if failed:
        print(f"KIT_LVS FAIL: {len(failed)} of {len(cells)} cells do not match: {' '.join(failed)}")
        return 1
    print(f"KIT_LVS PASS: {len(cells) - len(stood_in)} of {len(cells)} cells match, and the one-net check stands in for {len(stood_in)} without a device")
    return 0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def main(argv):
    parser = Parser(prog="kit_lvs.py")
    parser.add_argument("build", metavar="BUILD")
    parser.add_argument("runs", metavar="RUNS")
    parser.add_argument("--jobs", type=int, default=1)
    try:
        args = parser.parse_args(argv[1:])
        return check(args.build, args.runs, args.jobs)
    except InputError as e:
        print(f"KIT_LVS ERROR: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
