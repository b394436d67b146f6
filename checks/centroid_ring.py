"""Usage: $PYTHON_EXE checks/centroid_ring.py GDS TILE"""

import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "PolyRes": (128, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
}
MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rhigh",)
CAPACITORS = ("cap_cmim",)
KINDS = ("common-centroid", "interdigitated")
DUMMY = "dummy"

# interdigitated centroids are held to half of the 5 nm grid
INTERDIGIT_TOLERANCE_NM = Fraction(5, 2)


class CheckError(Exception):
    pass


def um(value):
    return f"{float(value) / 1000:.4f}"


def need(table, key, kind, where):
    if not isinstance(table, dict) or key not in table:
        raise CheckError(f"tile description: {where} has no '{key}'")
    value = table[key]
    if kind is int and isinstance(value, bool) or not isinstance(value, kind):
        raise CheckError(f"tile description: '{key}' in {where} is not {kind.__name__}")
    return value


def read_tile(path):
    if not Path(path).is_file():
        raise CheckError(f"tile description {path}: no such file")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"tile description {path}: {e}")
    try:
        tile = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise CheckError(f"tile description {path}: {e}")

    unit = need(tile, "unit", dict, "the description")
    device = need(unit, "device", str, "[unit]")
    if device not in MOS_DEVICES + RESISTORS + CAPACITORS:
        known = ", ".join(MOS_DEVICES + RESISTORS + CAPACITORS)
        raise CheckError(f"tile description: unknown device '{device}' (known: {known})")
    terminals = ("a", "b") if device in RESISTORS else ("t", "b") if device in CAPACITORS else ("d", "g", "s")
    ng = need(unit, "ng", int, "[unit]")
    if ng < 1:
        raise CheckError("tile description: ng in [unit] is under 1")

    kind = need(tile, "kind", str, "the description")
    if kind not in KINDS:
        raise CheckError(f"tile description: unknown kind '{kind}'")
    for key in ("pitch_x", "pitch_y"):
        if need(tile, key, int, "the description") <= 0:
            raise CheckError(f"tile description: {key} is not positive")
    need(tile, "cell", str, "the description")
    need(tile, "pattern", str, "the description")

    labels = {}
    for entry in need(tile, "label", list, "the description"):
        name = need(entry, "name", str, "a [[label]]")
        nets = need(entry, "nets", dict, f"label '{name}'")
        for terminal in terminals:
            need(nets, terminal, str, f"the nets of label '{name}'")
        labels[name] = nets
    units = {name: 0 for name in labels}
    for slot in need(tile, "slot", list, "the description"):
        label = need(slot, "label", str, "a [[slot]]")
        if label not in labels:
            raise CheckError(f"tile description: a slot has unknown label '{label}'")
        units[label] += 1

    ring = need(tile, "ring", dict, "the description")
    need(ring, "kind", str, "[ring]")
    return tile, labels, units


def read_layout(path, cell_name):
    if not Path(path).is_file():
        raise CheckError(f"GDS {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise CheckError(f"GDS {path}: {str(e).splitlines()[0]}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise CheckError(f"GDS {path}: database unit {layout.dbu} um, where 0.001 is expected")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"GDS {path}: no cell '{cell_name}'")
    return layout, cell


def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.layer(number, datatype)
        if name.endswith(".text"):
            layer[name] = l2n.make_text_layer(index, name)
        else:
            layer[name] = l2n.make_polygon_layer(index, name)

    gate = layer["GatPoly"] & layer["Activ"]
    diffusion = layer["Activ"] - layer["GatPoly"]
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")

    # a resistor body is taken as a conductor between its heads, so that a
    # whole chain is one net named by both of its ends; a MIM belongs to its
    # top plate's net through its Vmim cuts
    stack = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
    for name in ["GatPoly", "PolyRes", "MIM", "Vmim"] + stack:
        l2n.connect(layer[name])
    l2n.connect(gate)
    l2n.connect(diffusion)
    l2n.connect(gate, layer["GatPoly"])
    l2n.connect(layer["PolyRes"], layer["GatPoly"])
    l2n.connect(layer["MIM"], layer["Vmim"])
    l2n.connect(layer["Vmim"], layer["TopMetal1"])
    l2n.connect(layer["GatPoly"], layer["Cont"])
    l2n.connect(diffusion, layer["Cont"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layer[lower], layer[upper])
    l2n.connect(layer["Metal1"], layer["Metal1.text"])
    l2n.connect(layer["Metal3"], layer["Metal3.text"])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"GDS: no circuit extracted for '{cell.name}'")
    return l2n, circuit, gate, diffusion, layer["Activ"], layer["PolyRes"], layer["MIM"]


