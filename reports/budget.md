# Core-minutes of the CI sample

Written by make reports/budget.md, which runs make ci first, in run '.ci/run on a clean clone of commit 8823b43, 2 cores, 2026-12-21'.
The whole .ci/run took 2679 s on that machine, against a budget of 50 minutes on 2 cores.
The einvp_1 rebuild at every built corner is the nldm row, against a budget of 10 core-minutes. The axes and closing rows give the slew axes of every cell, which the closing slew reads.
The mapping and paths rows work on the committed libraries of both corners.
Threshold, truth and method A together are held to 20 core-minutes, and method B to 12.

| stage | sessions | core-minutes |
|---|---|---|
| threshold | 1 | 0.01 |
| truth | 54 | 1.18 |
| methoda | 38 | 13.75 |
| methodb | 57 | 5.50 |
| axes | 36 | 2.41 |
| closing | 36 | 1.69 |
| nldm | 96 | 9.54 |
| paths | 32 | 2.64 |
| mapping | 4 | 0.01 |
| total | 354 | 36.73 |

At most 2 sessions ran at once, on 2 cores.
