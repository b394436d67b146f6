"""Usage: $PYTHON_EXE checks/centroid_ring.py GDS TILE"""

import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from drawn import CheckError, read_tech

# the layers that the check reads, by their names in the technology file
LAYER_NAMES = (
    "Activ", "GatPoly", "Cont", "nSD", "Metal1", "Metal1.text", "Via1", "Metal2", "pSD", "Via2", "Metal3",
    "Metal3.text", "NWell", "PolyRes", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim",
)
MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rhigh",)
CAPACITORS = ("cap_cmim",)
KINDS = ("common-centroid", "interdigitated", "single")
RINGS = ("ptap", "ntap")
DUMMY = "dummy"

# centroids are held to half of the 5 nm grid
CENTROID_TOLERANCE_NM = Fraction(5, 2)

# one contact pitch, Cnt.a + Cnt.b: no stretch of a ring side's straight run
# may be longer than this without a contact
CONTACT_GAP_NM = 160 + 180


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
    if need(ring, "kind", str, "[ring]") not in RINGS:
        raise CheckError(f"tile description: unknown ring '{ring['kind']}' (known: {', '.join(RINGS)})")

    # a tile of one group holds every label under its own kind
    groups = []
    for entry in tile.get("group", []):
        name = need(entry, "name", str, "a [[group]]")
        group_kind = need(entry, "kind", str, f"group '{name}'")
        if group_kind not in KINDS:
            raise CheckError(f"tile description: unknown kind '{group_kind}' of group '{name}'")
        members = need(entry, "labels", list, f"group '{name}'")
        for label in members:
            if label not in labels or label == DUMMY or any(label in g[2] for g in groups):
                raise CheckError(f"tile description: group '{name}' names label '{label}', which is no label of its own")
        groups.append((name, group_kind, members))
    if not groups:
        groups = [("tile", kind, [name for name in labels if name != DUMMY])]
    grouped = {label for _, _, members in groups for label in members}
    if grouped != {name for name in labels if name != DUMMY}:
        raise CheckError("tile description: a label belongs to no group")
    tile["groups"] = groups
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
    tech, _ = read_tech()
    for name in LAYER_NAMES:
        if name not in tech.get("layers", {}):
            raise CheckError(f"technology file: no layer {name}")
        number, datatype = tech["layers"][name]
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
    return l2n, circuit, layer, gate, diffusion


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


def frame(title, polygons, devices, noun, failures):
    """The one polygon of a ring layer with one hole that holds every device, or None."""
    name = title.lower()
    holes = sum(p.holes() for p in polygons)
    print(f"ring_{name}_polygons = {len(polygons)}")
    print(f"ring_{name}_holes = {holes}")
    if len(polygons) != 1 or holes != 1:
        failures.append(f"the ring {title} is no closed frame ({len(polygons)} polygons, {holes} holes)")
        return None
    opening = db.Polygon(list(polygons[0].each_point_hole(0)))
    outside = devices.not_inside(db.Region(opening)).count()
    print(f"ring_{name}_{noun}_inside = {devices.count() - outside} of {devices.count()}")
    if outside:
        failures.append(f"{outside} of {devices.count()} {noun} lie outside the ring {title} opening")
    return polygons[0]


def side_runs(ring):
    """The straight run of each side between the corners, as a box."""
    outer = ring.bbox()
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return {
        "bottom": (db.Box(inner.left, outer.bottom, inner.right, inner.bottom), True),
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), False),
        "top": (db.Box(inner.left, inner.top, inner.right, outer.top), True),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), False),
    }


def longest_gap(spans, start, end):
    longest = 0
    reach = start
    for low, high in sorted(spans):
        longest = max(longest, low - reach)
        reach = max(reach, high)
    return max(longest, end - reach)


def um2(area):
    return f"{area / 1e6:.6f}"


