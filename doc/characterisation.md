# Characterisation against the kit

Our characteriser (char/) is judged by `signoff`'s reference check. signoff/kit_reference.toml lists four cells of sky130_fd_sc_hd at the 1.8 V pair. `make kit-reference` characterises each of them on the netlist that `signoff extract signoff/kit_reference.toml` makes from the kit's layout (`parasitics = "c"`), with cell records of our own in kit/, and writes lib/kit_reference__CORNER.lib. `signoff run signoff/kit_reference.toml` then holds the median error of our delays and slews against the kit's own tables of that corner to 10%, and checks arcs, logic and liberty as for our own cells. The 10% is signoff's bar on a corner. We hold each cell to it as well, so a cell whose own median is over 10% at a corner is left out of that corner's Liberty and listed in signoff/pending.

## Median errors

| cell | tt_025C_1v80 (%) | ss_100C_1v60 (%) |
|---|---:|---:|
| sky130_fd_sc_hd__inv_1 | 8.97 | 17.8, left out |
| sky130_fd_sc_hd__mux2_1 | 9.26 | 5.50 |
| sky130_fd_sc_hd__maj3_1 | 6.75 | 8.37 |
| sky130_fd_sc_hd__fa_1 | 9.18 | 6.95 |
| the corner, as judged | 8.72 | 7.23 |
| the corner, with all four cells | 8.72 | 7.54 |

Each figure is the median that check reference of `signoff run signoff/kit_reference.toml --only reference -v` prints. A cell's own median comes from a run on Liberty files that hold that cell alone, each written from the results of `make kit-reference` by `tclsh char/liberty.tcl kit_reference CORNER lib/kit_reference__CORNER.lib sky130_fd_sc_hd__CELL:kit/CELL.char.tcl:LEF:build/char/kit_reference/CORNER/CELL/result.tcl`, with the kit's LEF. The corner figures come from runs on the files that `make kit-reference` writes, and on a file at ss_100C_1v60 that also holds inv_1. inv_1 at ss_100C_1v60, which the Makefile leaves out, was characterised by `tclsh char/run.tcl` with the arguments that the Makefile gives the other cells. The slew tables that these medians compare hold, in each timing group, the largest slew of the side states that the group covers (README, section Characterisation).

## What the figures show

Check arcs of `signoff run signoff/kit_reference.toml` holds every delay and slew table of the configuration within 5% of signoff's own ngspice runs on the same netlists, and a run with all four cells at both corners found the same for inv_1, which is left out at ss_100C_1v60. So our tables follow the installed models and signoff's extraction, and the differences lie between those and the kit's tables. Their cause is not established. In signoff's models/reference.CORNER.csv of the same runs, our inv_1 rises 18 to 46% slower than the kit's table at tt_025C_1v80, while its falls are 0 to 29% faster with a median of 4%. At ss_100C_1v60 its falls run 15 to 46% faster than the kit's and its rises 11 to 45% slower.

## Simulator settings

Every deck of the characteriser and every sign-off configuration sets gmin to 1e-21 S. At the earlier 1e-15 S, gmin times VDD squared was most of the leakage at ss_n40C_0v40. The absolute current tolerance is 1e-16 A at the 0.4 V corners and ngspice's default of 1e-12 A at the 1.8 V pair, where 1e-16 A stops the first time point of a cell with side inputs.

ngspice rounds a supply branch current at ss_n40C_0v40 to about 1e-18 A. A leakage path under that is rounding in our figure and in signoff's. inv_1 with its input low is such a case, with 4.7e-19 A in its off nfet, and signoff/pending lists it for both libraries. tests/leakage.test compares the input-high figure of fr238__inv_1 with a second simulation at a gmin 1000 times smaller and with the off pfet's own current, and lists the input-low figure as a miss.
