# fashrink

fashrink is a Tcl package that runs inside Magic 8.3 in batch mode. It takes a standard cell drawn for the 2.72 um row of library fr272, which abuts sky130_fd_sc_hd, retargets it to the dense 2.38 um row of library fr238, and writes its LEF. Around it we build two small SKY130 cell libraries (fr272 and fr238), characterise them with our own ngspice runs, and place and route a ripple adder.

## Status

The repository holds the cells inv_1, tap_1, mux2_1, tie_1 and fill_1 in both libraries, the retargeter fashrink, the characteriser, and four sign-off configurations of the libraries (fr272 and fr238 at 0.4 V, fr272_1v80 and fr238_1v80 at 1.8 V). A fifth, kit_reference, judges the characteriser against the kit's own tables on four kit cells. Each tall cell has its layout script, CDL, Verilog model and cell record. fashrink writes the dense layout script of each, which is committed in dense/, and the build makes the GDS and LEF of both libraries, extracts them, and characterises them at four corners into Liberty and timed Verilog. A four-bit ripple adder made of these cells is placed and routed in both libraries (doc/blocks.md). The fold step of the retargeter, the other cells, most benches and the island cells of the blocks are not built yet. signoff/pending lists each of them.

## Getting started

On a fresh machine with the tools below, two commands are needed:

- `make` runs the main job. It builds every cell view from source into build/, extracts the cells, characterises them, and places and routes the ripple adder of each library.
- `make test` runs the tests. It runs the unit tests, then `make central`, the two routed blocks and the rest of `make`, then the implant check of the dense cells and the hvtp check of the routed tall block, then the four `signoff run` calls of the libraries and the one of the kit reference.

The characterisation of the kit's full adder for the kit reference takes most of the time, about 9 minutes of `make` on 8 cores in the last measured run (doc/ci_budget.md).

`bash .ci/run` installs what CI needs and then runs `make test`. `make dense` retargets the cells and builds everything that sign-off reads of the dense library, and prints each cell's retarget time. `make char` writes the Liberty files (build/lib/) and the timed Verilog (build/verilog/). After a layout change, `make views` copies the rebuilt LEF of both libraries and the dense scripts over the committed files, and then the Liberty and timed Verilog made from them. `make area` writes doc/area.md from the committed LEF, with the area of the kit cell of the same name beside each of ours. doc/ci_budget.md keeps the stage times of a measured CI run on 8 and on 2 cores.

`make release` cuts a release. It refuses while signoff/pending holds any row at all and names each row, because `signoff` reads only the rows named after a configuration. Only with an empty list does it build the libraries, run the implant check and run every configuration with `signoff run --release`.

A unit test that fails for a known reason is a listed miss. It still runs, and its failure is printed apart and does not fail CI. Each one has a row miss:NAME in signoff/pending with what was seen, and one that starts to pass fails the suite until it comes off the list.

## Tools

- Magic 8.3
- netgen
- KLayout
- ngspice 45
- OpenROAD
- Yosys
- tclsh with tcltest, and tcllib for its json package, which the unit tests use to read the report of a scratch sign-off run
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
| cells/NAME/NAME.char.tcl | the cell record for the characteriser: inputs, outputs with their functions, or the bench of a cell with no logic |
| fashrink/ | the retargeter, a Tcl package for Magic, with its rule table (rules.tcl) |
| dense/NAME.tcl | the dense layout script that fashrink writes from cells/NAME/NAME.tcl |
| magic/ | scripts that Magic runs in batch mode |
| scripts/ | small helpers |
| lef/fr272/, lef/fr238/ | committed LEF of the cells of each library |
| lef/sites/ | the hand-written site LEF of fr238 and fr238dbl |
| char/ | the characteriser (Tcl) and the writers of Liberty and timed Verilog |
| lib/ | committed Liberty, one file per library and corner, and the kit reference's at the 1.8 V pair |
| kit/NAME.char.tcl | our cell records of the four kit cells that the reference check judges |
| verilog/LIB/, verilog/LIB_1v80/ | committed timed Verilog of each library, with the delays of its 0.4 V and its 1.8 V Liberty |
| benches/ | the benches that sign-off runs |
| blocks/ripple/ | the ripple adder, its constraints, its OpenSTA script and one ORFS configuration per library |
| signoff/ | the sign-off configurations (fr272.toml, fr238.toml, fr272_1v80.toml, fr238_1v80.toml, kit_reference.toml) and the list of open items (pending) |
| tests/ | unit tests, with our own inputs in cases/, files from elsewhere in fixtures/ and planted faults in faults/ |
| doc/ | design notes and reports |
| build/ | everything the build writes, not committed |

## Units and names

