import sys

import klayout.db as db

from gds_cell import BOUNDARY, DIFF, LICON, NSDM, POLY, PSDM, TAP, Problem, gap, layer, read, shown, units, where

# least spacings in um
LIMITS = {"nsd.7": 0.13, "psd.7": 0.13, "licon.9": 0.11}


def owner(shapes, edge):
    for polygon in shapes.each():
        if any(side.contains(edge.p1) and side.contains(edge.p2) for side in polygon.each_edge()):
            return polygon
    raise Problem(f"no shape holds the edge {edge}")


def judge(shapes, implant, butting, limit, reach, dbu):
    # overlapping shapes
    faults = [(None, polygon.bbox()) for polygon in shapes.overlapping(implant).each()]

    # A touching shape is 0 um away, except along an edge shared with active of the other type (butting).
    clear = shapes.not_overlapping(implant)
    edges = clear.edges() - butting
    sides = implant.edges()

    def pairs(distance):
        return edges.separation_check(sides, distance, metrics=db.Metrics.Euclidian,
                                      zero_distance_mode=db.ZeroDistanceMode.IncludeZeroDistanceWhenTouching)

    # spacing violations
    # A diagonal corner can give the same point pair from both of its edges.
    for pair in set(pairs(limit).each()):
        faults.append((gap(pair, dbu), owner(clear, pair.first).bbox()))
    least = min((gap(pair, dbu) for pair in pairs(reach).each()), default=None)
    return faults, least


def check(path):
    layout, top = read(path)
    name = top.name

    # BOUNDARY
    if layer(layout, top, BOUNDARY).is_empty():
        raise Problem(f"cell {name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")

    # ACTIVE AND CONTACTS
    active = layer(layout, top, DIFF) + layer(layout, top, TAP)
    nsdm = layer(layout, top, NSDM)
    psdm = layer(layout, top, PSDM)
    p_active = active & psdm
    n_active = active & nsdm
    poly_licons = layer(layout, top, LICON).overlapping(layer(layout, top, POLY)).not_overlapping(active)

    # RULES
    dbu = layout.dbu
    frame = top.bbox()
    reach = frame.width() + frame.height()
    rules = [
        ("nsd.7", "p-type active", p_active, "nsdm", nsdm, n_active.edges()),
        ("psd.7", "n-type active", n_active, "psdm", psdm, p_active.edges()),
        ("licon.9", "poly licon", poly_licons, "psdm", psdm, db.Edges()),
    ]
    faults = []
    least = []
    for order, (rule, shape, shapes, implant, region, butting) in enumerate(rules):
        found, nearest = judge(shapes, region, butting, units(layout, LIMITS[rule]), reach, dbu)
        faults += [(distance, order, box, rule, shape, implant) for distance, box in found]
        least.append(f"{rule} none" if nearest is None else f"{rule} {nearest:.3f} um")

    if not faults:
        return True, f"pass {name}: least {', '.join(least)}", 0

    # worst violation
    def rank(fault):
        distance, order, box = fault[:3]
        return (distance is not None, distance or 0.0, order, box.left, box.bottom)

    distance, order, box, rule, shape, implant = min(faults, key=rank)
    if distance is None:
        return False, f"fail {name}: {rule} {shape} at {where(box, dbu)} overlaps {implant}", len(faults)
    return False, f"fail {name}: {rule} {shape} at {where(box, dbu)} {shown(distance):.4f} um from {implant}", len(faults)


def main(paths):
    if not paths:
        print("usage: implant_check.py GDS...", file=sys.stderr)
        return 1
    failed = False
    unread = False
    violations = 0
    for path in paths:
        try:
            passed, line, count = check(path)
        except Exception as error:
            print(f"implant_check: {path}: {error}", file=sys.stderr)
            unread = True
            continue
        print(line, flush=True)
        failed = failed or not passed
        violations += count

    # a count that left out an unread file could look clean, so it is printed only when every file was read
    if unread:
        return 1
    print(f"violations = {violations}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:
        print(f"implant_check: {error}", file=sys.stderr)
        sys.exit(1)