def check(gds_path, tile_path):
    tile, labels, units = read_tile(tile_path)
    layout, cell = read_layout(gds_path, tile["cell"])
    l2n, circuit, layer, gate, diffusion = extract(layout, cell)
    nets = nets_by_name(circuit)
    pitch_x = tile["pitch_x"]
    resistor = tile["unit"]["device"] in RESISTORS
    capacitor = tile["unit"]["device"] in CAPACITORS

    # gates of MOS units on each label's gate net, bodies of resistor units
    # on each label's chain, MIMs on each label's top plate
    if resistor:
        device, terminal, ng, noun = layer["PolyRes"], "a", 1, "bodies"
    elif capacitor:
        device, terminal, ng, noun = layer["MIM"], "t", 1, "mims"
    else:
        device, terminal, ng, noun = gate, "g", tile["unit"]["ng"], "gates"
    measured = [name for name in labels if name != DUMMY]
    if not measured:
        raise CheckError("tile description: no label other than the dummy")

    print(f"cell = {tile['cell']}")
    print(f"kind = {tile['kind']}")
    failures = []

    # every slot of the description, dummies included, against every device
    # of the layout
    every_device = device.merged()
    slots = sum(units.values())
    print(f"slots = {slots}")
    print(f"{noun}_expected = {slots * ng}")
    print(f"{noun}_total = {every_device.count()}")
    if every_device.count() != slots * ng:
        failures.append(f"the layout holds {every_device.count()} {noun}, where the description's {slots} slots of {ng} place {slots * ng}")

    # the dummies' net is the ring's, whose label goes with the ring's Metal1,
    # so a missing label fails here and leaves the ring to be judged below
    if units.get(DUMMY):
        net_name = labels[DUMMY][terminal]
        if net_name in nets:
            count = l2n.shapes_of_net(nets[net_name], device, True).merged().count()
            print(f"{noun}_{DUMMY} = {count}")
            if count != units[DUMMY] * ng:
                failures.append(f"the dummies have {count} {noun} on {net_name}, the description places {units[DUMMY]} units of {ng}")
        else:
            failures.append(f"the dummies' net {net_name} is labelled nowhere in the layout")

    centres = {}
    for name in measured:
        net_name = labels[name][terminal]
        gate_net, gates = shapes_on(l2n, nets, net_name, device, name)
        if not (resistor or capacitor):
            # labels of two groups may share a gate net, as a mirror's diode
            # and output do, so a label's gates are those beside its drain
            _, own_drains = shapes_on(l2n, nets, labels[name]["d"], diffusion, name)
            gates = gates.interacting(own_drains)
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

    print(f"centroid_limit_um = {um(CENTROID_TOLERANCE_NM)}")
    for group, group_kind, members in tile["groups"]:
        named = "" if group == "tile" else f"group {group}: "
        if group != "tile":
            print(f"group_{group}_kind = {group_kind}")
        if group_kind == "common-centroid":
            worst = None
            for i, a in enumerate(members):
                for b in members[i + 1:]:
                    dx = abs(centres[a][0] - centres[b][0])
                    dy = abs(centres[a][1] - centres[b][1])
                    print(f"centroid_{a}_{b}_dx_um = {um(dx)}")
                    print(f"centroid_{a}_{b}_dy_um = {um(dy)}")
                    for axis, d in (("x", dx), ("y", dy)):
                        if d > CENTROID_TOLERANCE_NM and (worst is None or d > worst[0]):
                            worst = (d, a, b, axis)
            if worst:
                d, a, b, axis = worst
                failures.append(f"{named}centroids of {a} and {b} are {um(d)} um apart in {axis}, over {um(CENTROID_TOLERANCE_NM)} um")
        elif group_kind == "interdigitated":
            order = first_appearance(tile["pattern"], members)
            if sorted(order) != sorted(members):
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
                    if error > CENTROID_TOLERANCE_NM and (worst is None or error > worst[0]):
                        worst = (error, a, b, axis, d, want)
            if worst:
                _, a, b, axis, d, want = worst
                failures.append(f"{named}centroid of {b} is {um(d)} um from {a} in {axis}, where {um(want)} um is wanted")
        elif len(members) != 1:
            failures.append(f"{named}a single group holds {len(members)} labels")

    # the ring's Activ is the merged Activ that holds no gate, and any Activ
    # with a hole, so that a ring merged into a device is still measured
    ring_kind = tile["ring"]["kind"]
    merged = layer["Activ"].merged()
    polygons = list(merged.not_interacting(gate).each())
    polygons += [p for p in merged.interacting(gate).each() if p.holes()]
    if not polygons:
        raise CheckError(f"GDS: no ring Activ, where the description has a {ring_kind} ring")
    ring_activ = db.Region(polygons)
    ring = frame("Activ", polygons, every_device, noun, failures)
    if ring:
        box = db.Polygon(list(ring.each_point_hole(0))).bbox()
        print(f"ring_opening_um = {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}")

    # the other ring layers are the merged shapes that touch the ring's Activ
    metal = layer["Metal1"].merged().interacting(ring_activ)
    frame("Metal1", list(metal.each()), every_device, noun, failures)
    if ring_kind == "ptap":
        implant = layer["pSD"].merged().interacting(ring_activ)
        frame("pSD", list(implant.each()), every_device, noun, failures)
        bare = (ring_activ - layer["pSD"]).area()
        print(f"ring_activ_outside_psd_um2 = {um2(bare)}")
        if bare:
            failures.append(f"{um2(bare)} um2 of the ring's Activ lie outside pSD")
        opposite = ("nSD", "NWell")
    else:
        # the NWell of an ntap ring covers the ring and all it holds
        whole = db.Region([db.Polygon(list(p.each_point_hull())) for p in polygons])
        bare = (whole - layer["NWell"]).area()
        print(f"ring_outside_nwell_um2 = {um2(bare)}")
        if bare:
            failures.append(f"{um2(bare)} um2 of the ring and its opening lie outside NWell")
        opposite = ("pSD",)
    for name in opposite:
        wrong = (ring_activ & layer[name]).area()
        print(f"ring_activ_on_{name.lower()}_um2 = {um2(wrong)}")
        if wrong:
            failures.append(f"{um2(wrong)} um2 of the {ring_kind} ring's Activ lie on {name}")

    # contacts that lie in both the ring's Activ and its Metal1, along the
    # straight run of each side
    if ring:
        contacts = layer["Cont"].merged().inside(ring_activ).inside(metal)
        print(f"ring_contact_gap_limit_um = {um(CONTACT_GAP_NM)}")
        worst = None
        for side, (run, horizontal) in side_runs(ring).items():
            on_side = contacts.inside(db.Region(run))
            boxes = [p.bbox() for p in on_side.each()]
            if horizontal:
                gap = longest_gap([(b.left, b.right) for b in boxes], run.left, run.right)
            else:
                gap = longest_gap([(b.bottom, b.top) for b in boxes], run.bottom, run.top)
            print(f"ring_contacts_{side} = {len(boxes)}")
            print(f"ring_contact_gap_{side}_um = {um(gap)}")
            if gap > CONTACT_GAP_NM and (worst is None or gap > worst[0]):
                worst = (gap, side, len(boxes))
        if worst:
            gap, side, count = worst
            failures.append(f"the ring's {side} side runs {um(gap)} um without a contact ({count} contacts), over {um(CONTACT_GAP_NM)} um")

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
