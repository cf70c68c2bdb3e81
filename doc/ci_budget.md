# CI budget

CI runs `make test` through `.ci/run`, and every stage prints its time and the core count. The table holds three measured runs, each `bash .ci/run` on a clean clone with an empty HOME. The newest was of commit d2ecbf5, which added mux2_1, and had the whole machine (nproc 8). The older 8-core run was of 7777c02, with inv_1 and tap_1 only. The 2-core run was of the earlier commit 766d6b1 and was started under `taskset -c 0,1`, so nproc and make -j saw 2 cores. It predates the unit tests of compaction cases and of the dense scripts' shape (tests/compact_cases.test and tests/write.test), which add about 100 s on 8 cores and, because the unit tests run one after another, about as much on 2.

| stage | 8 cores (s), d2ecbf5 | 8 cores (s), 7777c02 | 2 cores (s), 766d6b1 |
|---|---|---|---|
| unit tests | 188 | 179 | 89 |
| central cells: build, retarget, extract, characterise | 418 | 17 | 62 |
| the rest of `make`: the kit reference's four cells at the 1.8 V pair | 1412 | 1383 | 1686 |
| check-implants | 0 | 0 | 1 |
| signoff run signoff/fr272.toml, with one fault | 21 | 16 | 23 |
| signoff run signoff/fr238.toml | 41 (three faults) | 26 (two faults) | 40 (two faults) |
| signoff run signoff/fr272_1v80.toml | 5 | 3 | 5 |
| signoff run signoff/fr238_1v80.toml | 6 | 3 | 5 |
| signoff run signoff/kit_reference.toml | 14 | 15 | 30 |
| make test | 2105 | 1642 | 1941 |

The kit reference dominates. Its sky130_fd_sc_hd__fa_1 has 18 side states, so each of its two corners is 90 transients of five copies of a 28-transistor cell in one ngspice process. The two fa_1 runs go side by side, so on 8 cores the build stage lasts about as long as the slower one. On 2 cores the other cells of the kit reference share the two cores with them.

mux2_1 made the central stage 25 times longer. Each of its eight characterisations takes 210 to 240 s at the 1.8 V pair and 280 to 420 s at the 0.4 V pair, where each transient holds its start state for 60 estimated delays (README, section Characterisation), and on 8 cores the stage lasts about as long as the slowest. On 2 cores the eight would run two at a time, about 20 minutes, so a 2-core run of d2ecbf5 would take about 55 minutes by this estimate, close to the plan's 60. That run was not made.

The commit after d2ecbf5 adds tie_1 and fill_1, whose characterisations take under a second each, two stages that place and route the ripple adder (block-fr272 and block-fr238, about a minute each on a scratch run) and a check-hvtp stage. Those stages are not in a measured run here yet.

The unit tests run one after another, so they take about the same time on any core count. They include the retarget runs of the unit tests, one scratch `signoff run --only drc,abutment,lvs` over the compaction cases (about 36 s), the builds and XORs of both forms of each dense script, a short characterisation of inv_1, the leakage simulations of tests/leakage.test and the fine-step runs of tests/fine_step.test.

The three runs are within the plan's 60 minutes, at 35, 27 and 32 minutes. The plan's estimate for a full library is 6 minutes of characterisation on 8 cores and 20 on 2.
