import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
SAMPLE = re.compile(r"^tt sample (\d+)$")
DECK_VALUE = {
    "load": re.compile(r"^cloadp\s+voutp\s+0\s+(\S+)\s*$", re.MULTILINE),
    "vocm": re.compile(r"^vcm\s+vocm\s+0\s+dc\s+(\S+)\s*$", re.MULTILINE),
    "ibias": re.compile(r"^iref\s+vdd\s+ibias\s+dc\s+(\S+)\s*$", re.MULTILINE),
}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# figures without a row, as (bench, figure, words, unit, corners shown, statistic over the samples)
UNBOUND = [
    ("cmrr", "cmrr_db", "common-mode rejection at 1 kHz", "dB", False, "least"),
    ("psrr", "psrr_db", "supply rejection to the differential output at 1 kHz", "dB", False, "least"),
    ("psrr", "vdd_to_cm_db", "supply to output common mode at 1 kHz", "dB", False, "greatest"),
    ("noise", "vn_nv_rthz", "input-referred noise at 1 MHz", "nV/√Hz", True, None),
    ("noise", "vn_uv", "input-referred noise, 1 kHz to 100 MHz", "µV rms", True, None),
    ("step", "settle_ns", "settling of the 0.5 V step to 1 %", "ns", True, None),
    ("loop_dm", "cm_err_mv", "output common-mode error", "mV", True, "greatest"),
    ("loop_cm", "ugf_mhz", "CMFB loop unity-gain frequency", "MHz", True, None),
    ("loop_cm", "cm_range_ua", "CMFB correction range, either way", "µA", True, None),
]

UNITS = {"um2": "µm²", "uA": "µA", "deg": "°", "V/us": "V/µs"}

PLOTS = [
    ("loop_dm.png", "Differential loop gain and phase on the extracted netlist at tt, slow and fast."),
    ("loop_cm.png", "CMFB loop gain and phase on the extracted netlist at tt, slow and fast, in the connection whose margin is the lesser at tt."),
    ("step.png", "Differential output for a 0.5 V differential step in unity feedback, extracted netlist."),
    ("noise.png", "Input-referred noise spectrum on the extracted netlist."),
]


class RenderError(Exception):
    pass


def number(text):
    text = text.strip()
    scale = 1.0
    if text and text[-1].lower() in SUFFIX:
        scale = SUFFIX[text[-1].lower()]
        text = text[:-1]
    try:
        return float(text) * scale
    except ValueError:
        raise RenderError(f"no number in {text!r}") from None


def fmt(value, digits=4):
    if value is None:
        return ""
    if not math.isfinite(value):
        raise RenderError(f"a figure is {value}")
    rounded = float(f"{value:.{digits}g}")
    if rounded == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(rounded))))
    return f"{rounded:.{places}f}".replace("-", "−")


def plain(value):
    return f"{value:g}".replace("-", "−")


def unit(name):
    return UNITS.get(name, name)


def read_csv(path, columns):
    """Each record of a file with those columns, with its value as a finite number."""
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise RenderError(f"{path}: unexpected columns {reader.fieldnames}")
        for line, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RenderError(f"{path}:{line}: no number in {record['value']!r}") from None
            if not math.isfinite(value):
                raise RenderError(f"{path}:{line}: the value is {value}")
            yield record, value


def read_values(path):
    values = {}
    for record, value in read_csv(path, ["row", "where", "value", "unit", "netlist"]):
        values.setdefault(record["row"], {})[record["where"]] = (value, record["netlist"])
    return values


def read_figures(path):
    figures = {}
    for record, value in read_csv(path, ["bench", "where", "figure", "value"]):
        figures.setdefault((record["bench"], record["figure"]), {})[record["where"]] = value
    return figures


def samples(by_where):
    return [value for where, value in sorted(by_where.items()) if SAMPLE.match(where)]


def corner_value(row, values, figures):
    """The figure of a row at each corner, from values.csv where it holds one."""
    bench, name = row["figure"].split(".", 1)
    logged = figures.get((bench, name), {})
    recorded = values.get(row["name"], {})
    for where, (value, _) in recorded.items():
        if where in logged and not math.isclose(value, logged[where], rel_tol=1e-6, abs_tol=1e-9):
            raise RenderError(f"{row['name']} at {where}: values.csv gives {value}, the run's log {logged[where]}")
    result = {}
    for corner in CORNERS:
        if corner in recorded:
            result[corner] = recorded[corner][0]
        elif corner in logged:
            result[corner] = logged[corner]
    return result