Cell scripts use Magic internal units of 5 nm (magscale 1 2), so the tall row is 544 units high. Cell names carry the library prefix in every view (fr272__inv_1). The source CDL and Verilog use the bare name, and the build adds the prefix.

## The retarget step

`package require fashrink` loads the retargeter into Magic, and `fashrink::retarget SOURCE -template fr238 -out FILE` writes the dense script and a short report beside it (FILE with the extension .report: folds, the binding constraint chain and the pins moved, each from its place in the source). magic/retarget.tcl runs it in batch mode for the Makefile. It reads the source script into a scratch cell, checks it against the tall template, compacts the y coordinates with longest paths over the rule table, moves each signal pin to the site grid, and writes the script through a temporary file, so a failed run leaves no output. A cell that does not fit stops with the chain of rules that overflows. Where that chain runs through one device and its poly contact, the message also gives the widest device that fits there and what would fit, for example 0.535 um for an nfet under a poly contact in fr238, with the contact moved off the finger in x or a narrower device. The fold step is not built yet, so a finger wider than the dense maximum (nfet 0.615 um, pfet 0.775 um) is refused, and the message says whether a legal fold exists. A pin stub grows straight from a grid point, so a pin's li1 should cover a grid column (x = 0.23 + 0.46 i um).

Compaction gives each shape's edges their own variables and keeps the source's order of two edges only where the shapes are related: on one layer, or on two layers that a spacing or enclosure rule of the table joins, and no farther apart in x than that rule. A li1 strap may therefore pass over a diffusion or beside a contact column beyond li.3, and a label stays between the edges of its own layer's shapes under it. The n side is placed low and the p side high. Then each of the cell's own coordinates that bounds shapes only from below on the n side moves to its highest legal place with every other coordinate held, and after it each that bounds shapes only from above on the p side moves to its lowest, so that a shape does not stretch toward whatever would stop it. A box edge of the source that meets no edge of the compacted tiles (inside a shape drawn in several boxes, or the edge of an erase) is placed so that its box covers all that the others allow. Each label goes last, to its place in the source mapped into the tile of its layer under it, within the range that the placed shapes leave it.

The dense script keeps its source's shape. Each paint of the source becomes one box and paint, in the source's order and under its section comments, with its y coordinates mapped through the variables of the shape it draws, and loops unrolled. Pin stubs come in a section of their own, and the mask hints are mapped to the template's lines. A designer can therefore diff a dense script against its source. The unit test write-CELL (tests/write.test) builds each dense cell both from this script and from the compacted tiles, one box each, and finds no difference between the two GDS files with tests/gds_xor.py (a KLayout XOR), and write-planted shows that a paint moved by 5 nm does make one.

## Using fashrink outside the project

fashrink needs the sky130A technology in Magic, so Magic is opened with the kit's rc file, as in `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`. The lines below can then be typed at its prompt or given in a script file after that command. Without the rc file, and with no .magicrc of the user's, Magic loads its minimum technology and the retarget stops at the first layer of the source (unknown layer 'metal1'). Tcl finds the package only when the repository's folder is on auto_path, and otherwise `package require fashrink` fails with "can't find package fashrink". With REPO standing for the repository's folder and a copy of cells/inv_1/inv_1.tcl in the current folder, these lines write inv_1_dense.tcl and inv_1_dense.report there:

```tcl
lappend auto_path REPO
package require fashrink
fashrink::retarget inv_1.tcl -template fr238 -out inv_1_dense.tcl
```

| option | default | meaning |
|---|---|---|
| -template | fr238 | the template of the row that the cell is retargeted to, which must have a pin grid (fr238 has one, fr272 has none) |
| -out | none, it must be given | the dense script to write (its folder is made if missing) |
| -from | fr272 | the template of the row that the source is drawn for, which the source is checked against |
| -cell | the source's file name without its extension | the cell's name in the report, the printed time and the error messages |
| -templates | the repository's templates/ | the folder that holds each template as NAME.tcl |
| -report | the -out file with the extension .report | the report to write (its folder is made if missing) |

fashrink::retarget writes the dense script and the report, which gives the folds, the binding constraint chain and the pins moved. It returns the path of the dense script and prints its time (fashrink: inv_1 retargeted to fr238 in 430 ms). A source that cannot be retargeted writes neither file, and the Tcl error names the cell (fashrink: inv_1: the script sets no FIXED_BBOX). Note that Magic in batch mode exits with status 0 after such an error (see Magic in batch mode below), so a script run that way should catch it. One Magic session can retarget several cells in turn.

## Characterisation

The 0.4 V libraries are characterised at tt 25 °C and ss −40 °C (tt_025C_0v40 and ss_n40C_0v40) and are not for use above 25 °C, where device mismatch can leave an output on the wrong side of the next gate's threshold. The 1.8 V pair is characterised at tt 25 °C 1.8 V and ss 100 °C 1.6 V (tt_025C_1v80 and ss_100C_1v60).

