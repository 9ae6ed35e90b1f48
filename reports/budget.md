# Core-minutes of the CI sample

Written by make reports/budget.md, which runs make ci first, in run '.ci/run on a clean clone of commit ae4c07e, 2 cores, 2026-12-20'.
The whole .ci/run took 934 s on that machine, against a budget of 50 minutes on 2 cores.
The einvp_1 rebuild at every built corner is the nldm row, against a budget of 10 core-minutes.
Threshold, truth and method A together are held to 17 core-minutes.

| stage | sessions | core-minutes |
|---|---|---|
| threshold | 1 | 0.00 |
| truth | 17 | 0.35 |
| methoda | 38 | 9.86 |
| nldm | 94 | 5.06 |
| total | 150 | 15.27 |

At most 2 sessions ran at once, on 2 cores.
