# Core-minutes of the CI sample

Written by make reports/budget.md, which runs make ci first, in run '.ci/run on a clean clone of commit 2bb7092, 2 cores, 2026-12-22'.
The whole .ci/run took 1786 s, while a second clean-clone CI ran on the other 6 cores for its first 855 s, on that machine, against a budget of 50 minutes on 2 cores and 20 minutes on 8.
The einvp_1 rebuild at every built corner is the nldm row, against a budget of 10 core-minutes. The axes and closing rows give the slew axes of every cell, which the opening and closing slews read.
The mapping and paths rows work on the committed libraries of every corner.
Threshold, truth and method A together are held to 20 core-minutes, and method B to 12.
einvp_1's response and direct rows at tt_025C_0v90 are held to 20 core-minutes together.

| stage | sessions | core-minutes |
|---|---|---|
| threshold | 1 | 0.00 |
| truth | 54 | 1.00 |
| methoda | 38 | 7.67 |
| methodb | 57 | 3.04 |
| axes | 72 | 4.18 |
| closing | 96 | 3.06 |
| nldm | 233 | 12.88 |
| response | 17 | 5.88 |
| direct | 13 | 2.43 |
| paths | 42 | 2.34 |
| mapping | 4 | 0.01 |
| points | 8 | 0.16 |
| total | 635 | 42.65 |

At most 2 sessions ran at once, on 2 cores.
