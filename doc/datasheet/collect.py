import argparse
import csv
import hashlib
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
EXTRACTOR = re.compile(r"extracted by (\S+)", re.IGNORECASE)


class CollectError(Exception):
    pass


def read_figures(log):
    """The last value printed under each name in one run's log."""
    if not log.is_file():
        raise CollectError(f"{log}: no run log")
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise CollectError(f"{log}:{number}: {name} has no number: {value}")
        figures[name] = float(value)
    if not figures:
        raise CollectError(f"{log}: no figure printed")
    return figures


def bench_runs(spec):
    """(bench, where, log) for every run folder under a spec folder."""
    runs = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for where in sorted(p for p in bench.iterdir() if p.is_dir()):
            runs.append((bench.name, where.name.replace("_", " "), where / "run.log"))
    return runs


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def check_inputs(report, root):
    """The run must have read the files that the tree holds now."""
    inputs = report.get("inputs")
    if not inputs:
        raise CollectError("the report lists no inputs")
    for name, digest in sorted(inputs.items()):
        path = root / name
        if not path.is_file():
            raise CollectError(f"the run read {name}, which is no longer there")
        if sha256(path) != digest:
            raise CollectError(f"the run read another {name} than the tree holds")


def extractor(run):
    netlist = run / "netlists" / "ota_fd.spice"
    if not netlist.is_file():
        raise CollectError(f"{netlist}: no extracted netlist")
    with netlist.open(errors="replace") as lines:
        for line in lines:
            if not line.startswith("*"):
                break
            match = EXTRACTOR.search(line)
            if match:
                return match.group(1)
    raise CollectError(f"{netlist}: its header names no extractor")


def commit(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=12", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CollectError("git names no commit: " + result.stderr.strip())
    return result.stdout.strip()


def collect(run, sims, out, root):
    report_path = run / "report.json"
    if not report_path.is_file():
        raise CollectError(f"{run}: no report.json")
    report = json.loads(report_path.read_text())
    check_inputs(report, root)
    spec = run / "spec"
    for name in ("values.csv", "table.md"):
        if not (spec / name).is_file():
            raise CollectError(f"{spec}: no {name}")

    rows = []
    for folder in [spec] + [sim / "spec" for sim in sims]:
        if not folder.is_dir():
            raise CollectError(f"{folder}: no spec folder")
        runs = bench_runs(folder)
        if not runs:
            raise CollectError(f"{folder}: no bench ran")
        for bench, where, log in runs:
            for name, value in read_figures(log).items():
                rows.append((bench, where, name, value))

    run_name = run.resolve().relative_to(root.resolve()) if run.resolve().is_relative_to(root.resolve()) else run
    lines = [
        f'run = "{run_name}"',
        'command = "signoff run signoff/ota_fd.toml"',
        f'verdict = "{report.get("verdict", "")}"',
        f'signoff = "{report.get("version", "")}"',
        f'commit = "{commit(root)}"',
        f'extractor = "{extractor(run)}"',
        "sims = [" + ", ".join(f'"{sim}"' for sim in sims) + "]",
    ]

    out.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spec / "values.csv", out / "values.csv")
    shutil.copyfile(spec / "table.md", out / "table.md")
    with (out / "figures.csv").open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "where", "figure", "value"])
        for bench, where, name, value in rows:
            writer.writerow([bench, where, name, repr(value)])
    (out / "run.toml").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="copy a signoff run's figures for the datasheet")
    parser.add_argument("run", type=Path, help="the folder of a signoff run, build/signoff/ota_fd")
    parser.add_argument("sims", type=Path, nargs="*", help="folders of signoff sim runs of the same tree")
    parser.add_argument("-o", "--out", type=Path, required=True)
    parser.add_argument("--root", type=Path, default=Path("."))
    args = parser.parse_args()
    try:
        collect(args.run, args.sims, args.out, args.root)
    except CollectError as error:
        print(f"collect: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
