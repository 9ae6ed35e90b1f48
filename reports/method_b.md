# Method B

Written by bin/abmis report method_b from build/methodb/result.tcl of run '.ci/run on a clean clone of commit d9fdba4, 2 cores, 2026-12-20'. Every figure below comes from that run's ngspice sessions.

## Structures

Each sizing holds 200 structures with mismatch on. The gain AV is the slope of the nominal stage-two curve where its output equals its input, and the operating-point gain is -(gm_n + gm_p)/(gds_n + gds_p) of the nominal structure. Weights are |dV1/d delvto| of the stage-one devices. A sample is clipped when V2 lies within 10% of the supply from a rail. Offsets u are input-referred through the nominal curve, in mV, with 68% intervals. The tables show the supplies 0.1 V apart on the 1.8 V sweeps and 0.5 V apart on the 5 V sweeps. The inversion uses every supply.

### B1_ns_ps: nfet_01v8 0.42/0.15 and pfet_01v8_hvt 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.580 | -22.81 | -22.83 | 0.572 | 0.362 | 56.5% | 57.33 (52.54 to 62.83) | 46.10 (40.80 to 52.36) | 641.50 | not applicable, 56.5% clipped | +106.83 |
| 1.680 | -21.93 | -21.96 | 0.592 | 0.339 | 54.5% | 62.09 (57.04 to 67.87) | 49.31 (43.75 to 55.86) | 664.38 | not applicable, 54.5% clipped | +110.73 |
| 1.780 | -21.02 | -21.05 | 0.614 | 0.314 | 50.0% | 65.27 (60.26 to 70.97) | 52.04 (46.32 to 58.75) | 683.68 | not applicable, 50.0% clipped | +114.06 |
| 1.800 | -20.84 | -20.87 | 0.618 | 0.309 | 49.5% | 66.46 (61.39 to 72.22) | 53.15 (47.30 to 60.00) | 687.03 | not applicable, 49.5% clipped | +114.62 |

### B1_ns_pl: nfet_01v8 0.42/0.15 and pfet_01v8_hvt 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.760 | -33.32 | -33.27 | 0.526 | 0.452 | 55.5% | 37.71 (34.61 to 41.27) | 35.18 (30.94 to 40.20) | 703.84 | not applicable, 55.5% clipped | +158.75 |
| 1.800 | -33.00 | -32.94 | 0.525 | 0.453 | 54.5% | 38.01 (34.92 to 41.54) | 35.13 (30.98 to 40.03) | 711.98 | not applicable, 54.5% clipped | +157.35 |

### B1_nl_ps: nfet_01v8 2.0/0.5 and pfet_01v8_hvt 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.480 | -59.28 | -59.12 | 0.598 | 0.345 | 35.5% | 12.78 (11.95 to 13.70) | 12.52 (11.27 to 13.95) | 484.04 | not applicable, 35.5% clipped | +22.11 |
| 1.580 | -60.30 | -59.99 | 0.628 | 0.313 | 26.5% | 11.57 (10.88 to 12.32) | 11.72 (10.60 to 12.99) | 477.47 | not applicable, 26.5% clipped | +17.93 |
| 1.680 | -59.58 | -59.10 | 0.657 | 0.282 | 20.0% | 10.74 (10.14 to 11.40) | 10.37 (9.44 to 11.42) | 458.25 | not applicable, 20.0% clipped | +13.42 |
| 1.780 | -57.55 | -56.90 | 0.679 | 0.257 | 13.0% | 9.88 (9.36 to 10.45) | 9.28 (8.46 to 10.20) | 433.17 | not applicable, 13.0% clipped | +9.80 |
| 1.800 | -57.04 | -56.36 | 0.683 | 0.253 | 12.5% | 9.78 (9.27 to 10.35) | 9.13 (8.31 to 10.04) | 427.94 | not applicable, 12.5% clipped | +9.25 |

