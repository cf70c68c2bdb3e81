import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "boundary": (235, 4),
    "nwell": (64, 20),
    "diff": (65, 20),
    "poly": (66, 20),
    "psdm": (94, 20),
    "hvtp": (78, 44),
}

# lengths in um, laid out like the tall inv_1 with its strip from 2.53 to 2.91
WIDTH = 1.38
FRAME = [
    ("boundary", (0, 0, WIDTH, 2.72)),
    ("nwell", (-0.19, 1.305, WIDTH + 0.19, 2.91)),
    ("psdm", (0, 1.355, WIDTH, 2.91)),
    ("hvtp", (0, 2.53, WIDTH, 2.91)),
]


def gate(left, bottom, top):
    return [
        ("diff", (left - 0.175, bottom, left + 0.325, top)),
        ("poly", (left, bottom - 0.13, left + 0.15, top + 0.13)),
    ]


CASES = {
    "limit_below": [FRAME, gate(0.6, 1.6, 2.35)],
    "near_below": [FRAME, gate(0.6, 1.6, 2.355)],
    "touching_strip": [FRAME, gate(0.6, 1.6, 2.53)],
    "inside_strip": [FRAME, gate(0.6, 2.56, 2.7)],
    "across_strip": [FRAME, gate(0.6, 2.4, 2.65)],
    "near_side": [FRAME, gate(0.175, 1.6, 2.2)],
    "limit_side": [FRAME, gate(0.18, 1.6, 2.2)],
    "near_gate_first": [FRAME, gate(0.3, 1.6, 2.33), gate(0.9, 1.6, 2.23)],
    "far_gate_first": [FRAME, gate(0.3, 1.6, 2.23), gate(0.9, 1.6, 2.33)],
    "no_gate": [FRAME, [("diff", (0.335, 1.6, 1.015, 2.2))]],
    "near_corner": [FRAME[:3], [("hvtp", (0.877, 2.53, WIDTH, 3.1))], gate(0.6, 1.6, 2.403)],  # tall enough for hvtp.5
    "no_boundary": [FRAME[1:], gate(0.6, 1.6, 2.2)],
    "two_near_gates": [FRAME, gate(0.3, 1.6, 2.355), gate(0.9, 1.6, 2.36)],

    # hvtp.5, the limit being 0.265 um2
    "area_under": [FRAME[:3], [("hvtp", (0, 2.53, 0.695, 2.91))]],
    "area_limit": [FRAME[:3], [("hvtp", (0, 2.38, 0.5, 2.91))]],
    "area_over": [FRAME[:3], [("hvtp", (0, 2.53, 0.7, 2.91))]],
    "small_shape_first": [FRAME[:3], [("hvtp", (0, 2.41, 0.6, 2.91)), ("hvtp", (0.75, 2.41, WIDTH, 2.91))]],
    "large_shape_first": [FRAME[:3], [("hvtp", (0, 2.41, 0.63, 2.91)), ("hvtp", (0.78, 2.41, WIDTH, 2.91))]],
    "gate_and_area": [FRAME[:3], [("hvtp", (0, 2.53, 0.695, 2.91))], gate(0.3, 1.6, 2.355)],
    "no_hvtp": [FRAME[:3], gate(0.6, 1.6, 2.2)],
}


def write(folder, name, groups, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    for group in groups:
        for layer, box in group:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(folder / f"{name}.gds"))


def main():
    if len(sys.argv) != 2:
        print("usage: hvtp_cases.py FOLDER", file=sys.stderr)
        return 1
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, groups in CASES.items():
        write(folder, name, groups)

    # the same cell on a 5 nm database unit
    write(folder, "near_below_coarse", CASES["near_below"], dbu=0.005)
    return 0


if __name__ == "__main__":
    sys.exit(main())
