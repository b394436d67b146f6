"""Usage: $PYTHON_EXE checks/wide_space.py GDS"""

import sys

import klayout.db as db

from drawn import CheckError, Result, nm, run, um

# spaces are looked for up to this multiple of the rule, so that the least
# space is printed even where it passes
SEARCH = 4


def measure(drawn):
    rows = drawn.tech.get("wide_space")
    if not rows:
        raise CheckError("technology file: no [[wide_space]] rules")
    results = []
    for row in rows:
        try:
            rule, layer, width, length = row["rule"], row["layer"], nm(row["width"]), nm(row["run"])
        except (KeyError, TypeError) as e:
            raise CheckError(f"technology file: a [[wide_space]] row lacks {e}")
        space = drawn.rule(rule)
        metal = drawn.region(layer)
        source = metal - drawn.region(row["outside"]) if "outside" in row else metal
        wide = source.sized(-(width // 2)).sized(width // 2)
        condition = f"beside {layer} wider than {um(width)} um over a run above {um(length)} um"
        if wide.is_empty():
            results.append(Result(rule, "none", [f"{rule} = none: no {layer} wider than {um(width)} um"], True))
            continue

        # A run counts where it is longer than the rule's run, as in the kit's
        # deck. The space between a wide part and the rest of the metal is
        # measured on the two apart, and the wide parts among themselves as
        # space and notch, since a separation between a polygon and its own
        # wide part does not see the polygon's notches.
        limits = (SEARCH * space, False, db.Metrics.Projection, None, length + 1, None)
        pairs = wide.space_check(*limits)
        pairs += (metal - wide).separation_check(wide, *limits)
        if pairs.is_empty():
            text = f"{rule} = none: no space under {um(SEARCH * space)} um {condition}"
            results.append(Result(rule, "none", [text], True))
            continue
        least = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
        distance = least.distance()
        beside = min(least.first.length(), least.second.length())
        where = drawn.point(least.bbox().center())
        text = f"{rule} = {um(distance)} um at {where} over {um(beside)} um, {condition}, limit {um(space)} um"
        results.append(Result(rule, um(distance), [text], distance >= space))
    return results


if __name__ == "__main__":
    sys.exit(run("WIDE_SPACE", measure, sys.argv))