### B1_nl_pl: nfet_01v8 2.0/0.5 and pfet_01v8_hvt 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.640 | -162.44 | -162.36 | 0.556 | 0.428 | 28.0% | 4.38 (4.11 to 4.67) | 4.26 (3.84 to 4.74) | 504.24 | not applicable, 28.0% clipped | +111.32 |
| 1.740 | -160.60 | -160.54 | 0.568 | 0.416 | 24.0% | 4.41 (4.16 to 4.70) | 4.54 (4.10 to 5.05) | 511.13 | not applicable, 24.0% clipped | +109.35 |
| 1.800 | -156.23 | -156.23 | 0.575 | 0.409 | 19.0% | 4.37 (4.13 to 4.64) | 4.52 (4.09 to 5.01) | 508.39 | not applicable, 19.0% clipped | +106.72 |

### B2_ns_ps: nfet_01v8 0.42/0.15 and pfet_01v8 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.460 | -19.34 | -19.34 | 0.580 | 0.353 | 51.0% | 55.70 (51.37 to 60.61) | 47.99 (42.70 to 54.20) | 568.92 | not applicable, 51.0% clipped | +29.21 |
| 1.560 | -18.94 | -18.94 | 0.594 | 0.338 | 48.0% | 58.03 (53.68 to 62.95) | 48.06 (43.01 to 53.97) | 590.18 | not applicable, 48.0% clipped | +29.12 |
| 1.660 | -18.45 | -18.46 | 0.611 | 0.318 | 45.0% | 61.65 (57.19 to 66.68) | 48.58 (43.69 to 54.28) | 607.95 | not applicable, 45.0% clipped | +27.27 |
| 1.760 | -17.90 | -17.90 | 0.628 | 0.301 | 37.5% | 61.40 (57.32 to 65.97) | 50.22 (45.31 to 55.91) | 621.27 | not applicable, 37.5% clipped | +24.98 |
| 1.800 | -17.67 | -17.67 | 0.634 | 0.295 | 35.5% | 62.22 (58.17 to 66.74) | 52.16 (47.06 to 58.08) | 625.21 | not applicable, 35.5% clipped | +24.06 |

### B2_ns_pl: nfet_01v8 0.42/0.15 and pfet_01v8 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.680 | -32.10 | -32.06 | 0.518 | 0.463 | 68.5% | 55.66 (50.04 to 62.28) | 61.17 (51.32 to 73.43) | 724.58 | not applicable, 68.5% clipped | +156.43 |
| 1.780 | -31.52 | -31.45 | 0.515 | 0.468 | 66.5% | 56.46 (50.95 to 62.91) | 62.61 (52.86 to 74.67) | 747.40 | not applicable, 66.5% clipped | +153.62 |
| 1.800 | -31.36 | -31.28 | 0.516 | 0.467 | 65.5% | 55.90 (50.54 to 62.16) | 60.17 (51.09 to 71.34) | 751.40 | not applicable, 65.5% clipped | +152.80 |

### B2_nl_ps: nfet_01v8 2.0/0.5 and pfet_01v8 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.360 | -42.63 | -42.46 | 0.609 | 0.334 | 20.5% | 11.49 (10.84 to 12.20) | 11.51 (10.56 to 12.59) | 381.58 | not applicable, 20.5% clipped | +8.22 |
| 1.460 | -44.07 | -43.77 | 0.632 | 0.311 | 14.5% | 10.78 (10.20 to 11.41) | 10.82 (9.96 to 11.80) | 380.30 | not applicable, 14.5% clipped | +7.12 |
| 1.560 | -44.53 | -44.07 | 0.655 | 0.285 | 8.0% | 9.89 (9.39 to 10.44) | 9.51 (8.78 to 10.32) | 368.84 | not applicable, 8.0% clipped | +5.79 |
| 1.660 | -43.97 | -43.34 | 0.674 | 0.264 | 5.0% | 9.29 (8.83 to 9.79) | 9.07 (8.37 to 9.84) | 351.60 | not applicable, 5.0% clipped | +4.61 |
| 1.760 | -42.64 | -41.86 | 0.688 | 0.248 | 4.0% | 8.97 (8.53 to 9.45) | 8.88 (8.17 to 9.67) | 332.51 | not applicable, 4.0% clipped | +3.68 |
| 1.800 | -41.96 | -41.14 | 0.692 | 0.243 | 2.5% | 8.78 (8.36 to 9.25) | 8.39 (7.70 to 9.16) | 324.95 | not applicable, 2.5% clipped | +3.39 |