def ports(description):
    text = description.read_text()
    start = text.find("\n## Ports\n")
    if start < 0:
        raise RenderError(f"{description}: no Ports section")
    table = []
    for line in text[start:].splitlines()[2:]:
        if not line.startswith("|"):
            if table:
                break
            continue
        table.append(line)
    if len(table) < 3:
        raise RenderError(f"{description}: no ports table")
    return table


def conditions(deck):
    text = deck.read_text()
    found = {}
    for name, pattern in DECK_VALUE.items():
        match = pattern.search(text)
        if not match:
            raise RenderError(f"{deck}: no {name} line")
        found[name] = number(match.group(1))
    return found


def limit_words(row):
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    raise RenderError(f"row {row['name']} has no bound")


def margin(row, worst):
    if "min" in row:
        return worst - row["min"]
    return row["max"] - worst


def spec_line(row, values, figures):
    name = row["name"]
    bench, figure = row["figure"].split(".", 1)
    corners = {}
    least = sigma = None
    if bench == "ota_fd":
        entry = values.get(name, {})
        if len(entry) != 1:
            raise RenderError(f"row {name}: values.csv holds {len(entry)} layout figures")
        worst = next(iter(entry.values()))[0]
        cells = [fmt(worst), "", ""]
    else:
        corners = corner_value(row, values, figures)
        drawn = samples(figures.get((bench, figure), {}))
        if row.get("samples"):
            if len(drawn) != row["samples"]:
                raise RenderError(f"row {name}: {len(drawn)} samples, the row asks {row['samples']}")
            sigma = statistics.stdev(drawn)
            least = min(drawn) if "min" in row else max(drawn)
        if row.get("statistic") == "sigma":
            # a signed sample is no worst case of a sigma
            least = None
            worst = sigma
            recorded = values.get(name, {})
            if len(recorded) != 1 or not math.isclose(next(iter(recorded.values()))[0], sigma, rel_tol=1e-6):
                raise RenderError(f"row {name}: the sigma of the samples is not the one values.csv holds")
        else:
            missing = [corner for corner in CORNERS if corner not in corners]
            if missing:
                raise RenderError(f"row {name}: no figure at {', '.join(missing)}")
            pool = list(corners.values()) + drawn
            worst = min(pool) if "min" in row else max(pool)
        cells = [fmt(corners.get(corner)) for corner in CORNERS]
    spare = margin(row, worst)
    status = "met" if spare >= 0 else "missed"
    words = row.get("about", name)
    return (f"| {words} | {limit_words(row)} | {' | '.join(cells)} | {fmt(least)} | {fmt(sigma)} "
            f"| {fmt(spare)} | {unit(row.get('unit', ''))} | {status} |")


