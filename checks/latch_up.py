"""Usage: $PYTHON_EXE checks/latch_up.py GDS"""

import math
import sys

import klayout.db as db

from drawn import Result, run, um

# A point lies within d of the ties where it is inside a tie or within d
# of a tie's edge, so the ties are grown by a band of d on both sides of
# each edge and a disk at each vertex. The disk is a polygon of this many
# sides inscribed in the circle, which reads a distance at most 0.4 nm
# long at 20 um and is exact on the axes.
SIDES = 512


def disk(centre, distance):
    return db.Polygon(
        [
            db.Point(
                centre.x + round(distance * math.cos(2 * math.pi * k / SIDES)),
                centre.y + round(distance * math.sin(2 * math.pi * k / SIDES)),
            )
            for k in range(SIDES)
        ]
    )


def grown(ties, distance):
    if distance <= 0:
        return ties.dup()
    edges = ties.edges()
    out = ties + edges.extended(0, 0, distance, distance, False)
    corners = {edge.p1 for edge in edges.each()}
    out.insert([disk(c, distance) for c in sorted(corners, key=lambda p: (p.x, p.y))])
    return out.merged()


def farthest(area, ties):
    """The least distance d, in nm, within which every point of area lies
    from ties, and a point of area at about that distance."""
    box = area.bbox() + ties.bbox()
    upper = math.ceil(math.hypot(box.width(), box.height())) + 1
    low, high = 0, upper
    if (area - grown(ties, low)).is_empty():
        return 0, area.bbox().center()
    while high - low > 1:
        middle = (low + high) // 2
        if (area - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    rest = area - grown(ties, low)
    where = next(iter(rest.each())).bbox().center()
    return high, where


def measure(drawn):
    activ = drawn.region("Activ")
    psd = drawn.region("pSD")
    nwell = drawn.region("NWell")
    pwell = activ.bbox() + nwell.bbox()
    pwell = db.Region(pwell.enlarged(1000)) - nwell - drawn.region("PWell.block")
    n_activ = activ - psd - drawn.region("nSD.block")
    p_activ = activ & psd
    contacted = drawn.region("Cont") & drawn.region("Metal1")

    cases = [
        ("LU.a", "P+ Activ inside NWell", p_activ & nwell, n_activ & nwell, "NWell tie"),
        ("LU.b", "N+ Activ outside NWell", n_activ & pwell, p_activ & pwell, "substrate tie"),
    ]
    results = []
    for rule, what, area, tie_activ, tie in cases:
        limit = drawn.rule(rule)
        ties = tie_activ.interacting(contacted.inside(tie_activ))
        if area.is_empty():
            results.append(Result(rule, "none", [f"{rule} = none: no {what}"], True))
        elif ties.is_empty():
            text = f"{rule} = no_tie: no {tie} with a contact under Metal1 for the {what}"
            results.append(Result(rule, "no_tie", [text], False))
        else:
            distance, where = farthest(area, ties)
            text = f"{rule} = {um(distance)} um at {drawn.point(where)} from the nearest {tie}, limit {um(limit)} um"
            results.append(Result(rule, um(distance), [text], distance <= limit))
    return results


if __name__ == "__main__":
    sys.exit(run("LATCH_UP", measure, sys.argv))
