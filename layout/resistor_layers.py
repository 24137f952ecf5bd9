#!/usr/bin/env python3

import sys

import klayout.db as db

# GDS LAYERS
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
RES = (24, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# RULES IN UM
IMPLANT_ENCLOSURE = 0.18  # Rhi.c and Rhi.e, pSD, nSD and EXTBlock around the poly
EXTBLOCK_SPACE = 0.31  # EXTB.b, closer gaps are filled


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def rhigh_layers(layout, cell):
    """nSD and EXTBlock shapes for every rhigh in the cell, drawn as the kit's PCell does."""
    gatpoly = region(layout, cell, GATPOLY)
    psd = region(layout, cell, PSD)
    salblock = region(layout, cell, SALBLOCK)

    # Magic writes rhigh and rppd alike, so every unsalicided p-doped poly body
    # is taken as rhigh. No block of this design draws an rppd.
    bodies = (region(layout, cell, POLYRES) & salblock & psd) - region(layout, cell, RES)
    ends = gatpoly.interacting(bodies)
    resistors = (bodies + ends).merged()

    half_space = um(layout, EXTBLOCK_SPACE / 2)
    implant = resistors.sized(um(layout, IMPLANT_ENCLOSURE))
    implant = implant.sized(half_space).sized(-half_space)

    nsd = implant & psd
    extblock = (implant + (salblock & bodies.sized(um(layout, 1.0), 0))).merged()
    return bodies.count(), nsd, extblock


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: resistor_layers.py IN.gds OUT.gds")
    source, target = argv[1], argv[2]

    layout = db.Layout()
    try:
        layout.read(source)
    except Exception as error:
        sys.exit(f"resistor_layers.py: cannot read {source}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"resistor_layers.py: {source} has {len(tops)} top cells, expected one")
    top = tops[0]

    count, nsd, extblock = rhigh_layers(layout, top)
    for layer, shapes in ((NSD, nsd), (EXTBLOCK, extblock)):
        index = layout.layer(*layer)
        shapes = (shapes + db.Region(top.begin_shapes_rec(index))).merged()
        layout.clear_layer(index)
        top.shapes(index).insert(shapes)

    layout.write(target)
    print(f"{target}: nSD and EXTBlock on {count} rhigh bodies in {top.name}")


if __name__ == "__main__":
    main(sys.argv)
