# CI budget

CI runs `make test` through `.ci/run`, and every stage prints its time and the core count. The table holds four measured runs, each `bash .ci/run` on a clean clone with an empty HOME. The newest was of commit c9e9273, which gave the select of mux2_1 a timing group of each sense, added the side_states bench to every configuration and put the kit's mux2_1 and maj3_1 back into the kit reference at ss_100C_1v60. It had the whole machine (nproc 8). The run of d2ecbf5 added mux2_1, and the older 8-core run was of 7777c02, with inv_1 and tap_1 only. The 2-core run was of the earlier commit 766d6b1 and was started under `taskset -c 0,1`, so nproc and make -j saw 2 cores. It predates the unit tests of compaction cases and of the dense scripts' shape (tests/compact_cases.test and tests/write.test), which add about 100 s on 8 cores and, because the unit tests run one after another, about as much on 2.

| stage | 8 cores (s), c9e9273 | 8 cores (s), d2ecbf5 | 8 cores (s), 7777c02 | 2 cores (s), 766d6b1 |
|---|---|---|---|---|
| unit tests | 125 | 188 | 179 | 89 |
| central cells: build, retarget, extract, characterise | 175 | 418 | 17 | 62 |
| block-fr272 and block-fr238 | 28 and 24 | | | |
| the rest of `make`: the kit reference | 528 | 1412 | 1383 | 1686 |
| check-implants and check-hvtp | 0 and 0 | 0 | 0 | 1 |
| signoff run signoff/fr272.toml, with one fault | 60 | 21 | 16 | 23 |
| signoff run signoff/fr238.toml | 96 (three faults) | 41 (three faults) | 26 (two faults) | 40 (two faults) |
| signoff run signoff/fr272_1v80.toml | 19 | 5 | 3 | 5 |
| signoff run signoff/fr238_1v80.toml | 17 | 6 | 3 | 5 |
| signoff run signoff/kit_reference.toml | 7 | 14 | 15 | 30 |
| make test | 1079 | 2105 | 1642 | 1941 |

The characterisations that both commits run took far less time in the run of c9e9273 (sky130_fd_sc_hd__fa_1 at tt_025C_1v80 took 527 s, where the build stage of d2ecbf5, mostly that cell, lasted 1412 s). The change does not alter a deck, and the cause was not looked into, so the columns compare stages and not commits.

The kit reference dominates. Its sky130_fd_sc_hd__fa_1 has 18 side states, so each of its two corners is 90 transients of five copies of a 28-transistor cell in one ngspice process. The two fa_1 runs go side by side, so on 8 cores the build stage lasts about as long as the slower one. On 2 cores the other cells of the kit reference share the two cores with them.

mux2_1 made the central stage 25 times longer. In the run of c9e9273 each of its eight characterisations took 90 to 105 s at the 1.8 V pair and 124 to 167 s at the 0.4 V pair, where each transient holds its start state for 60 estimated delays (README, section Characterisation), and on 8 cores the stage lasts about as long as the slowest. On 2 cores the eight would run two at a time, about 8 minutes at those times. No 2-core run has been made since 766d6b1.

The kit's mux2_1 and maj3_1 at ss_100C_1v60 took 75.3 s and 84.5 s in the run of c9e9273, each for 6 side states, so 12.6 and 14.1 s per side state at that corner. On 8 cores they run beside the two fa_1 runs (518.5 and 527.0 s) and do not lengthen the build stage. On 2 cores they would add about 80 s by that count.

The side_states bench simulates six side states of mux2_1 at each corner in one ngspice run. It is most of the spec check of each configuration: 54 s in fr272 (with the hvtp benches), 76 s in fr238 and 17 to 18 s in each 1.8 V configuration, in the run of c9e9273. The four library sign-offs took 192 s together, against 73 s in the run of d2ecbf5. With single runs of `signoff sim` one at a time the bench took 33 s at tt_025C_0v40, 61 to 82 s at ss_n40C_0v40 and 20 s at each 1.8 V corner, extraction included.

The unit tests run one after another, so they take about the same time on any core count. They include the retarget runs of the unit tests, one scratch `signoff run --only drc,abutment,lvs` over the compaction cases (about 36 s), the builds and XORs of both forms of each dense script, a short characterisation of inv_1, the leakage simulations of tests/leakage.test, the fine-step runs of tests/fine_step.test and one simulation of tests/side_states.test.

The four runs are within the plan's 60 minutes, at 18, 35, 27 and 32 minutes. The plan's estimate for a full library is 6 minutes of characterisation on 8 cores and 20 on 2.
