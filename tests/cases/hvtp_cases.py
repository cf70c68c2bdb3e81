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

# tall cells for the blocks
TALL = {
    "tall_inv": [FRAME, gate(0.6, 1.6, 2.35)],
    "tall_pair": [FRAME, gate(0.3, 1.6, 2.2), gate(0.9, 1.6, 2.2)],
    "tall_near": [FRAME, gate(0.6, 1.6, 2.355)],
    "tall_fill": [FRAME],
    "tall_bare": [FRAME[:3], gate(0.6, 1.6, 2.35)],
}

# two rows each, bottom row first, and any shapes of the top cell; the upper row is flipped
# so that both rows share the strip at the VPWR edge
BLOCKS = {
    "block_clear": [["tall_inv", "tall_pair"], ["tall_pair", "tall_inv"]],
    "block_near": [["tall_inv", "tall_pair"], ["tall_pair", "tall_near"]],
    "block_sliver": [["tall_inv", "tall_pair"], ["tall_pair", "tall_inv"], [("hvtp", (3.2, 2.53, 3.895, 2.91))]],
    "block_no_hvtp": [["tall_bare", "tall_bare"], ["tall_bare", "tall_bare"]],
    "block_no_gate": [["tall_fill", "tall_fill"], ["tall_fill", "tall_fill"]],
}


def draw(layout, cell, groups):
    for group in groups:
        for layer, box in group:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(*box))


def write(folder, name, groups, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    draw(layout, layout.create_cell(name), groups)
    layout.write(str(folder / f"{name}.gds"))


def write_block(folder, name, bottom, upper, shapes=()):
    layout = db.Layout()
    layout.dbu = 0.001
    block = layout.create_cell(name)
    cells = {}
    for tall in dict.fromkeys(bottom + upper):
        cells[tall] = layout.create_cell(tall)
        draw(layout, cells[tall], TALL[tall])
    for column, tall in enumerate(bottom):
        block.insert(db.DCellInstArray(cells[tall].cell_index(), db.DTrans(column * WIDTH, 0)))
    for column, tall in enumerate(upper):
        flipped = db.DTrans(db.DTrans.M0, column * WIDTH, 2 * 2.72)
        block.insert(db.DCellInstArray(cells[tall].cell_index(), flipped))
    draw(layout, block, [shapes])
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

    for name, rows in BLOCKS.items():
        write_block(folder, name, *rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
