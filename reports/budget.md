# Core-minutes of the CI sample

Written by make reports/budget.md, which runs make ci first, in run '.ci/run on a clean clone of commit 641980b, 2 cores, 2026-12-21'.
The whole .ci/run took 3204 s, while a second clean-clone CI ran on the other 6 cores for its first 1745 s, on that machine, against a budget of 50 minutes on 2 cores and 20 minutes on 8.
The einvp_1 rebuild at every built corner is the nldm row, against a budget of 10 core-minutes. The axes and closing rows give the slew axes of every cell, which the opening and closing slews read.
The mapping and paths rows work on the committed libraries of every corner.
Threshold, truth and method A together are held to 20 core-minutes, and method B to 12.
einvp_1's response and direct rows at tt_025C_0v90 are held to 20 core-minutes together.

| stage | sessions | core-minutes |
|---|---|---|
| threshold | 1 | 0.01 |
| truth | 54 | 1.55 |
| methoda | 38 | 16.30 |
| methodb | 57 | 6.80 |
| axes | 46 | 4.60 |
| closing | 71 | 7.11 |
| nldm | 106 | 10.94 |
| response | 18 | 17.90 |
| direct | 13 | 6.57 |
| paths | 32 | 3.73 |
| mapping | 4 | 0.01 |
| total | 440 | 75.52 |

At most 2 sessions ran at once, on 2 cores.
