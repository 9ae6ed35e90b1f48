# Method B

Written by bin/abmis report method_b from build/methodb/result.tcl of run '.ci/run on a clean clone of commit 8823b43, 2 cores, 2026-12-21'. Every figure below comes from that run's ngspice sessions.

## Structures

Each sizing holds 200 structures with mismatch on. The gain AV is the slope of the nominal stage-two curve g where its output equals its input, and the operating-point gain is -(gm_n + gm_p)/(gds_n + gds_p) of the nominal structure. Weights are |dV1/d delvto| of the stage-one devices. Each sample is referred to stage two's input through the inverse of g, u = g^-1(V2) - g^-1(V1), as section III of the paper implies. A sample is clipped when V2 lies within 10% of the supply from a rail, and the censored fit then bounds its u at g^-1 of the window edge less g^-1(V1). The sample sigma, the half-normal sigma and the mean of u are formed where fewer than 2% of samples clip. Offsets are in mV, with 68% intervals. The sample sigma of dV, the paper's raw quantity, is printed beside them. The tables show the supplies 0.1 V apart on the 1.8 V sweeps and 0.5 V apart on the 5 V sweeps. The inversion uses every supply.

Four mixed sizings pair the small and large size of each type. Two isolating sizings a structure pair the small device of one type with a large partner of the other type, ns_pxl the small nMOS and nxl_ps the small pMOS.

### B1_ns_ps: nfet_01v8 0.42/0.15 and pfet_01v8_hvt 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.580 | -22.81 | -22.83 | 0.572 | 0.362 | 56.5% | 54.05 (49.53 to 59.23) | 46.09 (40.79 to 52.34) | not applicable, 56.5% clipped | not applicable, 56.5% clipped | not applicable, 56.5% clipped | 641.50 |
| 1.680 | -21.93 | -21.96 | 0.592 | 0.339 | 54.5% | 57.43 (52.76 to 62.78) | 49.30 (43.73 to 55.85) | not applicable, 54.5% clipped | not applicable, 54.5% clipped | not applicable, 54.5% clipped | 664.38 |
| 1.780 | -21.02 | -21.05 | 0.614 | 0.314 | 50.0% | 59.14 (54.60 to 64.29) | 52.01 (46.29 to 58.71) | not applicable, 50.0% clipped | not applicable, 50.0% clipped | not applicable, 50.0% clipped | 683.68 |
| 1.800 | -20.84 | -20.87 | 0.618 | 0.309 | 49.5% | 60.02 (55.44 to 65.21) | 53.11 (47.27 to 59.96) | not applicable, 49.5% clipped | not applicable, 49.5% clipped | not applicable, 49.5% clipped | 687.03 |

### B1_ns_pl: nfet_01v8 0.42/0.15 and pfet_01v8_hvt 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.760 | -33.32 | -33.27 | 0.526 | 0.452 | 55.5% | 37.07 (34.02 to 40.57) | 35.19 (30.95 to 40.22) | not applicable, 55.5% clipped | not applicable, 55.5% clipped | not applicable, 55.5% clipped | 703.84 |
| 1.800 | -33.00 | -32.94 | 0.525 | 0.453 | 54.5% | 37.33 (34.30 to 40.80) | 35.14 (30.99 to 40.04) | not applicable, 54.5% clipped | not applicable, 54.5% clipped | not applicable, 54.5% clipped | 711.98 |

### B1_nl_ps: nfet_01v8 2.0/0.5 and pfet_01v8_hvt 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.480 | -59.28 | -59.12 | 0.598 | 0.345 | 35.5% | 12.60 (11.78 to 13.51) | 12.52 (11.27 to 13.95) | not applicable, 35.5% clipped | not applicable, 35.5% clipped | not applicable, 35.5% clipped | 484.04 |
| 1.580 | -60.30 | -59.99 | 0.628 | 0.313 | 26.5% | 11.37 (10.70 to 12.12) | 11.71 (10.60 to 12.98) | not applicable, 26.5% clipped | not applicable, 26.5% clipped | not applicable, 26.5% clipped | 477.47 |
| 1.680 | -59.58 | -59.10 | 0.657 | 0.282 | 20.0% | 10.55 (9.96 to 11.20) | 10.37 (9.44 to 11.42) | not applicable, 20.0% clipped | not applicable, 20.0% clipped | not applicable, 20.0% clipped | 458.25 |
| 1.780 | -57.55 | -56.90 | 0.679 | 0.257 | 13.0% | 9.74 (9.23 to 10.30) | 9.28 (8.46 to 10.20) | not applicable, 13.0% clipped | not applicable, 13.0% clipped | not applicable, 13.0% clipped | 433.17 |
| 1.800 | -57.04 | -56.36 | 0.683 | 0.253 | 12.5% | 9.66 (9.15 to 10.22) | 9.13 (8.31 to 10.04) | not applicable, 12.5% clipped | not applicable, 12.5% clipped | not applicable, 12.5% clipped | 427.94 |

### B1_nl_pl: nfet_01v8 2.0/0.5 and pfet_01v8_hvt 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.640 | -162.44 | -162.36 | 0.556 | 0.428 | 28.0% | 4.36 (4.10 to 4.65) | 4.26 (3.84 to 4.74) | not applicable, 28.0% clipped | not applicable, 28.0% clipped | not applicable, 28.0% clipped | 504.24 |
| 1.740 | -160.60 | -160.54 | 0.568 | 0.416 | 24.0% | 4.38 (4.13 to 4.66) | 4.54 (4.10 to 5.04) | not applicable, 24.0% clipped | not applicable, 24.0% clipped | not applicable, 24.0% clipped | 511.13 |
| 1.800 | -156.23 | -156.23 | 0.575 | 0.409 | 19.0% | 4.35 (4.11 to 4.62) | 4.52 (4.08 to 5.00) | not applicable, 19.0% clipped | not applicable, 19.0% clipped | not applicable, 19.0% clipped | 508.39 |

### B2_ns_ps: nfet_01v8 0.42/0.15 and pfet_01v8 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.460 | -19.34 | -19.34 | 0.580 | 0.353 | 51.0% | 52.03 (47.99 to 56.62) | 47.94 (42.66 to 54.14) | not applicable, 51.0% clipped | not applicable, 51.0% clipped | not applicable, 51.0% clipped | 568.92 |
| 1.560 | -18.94 | -18.94 | 0.594 | 0.338 | 48.0% | 53.52 (49.52 to 58.06) | 48.02 (42.97 to 53.93) | not applicable, 48.0% clipped | not applicable, 48.0% clipped | not applicable, 48.0% clipped | 590.18 |
| 1.660 | -18.45 | -18.46 | 0.611 | 0.318 | 45.0% | 56.10 (52.05 to 60.67) | 48.54 (43.65 to 54.23) | not applicable, 45.0% clipped | not applicable, 45.0% clipped | not applicable, 45.0% clipped | 607.95 |
| 1.760 | -17.90 | -17.90 | 0.628 | 0.301 | 37.5% | 55.25 (51.59 to 59.36) | 50.17 (45.26 to 55.85) | not applicable, 37.5% clipped | not applicable, 37.5% clipped | not applicable, 37.5% clipped | 621.27 |
| 1.800 | -17.67 | -17.67 | 0.634 | 0.295 | 35.5% | 55.81 (52.18 to 59.86) | 52.10 (47.00 to 58.01) | not applicable, 35.5% clipped | not applicable, 35.5% clipped | not applicable, 35.5% clipped | 625.21 |

