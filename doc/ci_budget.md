# CI budget

CI runs `make test` through `.ci/run`, and every stage prints its time and the core count. The table holds two measured runs, each `bash .ci/run` on a clean clone with an empty HOME. The 8-core run was of commit 7777c02 and had the whole machine (nproc 8). The 2-core run was of the earlier commit 766d6b1 and was started under `taskset -c 0,1`, so nproc and make -j saw 2 cores. It predates the unit tests of compaction cases and of the dense scripts' shape (tests/compact_cases.test and tests/write.test), which add about 100 s on 8 cores and, because the unit tests run one after another, about as much on 2.

| stage | 8 cores (s), 7777c02 | 2 cores (s), 766d6b1 |
|---|---|---|
| unit tests | 179 | 89 |
| central cells: build, retarget, extract, characterise | 17 | 62 |
| the rest of `make`: the kit reference's four cells at the 1.8 V pair | 1383 | 1686 |
| check-implants | 0 | 1 |
| signoff run signoff/fr272.toml, with one fault | 16 | 23 |
| signoff run signoff/fr238.toml, with two faults | 26 | 40 |
| signoff run signoff/fr272_1v80.toml | 3 | 5 |
| signoff run signoff/fr238_1v80.toml | 3 | 5 |
| signoff run signoff/kit_reference.toml | 15 | 30 |
| make test | 1642 | 1941 |

The libraries hold inv_1 and tap_1 only, so their own stages stay short. The kit reference dominates. Its sky130_fd_sc_hd__fa_1 has 18 side states, so each of its two corners is 90 transients of five copies of a 28-transistor cell in one ngspice process. The two fa_1 runs go side by side, so on 8 cores the build stage lasts about as long as the slower one. On 2 cores the other cells of the kit reference share the two cores with them.

The unit tests run one after another, so they take about the same time on any core count. They include the retarget runs of the unit tests, one scratch `signoff run --only drc,abutment,lvs` over the compaction cases (about 36 s), the builds and XORs of both forms of each dense script, a short characterisation of inv_1 and the leakage simulations of tests/leakage.test.

Both runs are within the plan's 60 minutes, at 27 and 32 minutes. The routed blocks and the remaining cells will add the largest shares of the libraries' own time. The plan's estimate for a full library is 6 minutes of characterisation on 8 cores and 20 on 2.
