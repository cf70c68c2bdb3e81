import sys
from dataclasses import dataclass, field

import klayout.db as db

from gds_cell import BOUNDARY, DIFF, HVTP, NWELL, POLY, PSDM, Problem, area_units, gap, layer, read, shown, units, where

# lengths in um, heights from the bottom edge of the cell
LIMIT = 0.18  # hvtp.4
LEAST_AREA = 0.265  # hvtp.5, in um2
ROW_HEIGHT = 2.72
SIDE_BAND = (1.25, 2.91)  # kit cells on either side
TOP_BAND = (2.72, 4.19)  # kit cells in the flipped row above
REACH = 1.0


@dataclass
class Findings:
    name: str
    gates: int = 0
    violations: list = field(default_factory=list)
    distance: float = None  # least gate-to-hvtp distance in um, with gates only
    area: float = None  # least area of the cell's own hvtp shapes in um2


def check(path):
    layout, top = read(path)
    name = top.name
    findings = Findings(name)
    dbu = layout.dbu

    def position(polygon):
        return (polygon.bbox().left, polygon.bbox().bottom)

    # BOUNDARY
    boundary = layer(layout, top, BOUNDARY)
    if boundary.is_empty():
        raise Problem(f"cell {name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    frame = boundary.bbox()
    if frame.height() != units(layout, ROW_HEIGHT):
        raise Problem(f"cell {name} is {frame.height() * dbu:.3f} um high, "
                      f"and the neighbour bands only fit the {ROW_HEIGHT} um row")

    # OWN HVTP
    own = layer(layout, top, HVTP).merged()
    if own.is_empty():
        raise Problem(f"cell {name} has no hvtp on {HVTP[0]}/{HVTP[1]}, which every tall cell carries")

    # HVTP WITH THE NEIGHBOURS
    reach = units(layout, REACH)
    side_bottom, side_top = (frame.bottom + units(layout, y) for y in SIDE_BAND)
    top_bottom, top_top = (frame.bottom + units(layout, y) for y in TOP_BAND)
    bands = db.Region()
    bands.insert(db.Box(frame.left - reach, side_bottom, frame.left, side_top))
    bands.insert(db.Box(frame.right, side_bottom, frame.right + reach, side_top))
    bands.insert(db.Box(frame.left - reach, top_bottom, frame.right + reach, top_top))
    hvtp = (own + bands).merged()

    # GATES
    poly = layer(layout, top, POLY)
    diff = layer(layout, top, DIFF)
    psdm = layer(layout, top, PSDM)
    gates = sorted((poly & diff & psdm).overlapping(layer(layout, top, NWELL)).each(), key=position)
    findings.gates = len(gates)

    # decisions come from the checks, and the reported distances from gap
    limit = units(layout, LIMIT)
    reach = max(frame.width(), frame.height()) + 2 * reach
    distances = []
    for gate in gates:
        region = db.Region(gate)
        box = gate.bbox()
        if not (region & hvtp).is_empty():
            findings.violations.append(f"fail {name}: gate overlaps hvtp at {where(box, dbu)}")
            distances.append(0.0)
            continue
        if not region.interacting(hvtp).is_empty():
            findings.violations.append(f"fail {name}: gate at {where(box, dbu)} 0.000 um from hvtp")
            distances.append(0.0)
            continue
        pairs = list(region.separation_check(hvtp, limit).each())
        if pairs:
            distance = min(gap(pair, dbu) for pair in pairs)
            findings.violations.append(f"fail {name}: gate at {where(box, dbu)} {shown(distance):.4f} um from hvtp")
            distances.append(distance)
            continue
        pairs = list(region.separation_check(hvtp, reach).each())
        if not pairs:
            raise Problem(f"gate at {where(box, dbu)} is more than {reach * dbu:.3f} um from any hvtp")
        distances.append(min(gap(pair, dbu) for pair in pairs))
    if distances:
        findings.distance = min(distances)

    # AREAS
    # area2 is twice the area in whole square units, so the comparison is exact
    least_area = area_units(layout, LEAST_AREA)
    shapes = sorted(own.each(), key=position)
    for shape in shapes:
        if shape.area2() < 2 * least_area:
            area = shape.area2() / 2 * dbu ** 2
            findings.violations.append(f"fail {name}: hvtp shape at {where(shape.bbox(), dbu)} {shown(area):.4f} um2, "
                                       f"under {LEAST_AREA} um2")
    findings.area = min(shape.area2() for shape in shapes) / 2 * dbu ** 2
    return findings


def summary(findings):
    facts = ["no pfet gate"] if findings.distance is None else [
        f"least gate-to-hvtp distance {findings.distance:.3f} um"]
    facts.append(f"least hvtp area {findings.area:.4f} um2")
    return f"pass {findings.name}: {', '.join(facts)}"


def main(paths):
    if not paths:
        print("usage: hvtp_check.py GDS...", file=sys.stderr)
        return 1
    failed = False
    for path in paths:
        try:
            findings = check(path)
        except Exception as error:
            print(f"hvtp_check: {path}: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(findings.violations) or summary(findings), flush=True)
        failed = failed or bool(findings.violations)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:
        print(f"hvtp_check: {error}", file=sys.stderr)
        sys.exit(1)
