import math
import os

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

# sky130 GDS layers, as layer and datatype
BOUNDARY = (235, 4)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
HVTP = (78, 44)
NSDM = (93, 44)
PSDM = (94, 20)


class Problem(Exception):
    pass


def units(layout, microns):
    value = microns / layout.dbu
    whole = round(value)
    if abs(value - whole) > 1e-6:
        raise Problem(f"{microns} um is off the database grid of {layout.dbu} um")
    return whole


def area_units(layout, square_microns):
    value = square_microns / layout.dbu ** 2
    whole = round(value)
    if abs(value - whole) > 1e-6:
        raise Problem(f"{square_microns} um2 is off the database grid of {layout.dbu} um")
    return whole


# Round down, so that a value just under its limit never prints as the limit.
def shown(value):
    return math.floor(value * 1e4 + 1e-6) / 1e4


def where(box, dbu):
    return f"({box.left * dbu:.3f},{box.bottom * dbu:.3f};{box.right * dbu:.3f},{box.top * dbu:.3f})"


# EdgePair.distance rounds to whole units, and both it and DEdge.euclidian_distance give 0 for the point
# pairs that a diagonal corner can yield, so the gap is measured here from the ends of each edge in um.
def gap(pair, dbu):
    first, second = pair.to_dtype(dbu).first, pair.to_dtype(dbu).second

    def span(edge, point):
        if edge.is_degenerate():
            return edge.p1.distance(point)
        return edge.euclidian_distance(point)

    return min(span(first, second.p1), span(first, second.p2), span(second, first.p1), span(second, first.p2))


def layer(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def read(path):
    if not os.path.isfile(path):
        raise Problem("no such file")
    # KLayout reads a text CIF file named .gds without a word, so the header is checked first
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Problem("not a GDS file")
    # the reader prints its warnings on stdout among the report lines, and a bad file still raises
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    layout.read(path, options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Problem(f"{len(tops)} top cells, expected exactly one")
    return layout, tops[0]
