# Core-minutes of the CI sample

Written by make reports/budget.md, which runs make ci first, in run '.ci/run on a clean clone of commit 0a433e7, 2 cores, 2026-12-20'.
The whole .ci/run took 1564 s on that machine, against a budget of 50 minutes on 2 cores.
The einvp_1 rebuild at every built corner is the nldm row, against a budget of 10 core-minutes.
Threshold, truth and method A together are held to 17 core-minutes, and method B to 12.

| stage | sessions | core-minutes |
|---|---|---|
| threshold | 1 | 0.00 |
| truth | 17 | 0.32 |
| methoda | 38 | 9.42 |
| methodb | 41 | 3.02 |
| nldm | 94 | 4.05 |
| total | 191 | 16.81 |

At most 2 sessions ran at once, on 2 cores.
