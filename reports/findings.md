# Findings

Disagreements between method A and method B beyond their combined 68% intervals, from method B's analysis in run '.ci/run on a clean clone of commit d9fdba4, 2 cores, 2026-12-20'. They do not gate CI.

- B1_ns_ps: method B's input-referred sigma lies outside method A's prediction at 12 of 12 supplies, from 1.580 to 1.800 V, at 1.25 to 1.37 of it
- B2_ns_ps: method B's input-referred sigma lies outside method A's prediction at 18 of 18 supplies, from 1.460 to 1.800 V, at 1.20 to 1.27 of it
- B2_ns_pl: method B's input-referred sigma lies outside method A's prediction at 7 of 7 supplies, from 1.680 to 1.800 V, at 1.41 to 1.44 of it
- B3_ns_ps: method B's input-referred sigma lies outside method A's prediction at 22 of 22 supplies, from 1.380 to 1.800 V, at 1.16 to 1.24 of it
- B2 nfet_01v8 0.42/0.15: method B recovers sigma VT 66.11 mV (59.73 to 70.74) against 52.02 mV (49.61 to 54.82) from method A