### B2_ns_pl: nfet_01v8 0.42/0.15 and pfet_01v8 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.680 | -32.10 | -32.06 | 0.518 | 0.463 | 68.5% | 54.56 (49.05 to 61.04) | 61.20 (51.35 to 73.46) | not applicable, 68.5% clipped | not applicable, 68.5% clipped | not applicable, 68.5% clipped | 724.58 |
| 1.780 | -31.52 | -31.45 | 0.515 | 0.468 | 66.5% | 55.16 (49.78 to 61.46) | 62.64 (52.89 to 74.71) | not applicable, 66.5% clipped | not applicable, 66.5% clipped | not applicable, 66.5% clipped | 747.40 |
| 1.800 | -31.36 | -31.28 | 0.516 | 0.467 | 65.5% | 54.53 (49.31 to 60.64) | 60.21 (51.12 to 71.38) | not applicable, 65.5% clipped | not applicable, 65.5% clipped | not applicable, 65.5% clipped | 751.40 |

### B2_nl_ps: nfet_01v8 2.0/0.5 and pfet_01v8 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.360 | -42.63 | -42.46 | 0.609 | 0.334 | 20.5% | 11.34 (10.70 to 12.05) | 11.51 (10.56 to 12.59) | not applicable, 20.5% clipped | not applicable, 20.5% clipped | not applicable, 20.5% clipped | 381.58 |
| 1.460 | -44.07 | -43.77 | 0.632 | 0.311 | 14.5% | 10.61 (10.04 to 11.23) | 10.82 (9.96 to 11.80) | not applicable, 14.5% clipped | not applicable, 14.5% clipped | not applicable, 14.5% clipped | 380.30 |
| 1.560 | -44.53 | -44.07 | 0.655 | 0.285 | 8.0% | 9.76 (9.26 to 10.30) | 9.51 (8.78 to 10.32) | not applicable, 8.0% clipped | not applicable, 8.0% clipped | not applicable, 8.0% clipped | 368.84 |
| 1.660 | -43.97 | -43.34 | 0.674 | 0.264 | 5.0% | 9.18 (8.73 to 9.68) | 9.07 (8.38 to 9.85) | not applicable, 5.0% clipped | not applicable, 5.0% clipped | not applicable, 5.0% clipped | 351.60 |
| 1.760 | -42.64 | -41.86 | 0.688 | 0.248 | 4.0% | 8.88 (8.44 to 9.36) | 8.88 (8.17 to 9.67) | not applicable, 4.0% clipped | not applicable, 4.0% clipped | not applicable, 4.0% clipped | 332.51 |
| 1.800 | -41.96 | -41.14 | 0.692 | 0.243 | 2.5% | 8.70 (8.28 to 9.16) | 8.39 (7.70 to 9.16) | not applicable, 2.5% clipped | not applicable, 2.5% clipped | not applicable, 2.5% clipped | 324.95 |

### B2_nl_pl: nfet_01v8 2.0/0.5 and pfet_01v8 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.580 | -132.11 | -132.07 | 0.551 | 0.437 | 22.5% | 4.34 (4.09 to 4.61) | 4.69 (4.25 to 5.19) | not applicable, 22.5% clipped | not applicable, 22.5% clipped | not applicable, 22.5% clipped | 440.33 |
| 1.680 | -131.28 | -131.21 | 0.558 | 0.430 | 20.0% | 4.40 (4.16 to 4.67) | 4.68 (4.26 to 5.16) | not applicable, 20.0% clipped | not applicable, 20.0% clipped | not applicable, 20.0% clipped | 445.24 |
| 1.780 | -125.43 | -125.46 | 0.570 | 0.418 | 14.0% | 4.39 (4.16 to 4.65) | 4.39 (4.01 to 4.82) | not applicable, 14.0% clipped | not applicable, 14.0% clipped | not applicable, 14.0% clipped | 436.64 |
| 1.800 | -123.90 | -123.86 | 0.573 | 0.415 | 13.0% | 4.40 (4.16 to 4.65) | 4.46 (4.08 to 4.89) | not applicable, 13.0% clipped | not applicable, 13.0% clipped | not applicable, 13.0% clipped | 433.54 |

### B3_ns_ps: nfet_01v8_lvt 0.42/0.15 and pfet_01v8 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.380 | -21.93 | -21.93 | 0.576 | 0.332 | 23.0% | 24.66 (23.24 to 26.23) | 26.60 (24.23 to 29.31) | not applicable, 23.0% clipped | not applicable, 23.0% clipped | not applicable, 23.0% clipped | 425.91 |
| 1.480 | -22.29 | -22.28 | 0.598 | 0.307 | 18.5% | 24.71 (23.34 to 26.21) | 27.45 (25.04 to 30.22) | not applicable, 18.5% clipped | not applicable, 18.5% clipped | not applicable, 18.5% clipped | 439.53 |
| 1.580 | -22.16 | -22.15 | 0.618 | 0.283 | 15.0% | 25.23 (23.87 to 26.72) | 27.14 (24.84 to 29.77) | not applicable, 15.0% clipped | not applicable, 15.0% clipped | not applicable, 15.0% clipped | 446.17 |
| 1.680 | -21.64 | -21.61 | 0.630 | 0.266 | 12.0% | 26.14 (24.77 to 27.64) | 28.30 (25.93 to 31.00) | not applicable, 12.0% clipped | not applicable, 12.0% clipped | not applicable, 12.0% clipped | 445.61 |
| 1.780 | -20.83 | -20.80 | 0.634 | 0.256 | 6.5% | 26.05 (24.74 to 27.48) | 28.18 (25.89 to 30.77) | not applicable, 6.5% clipped | not applicable, 6.5% clipped | not applicable, 6.5% clipped | 438.75 |
| 1.800 | -20.64 | -20.61 | 0.634 | 0.254 | 5.5% | 26.00 (24.70 to 27.41) | 28.12 (25.85 to 30.69) | not applicable, 5.5% clipped | not applicable, 5.5% clipped | not applicable, 5.5% clipped | 436.74 |