char/run.tcl simulates one cell at one corner in its own folder under build/char/, on the netlist that `signoff extract` writes. Two ngspice runs hold all points. The first (leak.sp) holds one copy of the cell and an operating point in every input state. The second (char.sp) holds a first transient that estimates the delay, and then one transient per side state and input slew. It holds one copy of the cell per output load, so one transient fills a row of the table. The loads are 0.5, 1.3, 3.2, 8 and 20 fF. The input slews are 0.25, 0.7, 2, 5 and 12 times the estimate, so the tables follow each corner's speed. Delay runs from 50% to 50%, and slew is the 20 to 80% time of a straight ramp. An input that moves an output in both senses, such as the select of mux2_1, gets one timing group of each sense, as in the kit's Liberty. At each point the delay tables of a group hold the slowest delay of the side states that it covers, its transition tables the largest slew of any of them, and its internal power the energy of the state with the slowest delay. Where an input has two groups, each internal power group carries its side states as its `when` condition. Pin capacitance is the input's charge over its swing, and internal energy is what VPWR and VPB give during an edge, less the static power and, on a rising output, the load's CV². benches/side_states.tcl checks the groups. In every configuration it runs each side state of mux2_1 in ngspice at the largest slew and the smallest load of its group's tables, and two [[spec]] rows hold every delay and output slew within 5% or 2 ps of that group's table, or under it.

Leakage is taken from an operating point in each input state. At ss −40 °C 0.4 V the stack nodes of mux2_1 that sit between two off transistors carry currents near 1e-19 A, and ngspice's Newton iteration needs more than 100,000 steps to converge them in one state, far past its default limit of 100. It then falls back on a short transient, which leaves the output mid-rail (0.17 V and 44 pA of supply current where the converged point gives 13 uV and 0.38 fA). The leakage run therefore allows 1,000,000 iterations (itl1), and with one copy each state converges within it. Five copies need far more, so the transients may still take their starting point from the fallback. At the 0.4 V corners each transient therefore holds its start state for 60 estimated delays before the first edge. Every transient checks that each output sits within 2% of its rail before that edge, and the transient run's log may show the fallback only where each transient op it started also finished. The leakage run's log may not show it at all. The decks and every sign-off configuration set gmin to 1e-21 S, because at the earlier 1e-15 S the conductance across the junctions, not the devices, gave most of the leakage at ss −40 °C 0.4 V. The absolute current tolerance is 1e-16 A at the 0.4 V corners and ngspice's default of 1e-12 A at the 1.8 V pair, where a tighter one stops the first time point of a cell with side inputs. Where a state's leakage lies under the resolution of ngspice's supply currents (it rounds them to about 1e-18 A, which at 0.4 V is about 4e-19 W), the figure is rounding and not the devices' own. signoff/pending lists the one such state today, inv_1 with its input low at ss −40 °C 0.4 V, in both libraries.

char/liberty.tcl writes one Liberty file per library and corner into build/lib/, with the cell area from the committed LEF. Each file sets `default_max_transition` at the largest input slew that it characterises, and an input pin whose arcs end at a smaller slew carries that slew as its own `max_transition`, so that a flow that keeps to the limits reads no table beyond its last row. char/verilog.tcl writes the timed Verilog of each cell. Its specify delays are min:typ:max triples of the middle table entry (of the slower group of each edge where an input has two), from the typical corner for min and typ and from the slow one for max. Each library has one set for the 0.4 V pair and one for the 1.8 V pair, because a delay must lie within the tables of every corner of its configuration.

The characteriser itself is judged against the kit by `signoff run signoff/kit_reference.toml`. It characterises sky130_fd_sc_hd__inv_1, __mux2_1, __maj3_1 and __fa_1 at the 1.8 V pair on the netlists that `signoff extract` makes from the kit's layouts, with cell records of our own in kit/, and the reference check holds the median error of those delays and slews against the kit's own tables to 10%. `make kit-reference` writes these Liberty files. A cell whose own median is over 10% at a corner is left out of that corner's file, and its row in signoff/pending, which the Makefile reads, is what leaves it out. doc/characterisation.md gives each median with the run that made it.

tap_1 has no logic, so its stated bench, the well tie resistance, stands in for logic and arcs. Magic extracts no resistance for the tap, so benches/well_tie.py works each tie out from the layout with the contact and sheet resistances of the Magic technology file.

## Routed blocks

