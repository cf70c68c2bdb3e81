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
BLOCK_REACH = ROW_HEIGHT  # least distance in a block, gates farther out are clear


@dataclass
class Findings:
    name: str
    gates: int = 0
    violations: list = field(default_factory=list)
    distance: float = None  # least gate-to-hvtp distance in um, with gates only
    area: float = None  # least area of the cell's own hvtp shapes in um2


def position(polygon):
    return (polygon.bbox().left, polygon.bbox().bottom)


def pfet_gates(layout, top):
    poly = layer(layout, top, POLY)
    diff = layer(layout, top, DIFF)
    psdm = layer(layout, top, PSDM)
    return sorted((poly & diff & psdm).overlapping(layer(layout, top, NWELL)).each(), key=position)


# Each gate's least distance to hvtp, or None for a gate with no hvtp within reach. The decisions come
# from the checks, and the reported distances from gap.
def measure(findings, layout, gates, hvtp, reach):
    name = findings.name
    dbu = layout.dbu
    limit = units(layout, LIMIT)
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
        distances.append(min(gap(pair, dbu) for pair in pairs) if pairs else None)
    return distances


# area2 is twice the area in whole square units, so the comparison is exact
def weigh(findings, layout, hvtp):
    dbu = layout.dbu
    least_area = area_units(layout, LEAST_AREA)
    shapes = sorted(hvtp.each(), key=position)
    for shape in shapes:
        if shape.area2() < 2 * least_area:
            area = shape.area2() / 2 * dbu ** 2
            findings.violations.append(f"fail {findings.name}: hvtp shape at {where(shape.bbox(), dbu)} "
                                       f"{shown(area):.4f} um2, under {LEAST_AREA} um2")
    findings.area = min(shape.area2() for shape in shapes) / 2 * dbu ** 2


def check(path):
    layout, top = read(path)
    name = top.name
    findings = Findings(name)
    dbu = layout.dbu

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
    gates = pfet_gates(layout, top)
    findings.gates = len(gates)
    reach = max(frame.width(), frame.height()) + 2 * reach
    distances = measure(findings, layout, gates, hvtp, reach)
    for gate, distance in zip(gates, distances):
        if distance is None:
            raise Problem(f"gate at {where(gate.bbox(), dbu)} is more than {reach * dbu:.3f} um from any hvtp")
    if distances:
        findings.distance = min(distances)

    # AREAS
    weigh(findings, layout, own)
    return findings


# A placed block brings its real neighbours, so no bands are added, and the boundary may be any size.
def check_block(path):
    layout, top = read(path)
    name = top.name
    findings = Findings(name)

    # HVTP
    hvtp = layer(layout, top, HVTP).merged()
    if hvtp.is_empty():
        raise Problem(f"block {name} has no hvtp on {HVTP[0]}/{HVTP[1]}")

    # GATES
    gates = pfet_gates(layout, top)
    if not gates:
        raise Problem(f"block {name} has no pfet gate")
    findings.gates = len(gates)
    distances = measure(findings, layout, gates, hvtp, units(layout, BLOCK_REACH))
    distances = [distance for distance in distances if distance is not None]
    if distances:
        findings.distance = min(distances)

    # AREAS
    weigh(findings, layout, hvtp)
    return findings


def summary(findings):
    facts = ["no pfet gate"] if findings.distance is None else [
        f"least gate-to-hvtp distance {findings.distance:.3f} um"]
    facts.append(f"least hvtp area {findings.area:.4f} um2")
    return f"pass {findings.name}: {', '.join(facts)}"


def block_summary(findings):
    facts = [f"{findings.gates} pfet gates"]
    if findings.distance is None:
        facts.append(f"none within {BLOCK_REACH} um of hvtp")
    else:
        facts.append(f"least gate-to-hvtp distance {findings.distance:.3f} um")
    facts.append(f"least hvtp area {findings.area:.4f} um2")
    return f"pass {findings.name}: {', '.join(facts)}"


def main(arguments):
    block = arguments[:1] == ["--block"]
    paths = arguments[1:] if block else arguments
    if not paths:
        print("usage: hvtp_check.py [--block] GDS...", file=sys.stderr)
        return 1
    failed = False
    for path in paths:
        try:
            findings = check_block(path) if block else check(path)
        except Exception as error:
            print(f"hvtp_check: {path}: {error}", file=sys.stderr)
            failed = True
            continue
        passed = block_summary(findings) if block else summary(findings)
        print("\n".join(findings.violations) or passed, flush=True)
        failed = failed or bool(findings.violations)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:
        print(f"hvtp_check: {error}", file=sys.stderr)
        sys.exit(1)