### B3_ns_pl: nfet_01v8_lvt 0.42/0.15 and pfet_01v8 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.600 | -37.12 | -37.08 | 0.520 | 0.436 | 26.0% | 15.51 (14.59 to 16.52) | 14.94 (13.61 to 16.44) | not applicable, 26.0% clipped | not applicable, 26.0% clipped | not applicable, 26.0% clipped | 457.97 |
| 1.700 | -37.68 | -37.59 | 0.527 | 0.428 | 22.0% | 15.45 (14.57 to 16.43) | 15.55 (14.19 to 17.11) | not applicable, 22.0% clipped | not applicable, 22.0% clipped | not applicable, 22.0% clipped | 472.26 |
| 1.800 | -37.04 | -36.90 | 0.535 | 0.419 | 19.0% | 15.98 (15.09 to 16.96) | 16.44 (15.01 to 18.06) | not applicable, 19.0% clipped | not applicable, 19.0% clipped | not applicable, 19.0% clipped | 476.18 |

### B3_nl_ps: nfet_01v8_lvt 2.0/0.5 and pfet_01v8 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.240 | -37.10 | -37.01 | 0.615 | 0.327 | 25.0% | 12.57 (11.83 to 13.38) | 11.96 (10.90 to 13.17) | not applicable, 25.0% clipped | not applicable, 25.0% clipped | not applicable, 25.0% clipped | 358.10 |
| 1.340 | -39.03 | -38.84 | 0.637 | 0.305 | 20.5% | 11.88 (11.21 to 12.61) | 11.32 (10.33 to 12.44) | not applicable, 20.5% clipped | not applicable, 20.5% clipped | not applicable, 20.5% clipped | 363.29 |
| 1.440 | -40.16 | -39.83 | 0.661 | 0.279 | 15.5% | 11.14 (10.54 to 11.80) | 9.98 (9.11 to 10.96) | not applicable, 15.5% clipped | not applicable, 15.5% clipped | not applicable, 15.5% clipped | 359.14 |
| 1.540 | -40.22 | -39.75 | 0.681 | 0.257 | 10.0% | 10.37 (9.83 to 10.95) | 9.62 (8.75 to 10.60) | not applicable, 10.0% clipped | not applicable, 10.0% clipped | not applicable, 10.0% clipped | 348.75 |
| 1.640 | -39.40 | -38.80 | 0.695 | 0.241 | 7.0% | 9.97 (9.46 to 10.51) | 9.33 (8.41 to 10.34) | not applicable, 7.0% clipped | not applicable, 7.0% clipped | not applicable, 7.0% clipped | 335.23 |
| 1.740 | -38.00 | -37.29 | 0.705 | 0.230 | 5.5% | 9.82 (9.33 to 10.35) | 9.55 (8.54 to 10.69) | not applicable, 5.5% clipped | not applicable, 5.5% clipped | not applicable, 5.5% clipped | 320.91 |
| 1.800 | -37.01 | -36.24 | 0.710 | 0.226 | 4.5% | 9.78 (9.30 to 10.31) | 9.72 (8.63 to 10.95) | not applicable, 4.5% clipped | not applicable, 4.5% clipped | not applicable, 4.5% clipped | 312.52 |

### B3_nl_pl: nfet_01v8_lvt 2.0/0.5 and pfet_01v8 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.480 | -92.60 | -92.62 | 0.560 | 0.425 | 21.5% | 5.27 (4.97 to 5.59) | 4.82 (4.32 to 5.38) | not applicable, 21.5% clipped | not applicable, 21.5% clipped | not applicable, 21.5% clipped | 397.83 |
| 1.580 | -97.34 | -97.34 | 0.568 | 0.418 | 19.0% | 5.24 (4.95 to 5.56) | 4.78 (4.29 to 5.33) | not applicable, 19.0% clipped | not applicable, 19.0% clipped | not applicable, 19.0% clipped | 414.73 |
| 1.680 | -97.54 | -97.58 | 0.581 | 0.406 | 16.5% | 5.38 (5.08 to 5.70) | 4.88 (4.39 to 5.43) | not applicable, 16.5% clipped | not applicable, 16.5% clipped | not applicable, 16.5% clipped | 418.52 |
| 1.780 | -93.71 | -93.70 | 0.593 | 0.395 | 10.5% | 5.38 (5.10 to 5.68) | 4.88 (4.38 to 5.43) | not applicable, 10.5% clipped | not applicable, 10.5% clipped | not applicable, 10.5% clipped | 410.06 |
| 1.800 | -92.61 | -92.60 | 0.594 | 0.394 | 9.0% | 5.35 (5.08 to 5.65) | 5.01 (4.50 to 5.57) | not applicable, 9.0% clipped | not applicable, 9.0% clipped | not applicable, 9.0% clipped | 407.29 |

### B4_ns_ps: nfet_g5v0d10v5 0.42/0.5 and pfet_g5v0d10v5 0.42/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.700 | -32.27 | -32.29 | 0.519 | 0.463 | 29.5% | 23.12 (21.71 to 24.69) | 23.25 (21.16 to 25.67) | not applicable, 29.5% clipped | not applicable, 29.5% clipped | not applicable, 29.5% clipped | 531.48 |
| 2.200 | -24.40 | -24.41 | 0.620 | 0.366 | 3.0% | 22.83 (21.71 to 24.04) | 23.54 (21.85 to 25.45) | not applicable, 3.0% clipped | not applicable, 3.0% clipped | not applicable, 3.0% clipped | 456.32 |
| 2.700 | -17.99 | -17.98 | 0.633 | 0.356 | 0.0% | 22.92 (21.83 to 24.11) | 25.72 (23.67 to 28.04) | 22.98 | 23.22 | +3.96 | 371.57 |
| 3.200 | -15.18 | -15.17 | 0.629 | 0.365 | 0.0% | 23.27 (22.16 to 24.47) | 26.95 (24.49 to 29.93) | 23.33 | 23.60 | +4.01 | 329.42 |
| 3.700 | -13.72 | -13.71 | 0.625 | 0.375 | 0.0% | 23.58 (22.46 to 24.81) | 24.16 (21.62 to 27.32) | 23.64 | 23.94 | +4.06 | 307.58 |
| 4.200 | -12.91 | -12.90 | 0.622 | 0.384 | 0.0% | 23.85 (22.71 to 25.09) | 23.70 (20.48 to 27.63) | 23.91 | 24.24 | +4.10 | 296.18 |
| 4.700 | -12.46 | -12.43 | 0.620 | 0.392 | 0.0% | 24.08 (22.93 to 25.33) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 24.14 | 24.48 | +4.13 | 290.70 |
| 5.000 | -12.29 | -12.26 | 0.619 | 0.396 | 0.0% | 24.20 (23.05 to 25.46) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 24.26 | 24.60 | +4.14 | 289.23 |

