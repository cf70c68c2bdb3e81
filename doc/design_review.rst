Design review
=============

The plan was reviewed before design work started (rows R1 to R12). Rows P1 to P10 were found while drawing the first cells and in a review of the plan change that followed, and rows S1 to S4 come from a second reading of the plan. The plan changed after S1 to S4, and one fresh reviewer then read the whole changed plan, looking for faults between the changed parts and the rest, with short schematic DC sweeps of the threshold gate in ngspice. Rows V1 to V5 come from that review. Rows D1 to D8 were found while building the retargeter and the first dense cells, and rows C1 to C5 while building the characteriser. Row D9 comes from retargeting tall cells new to the project, rows X1 to X4 from the review of the plan change that followed it, and rows D10 to D14 from building that change. One fresh reviewer then went through the placement step that D10 added, and rows T1 to T8 come from that review. Rows C6 to C11 come from a review of the landed characteriser and from its first runs on kit cells with side inputs. Rows M1 to M4 and C12 to C13 were found while building mux2_1, and rows B1 to B7 while building tie_1, fill_1 and the routed blocks. Row W5 comes from the review of the plan before the threshold-gate work, and rows L1 to L4 from a review of the landed main at f71cf18 (its open-items list and the retargeter's messages) and from running the retargeter outside the project as a new user would. D1 changed the plan, and one fresh reviewer went through the change before it was built, with Magic and the KLayout deck on small arrays of the dense cells; D2 to D4 come from that review. Each row keeps the failing case, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A single-height nwell island cannot abut its own copy flipped across VGND. The two dense islands end up 0.16 um apart where nwell.2a needs 1.27 um, and an island that starts high enough to clear its copy is too narrow for nwell.1 (0.84 um).
     - thr3_1 and fathr_1 are double-height cells with VPWR at both outer edges. The island spans y = 1.27 to 3.49 um in the dense template and 1.46 to 3.98 um in the tall one.
     - Not built yet. Check abutment of ``signoff run`` on fr272 and fr238 with both cells, and the routed blocks.
   * - R2
     - high
     - No single sizing of the threshold gate gives the inverted carry at all four corners. At tt 0.4 V the carry window needs VB above VDD, there is no window at 1.8 V, and pfet-heavy sizings lose ss −40 °C 0.4 V. A fixed VB/VDD ratio in the supply sweep gives a false minimum supply.
     - A VB search bench on the extracted cells chooses the sizing and the bias of each corner. The swing limits are set first and are not relaxed. A missed corner stays in signoff/pending with its measured windows. The minimum-supply bench takes VB at each step from the search's table.
     - Not built yet. The VB search bench, the thr3_1 levels in check logic and the minimum-supply bench.
   * - R3
     - medium
     - Forward bias at 1.8 V is costly. VB = 0.9 V pulls about 32 uA per pfet from VDD into the bias pin at tt, and about 40 uA at ss 100 °C.
     - A [[spec]] row limits the bias-pin current to 1 nA per cell at each corner.
     - Not built yet. That spec row at all four corners.
   * - R4
     - medium
     - Compaction that constrains only pairs lying within rule distance in the source loses distant pairs. A poly contact 0.42 um above the ndiff of a tall inv_1 lands 0.075 um from it in the dense cell, under licon.14 (0.19 um).
     - Constrain each pair of facing edges that overlap in x, whatever their distance in the source, and Euclidean pairs whose x gap is under the rule.
     - fashrink constrains every pair of facing intervals in each column and every pair of columns closer than the rule. Unit test compact-far-pair (a poly contact 0.355 um above the diffusion in the source ends exactly 0.19 um above it), and check drc of ``signoff run signoff/fr238.toml`` on fr238__inv_1 and fr238__tap_1.
   * - R5
     - medium
     - With the first X1 sizing (nfet 0.6 um, pfet 0.75 um) and a poly contact in the diffusion column, the dense cell overflows by 0.035 um. The fold then makes 0.375 um fingers, under the minimum.
     - Fold only into fingers within the legal range, or else stop and print the overflowing chain. The X1 limits are given per column.
     - The overflowing chain is printed and the run stops, writing nothing (unit tests compact-overflow and contact-nfet-over). The finger limits are tested just under and just over (finger-nfet-widest, finger-nfet-over, finger-pfet-widest, finger-pfet-over, contact-nfet-widest). The fold step is not built yet, so a finger over the dense maximum is refused with a message that says whether a legal fold exists (fold-needed-pfet). It stays in signoff/pending.
   * - R6
     - medium
     - Magic extracts a standard-cell nfet narrower than 0.42 um as special_nfet_01v8, and ngspice has no nfet_01v8 bin there. Folding 0.8 um into two 0.40 um fingers therefore fails LVS against the CDL.
     - 0.42 um is the narrowest nfet finger we use, so the dense nfet widths with no legal fold are 0.615 to 0.84 um.
     - Applied in the tall cells. inv_1 uses nfet W = 0.48 um and pfet W = 0.75 um, with no finger under 0.42 um, and check lvs of ``signoff run signoff/fr272.toml`` passes on fr272__inv_1 and of ``signoff run signoff/fr238.toml`` on fr238__inv_1. The input check refuses a finger under 0.42 um. Unit tests fold-window-nfet (0.70 um) and fold-window-pfet (0.80 um) are refused with "no fold ... exists".
   * - R7
     - medium
     - Dense psdm starts at the 1.19 um implant line, so licon.9 (0.11 um) keeps the poly contact top at or under 1.08 um. An nfet of 0.55 um under the contact passes Magic and the KLayout deck but breaks licon.9, because neither checks it against a mask-hint implant.
     - The rule table holds licon.9 against the implant line. An nfet under a poly contact is at most 0.485 um wide in the dense template.
     - Changed by D1. The dense psdm now starts at 1.24 um, so licon.9 keeps the contact top at or under 1.13 um and the nfet under it at or under 0.535 um. The rule table holds licon.9 against the template's psdm line (unit tests contact-nfet-widest at 0.535 um and contact-nfet-over at 0.54 um, which stops on a chain through licon.9), and scripts/implant_check.py checks it on each built dense cell in ``make check-implants``.
   * - R8
     - medium
     - ORFS buffers each top-level port at global placement unless DONT_BUFFER_PORTS = 1. A bias near 0.2 V sent through a buffer turns the carry gates into NAND3 or NOR3, and routed LVS still passes.
     - DONT_BUFFER_PORTS = 1, bias nets dont_touch, island cells dont_use in synthesis, and a project check that each bias net in the routed DEF reaches only bias pins and its port.
     - Not built yet. The bias-net check with its three DEF fixtures, and the routed blocks.
   * - R9
     - medium
     - Island cells cut the nwell bands of the rows they span. In a row of fathr_1, inv_1 and thr3_1, the band of inv_1 joins no other nwell and gets no tap, so its pfet body floats.
     - A committed placement step puts a tap cell against both sides of each island cell before the tap grid.
     - Not built yet. Check routed (LVS of the bodies) on both blocks.
   * - R10
     - medium
     - Magic grows implants 0.125 um around each diffusion. A tall cell with a diffusion 0.155 um from its side edge leaves implant 0.03 um from a kit cell's full-width band, where nsdm.1 and psdm.1 need 0.38 um.
     - Both templates give the implants as full-width mask hints, the tall one with the kit's extents.
     - The tall cells give nsdm (up to y = 1.015 um) and psdm (from 1.355 um) as full-width mask hints with the kit's extents. Check abutment of ``signoff run signoff/fr272.toml`` covers it by placing the cells beside three kit cells.
   * - R11
     - medium
     - The fault builds ran ``make dense`` as retargeting only, so DRC, LVS and LEF read the clean GDS and no fault could be caught. Magic also exits 0 after an uncaught Tcl error when its input is /dev/null.
     - ``make dense`` remakes the dense scripts, GDS and LEF. Each Magic run catches its script's errors and exits 1.
     - Each Magic run goes through scripts/magic_batch, which fails on a Tcl error or a missing closing line. The unit tests in tests/build.test and tests/retarget_input.test cover it (a script with a Tcl error, an unknown layer, a missing rail, a label off li1, an odd width and an empty file each give a non-zero exit status and leave no output). ``make dense`` remakes the dense scripts, GDS, LEF, CDL and Verilog with the fashrink sources as prerequisites, and the poly_diff_spacing fault of ``signoff run signoff/fr238.toml``, built with it, fails drc (poly.4 on fr238__inv_1).
   * - R12
     - medium
     - On 2 cores, about 57 arc side states at 25 points with a 7 s model load and 0.45 s per full-adder transient need about 80 CPU-minutes of characterisation, and CI takes about 81 minutes. Inverter delay runs from 1.6 us at tt 0.4 V to 1.2 ms at ss −40 °C 0.4 V, so windows scaled by 100 miss the edge.
     - One ngspice run per cell and corner, with one cell copy per load, so that each transient fills a row of the table, and num_threads=1. The run's first transient estimates the delay, and the slews and windows of the rest follow from it. Each run has its own folder, and make -j runs them side by side. Stage times are printed and kept in doc/ci_budget.md for 8 and 2 cores, and a 2-core time over 60 minutes is a row in signoff/pending.
     - char/deck.tcl and the Makefile's characterisation rules. Check arcs of the four ``signoff run`` configurations, and doc/ci_budget.md for the measured stage times.
   * - P1
     - high
     - Tall cells drawn as planned (pfet_01v8, no hvtp) fail hvtp.1 and hvtp.2 of the KLayout deck in ``signoff run signoff/fr272.toml --only abutment``. Each sky130_fd_sc_hd cell carries hvtp over its full width from y = 1.25 um to the top edge, and where a kit cell below-left and a kit cell above-right meet at a corner of our cell, the two bands touch at one point. Making every pfet hvt, as the kit does, passes abutment but breaks the subthreshold design. An hvt inverter (nfet 0.48 um, pfet 0.75 um) at ss −40 °C 0.4 V takes about 45 ms to rise into 2 fF, and the threshold gate at its carry setting has no VB window at ss −40 °C 0.4 V.
     - Tall cells keep pfet_01v8 and carry a full-width hvtp mask hint from y = 2.53 to 2.91 um (0.38 um, overhanging the VPWR edge by 0.19 um). Around every corner where kit cells and ours meet, hvtp then covers all four quadrants. hvtp.4 keeps every pfet gate top at or under 2.35 um, so the widest tall pfet finger is 0.865 um. The dense template has no kit neighbours and no hvtp, and one CDL serves both libraries. This change was taken to a separate review of the plan change before the cells were redrawn, and findings P2 to P6 came from it.
     - Check abutment of ``signoff run signoff/fr272.toml`` (with three kit cells), and the project check of P2 on each tall cell.
   * - P2
     - high
     - hvtp.4 (0.18 um from hvtp to a pfet_01v8 gate) is not in the KLayout deck that signoff uses. The kit's fuller deck writes it as a separation check, which misses a gate that overlaps the strip, and Magic checks it only between devices, not against a mask hint. A gate straddling the strip passes every deck and LVS as a half-hvt device.
     - scripts/hvtp_check.py checks each built tall cell. It fails on any pfet gate closer than 0.18 um to, or overlapping, the cell's own hvtp or the hvtp a neighbour can bring (a band beyond each side edge from 1.25 to 2.91 um, and one above the top edge). The fr272 template states the gate limit (2.35 um), and the retargeter's input check will require it.
     - The hvtp bench of each tall cell in ``signoff run signoff/fr272.toml``, whose spec row allows 0 violations, and the hvtp_gate fault there, which moves the pfet of inv_1 so that its gate top lies 0.175 um from the strip and must fail that row (V3). tests/hvtp.test (a gate 0.18 and 0.175 um from the strip and from a side edge, a gate corner 0.1796 um diagonal to an hvtp corner, overlapping and straddling gates, two gates in both orders, bad inputs), and ``make check-hvtp`` as the quick local command. The check on the routed tall block is not built yet.
   * - P3
     - medium
     - Where our strip meets a kit band and no cell lies across the VPWR edge on the kit cell's side, the hvtp joins through a neck 0.19 um wide (hvtp.1). This happens in the top row of a block with an odd number of rows and beside a macro or blockage. Signoff's abutment array has full rows, so it cannot show it.
     - Blocks that mix our tall cells with kit cells keep VGND outermost, or draw a full-width hvtp bar 0.38 um tall at an outer VPWR edge. Our own blocks use only our cells. The rule goes into the library notes for users.
     - Not built yet (the routed tall block and the library notes), listed in signoff/pending.
   * - P4
     - medium
     - Tall island cells (thr3_1, fathr_1) flanked by our taps fail hvtp.1 at an outer VPWR edge when a kit cell in the next row lines up with the island's side.
     - Tall island cells carry the strip at both outer VPWR edges (y = −0.19 to 0.19 um and 5.25 to 5.63 um), and none at the middle VGND edge.
     - Not built yet, listed in signoff/pending with the two cells.
   * - P5
     - low
     - With only the strip, tap_1 alone has 0.46 × 0.38 = 0.175 um² of hvtp, under hvtp.5 (0.265 um²), which the deck that signoff uses does not check.
     - tap_1 has no gates, so it carries hvtp from 1.25 to 2.91 um, as the kit's tap does. fill_1 will do the same.
     - Drawn in tap_1. The hvtp check counts every hvtp shape of a lone tall cell under 0.265 um², and runs as the hvtp bench of tap_1 in ``signoff run signoff/fr272.toml``. Unit tests of a shape just under and just over the area in tests/hvtp.test.
   * - P6
     - medium
     - The gate limit of P1 shrinks the tall pfet range that can fold. Only 0.84, 0.85 and 0.86 um fingers fold into two legal dense fingers on the 5 nm grid, and tall nfets never fold, because the tall maximum (0.73 um) lies inside the window with no dense form.
     - inv_2, buf_2 and the output stages of famir_1 use pfet fingers of 0.84 to 0.86 um to exercise folding. The retargeter's input check refuses a tall pfet gate above 2.35 um, and its step 5 drops the strip.
     - Not built yet, listed in signoff/pending with those cells and the input check.
   * - P7
     - medium
     - ngspice's default gmin (1e-12 S) is comparable to subthreshold currents at ss −40 °C 0.4 V. An hvt inverter with its input low reads 0.205 V at the default gmin and 0.379 V at 1e-15 S.
     - The 0.4 V configurations and the characteriser set gmin to 1e-15 S.
     - ``[spice] options`` in the four sign-off configurations, and the option line of every characterisation deck (char/deck.tcl).
   * - P8
     - medium
     - scnmos and scpmos are locked types in the sky130A tech file, so a script that paints them is silently ignored. The first tall GDS held plain nmos and pmos and no areaid.standardc. Magic also only prints a message for an unknown layer.
     - magic/build_cell.tcl unlocks the types, and runs the cell script with paint, erase and label wrapped so that an unknown layer fails the build.
     - Unit tests build-inverter (the .mag holds scnmos and scpmos) and build-unknown-layer.
   * - P9
     - medium
     - Two island cells in adjoining row pairs whose side edges line up at one x put their flanking taps corner to corner on the VPWR line, which fails hvtp.1 and hvtp.2, nwell.1 in both templates and nwell.2a in the dense one.
     - The placement step forbids that alignment, together with the rule of S2.
     - Not built yet, listed in signoff/pending.
   * - P10
     - low
     - The bias-current row (1 nA per cell) allows about 0.3 V of forward bias on the islands at 0.4 V, not the plan's 0.4 V.
     - No design change. doc/threshold_gate.md states the bound that the row sets.
     - Not built yet, listed in signoff/pending with the report.
   * - S1
     - high
     - thr3_1 stands in both 1.8 V configurations, but a sizing that works at both 0.4 V corners acts as NOR3 at 1.8 V, and a pfet-heavy sizing has no window at ss −40 °C 0.4 V. The pending list could then never empty, and no release could be made.
     - The library has two threshold gates of one topology and layout style. thr3_1 is sized for the 0.4 V pair and thr3p_1, with wider pfets, for the 1.8 V pair, and each is judged for logic, swing and timing only at its own pair, with the same swing and bias-current limits. The 1.8 V configurations hold every cell but thr3_1 and fathr_1 (V2).
     - Not built yet. signoff/pending rows plan:case:S1, plan:cell:fr272__thr3p_1 and plan:cell:fr238__thr3p_1.
   * - S2
     - high
     - Two island cells in adjoining row pairs meet across a VPWR edge. At some x offsets the row nwell bands beside them join through a neck one site (0.46 um) wide, under nwell.1 (0.84 um), or stand 0.46 um apart, under nwell.2a (1.27 um). A block can pass only through a lucky placement.
     - The placement step keeps the facing side edges of island cells in adjoining row pairs at least two sites apart, or overlapping by at least four sites, and never lined up (P9). doc/library.md states the rule for users.
     - Not built yet. signoff/pending rows plan:case:S2, plan:tool:island_taps and plan:report:library.
   * - S3
     - medium
     - With one or two inputs high, thr3_1 draws about one device's on-current continuously. The characteriser counts this as leakage and subtracts it, and the comparison bench sets no period. At 0.4 V the static energy of one operation (about 1.6 fJ over 16 us) is several times the load's CV² (0.32 fJ), so leaving it out makes the threshold adder look cheaper than the kit's adder.
     - Comparison energy is the total energy from VPWR and the bias pins over one operation, leakage included, for one stated period and input sequence that every compared cell gets. Static power is reported beside it, and the characteriser's internal energy is never used for the comparison.
     - Not built yet. signoff/pending rows plan:case:S3, plan:bench:comparison and plan:report:comparison.
   * - S4
     - medium
     - The VB search runs only at the corners, and at tt only 0.40 V is usable, so the minimum-supply sweep from 0.20 to 0.60 V has nothing to interpolate. A VB held at its 0.40 V centre leaves the gate outside its window at 0.20 V and at 0.60 V, and the sweep reports a bias error instead of the minimum supply.
     - The VB search runs thr3_1 and each of fathr_1's three settings at supplies from 0.20 to 0.60 V in 50 mV steps, at tt 25 °C and ss −40 °C, and thr3p_1 at the two 1.8 V corners. The sweep sets VB at each step by interpolating between the search's 50 mV points, never beyond them.
     - Not built yet. signoff/pending rows plan:case:S4, plan:bench:vb_search and plan:bench:vmin.
   * - V1
     - high
     - The search judged a window by the swing alone, and the supply sweep used those windows at supplies where the 1 nA bias-current bound was never checked. At tt 0.60 V the NAND3 setting of fathr_1 meets its swing for VB = 0 to 0.15 V, but one gate draws 6.0 nA from its bias pin at the window's centre. Within the bound the window shrinks to 0.1375 to 0.160 V, narrower than the 25 mV search step, and at ss −40 °C 0.60 V to 0 to 0.025 V.
     - A window meets both the swing in all eight vectors and the bias-current bound. The search steps VB by 25 mV and finds each edge by bisection to 2.5 mV. The supply sweep measures every bias-pin current at every step and fails a step above the bound. Each of fathr_1's three settings gets its own sizing from the search.
     - Not built yet. The VB search bench, the minimum-supply bench and the bias-current spec row, with signoff/pending rows plan:bench:vb_window_bound, plan:sizing:fathr_1, plan:bench:vmin_bias_current and plan:spec:bias_current.
   * - V2
     - high
     - A 1.8 V configuration of kind cells that leaves out thr3_1 and fathr_1 cannot share its library's routed block, because LVS of the block has no schematic for a cell the configuration does not list, and listing them would judge thr3_1 at 1.8 V.
     - The 1.8 V configurations stay kind models, with no drawn check and no routed block. thr3p_1 is listed in the 0.4 V configuration with a bench in place of logic and arcs, which bounds its supply and bias-pin currents at 0.4 V, so the drawn checks and the routed block see every cell. Its logic, Liberty and arcs are judged in the 1.8 V configuration on the same extracted netlist.
     - Not built yet. Check routed on both blocks with thr3p_1 placed, and checks logic, liberty and arcs of thr3p_1 in ``signoff run signoff/fr272_1v80.toml`` and fr238_1v80.toml, with signoff/pending rows plan:cell:fr272__thr3p_1, plan:cell:fr238__thr3p_1 and plan:bench:thr3p_1_low_supply.
   * - V3
     - medium
     - The 'tool:' rows for hvtp.3, hvtp.4 and hvtp.5, which the deck lacks, can never close, and a check that runs beside ``signoff`` is never shown to catch anything.
     - The hvtp check runs inside ``signoff run signoff/fr272.toml`` as one command bench per tall cell, which prints its violation count, with a [[spec]] row of at most 0. The bench also counts the pfets of the extracted netlist, which must equal the gates that it finds in the GDS. The hvtp_gate fault moves the pfet of inv_1 up by 0.12 um, so that its gate top lies 5 nm inside the hvtp.4 distance. The 'tool:' rows stay, so that no release is cut while the deck lacks the rules. The drawn checks run once per library, in its 0.4 V configuration, so the bench is not repeated in fr272_1v80.toml, which reads the same GDS.
     - Spec rows hvtp_inv_1 and hvtp_tap_1 and the hvtp_gate fault (check faults) of ``signoff run signoff/fr272.toml``, unit tests in tests/hvtp.test, and signoff/pending rows deck:hvtp.3, deck:hvtp.4 and deck:hvtp.5. The check on the routed tall block is not built yet (plan:case:P2).
   * - V4
     - medium
     - Two island cells of one row pair one site apart, with a tap_1 in the gap, meet the rule of a tap against both sides, but the tap's band nwell is then 0.46 um wide, under nwell.1 (0.84 um).
     - Within one row pair, island cells abut or stand at least two sites apart. The placement step enforces it and doc/library.md states it.
     - Not built yet. A placement-step test with a one-site gap, which must be refused, and check routed, with signoff/pending rows plan:tool:island_gap and plan:report:library.
   * - V5
     - medium
     - The search ran VB up to 2.5 V. With an input low, a pfet's gate oxide and its drain junction both see VB, so 2.5 V stresses devices rated for 1.8 V, and ``signoff`` does not check voltages across devices.
     - VB stays between 0 and 1.8 V in the search, and a [[spec]] row bounds it at every corner.
     - Not built yet. That spec row and the VB search bench, with signoff/pending rows plan:spec:vb_range and plan:bench:vb_search.
   * - D1
     - high
     - The dense template split nsdm and psdm exactly at the nwell edge (1.19 um). A tap needs psdm over its p-tie below that edge and nsdm over its n-tie above it, so beside a row cell its psdm meets the row cell's psdm corner to corner. Check drc and abutment of ``signoff run signoff/fr238.toml`` failed with psdm.1 and nsdm.1 (0.38 um) at the side edges, and the compactor, given the implants of the row cells beside the tap, found the tap 0.08 um over.
     - The dense row keeps a band with no implant, as the kit's rows do: nsdm up to 1.02 um and psdm from 1.24 um, with the nwell edge still at 1.19 um. No device loses width (ndiff stays at or under 0.85 um and pdiff at or over 1.37 um), and the poly contact may now reach 1.13 um (R7). The compactor places each cell against the wells and implants of a row cell on each side. The specification still puts the split at 1.19 um. A scratch study on f71cf18 drew taps under that split. A one-site tap failed Magic's licon.7 and nsd.10b/psd.10b, or, with no implant past the rails, nsdm and psdm width where taps of adjoining rows stand one site apart diagonally, a placement that the sign-off array does not make. A two-site tap (0.92 um) with confined implants passed both decks, the implant check and such arrays, at 0.46 um more per tap (about 3% of a row at a 14 um tap distance). The band costs no cell any device width and gives a poly contact 0.05 um more room, so the design keeps it, and signoff/pending lists the specification's split as not met (spec:template:implant_split), which holds back ``make release`` (W5).
     - Check drc and abutment of ``signoff run signoff/fr238.toml`` pass on fr238__inv_1 and fr238__tap_1. Unit test compact-implants.
   * - D2
     - medium
     - nsd.7 and psd.7 (0.13 um from an implant to active of the other type) are neither in the deck that signoff runs nor in the first rule table, and Magic does not see mask hints. The first dense tap put its p-tie 0.125 um above the nsdm strip at the VGND edge and its n-tie 0.125 um under the psdm strip at the VPWR edge, and both decks passed it.
     - nsd.7 and psd.7 are in the rule table. scripts/implant_check.py checks nsd.7, psd.7 and licon.9 on each built dense cell, and signoff/pending keeps a 'tool:' row for each rule the deck lacks.
     - ``make check-implants`` in ``make test``, the implant_spacing fault of ``signoff run signoff/fr238.toml`` (nsd.7 5 nm short in the rule table, which the check must fail), and the unit tests in tests/implant.test. The check runs beside sign-off, and not yet as a command bench with a [[spec]] row as the hvtp check does (V3).
   * - D3
     - medium
     - Island cells span two rows, one of them flipped, so at their side edges they must carry the row bands of both: in the dense template psdm up to 1.14 um, nsdm from 1.36 to 3.40 um and psdm from 3.62 um. The templates and the retargeter know only the lines of an upright single row, so an island cell would get its implant edges from the rules alone, and one that kept a split at 1.19 um would stand 0.34 um from the implants of its flanking tap.
     - The templates state the implant lines of double-height cells, and the retargeter maps them as fixed lines.
     - Not built yet, listed in signoff/pending (plan:template:island_implants) until the island cells exist.
   * - D4
     - low
     - After D1 the old limits (contact top at 1.08 um, nfet under a poly contact at 0.485 um) would have stayed in the template note, in R7 and in its unit test, where a 0.49 um device that the test expects to fail now fits.
     - The limits are 1.13 um and 0.535 um everywhere in the project, and the unit tests sit just under and just over 0.535 um.
     - Unit tests contact-nfet-widest and contact-nfet-over.
   * - D5
     - medium
     - The first tall tap stacked two n-tie contacts. With their licon.7 enclosures they need 0.6 um of n-tap, which the dense row cannot hold between the nwell edge and the psdm strip at the VPWR edge once the tap keeps nsd.2 from its neighbours, and the retargeter cannot drop a contact.
     - tap_1 has one contact in each tie, in both templates. The two-contact tap is kept as a test case of a cell that does not fit.
     - Unit test compact-overflow, and checks drc, abutment and lvs of ``signoff run`` on fr272 and fr238.
   * - D6
     - low
     - Magic names a label after the type under it, so a port over a poly contact reads as polycont, and it moves a label with nothing of its own layer under it to space when it saves the cell. The first input check refused the first and named space as the layer of the second.
     - A port on a contact of li1 counts as on li1, and a port on space is reported as not on li1 at its place.
     - Unit tests compact-far-pair-port-check, retarget-pin-on-metal1 and retarget-pin-off-li.
   * - D7
     - low
     - A pin stub grows straight from a grid point until its whole far end lies inside the net, so that it adds no jog. A li1 pad that covers no pin grid column and no 0.34 um band around a pin row therefore gets no stub, and the run stops with a message, although an L-shaped stub might serve.
     - No change yet. Source cells draw a pin's li1 over a grid column, as inv_1 does.
     - Unit test pin-no-point covers the refusal. Listed in signoff/pending (plan:tool:pin_stubs).
   * - D8
     - medium
     - The first rule table kept, for every width and enclosure, no more than the source had in y. A source short of an enclosure that must hold on every side (licon.8, 0.05 um of poly around a poly contact) then kept its fault in the dense cell. It was found by building the dense output of the synthetic test cells in a scratch copy and running check drc of ``signoff run`` on it, which also showed that those cells broke poly.7 in x.
     - Widths and the enclosures that must hold on every side (poly.8, licon.5a, licon.8, ct.4, met1.4, the well and implant enclosures) are enforced in y. Only licon.5c, licon.7, licon.8a, li.5 and met1.5, which may be met in either direction, keep what the source had. The synthetic cells were redrawn to meet poly.7 and licon.8.
     - Unit test compact-enclosure-all. The scratch run of check drc and abutment on the dense far_pair, pfet_high, contact_nfet (0.535 um) and finger (0.615 and 0.775 um) cells with fr238__tap_1 passed after the fix. That run is not part of CI.
   * - D9
     - high
     - The compactor kept the source's order of every y coordinate over the whole cell, which no design rule asks for. Of five legal tall cells new to the project, retargeted with ``make dense`` on f71cf18, two were refused, each on a chain through an order step, although each had a dense form with fashrink's own x placement that passed every fr238 check. A cell with 0.75 um pfets whose li1 strap ends 0.02 um under the p diffusion was refused 0.07 um over, and one whose strap ends 0.03 um under the li1 of two stacked VPWR contacts 0.22 um away in x was refused 0.04 um over.
     - The order of two edges is kept only where the shapes are related (X1 to X4). Each shape's edges have their own variables.
     - Unit tests compact-case-strap-over-pdiff and compact-case-strap-beside-column in tests/compact_cases.test, each retargeted, built and judged by check drc, lvs and abutment of one scratch ``signoff run --only drc,abutment,lvs`` over all the cases (compact-cases-signoff). With the compactor of ae818fa, before this change, the two were refused 0.070 and 0.040 um over on chains through order, and level_strap 0.010 um over. The tall forms of the cases passed check drc, lvs and abutment in a scratch fr272 configuration, which is not part of CI. compact-far-pair and compact-pfet-high were worked out again by hand.
   * - X1
     - high
     - Relating two layers that a rule or a contact joins still relates li1 to diffusion through licon, so the strap over the p diffusion stays refused.
     - Layers are related only where a spacing or enclosure rule of the table joins them. A contact is a shape of each layer it joins and relates none of them to another.
     - Unit tests relation-strap-diffusion, relation-contact and relation-largest, and compact-case-strap-over-pdiff.
   * - X2
     - high
     - A label's y was held only by the global order. Without it inv_1's port A falls onto the VGND li1 rail, and a VNB label on pwell falls below the pwell, where Magic writes it on space, so the body becomes VSUBS and LVS fails.
     - A label is a shape of the layer it names and keeps its order with the edges of that layer's shapes under it, wells included, and keeps 5 nm from an edge it did not lie on, because Magic moves a label on the edge of its layer to whatever lies beyond.
     - Unit tests compact-case-labels and compact-labels-nets (port A drawn 0.01 um inside its pad over the VGND li1, VNB 0.015 um inside the pwell; A stays on its own net and VNB on the pwell), compact-well-label and compact-case-vpb-low, and check lvs of ``signoff run signoff/fr238.toml`` on every dense cell.
   * - X3
     - medium
     - One variable for each distinct source y ties unrelated shapes. A strap ending exactly level with the bottom of an unrelated p diffusion stays refused, with both edges one node.
     - Each shape's edges have their own variables. Equal y's are tied only within one shape (tiles of one mask that touch, a paint's edge along its tiles) or where related shapes touch. The write step maps each paint through the variables of the shape it draws.
     - Unit test compact-case-level-strap, and the XOR tests write-inv_1 and write-tap_1.
   * - X4
     - medium
     - An overlap of at least the larger of the source's and the rule's would hold every li1 overlap at its source value, and inv_1 was refused 0.245 um over on a cycle that this creates.
     - Connected shapes keep the smaller of the source's overlap and the rule's width or enclosure, as before.
     - Unit tests compact-case-strap-contact and compact-strap-contact-overlap (a strap over the top 0.12 um of its contact keeps an overlap), and inv_1 and tap_1, which retarget and pass check drc, lvs and abutment of ``signoff run signoff/fr238.toml``.
   * - D10
     - medium
     - With order kept only between related shapes, an n side shape's bottom, placed at its lowest legal place, reached down to whatever rule stopped it, and a p side shape's top reached up. far_pair's li1 over its poly contact, 0.25 um tall in the source, came out 0.81 um tall, down to li.3 above the VGND li1 rail, over the nfet.
     - After the placement, the edges that are only bottoms on the n side, and only tops on the p side, move back as far as the placed shapes allow, with the labels. far_pair's li1 keeps its source height. Its port then has no pin grid point and no straight stub (D7), so far_pair with its port is refused at the pin step, and is listed as a miss.
     - Unit tests compact-far-pair (the li1 from 0.815 to 1.065 um, worked out by hand), compact-pfet-high, compact-far-pair-port-check and the listed miss compact-far-pair-port, with its row in signoff/pending. A fresh review of this step, with Magic and check drc and lvs of scratch ``signoff run`` configurations on small cells of its own, found T1 to T7.
   * - D11
     - medium
     - The dense script was Magic's tile split of the compacted cell, grouped by layer. For a four-site NAND2 drawn in the style of inv_1 it held 131 paints against 41 in the source, without the source's section labels and loops, and the VGND rail came out in three pieces around its contacts. A designer could not find the source's own statements in it.
     - Each paint of the source becomes one box and paint, in the source's order and under its section comments, with its y coordinates mapped and its loops unrolled. Pin stubs and mask hints come in sections of their own, and the first line names fashrink, the source and the template in words that hold outside the repository.
     - Unit tests write-shape-inv_1 and write-shape-tap_1 (the order of paints and labels and the section comments against the source run with its loops), write-inv_1 and write-tap_1 (both forms give the same GDS in a KLayout XOR), write-planted (a paint 5 nm off gives 0.00105 um2 of li1), write-no-height and write-height (a paint of the source that would map to no height is refused) and the xor-* tests of tests/gds_xor.py. Check rebuilt of ``signoff run signoff/fr238.toml`` holds the committed dense scripts to the rebuilt ones.
   * - D12
     - medium
     - The tile-form dense script wrote the labels in port order. In inv_1 VPB's point (1.19, 2.38 um) lay inside the box of VPWR's label, written after it, and ``port use`` and ``port class`` after VPWR's label went to VPB, so the committed LEF of fr238__inv_1 had no DIRECTION on VPWR. Check lef passed it. It was found while building both forms of each dense cell for the XOR test.
     - Labels are written where the source writes them, in its order, with their port lines.
     - Unit tests write-ports-inv_1 and write-ports-tap_1 (every pin of the LEF built from each dense script has its DIRECTION and USE). The rebuilt LEF of fr238__inv_1 has DIRECTION INOUT on VPWR.
   * - D13
     - low
     - The binding chain of the report could run to 244 lines for a cell with a 0.42 um pfet, turning between that device's two W edges, because a fixed width is tight in both directions.
     - The walk back along tight constraints visits no node twice, and the chain holds no edge twice.
     - Unit tests chain-fixed-width (a synthetic graph that turned for ever before) and chain-report-no-repeat (the report of a cell with a 0.42 um pfet).
   * - D14
     - low
     - The report's "pins moved" lines gave the place after compaction. A label drawn at (0.415, 1.050) um was reported as moving from 0.415 0.905.
     - A pin's move is given from its place in the source, and a pin that compaction moved is listed even where the pin step kept it.
     - Unit tests pin-moves-from-source and compact-pin-source.
   * - D15
     - medium
     - Once shapes move back (D10), no built dense cell has poly at its lowest legal height over a diffusion. inv_1's poly pad keeps the 0.08 um (licon.8a) under its contact that its source has, 0.11 um over the n diffusion, so the poly_diff_spacing fault (poly.4 5 nm short in the rule table) changes no cell, and check faults of ``signoff run signoff/fr238.toml`` found no drc item going from pass to fail.
     - None. The plan makes the fault a listed miss where no cell binds the rule, and no cell is changed to catch it. A poly jog or a fold strap at its lowest legal height over a diffusion will bind it.
     - Check faults of ``signoff run signoff/fr238.toml``, whose open item is listed in signoff/pending (fr238:faults:poly_diff_spacing).
   * - T1
     - high
     - A box edge of the source that lies inside a tile Magic merged (a shape drawn as two abutting or overlapping boxes) was moved by the trim to the far side of that tile. inv_1 with its input pad drawn as two boxes kept li1 only at 0.825 to 0.905 and 1.075 to 1.155 um in the dense script, which failed li.1 in check drc, while the tiles held the whole pad. A strap drawn as two abutting boxes came out as two boxes of no height.
     - Box edges that meet no tile edge take no part in the trim. They keep their order with the tiles of their layer in the box's x range, and are then placed so that each box covers all it can.
     - Unit tests write-case-abut_li, write-case-overlap_li and write-case-inv_variant (both forms give the same GDS), and compact-case-split-pad (drc, lvs and abutment of the dense cell).
   * - T2
     - medium
     - Roles were read from tiles, so a pad's bottom that Magic made the top of another tile was never moved back. far_pair without its port, with a li1 tail under the pad's left end, still had a pad 0.81 um tall, and inv_1's poly pad kept 0.79 um where licon.8a allowed 0.825 um.
     - A coordinate bounds shapes from below or above by the merged intervals of each mask in each column, where it is a bottom or a top. Inside an interval it counts as neither.
     - Unit tests compact-tail (the pad from 0.815 to 1.065 um with the tail as without it) and compact-far-pair (the poly pad's bottom at 0.765 um).
   * - T3
     - low
     - The edges of an erase counted as paint edges, so the hole's edges were both bottoms and tops and never moved, and a bar cut by an erase differed from the same pieces drawn as two paints. An erase through a shape's whole height was refused, because its edges met no tile.
     - Roles come from the tiles only, and an edge of an erase that meets no tile keeps its order with the tiles of its layer in its x range.
     - Unit tests write-case-erase_li, write-case-noerase_li and write-case-erase_split (both forms give the same GDS).
   * - T4
     - medium
     - inv_1 with a 0.51 um nfet put its poly pad one unit under the pin row at 0.85 um. A straight stub existed, but the pin step's test for a notch took the gap between the stub's square and the poly contact, which meet corner to corner, as a rectangle of no height, which subtracting the net never removes, so the run was refused.
     - A gap of no height or width is taken one unit deep on each side.
     - Unit tests compact-stub-corner and compact-case-stub-corner (the dense cell passes drc, lvs and abutment).
   * - T5
     - low
     - A label on a well took the template's key for its y, which the trim and the order with its well did not move. inv_1 with VPB drawn at 2.0 um wrote it at 2.565 um, above the 2.38 um cell.
     - A label on a well has a variable of its own, ordered with the well under it.
     - Unit tests compact-well-label and compact-case-vpb-low.
   * - T6
     - low
     - No constraint kept a label box's bottom under its top. A power label drawn as a line across the nwell edge came out as ``box 46 424 46 360``. The rise and then the fall also move a lone shape that crosses the nwell line to the p side whole (a li1 strap from 0.75 to 1.75 um ends at 1.795 to 2.125 um).
     - A label box keeps its bottom under its top. A lone shape across the nwell line stays as the two steps leave it, which is legal and is written down here and in the README.
     - Unit test compact-label-box.
   * - T7
     - low
     - A label that the trim moved freely ended one unit under the nearest edge above it, and the pin step took the grid point nearest to that. poly_diff's output pin, drawn at 1.25 um, went to 1.53 um.
     - A label is placed last, at its source place mapped into the tile of its layer under it, within the range that the placed shapes leave it.
     - Unit test compact-pin-near-source (poly_diff's output pin ends at 1.19 um).
   * - T8
     - low
     - A cell of li1 only, with a label on a fixed line that no constraint named, stopped with ``key "=476" not known``, because the fixed key was not in the solved graph.
     - A fixed key maps to its own value, and every key of the cell is in the graph.
     - Unit tests compact-case-li-pair and compact-case-li-pair-wide.
   * - C1
     - medium
     - At 0.4 V the inverter's switching point lies away from VDD/2, so under the slowest input slews its output passes 50% before its input does. A delay search that looked for the output crossing only after the input's stopped at the window's end and failed the run.
     - Both crossings are searched from the start of the edge's window, so such a delay comes out negative, as Liberty allows.
     - The tt_025C_0v40 tables of inv_1 in both libraries hold such entries, and check arcs of ``signoff run signoff/fr272.toml`` and fr238.toml compares them with ngspice. Unit tests in tests/char.test.
   * - C2
     - medium
     - Magic extracts no resistance for tap_1, so its stated bench, the well tie resistance, cannot come from a simulation of the extracted netlist. Against the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 our n-tie reads 248 ohm (fr272) and 234 ohm (fr238) where the kit's two-contact tie reads 135 ohm, because our tap has one contact in each tie (D5). These are the figures of the well_tie bench in ``signoff run signoff/fr272.toml`` and fr238.toml, and of unit test well-tie-kit.
     - benches/well_tie.py works out each tie from the layout with the Magic technology file's nominal contact and sheet resistances. The rows allow one contact with its strap (300 ohm n-tie, 700 ohm p-tie), and a tie with no contact or cut from its rail reads 1e9 ohm.
     - The well_tie bench and its spec rows in all four configurations, and unit tests in tests/well_tie.test (a case worked out by hand, one against two contacts, the kit's tap, an open and a cut tie).
   * - C3
     - low
     - In the 1.8 V configurations (kind models) the netlist that a command bench gets only includes the extracted netlist, so the well tie bench found no tap subckt in it.
     - The bench follows .include lines.
     - Unit tests well-tie-included and well-tie-missing-include, and the spec check of ``signoff run signoff/fr272_1v80.toml``.
   * - C4
     - low
     - Each Verilog specify delay must lie within the range of its arc's tables over a configuration's corners, and the 0.4 V and 1.8 V tables do not overlap, so one Verilog model cannot serve both configurations of a library.
     - Each library has two timed Verilog sets, verilog/LIB/ from the 0.4 V pair and verilog/LIB_1v80/ from the 1.8 V pair. Each delay is a min:typ:max triple of the middle table entry, typical for min and typ and slow for max.
     - Check liberty of the four ``signoff run`` configurations, and unit tests in tests/verilog.test.
   * - C5
     - low
     - The second-source comparison runs our characteriser on the extracted kit sky130_fd_sc_hd__inv_1 at one point of the kit's tt_025C_1v80 table (slew 53 ps, load 3.57 fF). The fall delay and slew agree within 4%, but the rise delay is 19% and the rising slew 30% above the kit's table. The figures come from ``tclsh tests/all.tcl -file kit_inv.test``. The cause is not established, and the kit's tables may come from other models or parasitics than the installed ones.
     - None in the characteriser. The comparison made by hand is replaced by signoff's reference check (C6), so tests/kit_inv.test and its two listed misses are gone.
     - Check reference of ``signoff run signoff/kit_reference.toml`` (C6). At tt_025C_1v80 it finds the median error of inv_1 alone at 8.97%, with our rising delays above the kit's table, as this comparison did.
   * - C6
     - medium
     - tests/kit_inv.test compared our characteriser with the kit's Liberty by hand, at one point of one cell, which is a check that ``signoff`` makes itself (check reference of a configuration of kind models).
     - signoff/kit_reference.toml judges our Liberty of sky130_fd_sc_hd__inv_1, __mux2_1, __maj3_1 and __fa_1 at tt_025C_1v80 and ss_100C_1v60, characterised on the netlists that ``signoff extract`` makes from the kit's layouts, with our own cell records in kit/. A cell whose median error is over 10% at a corner is left out of that corner's Liberty and listed in signoff/pending with its median (inv_1, mux2_1 and maj3_1 at ss_100C_1v60, at 17.8%, 10.4% and 10.2%). doc/characterisation.md gives every median.
     - Check reference of ``signoff run signoff/kit_reference.toml``, which ``make test`` runs after the four library configurations.
   * - C7
     - high
     - At ss_n40C_0v40 the leakage in the Liberty of inv_1 was gmin (1e-15 S) times VDD squared, once with the input low and about twice with it high (1.61e-7 and 3.11e-7 nW in fr238). Check arcs passed, because signoff simulated at the same gmin.
     - The decks and the [spice] options of every configuration set gmin to 1e-21 S. The input-high leakage of fr238__inv_1 there is now 1.51e-7 nW, the off pfet's own current times VDD.
     - Unit tests leakage-gmin (the Liberty figure against a second simulation at a gmin 1000 times smaller, within 10%), leakage-gmin-old (the second simulation at 1e-15 S lies outside that bound, so the test tells the old figure apart), leakage-device-high (against VDD times the off pfet's drain current) and leakage-gmin-configs, in tests/leakage.test.
   * - C8
     - medium
     - With the input low at ss_n40C_0v40, inv_1's off nfet carries 4.7e-19 A. ngspice rounds its supply branch currents there to about 1e-18 A (the printed currents were multiples of 2^-59 A, or of 2^-62 A with KLU), so our Liberty gives 7.6e-7 pW and signoff's operating point 1.3e-6 pW (fr238), both rounding, where the device gives 1.9e-7 pW. In scratch runs of the characteriser's deck, a gmin down to 1e-24 S, tolerances down to reltol 1e-9 and abstol 1e-22 A, the KLU solver in place of Sparse and a multiplier m on the cell's instances (which ngspice ignored) left the currents at such multiples. The on device's own drain current is rounded as much, so only the off device's current is exact.
     - None yet. The figure stays not met, and check arcs of that leakage state fails in fr238 and fr272, each listed in signoff/pending. A figure under the rounding would need the currents of the off devices, found for each input state, in place of the supply branches.
     - Listed miss leakage-device-low in tests/leakage.test (the Liberty figure was 4.1 times VDD times the off nfet's drain current, and is 4.15 times since the one-copy leakage run of C12), with leakage-device-low-read, which must pass, so that a failed simulation is no listed miss, and check arcs of ``signoff run signoff/fr238.toml`` and fr272.toml.
   * - C9
     - medium
     - The first runs on kit cells with side inputs (mux2_1, maj3_1, fa_1) stopped at tt_025C_1v80 with "timestep too small; initial timepoint" on a side input's source, because the absolute current tolerance of 1e-16 A is far below what a 1.8 V transient resolves. No cell of ours had a side input before.
     - The corner table carries the tolerance: 1e-16 A at the 0.4 V corners, as before, and ngspice's default of 1e-12 A at the 1.8 V pair.
     - ``make kit-reference``, which characterises the three cells with side inputs at both 1.8 V corners, and check arcs of ``signoff run signoff/kit_reference.toml``.
   * - C10
     - medium
     - In fa_1 an edge of A moves both SUM and COUT. The energy of the arc from A to COUT took only COUT's load C V² off what the supplies gave, so it kept SUM's, and check arcs of the first run of ``signoff run signoff/kit_reference.toml`` found 122 fJ where ngspice gives 57 fJ (tt_025C_1v80, 20 fF).
     - Each rising output of a copy takes its own load's C V² off the energy of the edge.
     - Unit tests char-energy-both-rise and char-energy-other-falls (a waveform worked out by hand with two outputs), and check arcs of ``signoff run signoff/kit_reference.toml``.
   * - C11
     - medium
     - Our Liberty files had no slew limit, so OpenSTA's limit was undefined. The plan (fashrink architecture, section Routed blocks) reports that a preview of the block flow then failed in its resize stage once in five runs.
     - Each file sets default_max_transition at the largest characterised slew. An input whose arcs end at a smaller slew gets that slew as its own max_transition. The limit sits on inputs, not outputs, because the tables' first index is the slew at the arc's input, and a limit there keeps a flow inside them. Our own libraries need no pin limit yet, because inv_1 is their only cell with arcs, while the kit reference's tt_025C_1v80 file puts one on the inputs of inv_1, mux2_1 and maj3_1.
     - Unit tests char-liberty-slew-* and char-liberty-no-arc in tests/char.test (two cells of unequal slew range in both orders, equal ends, a tap cell, garbled slews), char-liberty-committed-limits (every committed file's limit is its largest table slew), verilog-slew-limits in tests/verilog.test, and check liberty of every configuration.
   * - W5
     - medium
     - Rows whose key names no configuration ('deck:', 'plan:', 'spec:') are never read by ``signoff``, so they would not hold back ``signoff run --release``, and nothing else stopped a release while they stood.
     - ``make release`` runs scripts/release_gate.tcl first, which refuses while signoff/pending holds any row other than comments and blank lines and names each row's key. Only then does it build, run the implant check and run every configuration with ``--release``.
     - tests/release.test runs ``make -n release`` (the gate line runs, the rest is printed) on a list of one row (refused and named), of comments and blank lines only (all five ``signoff run --release`` lines follow), of one indented row (refused), on a missing list (refused) and on the project's own list (refused, naming spec:template:implant_split).
   * - L1
     - low
     - A legal tall cell with a 0.55 um nfet under its poly contact (contact 0.19 um above the diffusion, poly end 0.105 um from the VGND edge) was refused as 0.015 um over along poly.2/2, poly.8, W, licon.14, licon.1 and licon.9. The refusal was right, but it named neither the limit nor what would fit.
     - Where the overflowing chain runs through exactly one device's W and a licon.14, the message adds the widest device that fits along it (its W less the overflow, 0.535 um for an nfet under a poly contact in fr238) and what would fit, the contact moved off the finger in x or a narrower device.
     - Unit test contact-nfet-advice on tests/cases/nfet_under_contact.tcl, and device-advice-over and device-advice-none in tests/compact.test on chains given directly (a device over its contact, a chain with no contact, a chain with two devices).
   * - L2
     - medium
     - The specification puts the dense implant split at 1.19 um, and the dense row keeps the band of D1, but signoff/pending did not list the split as not met, and the README called the change one to the plan.
     - signoff/pending holds spec:template:implant_split with the reason and the two-site tap's cost (D1), and the README says that the band departs from the specification.
     - Unit test release-project, in which ``make release`` refuses and names that row.
   * - L3
     - low
     - ``package require fashrink`` fails in a user's own Magic session unless the repository is on auto_path, and the README did not say so. Running the lines as a new user would also showed that a second ``fashrink::retarget`` in one session failed ("label VPWR is not a port"), because the scratch cell of the first call stayed in memory, that a ``-report`` in a new folder failed, that ``-template fr272`` failed with a Tcl dictionary error, and that the usage message showed ``-template`` as required.
     - The README's section on using fashrink outside the project gives the lines and a table of the options. The scratch cell is deleted after each read, a report's folder is made, a template with no pin grid is refused by name, and the usage message shows ``-template`` as optional.
     - tests/outside.test runs the README's own lines in Magic with the kit's rc file on a copy of inv_1 outside the repository (outside-readme), without the auto_path line (outside-no-path, which must fail), with tap_1 and inv_1 again in the same session (outside-two-cells), with a report in a new folder (outside-report-folder) and with the tall template as the target (outside-tall-target).
   * - L4
     - low
     - The unit test runner counted a listed miss that a ``-match`` filter skipped as a listed miss that passes, so ``tclsh tests/all.tcl -match PATTERN`` failed whenever the pattern left out compact-far-pair-port.
     - listed_miss in tests/common.tcl leaves a skipped test out of both lists.
     - Runs of ``tclsh tests/all.tcl -file compact.test -match contact-*`` (contact tests passed, no listed miss reported) and ``-match compact-far-pair-port`` (one listed miss). No unit test runs the runner itself.
   * - M1
     - high
     - The first tall mux2_1 ran S in metal1 straight across the li1 pad of A0, and M in metal1 0.045 um from the li1 of X, in both libraries. A router that drops a via on a pin could not reach A0 at all and could reach X only at one end, while drc, lvs and abutment all passed.
     - S runs in metal1 over the p side and M under the n side, each at least 0.245 um from the A0, A1 and X li1 in the dense LEF, so that a via can land on every signal pin.
     - The committed LEF of fr272__mux2_1 and fr238__mux2_1 were read for metal1 beside each signal pin. No check of our own judges pin access, and the routed blocks (plan:block:ripple_fr272 and plan:block:ripple_fr238) will be the first to.
   * - M2
     - medium
     - mux2_1 is 9 sites wide (4.14 um, the kit's width), not 8. In the dense row every poly contact over a diffusion must lie in one 0.225 um band (0.905 to 1.13 um), and the cell needs seven: A0, A1 and S, M at the output inverter, and three at the crossing of S and SB.
     - None. The 8-site form needs about 3.78 um against 3.68 um. The dense cell is 0.875 of the tall one and of the kit's (doc/area.md).
     - doc/area.md from ``make area``.
   * - M3
     - medium
     - The pin-swap fault (S and A0 swapped in the dense script's labels) had to fail lvs.
     - tests/faults/mux2_1_pin_swap.patch patches the writer of fashrink, and signoff/fr238.toml holds it as a [[fault]] with fails = "lvs". lvs catches it: "in the layout, port A0 also has 1 nfet_01v8 gate, 1 pfet_01v8 gate; port S lacks 1 nfet_01v8 gate, 1 pfet_01v8 gate".
     - Check faults of ``signoff run signoff/fr238.toml``.
   * - M4
     - low
     - mux2_1 does not bind poly.4 either. Its least poly to diffusion spacing in the dense GDS is 0.11 um, as in inv_1, so the poly_diff_spacing fault still changes no cell (D15).
     - None. The fault stays a listed miss (fr238:faults:poly_diff_spacing).
     - A KLayout separation check of poly against diffusion on build/fr238/gds/fr238__mux2_1.gds and fr238__inv_1.gds, run by hand, and check faults of ``signoff run signoff/fr238.toml``.
   * - C12
     - high
     - At ss −40 °C 0.4 V the operating points of mux2_1 with X low did not converge. Its stack nodes between two off transistors carry about 1e-19 A, and ngspice needed more than 100,000 Newton steps in one state, past its limit of 100, then fell back on a short transient op. That left X at 0.17 V and the supply current at 44 pA, where the converged point has 13 uV and 0.38 fA. The characteriser failed on the log's stepping warnings, and the transients started from the same unsettled points. A shunt of 1e-18 S at every node also converged one copy, but added up to 2% to the leakage, and did not converge five copies.
     - Leakage runs in a deck of its own with one copy and an iteration limit (itl1) of 1,000,000, and its log must show no fallback. With five copies the transients may start from the fallback, so at the 0.4 V corners each holds its start state for 60 estimated delays. Each transient fails unless every output is within 2% of its rail before its first edge, and its log passes the fallback's warnings only where every transient op it started finished. The converged leakage of one copy agreed within 0.3% across netlist variants (no capacitors, smaller junctions) that converged.
     - Unit tests char-deck-leakage, char-deck-transients, char-deck-hold, char-deck-part, char-before-inside, char-before-past, char-log-fallback, char-log-fallback-strict, char-log-fallback-unfinished and char-log-fallback-other in tests/char.test, and the characterisation of mux2_1 at ss_n40C_0v40 in both libraries.
   * - C13
     - medium
     - In a scratch sign-off run, check arcs failed fr238__mux2_1 at tt_025C_0v40, A1 to X falling at slew 36 us and 1.3 fF, by +5.0% (561.1 ns against signoff's 534.3 ns). A reproduction found the time step, not the cell's history or the side state. The stack nodes agreed to 7 digits whichever way the cell reached the edge. At a 10 ns step both waveforms give 558.6 ns, so the table is 0.45% over the converged delay. Signoff's simulation took a step of up to 1 ms from the configuration's step_ns of 20 ms, set for ss −40 °C, and came out 4.3% under.
     - step_ns is left out of signoff/fr272.toml and signoff/fr238.toml, so that signoff takes each vector's time from the Liberty of its corner. The fr238 item then passes (signoff gives 536.6 ns). The same kind of point in fr272, A0 to X falling, still fails by +5.4%: signoff takes steps of several microseconds over the 60 us ramp with reltol 1e-3, and gives 576.9 ns where one copy at a 10 ns step and reltol 1e-6 gives 605.4 ns, 0.39% under the table. That item stays open as a 'tool:' row, and a fine-step run of our own stands in for it.
     - Check arcs of ``signoff run`` on fr272 and fr238, and tests/fine_step.test, which runs both points at a 10 ns step (fine-step-fr272-a0 and fine-step-fr238-a1, each within 5% of the table, at 0.39% and 0.45%) and refuses an arc that the Liberty lacks (fine-step-no-table).
   * - C14
     - high
     - mux2_1's S to X group kept the slower state's slews, and the other state's slew ran up to 2.5 times the table.
     - A timing group per sense, each with its states' largest slew.
     - The side_states_mux2_1 rows and tests/char.test.
   * - B1
     - high
     - The plan has Yosys synthesise the ripple adder against our Liberty once mux2_1 exists. ABC refuses a library of fewer than three cell classes ("Library with only 2 cell classes cannot be used."), and inv_1 and mux2_1 are two. tie_1 does not count, because it has no input.
     - The adder instantiates every cell by name, so synthesis maps nothing, and signoff/pending lists synthesis from RTL as not met until a third logic cell (buf_2) exists.
     - The synthesis stage of ``make blocks``, and the pending row plan:block:synthesis.
   * - B2
     - medium
     - Clock tree synthesis stops with RSZ-0110 ("No clock buffer candidates could be found from any libraries") even in a design with no clock.
     - scripts/block.sh hands the placed database on as the CTS result (3_place.odb and .sdc copied to 4_1_cts.odb, 4_cts.odb and 4_cts.sdc). That is right for the unclocked adder only, and doc/blocks.md says so.
     - ``make blocks``, whose later stages read that database.
   * - B3
     - high
     - Without a fill cell, each gap between placed cells splits the row's nwell into islands that no tap reaches. A preview of the adder on fr238 failed the routed check with nwell.2a, nwell.1 and nwell.4 in both decks, and lvs found 20 pfet bodies off VPWR.
     - fill_1 is one site wide and carries the row's wells and, in the tall library, tap_1's hvtp band, and the platform names it FILL_CELLS. The same run with tap_1 as the filler (a scratch run, never the design) passed all six routed items, which showed that the gaps were the only fault.
     - Check routed of ``signoff run`` on fr272 and fr238.
   * - B4
     - medium
     - A three-site tie_1 (1.38 um, as wide as the kit's conb_1) passed the dense checks, but the tall abutment failed npc.2 (0.27 um) against sky130_fd_sc_hd__nand2_1 and __dfxtp_1: its nitride poly cuts stood 0.2 and 0.165 um from the side edges. With each poly contact's cut 0.27 um inside the edges and the dense row's single band of poly contacts, two contacts side by side need 0.65 um where three sites leave 0.64 um.
     - tie_1 is four sites (1.84 um). Each poly contact keeps its cut 0.27 um inside the side edges.
     - Check abutment of ``signoff run signoff/fr272.toml``.
   * - B5
     - medium
     - A cell script that made a port with two labels under the box built anyway. Magic printed "Exactly one label may be present under the cursor box" and went on, so the .mag held VPWR as a plain label and its LEF pin had no DIRECTION. fashrink refused the same source only later, as "label VPWR is not a port".
     - The checked drawing commands of fashrink/draw.tcl, which the build and the retargeter both use, fail a ``port make`` after which the box holds no port of that number. The check then found the same fault in the tile form that fashrink writes for tests/write.test: it labelled the ports in the order of their numbers, so VPB was labelled inside VPWR's rail box before VPWR was made a port, and every tile-form GDS held VPWR as a plain label. The fixtures tests/cases/xor_inv_1.tcl and xor_inv_1_merged.tcl, taken from that writer, held the same order. The tile form now labels in the source's order, and the fixtures put VPWR before VPB.
     - Unit test build-port-two-labels in tests/build.test on tests/cases/two_label_port.tcl, and the write-* and xor-* tests of tests/write.test, which build both forms of every dense cell.
   * - B6
     - low
     - fill_1 has no device, and its wells join no port in the extracted netlist, so its supply leakage bench reads no current. Its stated bench stands in for logic and arcs all the same.
     - The fill_leakage bench of each configuration and its [[spec]] row (at most 0.001 pW) record the figure at every corner.
     - The spec check of each ``signoff run``.
   * - B7
     - low
     - ORFS stops in global placement with "can't read \"::env(DONT_USE_CELLS)\": no such variable" on a platform that sets no dont-use list.
     - The platform sets DONT_USE_CELLS to tap_1, fill_1 and the island cells thr3_1, thr3p_1 and fathr_1, which also keeps them out of synthesis. Until the island cells exist, OpenSTA warns that it finds none of them (STA-0122).
     - ``make blocks``.
