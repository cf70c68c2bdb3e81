# CI budget

CI runs `make test` through `.ci/run`, and every stage prints its time and the core count. The table holds two measured runs of commit 5ac0f4e, each `bash .ci/run` on a clean clone with an empty HOME. The 8-core run had the whole machine (nproc 8). The 2-core run was started under `taskset -c 0,1`, so nproc and make -j saw 2 cores.

| stage | 8 cores (s) | 2 cores (s) |
|---|---|---|
| unit tests | 65 | 67 |
| central cells: build, retarget, extract, characterise | 20 | 51 |
| the other cells (none yet) | 0 | 0 |
| check-hvtp | 0 | 1 |
| check-implants | 0 | 0 |
| signoff run signoff/fr272.toml | 15 | 15 |
| signoff run signoff/fr238.toml, with two faults | 27 | 29 |
| signoff run signoff/fr272_1v80.toml | 4 | 5 |
| signoff run signoff/fr238_1v80.toml | 4 | 5 |
| make test | 135 | 173 |

The libraries hold inv_1 and tap_1 only, so these times are far below the 60-minute budget. Characterisation is 16 ngspice runs, one per cell, corner and library. An inverter run took 12.7 to 14.2 s in the 8-core run and 9.4 to 15.3 s in the 2-core run, as the build log's `char:` lines give, and a tap run under 1 s. The unit tests take about the same time on both core counts, because they run one after another. They include the retarget runs of the unit tests, a short characterisation of inv_1 and the extraction and characterisation of the kit's inv_1. The build stage takes no time, because the central stage has already built every cell.

After that commit the check-hvtp stage left `make test`, because signoff run signoff/fr272.toml now runs the same check as a bench of each tall cell, with one more fault. Its stage time has not been measured again.

The routed blocks and the remaining cells will add the largest shares. The plan's estimate for a full library is 6 minutes of characterisation on 8 cores and 20 on 2.
