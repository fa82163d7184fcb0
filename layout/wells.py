import sys

import klayout.db as db

NWELL = (31, 0)
ACTIV = (1, 0)
PSD = (14, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
LABELS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25), (50, 0): (50, 25), (67, 0): (67, 25),
          (126, 0): (126, 25)}


def measure_wells(path):
    """(net, area in um2, perimeter in um) of every n-well, net found through its taps."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        index = layout.find_layer(*spec)
        if index is None:
            return extractor.make_layer(name)
        return extractor.make_layer(index, name)

    nwell = layer(NWELL, "nwell")
    activ = layer(ACTIV, "activ")
    psd = layer(PSD, "psd")
    poly = layer(GATPOLY, "poly")
    cont = layer(CONT, "cont")

    # A tap is n+ diffusion inside the well, clear of gates
    tap = (activ - psd - poly) & nwell
    extractor.register(tap, "tap")
    extractor.connect(nwell)
    extractor.connect(nwell, tap)
    extractor.connect(tap, cont)

    below = cont
    for metal, via in zip(METALS, VIAS + [None]):
        wire = layer(metal, f"metal_{metal[0]}")
        extractor.connect(wire)
        extractor.connect(below, wire)
        index = layout.find_layer(*LABELS[metal])
        if index is not None:
            text = extractor.make_text_layer(index, f"label_{metal[0]}")
            extractor.connect(wire, text)
        if via is not None:
            below = layer(via, f"via_{via[0]}")
            extractor.connect(wire, below)

    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise SystemExit(f"wells.py: no circuit {top.name} in the netlist of {path}")

    dbu = layout.dbu
    wells = []
    covered = db.Region()
    for net in circuit.each_net():
        region = extractor.shapes_of_net(net, nwell, True).merged()
        if region.is_empty():
            continue
        covered += region
        for polygon in region.each():
            where = polygon.bbox()
            if not net.name:
                raise SystemExit(f"wells.py: n-well at ({where.left * dbu:.2f}, {where.bottom * dbu:.2f}) um "
                                 f"in {path} has no tap on a named net")
            wells.append((net.name, polygon.area() * dbu * dbu, polygon.perimeter() * dbu,
                          where.left * dbu, where.bottom * dbu))

    # Every piece of well must have been found on some net
    index = layout.find_layer(*NWELL)
    drawn = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    if not (drawn ^ covered.merged()).is_empty():
        raise SystemExit(f"wells.py: n-well in {path} that no net holds")
    return sorted(wells)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: wells.py GDS OUTPUT")
    wells = measure_wells(sys.argv[1])
    lines = [f"{net} {area:.4f} {perimeter:.4f} {x:.3f} {y:.3f}" for net, area, perimeter, x, y in wells]
    with open(sys.argv[2], "w") as output:
        output.write("# net area_um2 perimeter_um x_um y_um\n" + "".join(line + "\n" for line in lines))
    print(f"{sys.argv[2]}: {len(wells)} n-wells")