def nets_by_name(circuit):
    # a net that carries several labels is named by all of them, joined by commas
    found = {}
    for net in circuit.each_net():
        for name in net.name.split(",") if net.name else []:
            found[name] = net
    return found


def shapes_on(l2n, nets, name, region, label):
    net = nets.get(name)
    if net is None:
        raise CheckError(f"label {label}: no net is labelled '{name}' in the layout")
    return net, l2n.shapes_of_net(net, region, True)


def moments(polygon):
    """Twice the area and six times the first moments, by the shoelace sum."""
    area2 = 0
    mx = 0
    my = 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(h)) for h in range(polygon.holes())]
    for points in contours:
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area2 += cross
            mx += (a.x + b.x) * cross
            my += (a.y + b.y) * cross
    return area2, mx, my


def centroid(region):
    area2 = mx = my = 0
    for polygon in region.each_merged():
        a, x, y = moments(polygon)
        area2 += a
        mx += x
        my += y
    return Fraction(mx, 3 * area2), Fraction(my, 3 * area2)


def orientation(gates, drains):
    left = right = undecided = 0
    for polygon in gates.each_merged():
        box = polygon.bbox()
        on_left = not db.Region(db.Box(box.left - 1, box.bottom, box.left, box.top)).overlapping(drains).is_empty()
        on_right = not db.Region(db.Box(box.right, box.bottom, box.right + 1, box.top)).overlapping(drains).is_empty()
        if on_left and not on_right:
            left += 1
        elif on_right and not on_left:
            right += 1
        else:
            undecided += 1
    return left, right, undecided


def first_appearance(pattern, labels):
    order = []
    for letter in pattern:
        if letter in labels and letter not in order:
            order.append(letter)
    return order