def spec_table(rows, values, figures):
    lines = [
        "| row | limit | tt | slow | fast | samples, worst | samples, sigma | margin | unit | status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    return lines + [spec_line(row, values, figures) for row in rows]


def unbound_lines(figures, sample_count):
    lines = []
    for bench, figure, words, units, shown, statistic in UNBOUND:
        by_where = figures.get((bench, figure))
        if not by_where:
            raise RenderError(f"no figure {bench}.{figure}")
        drawn = samples(by_where)
        cells = ["", "", ""]
        if shown:
            missing = [corner for corner in CORNERS if corner not in by_where]
            if missing:
                raise RenderError(f"{bench}.{figure}: no figure at {', '.join(missing)}")
            cells = [fmt(by_where[corner]) for corner in CORNERS]
        over = ""
        if statistic:
            if len(drawn) != sample_count:
                raise RenderError(f"{bench}.{figure}: {len(drawn)} samples, not {sample_count}")
            pick = min(drawn) if statistic == "least" else max(drawn)
            over = f"{statistic} {fmt(pick)}, median {fmt(statistics.median(drawn))}"
        lines.append(f"| {words} | `{bench}.{figure}` | {' | '.join(cells)} | {over} | {units} |")
    return lines


def render(folder, limits_path, description, deck):
    limits = tomllib.loads(limits_path.read_text())
    run = tomllib.loads((folder / "run.toml").read_text())
    for key in ("run", "command", "verdict", "signoff", "commit", "extractor"):
        if not run.get(key):
            raise RenderError(f"run.toml: no {key}")
    values = read_values(folder / "values.csv")
    figures = read_figures(folder / "figures.csv")
    found = conditions(deck)
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if set(corners) != set(CORNERS):
        raise RenderError(f"the specification's corners are {sorted(corners)}")
    rows = limits["spec"]
    binding = [row for row in rows if not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    sample_count = max(row.get("samples", 0) for row in rows)
    area = values.get("area", {})
    if len(area) != 1:
        raise RenderError("values.csv holds no single area")

    out = []
    out.append("# ota_fd datasheet")
    out.append("")
    out.append(
        "`ota_fd` is a fully differential folded-cascode OTA with continuous-time common-mode feedback "
        "for IHP SG13G2 at 1.2 V. An NMOS input pair folds into PMOS current sources, cascodes lead to the "
        "outputs, and two rhigh chains sense the output common mode for an NMOS error pair that compares "
        f"it with `vocm`. The block is {fmt(next(iter(area.values()))[0])} µm² as drawn. Every figure here "
        f"comes from `{run['command']}` of commit `{run['commit']}`, whose verdict was {run['verdict']}, "
        f"on the netlist that {run['extractor']} extracted from the layout with wire resistance and capacitance. "
        "The figures without a row of the specification come from `signoff sim` runs of the same tree. "
        "`make datasheet` wrote this file from the copies of those figures in `doc/datasheet/`."
    )
    out.append("")
    out.append("## Ports")
    out.append("")
    out.extend(ports(description))
    out.append("")
    out.append("## Conditions")
    out.append("")
    out.append(
        f"Every bench loads each output with {plain(found['load'] * 1e12)} pF, holds `vocm` at "
        f"{plain(found['vocm'])} V and sinks {plain(found['ibias'] * 1e6)} µA into `ibias`. The corners of the "
        "specification are given below."
    )
    out.append("")
    out.append("| corner | transistors | supply (V) | temperature (°C) | resistors | capacitors |")
    out.append("|---|---|---|---|---|---|")
    for name in CORNERS:
        corner = corners[name]
        out.append(
            f"| {name} | {corner['process']} | {plain(corner['vdd'])} | {plain(corner['temp'])} "
            f"| {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |"
        )
    out.append("")
    out.append("## Specification")
    out.append("")
    out.append(
        f"Each row holds at every corner on the extracted netlist. Rows with samples also hold over "
        f"{sample_count} mismatch samples at tt, whose least (or greatest, for an upper bound) and sigma are given. "
        "The margin is the distance of the worst figure from the limit, positive where the row is met."
    )
    out.append("")
    out.extend(spec_table(binding, values, figures))
    out.append("")
    out.append("### Stretch rows")
    out.append("")
    out.append("Stretch rows are judged in the same way and gate nothing.")
    out.append("")
    out.extend(spec_table(stretch, values, figures))
    out.append("")
    out.append("## Figures without a row")
    out.append("")
    out.append(
        f"These figures are measured by the benches but bound by no row. The samples are the same "
        f"{sample_count} mismatch samples at tt. Without mismatch the netlist is symmetric, so the rejection "
        "figures mean something only over the samples."
    )
    out.append("")
    out.append(f"| figure | bench | tt | slow | fast | {sample_count} samples at tt | unit |")
    out.append("|---|---|---|---|---|---|---|")
    out.extend(unbound_lines(figures, sample_count))
    out.append("")
    out.append("## Plots")
    out.append("")
    for name, caption in PLOTS:
        if not (folder / name).is_file():
            raise RenderError(f"{folder / name}: no plot")
        out.append(f"![{name[:-4]}](datasheet/{name})")
        out.append("")
        out.append(caption)
        out.append("")
    out.append("![layout](ota_fd.png)")
    out.append("")
    out.append("The layout of `ota_fd`.")
    out.append("")
    out.append("## Run")
    out.append("")
    out.append("| item | value |")
    out.append("|---|---|")
    out.append(f"| run folder | `{run['run']}` |")
    out.append(f"| command | `{run['command']}` |")
    out.append(f"| commit | `{run['commit']}` |")
    out.append(f"| verdict | {run['verdict']} |")
    out.append(f"| signoff version | {run['signoff']} |")
    out.append(f"| extractor | {run['extractor']} |")
    for sim in run.get("sims", []):
        out.append(f"| signoff sim run | `{sim}` |")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the datasheet from the collected figures")
    parser.add_argument("folder", type=Path, help="doc/datasheet")
    parser.add_argument("-o", "--out", type=Path, required=True)
    parser.add_argument("--limits", type=Path, default=Path("signoff/ota_fd.limits.toml"))
    parser.add_argument("--description", type=Path, default=Path("doc/ota_fd.md"))
    parser.add_argument("--deck", type=Path, default=Path("benches/loop_dm.sp"))
    parser.add_argument("--check", action="store_true", help="compare with the file instead of writing it")
    args = parser.parse_args()
    try:
        text = render(args.folder, args.limits, args.description, args.deck)
    except (RenderError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"render: {error}", file=sys.stderr)
        sys.exit(1)
    if args.check:
        if not args.out.is_file() or args.out.read_text() != text:
            print(f"render: {args.out} differs from what the committed figures give", file=sys.stderr)
            sys.exit(1)
        return
    args.out.write_text(text)


if __name__ == "__main__":
    main()
