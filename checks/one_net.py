"""Usage: one_net.py GDS NET [NET ...] -- every metal and via shape of the top cell forms one net, labelled with each NET and nothing else."""

import sys

import klayout.db as db

from drawn import CheckError, read_tech


def stack():
    """The metals from Metal1 up, the via above each but the last, and each
    metal's text layer, as layer and datatype from the technology file."""
    tech, _ = read_tech()
    layers = tech.get("layers", {})

    def number(name):
        if name not in layers:
            raise CheckError(f"technology file: no layer {name}")
        return tuple(layers[name])

    metals = tech.get("metal", [])
    if not metals:
        raise CheckError("technology file: no [[metal]] stack")
    vias = [number(m["via"]) for m in metals if "via" in m]
    return [number(m["name"]) for m in metals], vias, [number(m["name"] + ".text") for m in metals]


def error(message):
    print(f"ONE_NET ERROR: {message}")
    sys.exit(2)


def main(argv):
    if len(argv) < 3:
        error("usage: one_net.py GDS NET [NET ...]")
    path, wanted = argv[1], sorted(set(argv[2:]))
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:
        error(f"cannot read {path}: {e}")
    tops = layout.top_cells()
    if len(tops) != 1:
        error(f"{path} has {len(tops)} top cells")

    try:
        METALS, VIAS, TEXTS = stack()
    except CheckError as e:
        error(str(e))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))
    metals = []
    for number, (layer, datatype) in enumerate(METALS):
        region = l2n.make_layer(layout.layer(layer, datatype), f"metal{number + 1}")
        text = l2n.make_text_layer(layout.layer(*TEXTS[number]), f"text{number + 1}")
        l2n.connect(region)
        l2n.connect(region, text)
        metals.append(region)
    for number, (layer, datatype) in enumerate(VIAS):
        via = l2n.make_layer(layout.layer(layer, datatype), f"via{number + 1}")
        l2n.connect(via)
        l2n.connect(metals[number], via)
        l2n.connect(via, metals[number + 1])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(tops[0].name)
    if circuit is None:
        error("no circuit was extracted")
    nets = [n for n in circuit.each_net()]
    names = sorted(n.name or "(unnamed)" for n in nets)
    shapes = sum(int(not db.Region(layout.begin_shapes(tops[0], layout.layer(*m))).is_empty()) for m in METALS + VIAS)
    print(f"nets = {len(nets)}")
    print(f"net_names = {' '.join(names)}")
    print(f"layers_drawn = {shapes}")
    if shapes == 0:
        print("ONE_NET FAIL: no metal or via is drawn")
        return 1
    if len(nets) != 1:
        print(f"ONE_NET FAIL: {len(nets)} nets where one is meant")
        return 1
    # a net that carries several labels is named by all of them, joined by commas
    labels = sorted(set(nets[0].name.split(","))) if nets[0].name else []
    if labels != wanted:
        print(f"ONE_NET FAIL: the net is labelled '{','.join(labels)}', not '{','.join(wanted)}'")
        return 1
    print("ONE_NET PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