def check(gds_path, tile_path):
    tile, labels, units = read_tile(tile_path)
    layout, cell = read_layout(gds_path, tile["cell"])
    l2n, circuit, gate, diffusion, activ, bodies, mims = extract(layout, cell)
    nets = nets_by_name(circuit)
    pitch_x = tile["pitch_x"]
    pitch_y = tile["pitch_y"]
    resistor = tile["unit"]["device"] in RESISTORS
    capacitor = tile["unit"]["device"] in CAPACITORS

    # gates of MOS units on each label's gate net, bodies of resistor units
    # on each label's chain, MIMs on each label's top plate
    if resistor:
        device, terminal, ng, noun = bodies, "a", 1, "bodies"
    elif capacitor:
        device, terminal, ng, noun = mims, "t", 1, "mims"
    else:
        device, terminal, ng, noun = gate, "g", tile["unit"]["ng"], "gates"
    measured = [name for name in labels if name != DUMMY]
    if not measured:
        raise CheckError("tile description: no label other than the dummy")

    print(f"cell = {tile['cell']}")
    print(f"kind = {tile['kind']}")
    failures = []

    centres = {}
    for name in measured:
        net_name = labels[name][terminal]
        gate_net, gates = shapes_on(l2n, nets, net_name, device, name)
        count = gates.merged().count()
        if count == 0:
            raise CheckError(f"label {name}: no device on net '{net_name}'")
        print(f"{noun}_{name} = {count}")
        if count != units[name] * ng:
            failures.append(f"{name} has {count} {noun} on {net_name}, the description places {units[name]} units of {ng}")
        own = {labels[name][t] for t in (("a", "b") if resistor else (terminal,))}
        shared = [n for n in gate_net.name.split(",") if n not in own]
        if shared:
            failures.append(f"net {net_name} is shorted to {', '.join(shared)}")

        x, y = centroid(gates)
        centres[name] = (x, y)
        print(f"centroid_{name}_x_um = {um(x)}")
        print(f"centroid_{name}_y_um = {um(y)}")

        if resistor or capacitor:
            continue
        _, drains = shapes_on(l2n, nets, labels[name]["d"], diffusion, name)
        left, right, undecided = orientation(gates, drains)
        print(f"orientation_{name} = {left} left, {right} right")
        if undecided:
            failures.append(f"{undecided} gates of {name} have drain {labels[name]['d']} on neither or both sides")
        elif abs(left - right) > 1:
            failures.append(f"{name} has {left} drains left and {right} right of its gates")

    if tile["kind"] == "common-centroid":
        limit_x = Fraction(pitch_x, 2)
        limit_y = Fraction(pitch_y, 2)
        print(f"centroid_limit_x_um = {um(limit_x)}")
        print(f"centroid_limit_y_um = {um(limit_y)}")
        worst = None
        for i, a in enumerate(measured):
            for b in measured[i + 1:]:
                dx = abs(centres[a][0] - centres[b][0])
                dy = abs(centres[a][1] - centres[b][1])
                print(f"centroid_{a}_{b}_dx_um = {um(dx)}")
                print(f"centroid_{a}_{b}_dy_um = {um(dy)}")
                for axis, d, limit in (("x", dx, limit_x), ("y", dy, limit_y)):
                    if d > limit and (worst is None or d / limit > worst[0]):
                        worst = (d / limit, a, b, axis, d, limit)
        if worst:
            _, a, b, axis, d, limit = worst
            failures.append(f"centroids of {a} and {b} are {um(d)} um apart in {axis}, over half the pitch {um(limit)} um")
    else:
        order = first_appearance(tile["pattern"], measured)
        if sorted(order) != sorted(measured):
            raise CheckError("tile description: the pattern does not hold every label")
        print(f"interdigit_order = {' '.join(order)}")
        worst = None
        for a, b in zip(order, order[1:]):
            dx = centres[b][0] - centres[a][0]
            dy = centres[b][1] - centres[a][1]
            print(f"interdigit_{a}_{b}_dx_um = {um(dx)}")
            print(f"interdigit_{a}_{b}_dy_um = {um(dy)}")
            for axis, d, want in (("x", dx, pitch_x), ("y", dy, 0)):
                error = abs(d - want)
                if error > INTERDIGIT_TOLERANCE_NM and (worst is None or error > worst[0]):
                    worst = (error, a, b, axis, d, want)
        if worst:
            _, a, b, axis, d, want = worst
            failures.append(f"centroid of {b} is {um(d)} um from {a} in {axis}, where {um(want)} um is wanted")

    # the ring is the merged Activ that holds no gate, and any Activ with a
    # hole, so that a ring merged into a device is still measured
    merged = activ.merged()
    polygons = list(merged.not_interacting(gate).each())
    polygons += [p for p in merged.interacting(gate).each() if p.holes()]
    every_device = device.merged()
    if not polygons:
        raise CheckError(f"GDS: no ring Activ, where the description has a {tile['ring']['kind']} ring")
    holes = sum(p.holes() for p in polygons)
    print(f"ring_activ_polygons = {len(polygons)}")
    print(f"ring_holes = {holes}")
    if len(polygons) != 1 or holes != 1:
        failures.append(f"the ring Activ is no closed frame ({len(polygons)} polygons, {holes} holes)")
    else:
        opening = db.Polygon(list(polygons[0].each_point_hole(0)))
        box = opening.bbox()
        print(f"ring_opening_um = {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}")
        outside = every_device.not_inside(db.Region(opening)).count()
        print(f"ring_{noun}_inside = {every_device.count() - outside} of {every_device.count()}")
        if outside:
            failures.append(f"{outside} of {every_device.count()} {noun} lie outside the ring opening")

    return failures


def main(argv):
    if len(argv) != 3:
        print("CENTROID_RING ERROR: usage: centroid_ring.py GDS TILE")
        return 2
    try:
        failures = check(argv[1], argv[2])
    except CheckError as e:
        print(f"CENTROID_RING ERROR: {e}")
        return 2
    except Exception as e:
        # a crash is reported as an error, never as a verdict
        print(f"CENTROID_RING ERROR: {type(e).__name__}: {e}")
        return 2
    if failures:
        print(f"CENTROID_RING FAIL: {'; '.join(failures)}")
        return 1
    print("CENTROID_RING PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
