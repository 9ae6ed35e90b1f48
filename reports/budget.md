# Core-minutes of the CI sample

Written by make reports/budget.md, which runs make ci first, in run '.ci/run on a clean clone of commit d9fdba4, 2 cores, 2026-12-20'.
The whole .ci/run took 1438 s on that machine, against a budget of 50 minutes on 2 cores.
The einvp_1 rebuild at every built corner is the nldm row, against a budget of 10 core-minutes. The axes and closing rows give the slew axes of every cell, which the closing slew reads.
The mapping and paths rows work on the committed libraries of both corners.
Threshold, truth and method A together are held to 17 core-minutes, and method B to 12.

| stage | sessions | core-minutes |
|---|---|---|
| threshold | 1 | 0.00 |
| truth | 17 | 0.41 |
| methoda | 38 | 9.82 |
| methodb | 41 | 2.12 |
| axes | 36 | 1.94 |
| closing | 36 | 1.21 |
| nldm | 96 | 7.17 |
| paths | 32 | 2.91 |
| mapping | 4 | 0.01 |
| total | 301 | 25.60 |

At most 2 sessions ran at once, on 2 cores.
