"""Usage: $PYTHON_EXE doc/study/cm_mismatch/cm_mismatch.py [SAMPLES]"""

import re
import subprocess
import sys
from pathlib import Path

import numpy

SCHEMATIC = Path("build/ota_fd.spice")
DECK = Path("build/study/cm_mismatch.sp")
CONFIG = "doc/study/cm_mismatch/cm_mismatch.toml"
RUNS = Path("build/signoff/cm_mismatch.sim.cm_mismatch/spec/cm_mismatch")
FIGURE = re.compile(r"^@n\.xdut\.x(\w+)\.x([a-z])\w*\.n\w+\[(delvto|factuo)\]\s*=\s*(\S+)")


def devices(netlist):
    """(role, unit instance, model) of every labelled MOS unit of ota_fd."""
    cells = {}
    cell = None
    for line in netlist.splitlines():
        match = re.match(r"\.subckt (ota_fd_\w+) ", line)
        if match:
            cell = match.group(1)
            cells[cell] = []
        elif line.startswith(".ends"):
            cell = None
        elif cell and re.match(r"X[A-Z]\d", line):
            parts = line.split()
            if parts[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
                cells[cell].append((parts[0].lower(), parts[5]))
    top = netlist.split(".subckt ota_fd ")[1]
    for line in top.splitlines()[1:]:
        if line.startswith("X"):
            parts = line.split()
            for unit, model in cells[parts[-1]]:
                yield parts[0][1:].lower(), unit, model


def write_deck(netlist):
    prints = [
        f"print @n.xdut.x{role}.{unit}.n{model}[delvto] @n.xdut.x{role}.{unit}.n{model}[factuo]"
        for role, unit, model in devices(netlist)
    ]
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text(
        "ota_fd output common mode against the mismatch of each unit\n"
        "vsupply vdd 0 {vdd}\niref vdd ibias dc 10u\nvcm vocm 0 dc 0.6\n"
        "xdut vdd 0 voutn voutp voutp voutn vocm ibias ota_fd\n"
        "cloadp voutp 0 1p\ncloadn voutn 0 1p\n"
        ".control\nset num_threads=1\nop\n"
        "let cm_mv = ((v(voutp) + v(voutn))/2 - v(vocm))*1e3\nprint cm_mv\n"
        + "\n".join(prints)
        + "\n.endc\n.end\n"
    )
    return len(prints)


def read_sample(log):
    values = {}
    cm = None
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            role, label, parameter, value = match.groups()
            values.setdefault((role, label.upper(), parameter), []).append(float(value))
        elif line.startswith("cm_mv"):
            cm = float(line.split("=")[1])
    if cm is None or not values:
        raise SystemExit(f"cm_mismatch: {log} holds no figures")
    return cm, values


def main(argv):
    samples = int(argv[1]) if len(argv) > 1 else 150
    count = write_deck(SCHEMATIC.read_text())
    done = subprocess.run(["signoff", "sim", CONFIG, "cm_mismatch", "--schematic", "--corner", "tt", "--samples", str(samples)])
    if done.returncode != 0:
        raise SystemExit(f"cm_mismatch: signoff sim exited with {done.returncode}")

    rows = [read_sample(RUNS / f"tt_sample_{k}" / "run.log") for k in range(1, samples + 1)]
    keys = sorted(rows[0][1])
    cm = numpy.array([c for c, _ in rows])
    x = numpy.array([[numpy.mean(v[key]) for key in keys] for _, v in rows])
    spread = x.std(0)
    spread[spread == 0] = 1
    z = numpy.c_[(x - x.mean(0)) / spread, numpy.ones(len(cm))]
    coefficients = numpy.linalg.lstsq(z, cm, rcond=None)[0]
    residual = cm - z @ coefficients

    print(f"units = {count}")
    print(f"samples = {samples}")
    print(f"cm_rms_mv = {numpy.sqrt(numpy.mean(cm ** 2)):.2f}")
    print(f"cm_largest_mv = {numpy.abs(cm).max():.2f}")
    print(f"fit_residual_mv = {residual.std():.2f}")
    print("group label parameter mV_per_sigma")
    ranked = sorted(zip(coefficients[:-1], keys), key=lambda c: -abs(c[0]))
    for coefficient, (role, label, parameter) in ranked[:12]:
        print(f"{role} {label} {parameter} {coefficient:+.2f}")


if __name__ == "__main__":
    main(sys.argv)
