"""The drawn layers of a cell and the kit's rule values, for the own rule checks."""

import tomllib
from pathlib import Path

import klayout.db as db

TECH = Path(__file__).resolve().parent.parent / "tech" / "sg13g2.toml"
DBU = 0.001


class CheckError(Exception):
    pass


def read_tech(path=TECH):
    try:
        tech = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise CheckError(f"technology file {path}: {e}")
    rules = {}
    for group in tech.get("group", []):
        rules.update(group.get("rules", {}))
    return tech, rules


def nm(um):
    return round(um / DBU)


def um(value):
    return f"{value * DBU:.3f}"


class Drawn:
    """The top cell of a GDS file, flattened, one region per layer name."""

    def __init__(self, path, tech=None):
        self.tech, self.rules = tech or read_tech()
        if not Path(path).is_file():
            raise CheckError(f"GDS {path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as e:
            raise CheckError(f"GDS {path}: {str(e).splitlines()[0]}")
        if abs(self.layout.dbu - DBU) > 1e-12:
            raise CheckError(f"GDS {path}: database unit {self.layout.dbu} um, where {DBU} is expected")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"GDS {path}: {len(tops)} top cells where one is expected")
        self.cell = tops[0]

    def rule(self, name):
        if name not in self.rules:
            raise CheckError(f"technology file: no rule {name}")
        return nm(self.rules[name])

    def region(self, name):
        layers = self.tech.get("layers", {})
        if name not in layers:
            raise CheckError(f"technology file: no layer {name}")
        number, datatype = layers[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.layout.begin_shapes(self.cell, index))

    def point(self, p):
        return f"({um(p.x)}, {um(p.y)})"


def run(name, measure, argv):
    """Measure the GDS named on the command line, print each rule's line,
    and end with the verdict and each rule's figure."""
    script = f"{name.lower()}.py"
    if len(argv) != 2:
        print(f"{name} ERROR: usage: {script} GDS")
        return 2
    try:
        results = measure(Drawn(argv[1]))
    except CheckError as e:
        print(f"{name} ERROR: {e}")
        return 2
    except Exception as e:
        # a crash is reported as an error, never as a verdict
        print(f"{name} ERROR: {type(e).__name__}: {e}")
        return 2
    if not results:
        print(f"{name} ERROR: no rule was measured")
        return 2
    for result in results:
        for line in result.lines:
            print(line)
    figures = " ".join(f"{r.rule}={r.figure}" for r in results)
    failed = [r.rule for r in results if not r.good]
    if failed:
        print(f"{name} FAIL {figures}: {', '.join(failed)} past the rule")
        return 1
    print(f"{name} PASS {figures}")
    return 0


class Result:
    def __init__(self, rule, figure, lines, good):
        self.rule = rule
        self.figure = figure
        self.lines = lines
        self.good = good