### B4_ns_pl: nfet_g5v0d10v5 0.42/0.5 and pfet_g5v0d10v5 3.0/1.0

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.800 | -43.44 | -43.42 | 0.463 | 0.525 | 21.5% | 14.89 (14.04 to 15.82) | 14.16 (13.01 to 15.46) | not applicable, 21.5% clipped | not applicable, 21.5% clipped | not applicable, 21.5% clipped | 518.32 |
| 2.300 | -34.21 | -34.14 | 0.470 | 0.527 | 0.0% | 14.70 (14.00 to 15.46) | 15.00 (14.00 to 16.13) | 14.74 | 14.78 | -0.74 | 448.55 |
| 2.800 | -25.53 | -25.47 | 0.454 | 0.556 | 0.0% | 14.55 (13.85 to 15.30) | 14.00 (12.84 to 15.36) | 14.58 | 14.63 | -0.66 | 349.32 |
| 3.300 | -22.41 | -22.37 | 0.433 | 0.593 | 0.0% | 14.25 (13.57 to 14.99) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 14.29 | 14.34 | -0.64 | 305.65 |
| 3.800 | -21.04 | -21.00 | 0.415 | 0.628 | 0.0% | 14.00 (13.33 to 14.73) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 14.04 | 14.10 | -0.64 | 284.47 |
| 4.300 | -20.33 | -20.30 | 0.400 | 0.658 | 0.0% | 13.82 (13.16 to 14.54) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 13.86 | 13.93 | -0.64 | 273.27 |
| 4.800 | -19.93 | -19.91 | 0.388 | 0.685 | 0.0% | 13.71 (13.05 to 14.42) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 13.74 | 13.82 | -0.65 | 266.94 |
| 5.000 | -19.81 | -19.79 | 0.384 | 0.694 | 0.0% | 13.67 (13.02 to 14.38) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 13.71 | 13.79 | -0.65 | 265.17 |

### B4_nl_ps: nfet_g5v0d10v5 3.0/1.0 and pfet_g5v0d10v5 0.42/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.800 | -92.96 | -92.77 | 0.612 | 0.389 | 55.5% | 17.82 (16.36 to 19.50) | 16.89 (14.75 to 19.46) | not applicable, 55.5% clipped | not applicable, 55.5% clipped | not applicable, 55.5% clipped | 668.35 |
| 2.300 | -61.97 | -61.51 | 0.750 | 0.254 | 8.5% | 11.66 (11.07 to 12.31) | 13.02 (11.91 to 14.28) | not applicable, 8.5% clipped | not applicable, 8.5% clipped | not applicable, 8.5% clipped | 530.54 |
| 2.800 | -45.73 | -45.26 | 0.781 | 0.227 | 1.0% | 10.99 (10.46 to 11.57) | 13.43 (11.83 to 15.26) | 10.96 | 11.19 | +1.41 | 425.22 |
| 3.300 | -38.28 | -37.79 | 0.794 | 0.217 | 0.0% | 10.62 (10.12 to 11.18) | 12.92 (11.36 to 15.00) | 10.65 | 10.90 | +1.32 | 367.84 |
| 3.800 | -34.28 | -33.80 | 0.805 | 0.209 | 0.0% | 10.42 (9.92 to 10.96) | 12.14 (10.78 to 13.94) | 10.44 | 10.68 | +1.27 | 332.92 |
| 4.300 | -31.91 | -31.42 | 0.814 | 0.202 | 0.0% | 10.24 (9.76 to 10.78) | 11.99 (10.64 to 13.76) | 10.27 | 10.51 | +1.23 | 310.13 |
| 4.800 | -30.38 | -29.90 | 0.822 | 0.197 | 0.0% | 10.09 (9.61 to 10.62) | 11.82 (10.46 to 13.63) | 10.12 | 10.35 | +1.20 | 294.40 |
| 5.000 | -29.93 | -29.45 | 0.825 | 0.195 | 0.0% | 10.04 (9.56 to 10.56) | 11.68 (10.31 to 13.49) | 10.07 | 10.30 | +1.19 | 289.43 |

### B4_nl_pl: nfet_g5v0d10v5 3.0/1.0 and pfet_g5v0d10v5 3.0/1.0

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.900 | -165.07 | -165.20 | 0.542 | 0.462 | 32.0% | 6.26 (5.87 to 6.70) | 5.52 (5.02 to 6.11) | not applicable, 32.0% clipped | not applicable, 32.0% clipped | not applicable, 32.0% clipped | 595.97 |
| 2.400 | -86.95 | -86.93 | 0.624 | 0.389 | 0.0% | 5.67 (5.40 to 5.96) | 5.75 (5.32 to 6.23) | 5.68 | 5.73 | +0.04 | 420.69 |
| 2.900 | -56.65 | -56.62 | 0.641 | 0.383 | 0.0% | 5.72 (5.45 to 6.02) | 5.47 (4.93 to 6.13) | 5.73 | 5.79 | +0.02 | 303.65 |
| 3.400 | -44.55 | -44.52 | 0.647 | 0.390 | 0.0% | 5.82 (5.54 to 6.12) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 5.83 | 5.89 | +0.02 | 250.02 |
| 3.900 | -38.20 | -38.17 | 0.652 | 0.396 | 0.0% | 5.91 (5.63 to 6.22) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 5.93 | 5.98 | +0.02 | 220.79 |
| 4.400 | -34.40 | -34.36 | 0.658 | 0.403 | 0.0% | 6.00 (5.72 to 6.31) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 6.02 | 6.07 | +0.02 | 203.30 |
| 4.900 | -31.93 | -31.88 | 0.664 | 0.409 | 0.0% | 6.09 (5.80 to 6.40) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 6.10 | 6.16 | +0.02 | 192.25 |
| 5.000 | -31.54 | -31.49 | 0.665 | 0.410 | 0.0% | 6.11 (5.81 to 6.42) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 6.12 | 6.18 | +0.02 | 190.57 |

### B1_ns_pxl: nfet_01v8 0.42/0.15 and pfet_01v8_hvt 8.0/0.35, isolating the nMOS

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.760 | -32.18 | -32.08 | 0.478 | 0.504 | 53.0% | 36.48 (33.57 to 39.80) | 34.03 (30.19 to 38.55) | not applicable, 53.0% clipped | not applicable, 53.0% clipped | not applicable, 53.0% clipped | 680.29 |
| 1.800 | -32.63 | -32.51 | 0.468 | 0.515 | 51.0% | 35.24 (32.51 to 38.36) | 33.88 (30.10 to 38.33) | not applicable, 51.0% clipped | not applicable, 51.0% clipped | not applicable, 51.0% clipped | 687.20 |

