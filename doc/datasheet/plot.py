import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
# no time or version in the files, so that a rerun on the same data writes the same bytes
METADATA = {"Software": None}


class PlotError(Exception):
    pass


def read_data(path, columns):
    """The columns of a file written by ngspice's wrdata with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise PlotError(f"{path}: no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    data = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            for name, field in zip(names, fields):
                data[name].append(float(field))
        except ValueError:
            raise PlotError(f"{path}:{number}: no number in {line!r}") from None
    if len(data[names[0]]) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return data


def bode(runs, name, gain, phase, title, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    for corner in CORNERS:
        data = read_data(runs / corner / name, [gain, phase])
        top.semilogx(data["frequency"], data[gain], color=COLOURS[corner], label=corner)
        bottom.semilogx(data["frequency"], data[phase], color=COLOURS[corner], label=corner)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title(title)
    top.legend()
    top.grid(True, which="both", alpha=0.3)
    bottom.set_ylabel("loop phase (°)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, format="png", dpi=100, metadata=METADATA)
    plt.close(figure)


def lesser_margin(runs):
    """The connection of loop_cm whose margin is the lesser at tt, as the bench picks it."""
    log = runs / "tt" / "run.log"
    if not log.is_file():
        raise PlotError(f"{log}: no run log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("pm_held_deg", "pm_wired_deg"):
            figures[parts[0].strip()] = float(parts[1])
    if len(figures) != 2:
        raise PlotError(f"{log}: no margins of both connections")
    return "wired" if figures["pm_wired_deg"] < figures["pm_held_deg"] else "held"


def step(runs, out):
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        data = read_data(runs / corner / "step.dat", ["time", "vod"])
        times = [t * 1e9 for t in data["time"]]
        axes.plot(times, data["vod"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential output (V)")
    axes.set_title("0.5 V differential step in unity feedback, 1 pF per output")
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, format="png", dpi=100, metadata=METADATA)
    plt.close(figure)


def noise(runs, out):
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        data = read_data(runs / corner / "noise.dat", ["frequency", "inoise_spectrum"])
        axes.loglog(data["frequency"], [v * 1e9 for v in data["inoise_spectrum"]],
                    color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/√Hz)")
    axes.set_title("Input-referred noise, differential")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, format="png", dpi=100, metadata=METADATA)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plot the benches' curves for the datasheet")
    parser.add_argument("run", type=Path, help="the folder of a signoff run, build/signoff/ota_fd")
    parser.add_argument("noise", type=Path, help="the folder of signoff sim's noise run")
    parser.add_argument("-o", "--out", type=Path, required=True)
    args = parser.parse_args()
    spec = args.run / "spec"
    try:
        plots = {}
        connection = lesser_margin(spec / "loop_cm")
        plots["loop_dm.png"] = lambda path: bode(
            spec / "loop_dm", "loop_dm.dat", "loop_db", "loop_deg",
            "Differential loop, extracted netlist", path)
        plots["loop_cm.png"] = lambda path: bode(
            spec / "loop_cm", "loop_cm.dat", f"{connection}_db", f"{connection}_deg",
            f"CMFB loop ({connection} inputs), extracted netlist", path)
        plots["step.png"] = lambda path: step(spec / "step", path)
        plots["noise.png"] = lambda path: noise(args.noise / "spec" / "noise", path)
        args.out.mkdir(parents=True, exist_ok=True)
        # each plot goes to a side file first, so a failure leaves the old plots whole
        written = []
        for name, draw in plots.items():
            side = args.out / f".{name}.new"
            draw(side)
            written.append((side, args.out / name))
        for side, final in written:
            side.replace(final)
    except PlotError as error:
        for side in args.out.glob(".*.new"):
            side.unlink()
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