### B2_nl_pl: nfet_01v8 2.0/0.5 and pfet_01v8 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.580 | -132.11 | -132.07 | 0.551 | 0.437 | 22.5% | 4.35 (4.10 to 4.63) | 4.69 (4.25 to 5.19) | 440.33 | not applicable, 22.5% clipped | +32.59 |
| 1.680 | -131.28 | -131.21 | 0.558 | 0.430 | 20.0% | 4.42 (4.17 to 4.69) | 4.68 (4.26 to 5.16) | 445.24 | not applicable, 20.0% clipped | +29.02 |
| 1.780 | -125.43 | -125.46 | 0.570 | 0.418 | 14.0% | 4.42 (4.18 to 4.68) | 4.39 (4.02 to 4.82) | 436.64 | not applicable, 14.0% clipped | +24.23 |
| 1.800 | -123.90 | -123.86 | 0.573 | 0.415 | 13.0% | 4.42 (4.18 to 4.67) | 4.46 (4.08 to 4.89) | 433.54 | not applicable, 13.0% clipped | +23.21 |

### B3_ns_ps: nfet_01v8_lvt 0.42/0.15 and pfet_01v8 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.380 | -21.93 | -21.93 | 0.576 | 0.332 | 23.0% | 25.28 (23.82 to 26.89) | 26.60 (24.24 to 29.31) | 425.91 | not applicable, 23.0% clipped | +33.10 |
| 1.480 | -22.29 | -22.28 | 0.598 | 0.307 | 18.5% | 25.58 (24.16 to 27.14) | 27.46 (25.04 to 30.23) | 439.53 | not applicable, 18.5% clipped | +34.06 |
| 1.580 | -22.16 | -22.15 | 0.618 | 0.283 | 15.0% | 26.31 (24.89 to 27.86) | 27.14 (24.84 to 29.78) | 446.17 | not applicable, 15.0% clipped | +35.26 |
| 1.680 | -21.64 | -21.61 | 0.630 | 0.266 | 12.0% | 27.44 (26.00 to 29.02) | 28.31 (25.94 to 31.01) | 445.61 | not applicable, 12.0% clipped | +36.41 |
| 1.780 | -20.83 | -20.80 | 0.634 | 0.256 | 6.5% | 27.36 (25.99 to 28.86) | 28.18 (25.90 to 30.78) | 438.75 | not applicable, 6.5% clipped | +37.08 |
| 1.800 | -20.64 | -20.61 | 0.634 | 0.254 | 5.5% | 27.29 (25.93 to 28.77) | 28.13 (25.86 to 30.70) | 436.74 | not applicable, 5.5% clipped | +37.14 |

### B3_ns_pl: nfet_01v8_lvt 0.42/0.15 and pfet_01v8 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.600 | -37.12 | -37.08 | 0.520 | 0.436 | 26.0% | 15.63 (14.71 to 16.66) | 14.94 (13.62 to 16.45) | 457.97 | not applicable, 26.0% clipped | +24.40 |
| 1.700 | -37.68 | -37.59 | 0.527 | 0.428 | 22.0% | 15.62 (14.73 to 16.60) | 15.56 (14.19 to 17.11) | 472.26 | not applicable, 22.0% clipped | +24.57 |
| 1.800 | -37.04 | -36.90 | 0.535 | 0.419 | 19.0% | 16.24 (15.33 to 17.23) | 16.45 (15.02 to 18.07) | 476.18 | not applicable, 19.0% clipped | +24.79 |