### B1_nxl_ps: nfet_01v8 3.0/3.0 and pfet_01v8_hvt 0.42/0.15, isolating the pMOS

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.400 | -62.91 | -62.78 | 0.573 | 0.378 | 43.0% | 12.95 (12.04 to 13.98) | 12.46 (11.16 to 13.97) | not applicable, 43.0% clipped | not applicable, 43.0% clipped | not applicable, 43.0% clipped | 482.05 |
| 1.500 | -64.27 | -64.00 | 0.576 | 0.372 | 38.0% | 12.67 (11.83 to 13.61) | 12.62 (11.32 to 14.11) | not applicable, 38.0% clipped | not applicable, 38.0% clipped | not applicable, 38.0% clipped | 494.25 |
| 1.600 | -62.67 | -62.23 | 0.580 | 0.363 | 27.5% | 11.91 (11.19 to 12.69) | 12.29 (11.09 to 13.66) | not applicable, 27.5% clipped | not applicable, 27.5% clipped | not applicable, 27.5% clipped | 491.11 |
| 1.700 | -59.02 | -58.41 | 0.583 | 0.355 | 20.0% | 11.71 (11.06 to 12.43) | 11.40 (10.37 to 12.58) | not applicable, 20.0% clipped | not applicable, 20.0% clipped | not applicable, 20.0% clipped | 476.93 |
| 1.800 | -54.58 | -53.84 | 0.583 | 0.350 | 12.0% | 11.48 (10.88 to 12.14) | 11.86 (10.80 to 13.05) | not applicable, 12.0% clipped | not applicable, 12.0% clipped | not applicable, 12.0% clipped | 457.40 |

### B2_ns_pxl: nfet_01v8 0.42/0.15 and pfet_01v8 5.0/1.0, isolating the nMOS

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.720 | -34.80 | -34.75 | 0.526 | 0.459 | 63.0% | 42.48 (38.57 to 47.02) | 44.63 (38.27 to 52.36) | not applicable, 63.0% clipped | not applicable, 63.0% clipped | not applicable, 63.0% clipped | 720.46 |
| 1.800 | -34.36 | -34.27 | 0.523 | 0.465 | 61.5% | 43.08 (39.21 to 47.56) | 45.38 (39.09 to 53.00) | not applicable, 61.5% clipped | not applicable, 61.5% clipped | not applicable, 61.5% clipped | 738.65 |

### B2_nxl_ps: nfet_01v8 3.0/3.0 and pfet_01v8 0.42/0.15, isolating the pMOS

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.280 | -43.30 | -43.19 | 0.588 | 0.362 | 31.0% | 12.71 (11.92 to 13.59) | 13.12 (11.93 to 14.50) | not applicable, 31.0% clipped | not applicable, 31.0% clipped | not applicable, 31.0% clipped | 393.46 |
| 1.380 | -43.95 | -43.73 | 0.584 | 0.364 | 24.0% | 12.27 (11.55 to 13.05) | 12.96 (11.82 to 14.27) | not applicable, 24.0% clipped | not applicable, 24.0% clipped | not applicable, 24.0% clipped | 406.24 |
| 1.480 | -43.18 | -42.83 | 0.581 | 0.363 | 17.0% | 12.04 (11.38 to 12.76) | 12.76 (11.69 to 13.98) | not applicable, 17.0% clipped | not applicable, 17.0% clipped | not applicable, 17.0% clipped | 406.81 |
| 1.580 | -41.33 | -40.84 | 0.579 | 0.361 | 9.0% | 11.67 (11.08 to 12.32) | 12.50 (11.50 to 13.63) | not applicable, 9.0% clipped | not applicable, 9.0% clipped | not applicable, 9.0% clipped | 397.94 |
| 1.680 | -38.93 | -38.33 | 0.575 | 0.360 | 4.5% | 11.62 (11.04 to 12.24) | 13.03 (12.02 to 14.18) | not applicable, 4.5% clipped | not applicable, 4.5% clipped | not applicable, 4.5% clipped | 383.75 |
| 1.780 | -36.46 | -35.77 | 0.572 | 0.360 | 1.0% | 11.53 (10.98 to 12.13) | 12.03 (11.13 to 13.05) | 11.74 | 12.06 | +0.81 | 367.63 |
| 1.800 | -35.99 | -35.28 | 0.572 | 0.359 | 0.5% | 11.50 (10.95 to 12.10) | 12.07 (11.16 to 13.10) | 11.74 | 12.06 | +0.80 | 364.37 |

### B3_ns_pxl: nfet_01v8_lvt 0.42/0.15 and pfet_01v8 5.0/1.0, isolating the nMOS

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.640 | -40.28 | -40.23 | 0.525 | 0.435 | 31.5% | 16.28 (15.26 to 17.41) | 15.03 (13.63 to 16.63) | not applicable, 31.5% clipped | not applicable, 31.5% clipped | not applicable, 31.5% clipped | 501.12 |
| 1.740 | -41.07 | -40.95 | 0.534 | 0.426 | 30.0% | 16.72 (15.69 to 17.87) | 15.16 (13.77 to 16.74) | not applicable, 30.0% clipped | not applicable, 30.0% clipped | not applicable, 30.0% clipped | 519.12 |
| 1.800 | -40.91 | -40.74 | 0.540 | 0.420 | 27.5% | 16.88 (15.86 to 18.01) | 15.40 (14.00 to 16.99) | not applicable, 27.5% clipped | not applicable, 27.5% clipped | not applicable, 27.5% clipped | 525.50 |

### B3_nxl_ps: nfet_01v8_lvt 3.0/3.0 and pfet_01v8 0.42/0.15, isolating the pMOS

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.180 | -40.57 | -40.47 | 0.586 | 0.360 | 24.0% | 10.99 (10.35 to 11.69) | 12.25 (11.09 to 13.58) | not applicable, 24.0% clipped | not applicable, 24.0% clipped | not applicable, 24.0% clipped | 343.98 |
| 1.280 | -40.79 | -40.60 | 0.577 | 0.367 | 22.0% | 11.31 (10.67 to 12.02) | 12.13 (11.02 to 13.40) | not applicable, 22.0% clipped | not applicable, 22.0% clipped | not applicable, 22.0% clipped | 355.39 |
| 1.380 | -39.96 | -39.65 | 0.572 | 0.368 | 16.0% | 11.24 (10.63 to 11.91) | 11.16 (10.18 to 12.26) | not applicable, 16.0% clipped | not applicable, 16.0% clipped | not applicable, 16.0% clipped | 355.86 |
| 1.480 | -38.42 | -38.00 | 0.570 | 0.365 | 10.0% | 11.19 (10.61 to 11.82) | 10.87 (9.93 to 11.92) | not applicable, 10.0% clipped | not applicable, 10.0% clipped | not applicable, 10.0% clipped | 348.65 |
| 1.580 | -36.61 | -36.08 | 0.571 | 0.361 | 7.0% | 11.44 (10.86 to 12.07) | 10.75 (9.81 to 11.80) | not applicable, 7.0% clipped | not applicable, 7.0% clipped | not applicable, 7.0% clipped | 337.46 |
| 1.680 | -34.78 | -34.17 | 0.573 | 0.357 | 1.5% | 11.16 (10.62 to 11.75) | 10.52 (9.57 to 11.59) | 11.12 | 11.18 | +0.34 | 324.89 |
| 1.780 | -33.08 | -32.39 | 0.578 | 0.352 | 0.0% | 10.94 (10.42 to 11.51) | 11.05 (10.02 to 12.21) | 10.97 | 11.04 | +0.31 | 312.40 |
| 1.800 | -32.76 | -32.05 | 0.579 | 0.351 | 0.0% | 10.92 (10.39 to 11.48) | 10.80 (9.78 to 11.95) | 10.94 | 11.01 | +0.31 | 309.98 |

