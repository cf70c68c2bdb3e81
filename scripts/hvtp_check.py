import math
import os
import sys
from fractions import Fraction

import klayout.db as db

BOUNDARY = (235, 4)
NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)
PSDM = (94, 20)
HVTP = (78, 44)

# lengths in um, heights from the bottom edge of the cell
LIMIT = 0.18  # hvtp.4
ROW_HEIGHT = 2.72
SIDE_BAND = (1.25, 2.91)  # kit cells on either side
TOP_BAND = (2.72, 4.19)  # kit cells in the flipped row above
REACH = 1.0


class Problem(Exception):
    pass


def units(layout, microns):
    value = microns / layout.dbu
    whole = round(value)
    if abs(value - whole) > 1e-6:
        raise Problem(f"{microns} um is off the database grid of {layout.dbu} um")
    return whole


def layer(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def cross(origin, a, b):
    return (a.x - origin.x) * (b.y - origin.y) - (a.y - origin.y) * (b.x - origin.x)


def within(point, edge):
    return (min(edge.p1.x, edge.p2.x) <= point.x <= max(edge.p1.x, edge.p2.x)
            and min(edge.p1.y, edge.p2.y) <= point.y <= max(edge.p1.y, edge.p2.y))


def meet(first, second):
    sides = [cross(second.p1, second.p2, first.p1), cross(second.p1, second.p2, first.p2),
             cross(first.p1, first.p2, second.p1), cross(first.p1, first.p2, second.p2)]
    if sides[0] * sides[1] < 0 and sides[2] * sides[3] < 0:
        return True
    ends = [(first.p1, second), (first.p2, second), (second.p1, first), (second.p2, first)]
    return any(side == 0 and within(point, edge) for side, (point, edge) in zip(sides, ends))


# squared distances stay exact, so a gate at exactly the limit is not failed by rounding
def point_distance(point, edge):
    dx, dy = edge.dx(), edge.dy()
    px, py = point.x - edge.p1.x, point.y - edge.p1.y
    length = dx * dx + dy * dy
    along = px * dx + py * dy
    if length == 0 or along <= 0:
        return Fraction(px * px + py * py)
    if along >= length:
        qx, qy = point.x - edge.p2.x, point.y - edge.p2.y
        return Fraction(qx * qx + qy * qy)
    return Fraction(px * px + py * py) - Fraction(along * along, length)


def edge_distance(first, second):
    if meet(first, second):
        return Fraction(0)
    return min(point_distance(first.p1, second), point_distance(first.p2, second),
               point_distance(second.p1, first), point_distance(second.p2, first))


def check(path):
    if not os.path.isfile(path):
        raise Problem("no such file")
    # the reader prints its warnings on stdout among the report lines, and a bad file still raises
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    layout.read(path, options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Problem(f"{len(tops)} top cells, expected exactly one")
    top = tops[0]
    name = top.name

    # BOUNDARY
    boundary = layer(layout, top, BOUNDARY)
    if boundary.is_empty():
        raise Problem(f"cell {name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    frame = boundary.bbox()
    if frame.height() != units(layout, ROW_HEIGHT):
        raise Problem(f"cell {name} is {frame.height() * layout.dbu:.3f} um high, "
                      f"and the neighbour bands only fit the {ROW_HEIGHT} um row")

    # HVTP
    reach = units(layout, REACH)
    side_bottom, side_top = (frame.bottom + units(layout, y) for y in SIDE_BAND)
    top_bottom, top_top = (frame.bottom + units(layout, y) for y in TOP_BAND)
    hvtp = layer(layout, top, HVTP)
    hvtp.insert(db.Box(frame.left - reach, side_bottom, frame.left, side_top))
    hvtp.insert(db.Box(frame.right, side_bottom, frame.right + reach, side_top))
    hvtp.insert(db.Box(frame.left - reach, top_bottom, frame.right + reach, top_top))
    hvtp.merge()
    hvtp_edges = list(hvtp.edges().each())

    # GATES
    poly = layer(layout, top, POLY)
    diff = layer(layout, top, DIFF)
    psdm = layer(layout, top, PSDM)
    gates = (poly & diff & psdm).overlapping(layer(layout, top, NWELL))
    if gates.is_empty():
        return True, f"pass {name}: no pfet gate"

    worst = None
    for gate in sorted(gates.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        overlaps = not (db.Region(gate) & hvtp).is_empty()
        distance = min(edge_distance(edge, other) for edge in gate.each_edge() for other in hvtp_edges)
        if overlaps:
            distance = Fraction(-1)
        if worst is None or distance < worst[0]:
            worst = (distance, gate.bbox())

    distance, box = worst
    dbu = layout.dbu
    where = f"({box.left * dbu:.3f},{box.bottom * dbu:.3f};{box.right * dbu:.3f},{box.top * dbu:.3f})"
    if distance < 0:
        return False, f"fail {name}: gate overlaps hvtp at {where}"
    microns = math.sqrt(distance) * dbu
    if distance < units(layout, LIMIT) ** 2:
        return False, f"fail {name}: gate at {where} {microns:.3f} um from hvtp"
    return True, f"pass {name}: least gate-to-hvtp distance {microns:.3f} um"


def main(paths):
    if not paths:
        print("usage: hvtp_check.py GDS...", file=sys.stderr)
        return 1
    failed = False
    for path in paths:
        try:
            passed, line = check(path)
        except Exception as error:
            print(f"hvtp_check: {path}: {error}", file=sys.stderr)
            failed = True
            continue
        print(line, flush=True)
        failed = failed or not passed
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:
        print(f"hvtp_check: {error}", file=sys.stderr)
        sys.exit(1)