### B3_nl_ps: nfet_01v8_lvt 2.0/0.5 and pfet_01v8 0.42/0.15

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.240 | -37.10 | -37.01 | 0.615 | 0.327 | 25.0% | 12.74 (11.99 to 13.56) | 11.96 (10.90 to 13.17) | 358.10 | not applicable, 25.0% clipped | +26.89 |
| 1.340 | -39.03 | -38.84 | 0.637 | 0.305 | 20.5% | 12.07 (11.39 to 12.82) | 11.32 (10.33 to 12.44) | 363.29 | not applicable, 20.5% clipped | +24.08 |
| 1.440 | -40.16 | -39.83 | 0.661 | 0.279 | 15.5% | 11.32 (10.71 to 11.99) | 9.98 (9.11 to 10.96) | 359.14 | not applicable, 15.5% clipped | +20.75 |
| 1.540 | -40.22 | -39.75 | 0.681 | 0.257 | 10.0% | 10.51 (9.97 to 11.10) | 9.62 (8.75 to 10.60) | 348.75 | not applicable, 10.0% clipped | +17.57 |
| 1.640 | -39.40 | -38.80 | 0.695 | 0.241 | 7.0% | 10.10 (9.59 to 10.65) | 9.33 (8.41 to 10.34) | 335.23 | not applicable, 7.0% clipped | +14.78 |
| 1.740 | -38.00 | -37.29 | 0.705 | 0.230 | 5.5% | 9.96 (9.46 to 10.50) | 9.55 (8.54 to 10.69) | 320.91 | not applicable, 5.5% clipped | +12.46 |
| 1.800 | -37.01 | -36.24 | 0.710 | 0.226 | 4.5% | 9.93 (9.44 to 10.47) | 9.72 (8.63 to 10.95) | 312.52 | not applicable, 4.5% clipped | +11.29 |

### B3_nl_pl: nfet_01v8_lvt 2.0/0.5 and pfet_01v8 3.0/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.480 | -92.60 | -92.62 | 0.560 | 0.425 | 21.5% | 5.29 (4.99 to 5.62) | 4.83 (4.32 to 5.38) | 397.83 | not applicable, 21.5% clipped | +79.99 |
| 1.580 | -97.34 | -97.34 | 0.568 | 0.418 | 19.0% | 5.27 (4.98 to 5.59) | 4.79 (4.30 to 5.33) | 414.73 | not applicable, 19.0% clipped | +81.58 |
| 1.680 | -97.54 | -97.58 | 0.581 | 0.406 | 16.5% | 5.42 (5.12 to 5.74) | 4.88 (4.39 to 5.43) | 418.52 | not applicable, 16.5% clipped | +80.08 |
| 1.780 | -93.71 | -93.70 | 0.593 | 0.395 | 10.5% | 5.42 (5.14 to 5.73) | 4.88 (4.39 to 5.43) | 410.06 | not applicable, 10.5% clipped | +75.38 |
| 1.800 | -92.61 | -92.60 | 0.594 | 0.394 | 9.0% | 5.40 (5.13 to 5.71) | 5.01 (4.50 to 5.57) | 407.29 | not applicable, 9.0% clipped | +74.18 |

### B4_ns_ps: nfet_g5v0d10v5 0.42/0.5 and pfet_g5v0d10v5 0.42/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.700 | -32.27 | -32.29 | 0.519 | 0.463 | 29.5% | 23.60 (22.15 to 25.20) | 23.27 (21.17 to 25.68) | 531.48 | not applicable, 29.5% clipped | -49.54 |
| 2.200 | -24.40 | -24.41 | 0.620 | 0.366 | 3.0% | 23.65 (22.49 to 24.91) | 23.55 (21.86 to 25.46) | 456.32 | not applicable, 3.0% clipped | -57.24 |
| 2.700 | -17.99 | -17.98 | 0.633 | 0.356 | 0.0% | 23.28 (22.17 to 24.49) | 25.73 (23.69 to 28.05) | 371.57 | 384.91 | -50.09 |
| 3.200 | -15.18 | -15.17 | 0.629 | 0.365 | 0.0% | 23.51 (22.39 to 24.73) | 26.98 (24.52 to 29.97) | 329.42 | 338.83 | -46.90 |
| 3.700 | -13.72 | -13.71 | 0.625 | 0.375 | 0.0% | 23.77 (22.64 to 25.00) | 24.18 (21.64 to 27.35) | 307.58 | 315.31 | -45.47 |
| 4.200 | -12.91 | -12.90 | 0.622 | 0.384 | 0.0% | 24.00 (22.86 to 25.25) | 23.71 (20.48 to 27.65) | 296.18 | 303.04 | -45.02 |
| 4.700 | -12.46 | -12.43 | 0.620 | 0.392 | 0.0% | 24.21 (23.05 to 25.46) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 290.70 | 297.05 | -45.16 |
| 5.000 | -12.29 | -12.26 | 0.619 | 0.396 | 0.0% | 24.31 (23.15 to 25.57) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 289.23 | 295.37 | -45.43 |

