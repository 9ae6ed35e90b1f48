# Core-minutes of the CI sample

Written by make reports/budget.md, which runs make ci first, in run '.ci/run on a clean clone of the fa_1 commit, 2 cores, 2026-12-20'.
The whole .ci/run took 233 s on that machine, against a budget of 50 minutes on 2 cores.
The einvp_1 rebuild at every built corner is the nldm row, against a budget of 10 core-minutes.

| stage | sessions | core-minutes |
|---|---|---|
| threshold | 1 | 0.00 |
| nldm | 94 | 3.99 |
| total | 95 | 3.99 |
