import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "boundary": (235, 4),
    "nwell": (64, 20),
    "tap": (65, 44),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "label": (68, 5),
}

KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


# lengths in um, in a row 2.72 um high with VGND at y = 0 and VPWR at y = 2.72
def frame(width):
    middle = width / 2
    return [
        ("boundary", (0, 0, width, 2.72)),
        ("nwell", (-0.19, 1.305, width + 0.19, 2.91)),
        ("met1", (0, -0.24, width, 0.24)),
        ("met1", (0, 2.48, width, 2.96)),
        ("li1", (0, -0.085, width, 0.085)),
        ("li1", (0, 2.635, width, 2.805)),
        ("mcon", (middle - 0.085, -0.085, middle + 0.085, 0.085)),
        ("mcon", (middle - 0.085, 2.635, middle + 0.085, 2.805)),
        ("label", ("VGND", middle, 0)),
        ("label", ("VPWR", middle, 2.72)),
    ]


# HAND CASE
# A 0.17 um li1 strap runs from each rail's mcon to one licon on the tie, 0.68 um from the mcon's centre
# to the licon's, so 4 squares. With the nominal values of the Magic technology file (mcon 9.3 ohm,
# nsc 185 ohm, psc 585 ohm, li1 12.8 ohm per square):
#   n-tie  9.3 + 185 + 4 * 12.8 = 245.5 ohm
#   p-tie  9.3 + 585 + 4 * 12.8 = 645.5 ohm
P_TAP = [("tap", (0.135, 0.475, 0.325, 0.885))]
P_LICON = [("licon", (0.145, 0.595, 0.315, 0.765))]
P_STRAP = [("li1", (0.145, 0, 0.315, 0.8))]
N_TAP = [("tap", (0.135, 1.835, 0.325, 2.245))]
N_LICON = [("licon", (0.145, 1.955, 0.315, 2.125))]
N_STRAP = [("li1", (0.145, 1.92, 0.315, 2.72))]

# the p strap stops 0.115 um short of the VGND rail's li1
P_CUT_STRAP = [("li1", (0.145, 0.2, 0.315, 0.8))]


# ONE AND TWO CONTACTS
# A 0.6 um strap in a cell two sites wide holds one centred licon or two licons side by side, so both
# groups have the same centre and the li1 part is the same.
def wide_tie(centres):
    groups = [
        ("tap", (0.135, 0.475, 0.785, 0.885)),
        ("li1", (0.16, 0, 0.76, 0.8)),
        ("tap", (0.135, 1.835, 0.785, 2.245)),
        ("li1", (0.16, 1.92, 0.76, 2.72)),
    ]
    for x in centres:
        groups.append(("licon", (x - 0.085, 0.595, x + 0.085, 0.765)))
        groups.append(("licon", (x - 0.085, 1.955, x + 0.085, 2.125)))
    return groups


CASES = {
    "hand": [frame(0.46), P_TAP, P_LICON, P_STRAP, N_TAP, N_LICON, N_STRAP],
    "no_contact": [frame(0.46), P_TAP, P_LICON, P_STRAP, N_TAP, N_STRAP],
    "cut": [frame(0.46), P_TAP, P_LICON, P_CUT_STRAP, N_TAP, N_LICON, N_STRAP],
    "one_contact": [frame(0.92), wide_tie([0.46])],
    "two_contacts": [frame(0.92), wide_tie([0.29, 0.63])],
}


def build(name, groups):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for group in groups:
        for layer, shape in group:
            index = layout.layer(*LAYERS[layer])
            if layer == "label":
                text, x, y = shape
                cell.shapes(index).insert(db.DText(text, db.DTrans(x, y)))
            else:
                cell.shapes(index).insert(db.DBox(*shape))
    return layout


def main():
    if len(sys.argv) != 3:
        print("usage: well_tie_cases.py FOLDER KIT_LIBRARY", file=sys.stderr)
        return 1
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, groups in CASES.items():
        build(name, groups).write(str(folder / f"{name}.gds"))

    with open(folder / "cases.spice", "w") as netlist:
        for name in CASES:
            netlist.write(f".subckt {name} VGND VPWR\n.ends {name}\n")

    # the kit's tap alone, since the kit library has a top cell for every cell
    library = db.Layout()
    library.read(sys.argv[2])
    kit = library.cell(KIT_TAP)
    if kit is None:
        print(f"well_tie_cases.py: {sys.argv[2]} has no cell {KIT_TAP}", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.dbu = library.dbu
    layout.create_cell(KIT_TAP).copy_tree(kit)
    layout.write(str(folder / "kit_tap.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