### B4_ns_pxl: nfet_g5v0d10v5 0.42/0.5 and pfet_g5v0d10v5 4.0/5.0, isolating the nMOS

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.900 | -40.06 | -40.04 | 0.546 | 0.443 | 16.5% | 14.12 (13.34 to 14.96) | 13.60 (12.51 to 14.83) | not applicable, 16.5% clipped | not applicable, 16.5% clipped | not applicable, 16.5% clipped | 508.10 |
| 2.400 | -33.48 | -33.42 | 0.663 | 0.336 | 2.5% | 16.93 (16.10 to 17.83) | 15.88 (14.68 to 17.23) | not applicable, 2.5% clipped | not applicable, 2.5% clipped | not applicable, 2.5% clipped | 526.44 |
| 2.900 | -27.35 | -27.27 | 0.662 | 0.351 | 0.0% | 16.73 (15.93 to 17.60) | 15.48 (14.23 to 16.91) | 16.77 | 16.87 | -2.14 | 458.17 |
| 3.400 | -24.24 | -24.15 | 0.647 | 0.383 | 0.0% | 16.40 (15.62 to 17.25) | 15.19 (13.81 to 16.86) | 16.44 | 16.55 | -2.07 | 407.13 |
| 3.900 | -22.76 | -22.66 | 0.633 | 0.415 | 0.0% | 16.07 (15.30 to 16.91) | 15.76 (14.29 to 17.58) | 16.11 | 16.22 | -2.01 | 377.56 |
| 4.400 | -22.17 | -22.07 | 0.620 | 0.447 | 0.0% | 15.77 (15.02 to 16.59) | 14.49 (12.97 to 16.39) | 15.81 | 15.91 | -1.97 | 361.05 |
| 4.900 | -22.12 | -22.01 | 0.609 | 0.478 | 0.0% | 15.49 (14.75 to 16.29) | 14.84 (13.07 to 17.04) | 15.53 | 15.62 | -1.93 | 352.86 |
| 5.000 | -22.16 | -22.05 | 0.607 | 0.484 | 0.0% | 15.43 (14.70 to 16.23) | 15.19 (13.38 to 17.44) | 15.47 | 15.56 | -1.93 | 351.97 |

### B4_nxl_ps: nfet_g5v0d10v5 3.0/6.0 and pfet_g5v0d10v5 0.42/0.5, isolating the pMOS

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.700 | -108.41 | -107.87 | 0.507 | 0.494 | 71.0% | 21.63 (19.34 to 24.36) | 21.37 (17.88 to 25.74) | not applicable, 71.0% clipped | not applicable, 71.0% clipped | not applicable, 71.0% clipped | 702.08 |
| 2.200 | -68.76 | -68.42 | 0.507 | 0.503 | 19.0% | 18.29 (17.27 to 19.41) | 20.38 (18.24 to 22.88) | not applicable, 19.0% clipped | not applicable, 19.0% clipped | not applicable, 19.0% clipped | 687.72 |
| 2.700 | -43.40 | -43.00 | 0.552 | 0.469 | 0.0% | 16.84 (16.03 to 17.71) | 17.91 (16.58 to 19.40) | 16.88 | 17.52 | +0.90 | 574.84 |
| 3.200 | -34.14 | -33.72 | 0.582 | 0.450 | 0.0% | 16.19 (15.42 to 17.03) | 17.80 (16.34 to 19.46) | 16.23 | 16.87 | +0.71 | 498.92 |
| 3.700 | -29.65 | -29.20 | 0.606 | 0.437 | 0.0% | 15.77 (15.02 to 16.59) | 16.64 (15.09 to 18.53) | 15.81 | 16.45 | +0.63 | 445.70 |
| 4.200 | -27.12 | -26.64 | 0.628 | 0.426 | 0.0% | 15.40 (14.67 to 16.20) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 15.44 | 16.08 | +0.58 | 407.04 |
| 4.700 | -25.59 | -25.09 | 0.650 | 0.416 | 0.0% | 15.06 (14.35 to 15.85) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 15.10 | 15.73 | +0.55 | 379.18 |
| 5.000 | -24.97 | -24.46 | 0.663 | 0.410 | 0.0% | 14.87 (14.16 to 15.64) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 14.91 | 15.53 | +0.54 | 366.30 |

## Isolating sizings

The partner's share of the offset variance is (w sigma)^2 of the partner over the sum of both types, from the nominal weights and the sample sigma of the delvto that each transistor of the sizing drew, read back after the run. The largest share over the usable supplies is shown, and the check holds it below 5%. The small device's sigma VT comes from the isolating sizing alone, with the partner held at zero, and is compared with the truth bench. The read-back sigma of the small device in the same structures is printed beside it.

| sizing | small device | partner | partner's largest share | at VDD (V) | method B (mV) | truth bench (mV) | z | read-back (mV) | factors |
|---|---|---|---|---|---|---|---|---|---|
| B1_ns_pxl | nfet_01v8 0.42/0.15 | pfet_01v8_hvt 8.0/0.35 | 0.46% | 1.800 | 51.79 (47.27 to 55.94) | 54.80 +- 0.61 (4000 devices) | -0.72 | 52.91 | draws 0.965, inversion 0.979 |
| B1_nxl_ps | pfet_01v8_hvt 0.42/0.15 | nfet_01v8 3.0/3.0 | 0.70% | 1.800 | 23.17 (21.66 to 24.58) | 21.96 +- 0.25 (4000 devices) | +0.79 | 22.74 | draws 1.036, inversion 1.019 |
| B2_ns_pxl | nfet_01v8 0.42/0.15 | pfet_01v8 5.0/1.0 | 0.19% | 1.800 | 56.25 (50.46 to 61.50) | 54.80 +- 0.61 (4000 devices) | +0.25 | 53.19 | draws 0.971, inversion 1.057 |
| B2_nxl_ps | pfet_01v8 0.42/0.15 | nfet_01v8 3.0/3.0 | 0.77% | 1.280 | 22.54 (21.26 to 23.75) | 23.76 +- 0.84 (400 devices) | -0.83 | 22.71 | draws 0.956, inversion 0.992 |
| B3_ns_pxl | nfet_01v8_lvt 0.42/0.15 | pfet_01v8 5.0/1.0 | 1.05% | 1.640 | 21.55 (20.11 to 22.90) | 20.77 +- 0.74 (400 devices) | +0.48 | 22.13 | draws 1.066, inversion 0.974 |
| B3_nxl_ps | pfet_01v8 0.42/0.15 | nfet_01v8_lvt 3.0/3.0 | 1.79% | 1.800 | 21.32 (20.13 to 22.44) | 23.76 +- 0.84 (400 devices) | -1.74 | 22.09 | draws 0.930, inversion 0.965 |
| B4_ns_pxl | nfet_g5v0d10v5 0.42/0.5 | pfet_g5v0d10v5 4.0/5.0 | 1.54% | 1.900 | 17.27 (16.09 to 18.12) | 17.52 +- 0.62 (400 devices) | -0.23 | 17.18 | draws 0.981, inversion 1.006 |
| B4_nxl_ps | pfet_g5v0d10v5 0.42/0.5 | nfet_g5v0d10v5 3.0/6.0 | 1.48% | 5.000 | 24.85 (23.01 to 26.13) | 26.72 +- 0.95 (400 devices) | -1.18 | 25.36 | draws 0.949, inversion 0.980 |

