# fashrink

fashrink is a Tcl package that runs inside Magic 8.3 in batch mode. It takes a standard cell drawn for the 2.72 um row of library fr272, which abuts sky130_fd_sc_hd, retargets it to the dense 2.38 um row of library fr238, and writes its LEF. Around it we build two small SKY130 cell libraries (fr272 and fr238), characterise them with our own ngspice runs, and place and route a ripple adder.

## Status

The repository holds the tall central cells inv_1 and tap_1 and the sign-off configuration of fr272. Each of the two cells has its layout script, CDL and Verilog model, and the build makes its GDS and LEF. The retargeter, the dense library, the characteriser, the other cells, the benches and the routed blocks are not built yet. signoff/pending lists each of them.

## Getting started

On a fresh machine with the tools below, two commands are needed:

- `make` runs the main job. It builds every cell view from source into build/.
- `make test` runs the tests. It runs the unit tests, then `make`, then the hvtp check of the tall cells, then each `signoff run`.

`bash .ci/run` installs what CI needs and then runs `make test`. After a layout change, `make lef` copies the rebuilt LEF over the committed files in lef/fr272/.

## Tools

- Magic 8.3
- netgen
- KLayout
- ngspice 45
- OpenROAD
- Yosys
- tclsh with tcltest
- KLayout's Python module, in $PYTHON_EXE (/opt/eda/bin/python3 on the project's machines)
- `signoff`, the project's sign-off command

`signoff` is a tool the project needs, and it is not part of this repository. Only a last line of SIGNOFF PASS from `signoff run` means that a library is signed off. SIGNOFF OPEN means that each failing item is listed in signoff/pending.

## Repository layout

| path | contents |
|---|---|
| README.md | this note |
| Makefile | build, LEF update and test targets |
| .ci/run | the CI job, which installs its tools and runs `make test` |
| templates/ | row templates as Tcl data |
| cells/NAME/NAME.tcl | the Magic paint-and-label script of the cell |
| cells/NAME/NAME.cdl | the schematic, written apart from the layout |
| cells/NAME/NAME.v | the Verilog model |
| magic/ | scripts that Magic runs in batch mode |
| scripts/ | small helpers |
| lef/fr272/ | committed LEF of the tall cells |
| signoff/ | the sign-off configuration (fr272.toml) and the list of open items (pending) |
| tests/ | unit tests, with our own inputs in cases/ and files from elsewhere in fixtures/ |
| doc/ | design notes and reports |
| build/ | everything the build writes, not committed |

## Units and names

Cell scripts use Magic internal units of 5 nm (magscale 1 2), so the tall row is 544 units high. Cell names carry the library prefix in every view (fr272__inv_1). The source CDL and Verilog use the bare name, and the build adds the prefix.

## Magic in batch mode

Every Magic run reads its input from /dev/null, catches its Tcl errors and exits 1 on any of them. Magic in batch mode would otherwise exit with status 0 after an error, and make would carry on. scripts/magic_batch also fails a run whose script did not print its closing line.

## Change to the plan

Every sky130_fd_sc_hd cell carries hvtp over its full width from y = 1.25 um to the top edge. Our tall cells keep pfet_01v8 and carry a full-width hvtp strip from y = 2.53 to 2.91 um, so that hvtp does not pinch where kit cells and ours meet in full rows. Finding P3 covers an outer VPWR edge with no row beyond it. Rule hvtp.4 then keeps every pfet gate at or under 2.35 um, and scripts/hvtp_check.py checks it, because no deck does against a mask hint. tap_1 carries hvtp from 1.25 um like the kit's tap. The dense template has no hvtp, and one CDL per cell serves both libraries. The design review keeps this as findings P1 to P6.
