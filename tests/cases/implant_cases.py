import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "boundary": (235, 4),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# lengths in um, in a frame 2.38 um high whose implants split at 1.19 um; the rules do not depend on
# where the split lies
WIDTH = 1.38
FRAME = [
    ("boundary", (0, 0, WIDTH, 2.38)),
    ("nsdm", (0, -0.19, WIDTH, 1.19)),
    ("psdm", (0, 1.19, WIDTH, 2.57)),
]

# psdm only right of x = 0.6, so that its corner faces an n-tap diagonally
CORNER_FRAME = [
    ("boundary", (0, 0, WIDTH, 2.38)),
    ("nsdm", (0, -0.19, WIDTH, 1.19)),
    ("nsdm", (0, 1.19, 0.6, 2.57)),
    ("psdm", (0.6, 1.19, WIDTH, 2.57)),
]


def ndiff(left, right, top):
    return [("diff", (left, 0.235, right, top))]


def pdiff(bottom):
    return [("diff", (0.335, bottom, 1.015, 2.145))]


def poly_contact(left, top):
    return [
        ("poly", (left - 0.08, top - 0.22, left + 0.25, top + 0.05)),
        ("licon", (left, top - 0.17, left + 0.17, top)),
    ]


def corner_tap(dx, dy):
    return [("tap", (0.135, 0.4, 0.6 - dx, 1.19 - dy))]


INVERTER = [
    ("diff", (0.335, 0.235, 1.015, 0.715)),
    ("diff", (0.335, 1.395, 1.015, 2.145)),
    ("poly", (0.6, 0.105, 0.75, 2.275)),
    ("poly", (0.295, 0.825, 0.75, 1.155)),
    ("licon", (0.375, 0.905, 0.545, 1.075)),
    ("licon", (0.375, 0.335, 0.545, 0.505)),
    ("licon", (0.805, 0.335, 0.975, 0.505)),
    ("licon", (0.375, 1.535, 0.545, 1.705)),
    ("licon", (0.805, 1.535, 0.975, 1.705)),
]

# a p-diffusion sitting on an n-tap, with the implant line along the shared edge
BUTTED = [
    ("diff", (0.335, 1.19, 1.015, 1.8)),
    ("tap", (0.335, 0.8, 1.015, 1.19)),
]

# a licon over both the gate and the p-diffusion
DIFF_LICON = [
    ("diff", (0.335, 1.395, 1.015, 2.145)),
    ("poly", (0.6, 1.265, 0.75, 2.275)),
    ("licon", (0.5, 1.535, 0.67, 1.705)),
]

CASES = {
    "limit_nsd": [FRAME, pdiff(1.32)],
    "near_nsd": [FRAME, pdiff(1.315)],
    "limit_psd": [FRAME, ndiff(0.335, 1.015, 1.06)],
    "near_psd": [FRAME, ndiff(0.335, 1.015, 1.065)],
    "limit_licon": [FRAME, poly_contact(0.375, 1.08)],
    "near_licon": [FRAME, poly_contact(0.375, 1.085)],
    "limit_corner": [CORNER_FRAME, corner_tap(0.092, 0.092)],
    "near_corner": [CORNER_FRAME, corner_tap(0.083, 0.1)],
    "near_first": [FRAME, ndiff(0.2, 0.5, 1.07), ndiff(0.8, 1.1, 1.065)],
    "far_first": [FRAME, ndiff(0.2, 0.5, 1.065), ndiff(0.8, 1.1, 1.07)],
    "mixed": [FRAME, ndiff(0.2, 0.5, 1.065), poly_contact(0.9, 1.085)],
    "overlap": [FRAME, poly_contact(0.375, 1.23)],
    "touching": [FRAME, poly_contact(0.375, 1.19)],
    "diff_licon": [FRAME, DIFF_LICON],
    "butted": [FRAME, BUTTED],
    "inverter": [FRAME, INVERTER],
    "empty": [FRAME],
    "no_boundary": [FRAME[1:], pdiff(1.32)],
}


def build(name, groups, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    for group in groups:
        for layer, box in group:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(*box))
    return layout


def main():
    if len(sys.argv) != 2:
        print("usage: implant_cases.py FOLDER", file=sys.stderr)
        return 1
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, groups in CASES.items():
        build(name, groups).write(str(folder / f"{name}.gds"))

    # the same cells on a 5 nm database unit
    for name in ("limit_psd", "near_psd"):
        build(f"{name}_coarse", CASES[name], dbu=0.005).write(str(folder / f"{name}_coarse.gds"))

    # a second top cell beside the first
    layout = build("two_tops", CASES["limit_nsd"])
    spare = layout.create_cell("spare")
    spare.shapes(layout.layer(*LAYERS["boundary"])).insert(db.DBox(2, 0, 2.46, 2.38))
    layout.write(str(folder / "two_tops.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
