# Routed blocks

The ripple adder of blocks/ripple/ is placed and routed in both libraries by OpenROAD-flow-scripts, on the platform that scripts/platform.sh derives from the kit's sky130hd platform (README, section Routed blocks). It is four bits wide, with two inv_1 and three mux2_1 per bit and a tie_1 on the first carry. Every cell is instantiated by name, because ABC refuses a library of fewer than three cell classes (review row B1). The flow skips clock tree synthesis, which is right for this unclocked adder only (row B2), and it neither buffers nor resizes, because the libraries have no buffer yet.

The figures below come from `make blocks` (scripts/block.sh fr272 and fr238, each with blocks/ripple/LIB/config.mk: 40% core utilisation, aspect 1, 2 um margin, placement density 0.65) on the tree of the commit that added this file, and the worst paths from the same command on the tree of the commit that gave the select of mux2_1 one timing group of each sense. The core area and the cell counts were read from 6_final.odb with OpenROAD, the utilisation is the flow's "Design area" line after placement, and the worst path is OpenSTA's (blocks/ripple/timing.tcl, which block.sh runs) with our tt_025C_0v40 Liberty and the routed block's parasitics. Inputs have a 1 us slew and outputs a 1.5 fF load (blocks/ripple/constraint.sdc).

| | fr272 (tall) | fr238 (dense) |
|---|---:|---:|
| logic cells | 23: 8 inv_1, 12 mux2_1, 3 tie_1 | 23: 8 inv_1, 12 mux2_1, 3 tie_1 |
| taps and endcaps (tap_1) | 18 | 18 |
| fill_1 | 146 | 125 |
| core | 20.24 x 19.04 um | 18.86 x 16.66 um |
| core area | 385.4 um2 | 314.2 um2 |
| utilisation after placement | 53% (203 um2) | 56% (177 um2) |
| detailed-route violations | 0 | 0 |
| worst path at tt_025C_0v40 | b[0] to carry_out, 44.71 us | b[0] to sum[3], 44.62 us |

The tie cells are three because the flow's tie repair gives each tied net its own tie_1. Both blocks pass check routed of `signoff run`, and the tall one passes `scripts/hvtp_check.py --block` (83 pfet gates, least gate-to-hvtp distance 0.280 um). The worst path of each runs through the carry chain, where each mux2_1 takes about 9.7 us at the 0.4 V typical corner.
