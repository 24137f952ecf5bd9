import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype) AS IN THE KIT'S sg13g2.lyp
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Metal is read on its drawing datatype only, so fill (datatype 22) is not checked.

# N+ and ties follow the kit's own derivations. Activ counts as N+ unless pSD
# or nSD.block covers it, since N+ is the kit's default doping and nSD.drawing
# appears only over rhigh. Every N+ part outside NWell is checked, including
# any under PWell.block. A tie is Activ under pSD outside both NWell and
# PWell.block, the kit's ptap; it needs no Substrate marker and no contact.
LU_B_REACH = 20.0   # um

# The disk around each tie vertex is a polygon inside the true circle, so the
# reach falls short by less than 1 nm and a marginal N+ area is flagged, not passed.
DISK_VERTICES = 720

# Shapes are doubled onto a half-grid, so half of every width limit is a whole
# number of grid steps.
SCALE = 2

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    width: float    # um, line wider than this
    run: float      # um, parallel run above this
    space: float    # um, minimum space


SPACE_RULES = (
    SpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(SpaceRule("Mn.e", layer, 0.39, 1.0, 0.24)
      for layer in ("Metal2", "Metal3", "Metal4", "Metal5")),
    *(SpaceRule("Mn.f", layer, 10.0, 10.0, 0.6)
      for layer in ("Metal2", "Metal3", "Metal4", "Metal5")),
    SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)


@dataclass(frozen=True)
class LatchupViolation:
    box: tuple      # um, left bottom right top of the N+ part out of reach
    area: float     # um2


@dataclass(frozen=True)
class SpaceViolation:
    rule: str
    layer: str
    box: tuple      # um, left bottom right top of the gap
    space: float    # um
    run: float      # um


# READING

def read_gds(path, top):
    """Layout and top cell of a GDS file; an unusable file is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such GDS file")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise ValueError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise ValueError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable GDS ({error})") from None
    if not layout.has_cell(top):
        raise ValueError(f"{path}: no cell {top}")
    if layout.cell(top).bbox().empty():
        raise ValueError(f"{path}: cell {top} is empty")
    return layout, layout.cell(top)


def _top_cell(layout, top):
    if isinstance(top, db.Cell):
        return top
    if not layout.has_cell(top):
        raise ValueError(f"no cell {top} in the layout")
    return layout.cell(top)


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    return region.transformed(db.ICplxTrans(float(SCALE))).merged()


def _grid(layout):
    """Grid steps a micrometre."""
    return SCALE / layout.dbu


def _box_um(box, grid):
    return (box.left / grid, box.bottom / grid, box.right / grid, box.top / grid)


# LU.b

def _buffer(region, reach):
    """Everything within reach of the region, as the union of the region, a
    band outside each edge and a disk on each vertex."""
    disk = [(int(reach * math.cos(2 * math.pi * k / DISK_VERTICES)),
             int(reach * math.sin(2 * math.pi * k / DISK_VERTICES)))
            for k in range(DISK_VERTICES)]
    parts = db.Region()
    for polygon in region.each():
        for edge in polygon.each_edge():
            length = edge.length()
            if length == 0:
                continue
            normal_x = -edge.dy() / length * reach
            normal_y = edge.dx() / length * reach
            parts.insert(db.Polygon([
                edge.p1, edge.p2,
                db.Point(round(edge.p2.x + normal_x), round(edge.p2.y + normal_y)),
                db.Point(round(edge.p1.x + normal_x), round(edge.p1.y + normal_y)),
            ]))
            parts.insert(db.Polygon([db.Point(edge.p1.x + x, edge.p1.y + y) for x, y in disk]))
    return (parts + region).merged()


def lu_b_violations(layout, top, reach=LU_B_REACH):
    """N+ parts outside NWell that lie farther than reach (um) from every tie."""
    cell = _top_cell(layout, top)
    grid = _grid(layout)
    active = _region(layout, cell, ACTIV) - _region(layout, cell, NWELL)
    psd = _region(layout, cell, PSD)

    n_plus = active - psd - _region(layout, cell, NSD_BLOCK)
    ties = (active & psd) - _region(layout, cell, PWELL_BLOCK)
    outside = n_plus - _buffer(ties, round(reach * grid))

    found = [LatchupViolation(_box_um(polygon.bbox(), grid), polygon.area() / grid ** 2)
             for polygon in outside.each()]
    return sorted(found, key=lambda violation: violation.box)


# WIDE-METAL SPACE

def _halo(edge, depth):
    """Band of the given depth outside an edge; edges run with the inside on
    their right."""
    length = edge.length()
    normal_x = -edge.dy() / length * depth
    normal_y = edge.dx() / length * depth
    return db.Polygon([
        edge.p1, edge.p2,
        db.Point(round(edge.p2.x + normal_x), round(edge.p2.y + normal_y)),
        db.Point(round(edge.p1.x + normal_x), round(edge.p1.y + normal_y)),
    ])


def _space_rule(metal, rule, grid):
    half_width = round(rule.width * grid / 2)
    space = round(rule.space * grid)
    run = round(rule.run * grid)

    # wide parts and their outer edges
    wide = metal.sized(-half_width).sized(half_width)
    edges = [edge for edge in (wide.edges() & metal.edges()).merged().each()
             if edge.length() > run]

    # metal in front of each edge, kept apart by edge
    halos = db.Region()
    for index, edge in enumerate(edges):
        halos.insert(db.PolygonWithProperties(_halo(edge, space), {"edge": index}))
    pieces = halos.and_(metal, db.PropertyConstraint.NoPropertyConstraint)

    found = {}
    for piece in pieces.each():
        edge = edges[piece.properties()["edge"]]
        length = edge.length()
        along_x, along_y = edge.dx() / length, edge.dy() / length
        normal_x, normal_y = -along_y, along_x
        offsets = [(point.x - edge.p1.x, point.y - edge.p1.y) for point in piece.each_point_hull()]
        positions = [x * along_x + y * along_y for x, y in offsets]
        start, end = min(positions), max(positions)
        if end - start <= run:
            continue

        # the gap, identical from both sides when both lines are wide
        gap = min(x * normal_x + y * normal_y for x, y in offsets)
        corners = [(edge.p1.x + along_x * position + normal_x * depth,
                    edge.p1.y + along_y * position + normal_y * depth)
                   for position in (start, end) for depth in (0, gap)]
        box = db.Box(round(min(x for x, _ in corners)), round(min(y for _, y in corners)),
                     round(max(x for x, _ in corners)), round(max(y for _, y in corners)))
        found[(box.left, box.bottom, box.right, box.top)] = SpaceViolation(
            rule.name, rule.layer, _box_um(box, grid), gap / grid, (end - start) / grid)
    return [found[key] for key in sorted(found)]


def wide_space_violations(layout, top, rules=SPACE_RULES):
    """Gaps beside wide metal lines that are narrower than their rule allows."""
    cell = _top_cell(layout, top)
    grid = _grid(layout)
    found = []
    for rule in rules:
        metal = _region(layout, cell, METALS[rule.layer])
        found += _space_rule(metal, rule, grid)
    return found


def measure_gds(path, top):
    """LU.b and wide-metal space violations of one cell of a GDS file."""
    layout, cell = read_gds(path, top)
    return {"lu_b": lu_b_violations(layout, cell),
            "wide_space": wide_space_violations(layout, cell)}