blocks/ripple/ripple.v is a four-bit ripple adder. Each bit is two inv_1 and three mux2_1, and a tie_1 holds the first carry low. `scripts/block.sh LIB` places and routes it with OpenROAD-flow-scripts on a platform that `scripts/platform.sh LIB` makes in build/platforms/LIB from `$FLOW_HOME/platforms/sky130hd` at build time. The platform drops the kit's cells and takes ours: one cell LEF with our sites first (fr238 and fr238dbl, or the kit's unithd and unithddbl for fr272, the double-height site given to the floorplan as ADDITIONAL_SITES), our GDS, CDL and Liberty (tt_025C_0v40), tap_1 as the tap and endcap every 15 um, fill_1 as the filler, tie_1 as the tie cell, and met1 rails as wide as the template's (0.48 um tall, 0.33 um dense). tap_1, fill_1 and the island cells (thr3_1, thr3p_1 and fathr_1, once they exist) are dont_use in synthesis, so an island cell appears only where a block instantiates it. No platform file is committed. `make blocks` builds both, and `signoff run` reads each routed block through [routed] in signoff/fr272.toml and signoff/fr238.toml.

The libraries have no buffer yet, so the flow runs with DONT_BUFFER_PORTS = 1, SYNTH_INSBUF = 0, REMOVE_ABC_BUFFERS = 1, GPL_TIMING_DRIVEN = 0, SKIP_INCREMENTAL_REPAIR = 1 and no repair_design in the resize stage. Clock tree synthesis stops with RSZ-0110 when no clock buffer exists, and the adder has no clock, so block.sh hands the placed database on as the CTS result. ABC refuses a library with fewer than three cell classes ("Library with only 2 cell classes cannot be used."), so every cell of the adder is instantiated by name and synthesis maps nothing until a third logic cell exists. signoff/pending lists this. A fill cell must carry the row's well band. Without one, each gap between cells splits the nwell into islands with no tap, and the routed check fails on nwell spacing and on pfet bodies off VPWR.

`make check-hvtp` runs scripts/hvtp_check.py on each tall cell and, with `--block`, on the routed tall block, where the real neighbours stand in for the bands that the cell check adds. doc/blocks.md gives each block's cell count, core area, utilisation and worst path.

## Magic in batch mode

Every Magic run reads its input from /dev/null, catches its Tcl errors and exits 1 on any of them. Magic in batch mode would otherwise exit with status 0 after an error, and make would carry on. scripts/magic_batch also fails a run whose script did not print its closing line.

## Change to the plan

Every sky130_fd_sc_hd cell carries hvtp over its full width from y = 1.25 um to the top edge. Our tall cells keep pfet_01v8 and carry a full-width hvtp strip from y = 2.53 to 2.91 um, so that hvtp does not pinch where kit cells and ours meet in full rows. Finding P3 covers an outer VPWR edge with no row beyond it. Rule hvtp.4 then keeps every pfet gate at or under 2.35 um. The deck that `signoff` runs lacks hvtp.3, hvtp.4 and hvtp.5, and Magic does not check a mask hint, so scripts/hvtp_check.py stands in. `signoff run signoff/fr272.toml` runs it as the hvtp bench of each tall cell, with a spec row of at most 0 violations, and `make check-hvtp` runs it locally. tap_1 carries hvtp from 1.25 um like the kit's tap. The dense template has no hvtp, and one CDL per cell serves both libraries. The design review keeps this as findings P1 to P6 and V3.

The plan places the n side low and the p side high and stops there. With order kept only between related shapes, that stretched shapes toward whatever rule stopped them (a 0.25 um li1 pad came out 0.81 um tall), so the compactor then moves such coordinates back, places the box edges that meet no tile edge, and places each label at its mapped source place, as the retarget step above describes. The design review keeps this as findings D10 and T1 to T7.

The dense row does not split its implants at the nwell edge (1.19 um) as the specification gives it. It keeps a band with no implant, as the kit's rows do, with nsdm up to 1.02 um and psdm from 1.24 um, because a tap's own implants must keep 0.38 um from those of the row cells beside it. A two-site tap (0.92 um) with confined implants would meet the specification's split at 0.46 um more per tap, about 3% of a row at a 14 um tap distance, so signoff/pending lists the split as not met (spec:template:implant_split) until the specification changes or that tap replaces the one-site tap. The poly contact may then reach 1.13 um, and an nfet under it 0.535 um. tap_1 has one contact in each tie, because two stacked n-tie contacts do not fit the dense row. The deck that `signoff` runs lacks licon.9, nsd.7 and psd.7 against mask-hint implants, so the rule table holds them and scripts/implant_check.py checks each built dense cell in `make check-implants`, which `make test` runs. The implant_spacing fault of signoff/fr238.toml plants nsd.7 5 nm short in the rule table and must fail that check. The design review keeps this as findings D1 to D8.
