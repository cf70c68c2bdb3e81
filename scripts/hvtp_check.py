import sys

import klayout.db as db

from gds_cell import BOUNDARY, DIFF, HVTP, NWELL, POLY, PSDM, Problem, layer, read, units

# lengths in um, heights from the bottom edge of the cell
LIMIT = 0.18  # hvtp.4
ROW_HEIGHT = 2.72
SIDE_BAND = (1.25, 2.91)  # kit cells on either side
TOP_BAND = (2.72, 4.19)  # kit cells in the flipped row above
REACH = 1.0


def check(path):
    layout, top = read(path)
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

    # GATES
    poly = layer(layout, top, POLY)
    diff = layer(layout, top, DIFF)
    psdm = layer(layout, top, PSDM)
    gates = (poly & diff & psdm).overlapping(layer(layout, top, NWELL))
    if gates.is_empty():
        return True, f"pass {name}: no pfet gate"

    # EdgePair.distance rounds to whole units, so decisions come from the checks and reports from to_dtype
    limit = units(layout, LIMIT)
    dbu = layout.dbu

    def where(box):
        return f"({box.left * dbu:.3f},{box.bottom * dbu:.3f};{box.right * dbu:.3f},{box.top * dbu:.3f})"

    touching = gates.interacting(hvtp)
    if not touching.is_empty():
        box = min(touching.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)).bbox()
        if (touching & hvtp).is_empty():
            return False, f"fail {name}: gate at {where(box)} 0.000 um from hvtp"
        return False, f"fail {name}: gate overlaps hvtp at {where(box)}"

    pairs = list(gates.separation_check(hvtp, limit).each())
    if pairs:
        pair = min(pairs, key=lambda pair: pair.to_dtype(dbu).distance())
        gate = next(polygon for polygon in gates.each() if pair.first.bbox().inside(polygon.bbox()))
        return False, f"fail {name}: gate at {where(gate.bbox())} {pair.to_dtype(dbu).distance():.4f} um from hvtp"

    reach = max(frame.width(), frame.height()) + 2 * reach
    least = min(pair.to_dtype(dbu).distance() for pair in gates.separation_check(hvtp, reach).each())
    return True, f"pass {name}: least gate-to-hvtp distance {least:.3f} um"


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