## Inversion

Device sigma VT from the weighted non-negative least squares over every usable supply of the six sizings of a structure, with 68% profile intervals. An isolating sizing carries only its small device. A beta entry is the combined current-factor sigma of one sizing, sqrt(sigma_beta_n^2 + sigma_beta_p^2), in percent. A sigma driven to zero is reported as zero with its bound.

Section IV of the paper holds the beta term of equation (9) only above VDD = VT0n + VT0p + 1 V, an overdrive of 1 V, where V2 leaves the rails and the square-law terms of equation (6) hold. A supply below it enters with the beta term held at zero, and a sizing none of whose usable supplies reaches it has no beta unknown.

Beta cannot be recovered on B1. Its usable supplies reach an overdrive of at most 0.40 V, below the 1 V that section IV asks, so the VT sigmas come from the beta term held at zero.

B1: 65 supplies for 4 unknowns.

| unknown | sigma | interval |
|---|---|---|
| nfet_01v8 0.42/0.15 | 52.225 mV | 49.485 to 54.828 |
| pfet_01v8_hvt 0.42/0.15 | 23.238 mV | 21.937 to 24.599 |
| pfet_01v8_hvt 3.0/0.5 | 2.610 mV | 0.000 to 6.469 |
| nfet_01v8 2.0/0.5 | 5.073 mV | 2.619 to 5.728 |

Beta cannot be recovered on B2. Its usable supplies reach an overdrive of at most 0.53 V, below the 1 V that section IV asks, so the VT sigmas come from the beta term held at zero.

B2: 92 supplies for 4 unknowns.

| unknown | sigma | interval |
|---|---|---|
| nfet_01v8 0.42/0.15 | 59.808 mV | 56.480 to 62.961 |
| pfet_01v8 0.42/0.15 | 22.525 mV | 21.296 to 23.690 |
| pfet_01v8 3.0/0.5 | 5.544 mV | 2.612 to 7.362 |
| nfet_01v8 2.0/0.5 | 3.491 mV | 0.000 to 5.069 |

Beta cannot be recovered on B3. Its usable supplies reach an overdrive of at most 0.64 V, below the 1 V that section IV asks, so the VT sigmas come from the beta term held at zero.

B3: 120 supplies for 4 unknowns.

| unknown | sigma | interval |
|---|---|---|
| nfet_01v8_lvt 0.42/0.15 | 21.794 mV | 20.972 to 22.586 |
| pfet_01v8 0.42/0.15 | 21.827 mV | 20.820 to 22.790 |
| pfet_01v8 3.0/0.5 | 0.000 mV (zero) | 0.000 to 3.958 |
| nfet_01v8_lvt 2.0/0.5 | 6.476 mV | 5.824 to 6.813 |

B4 passes the condition at every sizing, so beta is recovered beside the VT sigmas. The kit has no current-factor mismatch, so these beta sigmas measure the method's error.

B4: 198 supplies for 10 unknowns.

| unknown | sigma | interval |
|---|---|---|
| nfet_g5v0d10v5 0.42/0.5 | 17.892 mV | 17.110 to 18.640 |
| pfet_g5v0d10v5 0.42/0.5 | 25.690 mV | 24.462 to 26.853 |
| pfet_g5v0d10v5 3.0/1.0 | 7.311 mV | 4.527 to 9.294 |
| nfet_g5v0d10v5 3.0/1.0 | 4.545 mV | 2.848 to 5.763 |
| beta ns_ps | 1.529 % | 0.000 to 2.418 |
| beta ns_pl | 1.032 % | 0.000 to 1.622 |
| beta nl_ps | 1.361 % | 0.000 to 2.020 |
| beta nl_pl | 0.000 % (zero) | 0.000 to 0.457 |
| beta ns_pxl | 0.000 % (zero) | 0.000 to 0.894 |
| beta nxl_ps | 0.000 % (zero) | 0.000 to 0.878 |

## Method A against method B

Every supply of a sizing reads the same structures, so each mixed sizing is compared once, at its highest usable supply, and each recovered size once a structure. The prediction takes method A's kit-referred sigmas through equation (9), from the 1000-pair cell runs where they exist and the 200-pair study runs elsewhere, with standard errors sigma/sqrt(2(n - 1)). z is the difference over the combined standard error, where method B's error is the side of its 68% interval that faces method A. A comparison beyond 2.0 standard errors is a finding.

The factors split the ratio of method B to method A. method A is its prediction over the truth bench's. draws is the sample sigma of the offsets that the read-back delvto of the same structures give through the weights and (|AV| + 1)/|AV|, over the truth bench's prediction. referral is the slope of u on that linear offset over the samples inside the window. censoring is method B's fit over the referral times the linear offsets' sigma. For a recovered size, draws is the read-back sigma of the size over the truth bench's, and inversion is method B's over the read-back sigma. The cause of a finding is the factor furthest from one.