### B4_ns_pl: nfet_g5v0d10v5 0.42/0.5 and pfet_g5v0d10v5 3.0/1.0

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.800 | -43.44 | -43.42 | 0.463 | 0.525 | 21.5% | 15.02 (14.16 to 15.96) | 14.16 (13.01 to 15.46) | 518.32 | not applicable, 21.5% clipped | +66.70 |
| 2.300 | -34.21 | -34.14 | 0.470 | 0.527 | 0.0% | 14.98 (14.26 to 15.76) | 14.99 (14.00 to 16.12) | 448.55 | 465.34 | +50.11 |
| 2.800 | -25.53 | -25.47 | 0.454 | 0.556 | 0.0% | 14.65 (13.95 to 15.41) | 13.99 (12.83 to 15.35) | 349.32 | 357.29 | +30.13 |
| 3.300 | -22.41 | -22.37 | 0.433 | 0.593 | 0.0% | 14.32 (13.63 to 15.06) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 305.65 | 311.25 | +20.55 |
| 3.800 | -21.04 | -21.00 | 0.415 | 0.628 | 0.0% | 14.05 (13.38 to 14.78) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 284.47 | 289.17 | +15.15 |
| 4.300 | -20.33 | -20.30 | 0.400 | 0.658 | 0.0% | 13.86 (13.20 to 14.58) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 273.27 | 277.36 | +11.72 |
| 4.800 | -19.93 | -19.91 | 0.388 | 0.685 | 0.0% | 13.74 (13.08 to 14.45) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 266.94 | 270.59 | +9.40 |
| 5.000 | -19.81 | -19.79 | 0.384 | 0.694 | 0.0% | 13.70 (13.05 to 14.41) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 265.17 | 268.67 | +8.69 |

### B4_nl_ps: nfet_g5v0d10v5 3.0/1.0 and pfet_g5v0d10v5 0.42/0.5

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.800 | -92.96 | -92.77 | 0.612 | 0.389 | 55.5% | 18.51 (16.99 to 20.25) | 16.89 (14.75 to 19.46) | 668.35 | not applicable, 55.5% clipped | -57.72 |
| 2.300 | -61.97 | -61.51 | 0.750 | 0.254 | 8.5% | 11.87 (11.27 to 12.53) | 13.02 (11.90 to 14.27) | 530.54 | not applicable, 8.5% clipped | -62.55 |
| 2.800 | -45.73 | -45.26 | 0.781 | 0.227 | 1.0% | 11.13 (10.60 to 11.72) | 13.42 (11.83 to 15.25) | 425.22 | 453.84 | -48.82 |
| 3.300 | -38.28 | -37.79 | 0.794 | 0.217 | 0.0% | 10.70 (10.19 to 11.25) | 12.93 (11.37 to 15.00) | 367.84 | 386.74 | -38.66 |
| 3.800 | -34.28 | -33.80 | 0.805 | 0.209 | 0.0% | 10.47 (9.97 to 11.01) | 12.15 (10.78 to 13.94) | 332.92 | 346.92 | -32.09 |
| 4.300 | -31.91 | -31.42 | 0.814 | 0.202 | 0.0% | 10.28 (9.79 to 10.81) | 12.00 (10.64 to 13.77) | 310.13 | 321.32 | -27.83 |
| 4.800 | -30.38 | -29.90 | 0.822 | 0.197 | 0.0% | 10.12 (9.64 to 10.65) | 11.83 (10.46 to 13.63) | 294.40 | 303.81 | -24.98 |
| 5.000 | -29.93 | -29.45 | 0.825 | 0.195 | 0.0% | 10.07 (9.59 to 10.59) | 11.68 (10.31 to 13.50) | 289.43 | 298.31 | -24.12 |

### B4_nl_pl: nfet_g5v0d10v5 3.0/1.0 and pfet_g5v0d10v5 3.0/1.0

| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma dV | half-normal sigma dV | mean dV |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.900 | -165.07 | -165.20 | 0.542 | 0.462 | 32.0% | 6.33 (5.93 to 6.77) | 5.53 (5.02 to 6.11) | 595.97 | not applicable, 32.0% clipped | +24.58 |
| 2.400 | -86.95 | -86.93 | 0.624 | 0.389 | 0.0% | 5.69 (5.42 to 5.98) | 5.75 (5.32 to 6.23) | 420.69 | 440.67 | +7.63 |
| 2.900 | -56.65 | -56.62 | 0.641 | 0.383 | 0.0% | 5.73 (5.46 to 6.03) | 5.47 (4.93 to 6.13) | 303.65 | 311.44 | +3.63 |
| 3.400 | -44.55 | -44.52 | 0.647 | 0.390 | 0.0% | 5.82 (5.54 to 6.12) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 250.02 | 254.64 | +2.19 |
| 3.900 | -38.20 | -38.17 | 0.652 | 0.396 | 0.0% | 5.92 (5.63 to 6.22) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 220.79 | 224.15 | +1.49 |
| 4.400 | -34.40 | -34.36 | 0.658 | 0.403 | 0.0% | 6.01 (5.72 to 6.32) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 203.30 | 206.04 | +1.06 |
| 4.900 | -31.93 | -31.88 | 0.664 | 0.409 | 0.0% | 6.09 (5.80 to 6.41) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 192.25 | 194.65 | +0.76 |
| 5.000 | -31.54 | -31.49 | 0.665 | 0.410 | 0.0% | 6.11 (5.82 to 6.43) | none: abmis: central_fraction: all 200 samples lie inside their windows, so sigma would be zero | 190.57 | 192.91 | +0.71 |

## Inversion

Device sigma VT from the weighted non-negative least squares over every usable supply of the four sizings of a structure, with 68% profile intervals. A beta entry is the combined current-factor sigma of one sizing, sqrt(sigma_beta_n^2 + sigma_beta_p^2), in percent; the kit has no current-factor mismatch, so a beta sigma above zero is the method's error. A sigma driven to zero is reported as zero with its bound.

B1: 41 supplies for 8 unknowns.

| unknown | sigma | interval |
|---|---|---|
| nfet_01v8 0.42/0.15 | 51.088 mV | 46.291 to 54.946 |
| pfet_01v8_hvt 0.42/0.15 | 24.711 mV | 20.972 to 27.817 |
| pfet_01v8_hvt 3.0/0.5 | 4.840 mV | 0.000 to 7.776 |
| nfet_01v8 2.0/0.5 | 4.069 mV | 0.000 to 5.763 |
| beta ns_ps | 168.978 % | 119.336 to 207.045 |
| beta ns_pl | 0.000 % (zero) | 0.000 to 195.735 |
| beta nl_ps | 0.000 % (zero) | 0.000 to 15.805 |
| beta nl_pl | 2.939 % | 0.000 to 10.982 |

B2: 60 supplies for 8 unknowns.

| unknown | sigma | interval |
|---|---|---|
| nfet_01v8 0.42/0.15 | 66.113 mV | 59.732 to 70.742 |
| pfet_01v8 0.42/0.15 | 23.767 mV | 18.831 to 25.502 |
| pfet_01v8 3.0/0.5 | 6.914 mV | 0.000 to 7.595 |
| nfet_01v8 2.0/0.5 | 1.103 mV | 0.000 to 5.770 |
| beta ns_ps | 0.000 % (zero) | 0.000 to 74.453 |
| beta ns_pl | 141.836 % | 0.000 to 225.080 |
| beta nl_ps | 4.542 % | 0.000 to 10.212 |
| beta nl_pl | 3.864 % | 0.000 to 7.724 |

B3: 79 supplies for 8 unknowns.

