"""Usage: $PYTHON_EXE checks/contacts.py GDS"""

import sys
from collections import Counter

from drawn import Result, run, um

# the wrong contacts printed in full; the rest are counted
SHOWN = 5


def size(box):
    return f"{um(box.width())}x{um(box.height())}"


def measure(drawn):
    side = drawn.rule("Cnt.a")
    bar_width = drawn.rule("CntB.a")
    bar_length = drawn.rule("CntB.a1")
    squares, bars = Counter(), Counter()
    wrong_squares, wrong_bars = [], []
    for polygon in drawn.region("Cont").each():
        box = polygon.bbox()
        where = drawn.point(box.center())
        short, long = sorted((box.width(), box.height()))
        if not polygon.is_box():
            squares["polygon"] += 1
            wrong_squares.append(f"Cont at {where} is not a rectangle")
        elif short == long:
            squares[size(box)] += 1
            if short != side:
                wrong_squares.append(f"Cont at {where} is {size(box)} um, where Cnt.a gives {um(side)} x {um(side)} um")
        else:
            bars[size(box)] += 1
            if short != bar_width or long < bar_length:
                wrong_bars.append(
                    f"ContBar at {where} is {size(box)} um, where CntB.a and CntB.a1 give a width of "
                    f"{um(bar_width)} um and a length of at least {um(bar_length)} um"
                )

    def figure(counts):
        return ",".join(sorted(counts)) or "none"

    def lines(rule, counts, wrong):
        found = ", ".join(f"{n} of {s}" for s, n in sorted(counts.items())) or "none"
        more = [f"and {len(wrong) - SHOWN} more"] if len(wrong) > SHOWN else []
        return [f"{rule} = {found}"] + wrong[:SHOWN] + more

    return [
        Result("Cnt.a", figure(squares), lines("Cnt.a", squares, wrong_squares), not wrong_squares),
        Result("CntB.a", figure(bars), lines("CntB.a", bars, wrong_bars), not wrong_bars),
    ]


if __name__ == "__main__":
    sys.exit(run("CONTACTS", measure, sys.argv))