| sizing | VDD (V) | clipped | method B (mV) | method A prediction (mV) | pairs | B over A | z | factors |
|---|---|---|---|---|---|---|---|---|
| B1_ns_ps | 1.800 | 49.5% | 60.02 (55.44 to 65.21) | 50.77 +- 1.09 | 1000 and 1000 | 1.182 | +1.97 | method A 0.991, draws 1.161, referral 1.005, censoring 1.004 |
| B1_ns_pl | 1.800 | 54.5% | 37.33 (34.30 to 40.80) | 41.70 +- 0.93 | 1000 and 200 | 0.895 | -1.22 | method A 0.992, draws 0.949, referral 1.003, censoring 0.933 |
| B1_nl_ps | 1.800 | 12.5% | 9.66 (9.15 to 10.22) | 8.77 +- 0.18 | 200 and 1000 | 1.101 | +1.65 | method A 0.974, draws 1.056, referral 0.987, censoring 1.029 |
| B1_nl_pl | 1.800 | 19.0% | 4.35 (4.11 to 4.62) | 4.21 +- 0.15 | 200 and 200 | 1.033 | +0.49 | method A 0.978, draws 1.029, referral 1.006, censoring 0.976 |
| B2_ns_ps | 1.800 | 35.5% | 55.81 (52.18 to 59.86) | 52.38 +- 1.13 | 1000 and 200 | 1.066 | +0.90 | method A 0.990, draws 1.060, referral 1.000, censoring 0.995 |
| B2_ns_pl | 1.800 | 65.5% | 54.53 (49.31 to 60.64) | 41.05 +- 0.91 | 1000 and 200 | 1.328 | +2.54 | method A 0.992, draws 1.053, referral 0.994, censoring 1.258 |
| B2_nl_ps | 1.800 | 2.5% | 8.70 (8.28 to 9.16) | 8.84 +- 0.36 | 200 and 200 | 0.984 | -0.24 | method A 0.943, draws 0.934, referral 0.994, censoring 0.999 |
| B2_nl_pl | 1.800 | 13.0% | 4.40 (4.16 to 4.65) | 4.42 +- 0.16 | 200 and 200 | 0.995 | -0.08 | method A 0.970, draws 0.951, referral 1.003, censoring 1.012 |
| B3_ns_ps | 1.800 | 5.5% | 26.00 (24.70 to 27.41) | 22.15 +- 0.96 | 200 and 200 | 1.174 | +2.38 | method A 1.031, draws 1.202, referral 0.997, censoring 1.009 |
| B3_ns_pl | 1.800 | 19.0% | 15.98 (15.09 to 16.96) | 17.18 +- 0.83 | 200 and 200 | 0.930 | -0.93 | method A 1.047, draws 1.009, referral 1.001, censoring 0.964 |
| B3_nl_ps | 1.800 | 4.5% | 9.78 (9.30 to 10.31) | 9.13 +- 0.34 | 200 and 200 | 1.072 | +1.11 | method A 0.970, draws 1.037, referral 0.991, censoring 1.012 |
| B3_nl_pl | 1.800 | 9.0% | 5.35 (5.08 to 5.65) | 5.28 +- 0.20 | 200 and 200 | 1.014 | +0.21 | method A 1.021, draws 1.038, referral 1.000, censoring 0.997 |
| B4_ns_ps | 5.000 | - | 24.20 (23.05 to 25.46) | none: method A has no figure for pfet_g5v0d10v5 0.42/0.5 | - | - | - | - |
| B4_ns_pl | 5.000 | - | 13.67 (13.02 to 14.38) | none: method A has no figure for pfet_g5v0d10v5 3.0/1.0 | - | - | - | - |
| B4_nl_ps | 5.000 | - | 10.04 (9.56 to 10.56) | none: method A has no figure for pfet_g5v0d10v5 0.42/0.5 | - | - | - | - |
| B4_nl_pl | 5.000 | - | 6.11 (5.81 to 6.42) | none: method A has no figure for pfet_g5v0d10v5 3.0/1.0 | - | - | - | - |

| structure | size | method B (mV) | method A (mV) | pairs | z | factors |
|---|---|---|---|---|---|---|
| B1 | nfet_01v8 0.42/0.15 | 52.22 (49.48 to 54.83) | 54.33 +- 1.22 | 1000 | -0.73 | method A 0.991, draws 1.017, inversion 0.937 |
| B1 | pfet_01v8_hvt 0.42/0.15 | 23.24 (21.94 to 24.60) | 21.56 +- 0.48 | 1000 | +1.21 | method A 0.982, draws 1.020, inversion 1.037 |
| B1 | pfet_01v8_hvt 3.0/0.5 | 2.61 (0.00 to 6.47) | 4.52 +- 0.23 | 200 | -0.50 | method A 1.043, draws 1.028, inversion 0.585 |
| B1 | nfet_01v8 2.0/0.5 | 5.07 (2.62 to 5.73) | 4.01 +- 0.20 | 200 | +0.43 | method A 0.943, draws 0.991, inversion 1.203 |
| B2 | nfet_01v8 0.42/0.15 | 59.81 (56.48 to 62.96) | 54.33 +- 1.22 | 1000 | +1.55 | method A 0.991, draws 1.033, inversion 1.056 |
| B2 | pfet_01v8 0.42/0.15 | 22.52 (21.30 to 23.69) | 22.39 +- 1.12 | 200 | +0.08 | method A 0.942, draws 0.998, inversion 0.950 |
| B2 | pfet_01v8 3.0/0.5 | 5.54 (2.61 to 7.36) | 5.01 +- 0.25 | 200 | +0.18 | method A 1.006, draws 0.983, inversion 1.133 |
| B2 | nfet_01v8 2.0/0.5 | 3.49 (0.00 to 5.07) | 4.01 +- 0.20 | 200 | -0.33 | method A 0.943, draws 0.976, inversion 0.840 |
| B3 | nfet_01v8_lvt 0.42/0.15 | 21.79 (20.97 to 22.59) | 21.77 +- 1.09 | 200 | +0.02 | method A 1.048, draws 1.080, inversion 0.971 |
| B3 | pfet_01v8 0.42/0.15 | 21.83 (20.82 to 22.79) | 22.39 +- 1.12 | 200 | -0.38 | method A 0.942, draws 0.959, inversion 0.958 |
| B3 | pfet_01v8 3.0/0.5 | 0.00 (0.00 to 3.96) | 5.01 +- 0.25 | 200 | -1.26 | method A 1.006, draws 0.963, inversion 0.000 |
| B3 | nfet_01v8_lvt 2.0/0.5 | 6.48 (5.82 to 6.81) | 5.25 +- 0.26 | 200 | +1.74 | method A 1.027, draws 1.049, inversion 1.207 |
| B4 | nfet_g5v0d10v5 0.42/0.5 | 17.89 (17.11 to 18.64) | 19.21 +- 0.96 | 200 | -1.08 | method A 1.097, draws 1.041, inversion 0.981 |
| B4 | pfet_g5v0d10v5 0.42/0.5 | 25.69 (24.46 to 26.85) | none: not in method A | - | - | - |
| B4 | pfet_g5v0d10v5 3.0/1.0 | 7.31 (4.53 to 9.29) | none: not in method A | - | - | - |
| B4 | nfet_g5v0d10v5 3.0/1.0 | 4.55 (2.85 to 5.76) | 4.42 +- 0.22 | 200 | +0.08 | method A 0.873, draws 0.929, inversion 0.967 |

2 of 34 comparisons with method A and the truth bench lie beyond 2.0 standard errors. reports/findings.md lists them with their causes.