| unknown | sigma | interval |
|---|---|---|
| nfet_01v8_lvt 0.42/0.15 | 20.277 mV | 18.487 to 22.093 |
| pfet_01v8 0.42/0.15 | 27.326 mV | 21.824 to 30.089 |
| pfet_01v8 3.0/0.5 | 7.580 mV | 0.000 to 9.407 |
| nfet_01v8_lvt 2.0/0.5 | 3.146 mV | 0.000 to 6.725 |
| beta ns_ps | 38.888 % | 29.321 to 46.647 |
| beta ns_pl | 0.000 % (zero) | 0.000 to 24.343 |
| beta nl_ps | 2.993 % | 0.000 to 9.830 |
| beta nl_pl | 4.139 % | 0.000 to 7.319 |

B4: 132 supplies for 8 unknowns.

| unknown | sigma | interval |
|---|---|---|
| nfet_g5v0d10v5 0.42/0.5 | 18.436 mV | 15.747 to 21.343 |
| pfet_g5v0d10v5 0.42/0.5 | 30.065 mV | 24.432 to 33.823 |
| pfet_g5v0d10v5 3.0/1.0 | 8.749 mV | 1.881 to 10.659 |
| nfet_g5v0d10v5 3.0/1.0 | 3.368 mV | 0.000 to 6.252 |
| beta ns_ps | 0.000 % (zero) | 0.000 to 1.545 |
| beta ns_pl | 0.000 % (zero) | 0.000 to 1.369 |
| beta nl_ps | 1.058 % | 0.000 to 1.800 |
| beta nl_pl | 0.000 % (zero) | 0.000 to 0.514 |

## Method A against method B

Recovered sigma VT of each size against method A's kit-referred sigma of the same size, in mV with 68% intervals.

| structure | size | method B | method A | intervals overlap |
|---|---|---|---|---|
| B1 | nfet_01v8 0.42/0.15 | 51.09 (46.29 to 54.95) | 52.02 (49.61 to 54.82) | yes |
| B1 | pfet_01v8_hvt 0.42/0.15 | 24.71 (20.97 to 27.82) | 22.25 (21.22 to 23.45) | yes |
| B1 | pfet_01v8_hvt 3.0/0.5 | 4.84 (0.00 to 7.78) | 4.52 (4.32 to 4.77) | yes |
| B1 | nfet_01v8 2.0/0.5 | 4.07 (0.00 to 5.76) | 4.01 (3.83 to 4.23) | yes |
| B2 | nfet_01v8 0.42/0.15 | 66.11 (59.73 to 70.74) | 52.02 (49.61 to 54.82) | no |
| B2 | pfet_01v8 0.42/0.15 | 23.77 (18.83 to 25.50) | 22.40 (21.36 to 23.60) | yes |
| B2 | pfet_01v8 3.0/0.5 | 6.91 (0.00 to 7.59) | 5.01 (4.78 to 5.28) | yes |
| B2 | nfet_01v8 2.0/0.5 | 1.10 (0.00 to 5.77) | 4.01 (3.83 to 4.23) | yes |
| B3 | nfet_01v8_lvt 0.42/0.15 | 20.28 (18.49 to 22.09) | 21.77 (20.77 to 22.95) | yes |
| B3 | pfet_01v8 0.42/0.15 | 27.33 (21.82 to 30.09) | 22.40 (21.36 to 23.60) | yes |
| B3 | pfet_01v8 3.0/0.5 | 7.58 (0.00 to 9.41) | 5.01 (4.78 to 5.28) | yes |
| B3 | nfet_01v8_lvt 2.0/0.5 | 3.15 (0.00 to 6.72) | 5.25 (5.01 to 5.53) | yes |
| B4 | nfet_g5v0d10v5 0.42/0.5 | 18.44 (15.75 to 21.34) | 19.21 (18.32 to 20.25) | yes |
| B4 | pfet_g5v0d10v5 0.42/0.5 | 30.07 (24.43 to 33.82) | not in method A | not compared |
| B4 | pfet_g5v0d10v5 3.0/1.0 | 8.75 (1.88 to 10.66) | not in method A | not compared |
| B4 | nfet_g5v0d10v5 3.0/1.0 | 3.37 (0.00 to 6.25) | 4.42 (4.21 to 4.65) | yes |

The input-referred sigma measured by method B agrees with the value predicted from method A's sigmas, within the combined intervals, at 121 of 180 sizing and supply points. reports/findings.md lists the others.
