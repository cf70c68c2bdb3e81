import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from gds_cell import LI1, LICON, MCON, MET1, NWELL, TAP, Problem, layer, read
from spice_netlist import bench_inputs, subckt

MET1_LABELS = [(68, 5), (68, 16)]

# printed for a tie that is missing or open, so that any max fails
OPEN_OHM = 1e9

TIES = [
    ("nwell_tie_ohm", "n-tap", True, "VPWR", "nsc"),
    ("pwell_tie_ohm", "p-tap", False, "VGND", "psc"),
]

# TECHNOLOGY
def tech_values():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Problem(f"technology file {path}: {error}")

    # nominal variant of the first extract style
    contacts = {}
    sheets = {}
    section = False
    styles = 0
    nominal = True
    for line in lines:
        words = line.split("#")[0].split()
        if not words:
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            nominal = True
        elif words[0] == "variants":
            names = "".join(words[1:]).split(",")
            nominal = "*" in names or "()" in names
        elif nominal and words[0] == "contact" and len(words) >= 3:
            for kind in words[1].split(","):
                contacts.setdefault(kind, []).append(words[-1])
        elif nominal and words[0] == "resist" and len(words) >= 3:
            sheets.setdefault(words[1], []).append(words[2])

    def milliohms(table, key, what):
        found = table.get(key, [])
        if len(found) != 1:
            raise Problem(f"technology file {path}: {len(found)} nominal {what} values, expected exactly one")
        try:
            value = float(found[0])
        except ValueError:
            raise Problem(f"technology file {path}: {what} value {found[0]!r} is not a number")
        if value <= 0:
            raise Problem(f"technology file {path}: {what} value {found[0]} is not positive")
        return value / 1000

    return {
        "mcon": milliohms(contacts, "mcon", "contact mcon"),
        "nsc": milliohms(contacts, "nsc", "contact nsc"),
        "psc": milliohms(contacts, "psc", "contact psc"),
        "li1": milliohms(sheets, "(allli)/locali", "resist (allli)/locali"),
    }


# LAYOUT
def rail(layout, top, name):
    met1 = layer(layout, top, MET1).merged()
    found = db.Region()
    for number in MET1_LABELS:
        index = layout.find_layer(*number)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == name:
                point = shape.text.transformed(shapes.trans()).position()
                found += met1.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            shapes.next()
    return found.merged()


def centre(region):
    boxes = [polygon.bbox() for polygon in region.each_merged()]
    return db.DPoint(sum(box.left + box.right for box in boxes) / (2 * len(boxes)),
                     sum(box.bottom + box.top for box in boxes) / (2 * len(boxes)))


# li1 squares between the two cut groups: the Manhattan length between their centres over the li1
# width measured across the longer leg at its middle
def squares(li1, start, end):
    dx, dy = abs(end.x - start.x), abs(end.y - start.y)
    if dx + dy == 0:
        return 0.0
    middle = db.Point(round((start.x + end.x) / 2), round((start.y + end.y) / 2))
    frame = li1.bbox()
    if dy >= dx:
        cut = db.Box(frame.left, middle.y, frame.right, middle.y + 1)
    else:
        cut = db.Box(middle.x, frame.bottom, middle.x + 1, frame.top)
    for piece in (li1 & db.Region(cut)).each_merged():
        box = piece.bbox()
        if box.left <= middle.x <= box.right and box.bottom <= middle.y <= box.top:
            width = box.width() if dy >= dx else box.height()
            return (dx + dy) / width
    raise Problem(f"the li1 path is not straight at ({middle.x}, {middle.y}), which the path model does not cover")


# The path model leaves out met1, the tap diffusion and the well under it, current crowding at corners,
# and the li1 between the cuts of one group, which it lumps at the group's centre.
def tie(layout, top, values, kind, well, rail_name, contact):
    nwell = layer(layout, top, NWELL)
    taps = layer(layout, top, TAP)
    taps = taps & nwell if well else taps - nwell
    if taps.is_empty():
        return None, f"no {kind} in the cell"

    licons = layer(layout, top, LICON).merged().overlapping(taps)
    if licons.is_empty():
        return None, f"the {kind} has no licon"

    met1 = rail(layout, top, rail_name)
    if met1.is_empty():
        return None, f"no met1 shape holds the {rail_name} label"

    mcons = layer(layout, top, MCON).merged().overlapping(met1)
    li1 = layer(layout, top, LI1).merged()
    path = li1.overlapping(mcons).overlapping(licons)
    if path.is_empty():
        return None, f"the {kind} is not connected to {rail_name} through li1 and mcon"
    if path.count() > 1:
        raise Problem(f"the {kind} reaches {rail_name} through {path.count()} li1 pieces, "
                      "which the path model does not cover")

    mcons = mcons.overlapping(path)
    licons = licons.overlapping(path)
    resistance = values["mcon"] / mcons.count() + values[contact] / licons.count()
    return resistance + values["li1"] * squares(path, centre(mcons), centre(licons)), None


def main(arguments):
    try:
        path, netlist = bench_inputs("well_tie", arguments)
    except Problem as error:
        print(error, file=sys.stderr)
        return 1

    try:
        values = tech_values()
    except Exception as error:
        print(f"well_tie: {error}", file=sys.stderr)
        return 1

    try:
        layout, top = read(path)
    except Exception as error:
        print(f"well_tie: {path}: {error}", file=sys.stderr)
        return 1

    try:
        ports = subckt(netlist, top.name).ports
    except Exception as error:
        print(f"well_tie: {error}", file=sys.stderr)
        return 1
    missing = [name for name in ("VGND", "VPWR") if name.lower() not in ports]
    if missing:
        print(f"well_tie: netlist {netlist}: subckt {top.name} has no port {', '.join(missing)}", file=sys.stderr)
        return 1

    lines = []
    for figure, kind, well, rail_name, contact in TIES:
        try:
            resistance, reason = tie(layout, top, values, kind, well, rail_name, contact)
        except Exception as error:
            print(f"well_tie: {path}: {error}", file=sys.stderr)
            return 1
        if reason is not None:
            print(f"well_tie: {top.name}: {reason}", file=sys.stderr)
            resistance = OPEN_OHM
        lines.append(f"{figure} = {resistance:.2f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:
        print(f"well_tie: {error}", file=sys.stderr)
        sys.exit(1)
