# Method A

Written by bin/abmis report method_a from build/methoda/result.tcl and build/truth/sigmas.tcl of run '.ci/run on a clean clone of commit ae4c07e, 2 cores, 2026-12-20'. Every figure below comes from that run's ngspice sessions.

## Sigma VT at 1 nA per square, base bias

Pair and device sigma are the paper's, sigma(x) over gm/ID. The kit-referred sigma divides by kappa as well. Intervals are 68%, from the chi-squared distribution. The truth ratio is the kit-referred sigma over the truth bench's, with its 99.9% interval from the F distribution.

| run | pairs | gm/ID (1/V) | kappa | pair sigma (mV) | device sigma (mV) | kit-referred sigma (mV) | truth (mV) | truth ratio | interval | check |
|---|---|---|---|---|---|---|---|---|---|---|
| study_nfet_01v8_0.42_0.15 | 200 | 27.08 | 1.0157 | 74.72 (71.26 to 78.74) | 52.84 (50.39 to 55.68) | 52.02 (49.61 to 54.82) | 55.51 | 0.937 | 0.812 to 1.218 | pass |
| study_nfet_01v8_0.65_0.15 | 200 | 25.95 | 1.0080 | 41.51 (39.59 to 43.74) | 29.35 (27.99 to 30.93) | 29.12 (27.77 to 30.69) | 30.59 | 0.952 | 0.812 to 1.218 | pass |
| study_nfet_01v8_1.3_0.3 | 200 | 26.16 | 0.9946 | 11.71 (11.17 to 12.34) | 8.28 (7.90 to 8.73) | 8.32 (7.94 to 8.77) | 8.40 | 0.991 | 0.812 to 1.218 | pass |
| study_nfet_01v8_2.0_0.5 | 200 | 25.79 | 0.9928 | 5.63 (5.37 to 5.94) | 3.98 (3.80 to 4.20) | 4.01 (3.83 to 4.23) | 4.10 | 0.979 | 0.812 to 1.218 | pass |
| study_pfet_01v8_hvt_0.42_0.15 | 200 | 19.60 | 0.9296 | 29.26 (27.90 to 30.83) | 20.69 (19.73 to 21.80) | 22.25 (21.22 to 23.45) | 21.76 | 1.023 | 0.812 to 1.218 | pass |
| study_pfet_01v8_hvt_1.0_0.15 | 200 | 21.04 | 0.9390 | 16.63 (15.86 to 17.53) | 11.76 (11.22 to 12.39) | 12.53 (11.95 to 13.20) | 14.60 | 0.858 | 0.812 to 1.218 | pass |
| study_pfet_01v8_hvt_2.0_0.3 | 200 | 23.47 | 0.9942 | 9.91 (9.45 to 10.44) | 7.00 (6.68 to 7.38) | 7.05 (6.72 to 7.42) | 7.52 | 0.937 | 0.812 to 1.218 | pass |
| study_pfet_01v8_hvt_3.0_0.5 | 200 | 23.36 | 0.9914 | 6.34 (6.05 to 6.69) | 4.49 (4.28 to 4.73) | 4.52 (4.32 to 4.77) | 4.27 | 1.061 | 0.812 to 1.218 | pass |
| study_nfet_01v8_lvt_0.42_0.15 | 200 | 24.29 | 0.9702 | 29.88 (28.49 to 31.48) | 21.13 (20.15 to 22.26) | 21.77 (20.77 to 22.95) | 23.01 | 0.946 | 0.812 to 1.218 | pass |
| study_nfet_01v8_lvt_0.84_0.3 | 200 | 27.21 | 0.9845 | 14.68 (14.00 to 15.47) | 10.38 (9.90 to 10.94) | 10.54 (10.05 to 11.11) | 10.65 | 0.990 | 0.812 to 1.218 | pass |
| study_nfet_01v8_lvt_2.0_0.5 | 200 | 27.18 | 0.9945 | 7.39 (7.04 to 7.78) | 5.22 (4.98 to 5.50) | 5.25 (5.01 to 5.53) | 5.36 | 0.980 | 0.812 to 1.218 | pass |
| study_pfet_01v8_0.42_0.15 | 200 | 14.33 | 0.9227 | 29.23 (27.87 to 30.80) | 20.67 (19.71 to 21.78) | 22.40 (21.36 to 23.60) | 22.15 | 1.011 | 0.812 to 1.218 | pass |
| study_pfet_01v8_1.0_0.15 | 200 | 14.16 | 0.9063 | 19.14 (18.25 to 20.17) | 13.53 (12.91 to 14.26) | 14.93 (14.24 to 15.73) | 14.22 | 1.050 | 0.812 to 1.218 | pass |
| study_pfet_01v8_3.0_0.5 | 200 | 20.29 | 0.9983 | 7.07 (6.74 to 7.45) | 5.00 (4.77 to 5.27) | 5.01 (4.78 to 5.28) | 4.95 | 1.012 | 0.812 to 1.218 | pass |
| study_nfet_g5v0d10v5_0.42_0.5 | 200 | 16.24 | 1.0054 | 27.32 (26.05 to 28.79) | 19.32 (18.42 to 20.36) | 19.21 (18.32 to 20.25) | 17.51 | 1.097 | 0.812 to 1.218 | pass |
| study_nfet_g5v0d10v5_1.0_1.0 | 200 | 16.71 | 1.0033 | 11.49 (10.96 to 12.11) | 8.12 (7.75 to 8.56) | 8.10 (7.72 to 8.53) | 8.69 | 0.932 | 0.812 to 1.218 | pass |
| study_nfet_g5v0d10v5_3.0_1.0 | 200 | 17.44 | 1.0033 | 6.26 (5.97 to 6.60) | 4.43 (4.22 to 4.67) | 4.42 (4.21 to 4.65) | 4.23 | 1.044 | 0.812 to 1.218 | pass |
| cell_nfet_01v8_0.42_0.15 | 1000 | 27.08 | 1.0157 | 78.05 (76.37 to 79.85) | 55.19 (54.00 to 56.46) | 54.34 (53.17 to 55.59) | 55.51 | 0.979 | 0.874 to 1.152 | pass |
| cell_nfet_01v8_0.65_0.15 | 1000 | 25.95 | 1.0080 | 44.21 (43.26 to 45.23) | 31.26 (30.59 to 31.98) | 31.02 (30.35 to 31.73) | 30.59 | 1.014 | 0.874 to 1.152 | pass |
| cell_pfet_01v8_hvt_0.42_0.15 | 1000 | 19.59 | 0.9296 | 28.37 (27.76 to 29.02) | 20.06 (19.63 to 20.52) | 21.58 (21.11 to 22.07) | 21.76 | 0.991 | 0.874 to 1.152 | pass |
| cell_pfet_01v8_hvt_1.0_0.15 | 1000 | 21.05 | 0.9390 | 18.72 (18.31 to 19.15) | 13.23 (12.95 to 13.54) | 14.09 (13.79 to 14.42) | 14.60 | 0.965 | 0.874 to 1.152 | pass |

## gm/ID against ngspice

Our gm/ID, the second-order log derivative of the nominal sweep, against ngspice's gm/id of the same sweep, at the reading point of each device's smallest size. The limit is 2%.

| device | size | ours (1/V) | ngspice (1/V) | difference | check |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 26.959 | 26.969 | 0.04% | pass |
| pfet_01v8_hvt | 0.42/0.15 | 19.378 | 19.384 | 0.03% | pass |
| nfet_01v8_lvt | 0.42/0.15 | 24.269 | 24.278 | 0.04% | pass |
| pfet_01v8 | 0.42/0.15 | 14.252 | 14.256 | 0.03% | pass |
| nfet_g5v0d10v5 | 0.42/0.5 | 16.248 | 16.297 | 0.30% | pass |

## Current mismatch and delta

sigma(x) is the working quantity. sigma(delta) is the paper's, which saturates as 2 tanh(x/2) once sigma(x) nears one. The low-pass corner I0 fits sigma(x) = sigma0 (1 + I/I0)^(-1/2) above the leakage floor, with a jackknife interval over 10 groups of pairs. The paper found I0 between 0.1 and 2 uA per square.

| run | sigma(x) | sigma(delta) | delta over x | sigma0 | I0 (uA per square) | I0 interval | corner inside the data |
|---|---|---|---|---|---|---|---|
| study_nfet_01v8_0.42_0.15 | 2.0233 | 1.2788 | 0.632 | 1.9085 | 0.336 | 0.3252 to 0.3472 | yes |
| study_nfet_01v8_0.65_0.15 | 1.0771 | 0.8821 | 0.819 | 1.0229 | 0.3366 | 0.3322 to 0.3411 | yes |
| study_nfet_01v8_1.3_0.3 | 0.3063 | 0.2997 | 0.979 | 0.2920 | 0.4534 | 0.4523 to 0.4545 | yes |
| study_nfet_01v8_2.0_0.5 | 0.1453 | 0.1447 | 0.996 | 0.1383 | 0.5862 | 0.5849 to 0.5874 | yes |
| study_pfet_01v8_hvt_0.42_0.15 | 0.5735 | 0.5294 | 0.923 | 0.6166 | 0.1357 | 0.1345 to 0.1369 | yes |
| study_pfet_01v8_hvt_1.0_0.15 | 0.3499 | 0.3394 | 0.970 | 0.3585 | 0.132 | 0.1309 to 0.133 | yes |
| study_pfet_01v8_hvt_2.0_0.3 | 0.2325 | 0.2289 | 0.984 | 0.2241 | 0.2004 | 0.1996 to 0.2011 | yes |
| study_pfet_01v8_hvt_3.0_0.5 | 0.1482 | 0.1474 | 0.994 | 0.1410 | 0.2267 | 0.2258 to 0.2276 | yes |
| study_nfet_01v8_lvt_0.42_0.15 | 0.7256 | 0.6568 | 0.905 | 0.7068 | 0.3164 | 0.3111 to 0.3218 | yes |
| study_nfet_01v8_lvt_0.84_0.3 | 0.3994 | 0.3842 | 0.962 | 0.3798 | 0.4147 | 0.4113 to 0.418 | yes |
| study_nfet_01v8_lvt_2.0_0.5 | 0.2008 | 0.1988 | 0.990 | 0.1923 | 0.5466 | 0.5451 to 0.5481 | yes |
| study_pfet_01v8_0.42_0.15 | 0.4188 | 0.4044 | 0.966 | 0.4907 | 0.2406 | 0.2393 to 0.2418 | yes |
| study_pfet_01v8_1.0_0.15 | 0.2709 | 0.2664 | 0.983 | 0.3205 | 0.197 | 0.1963 to 0.1978 | yes |
| study_pfet_01v8_3.0_0.5 | 0.1435 | 0.1428 | 0.995 | 0.1550 | 0.255 | 0.2546 to 0.2554 | yes |
| study_nfet_g5v0d10v5_0.42_0.5 | 0.4437 | 0.4218 | 0.951 | 0.4437 | 0.2587 | 0.2567 to 0.2607 | yes |
| study_nfet_g5v0d10v5_1.0_1.0 | 0.1920 | 0.1903 | 0.991 | 0.1934 | 0.3825 | 0.3819 to 0.3832 | yes |
| study_nfet_g5v0d10v5_3.0_1.0 | 0.1093 | 0.1090 | 0.997 | 0.1095 | 0.3474 | 0.347 to 0.3478 | yes |
| cell_nfet_01v8_0.42_0.15 | 2.1137 | 1.2978 | 0.614 | 1.9918 | 0.3411 | 0.3371 to 0.3452 | yes |
| cell_nfet_01v8_0.65_0.15 | 1.1472 | 0.9201 | 0.802 | 1.0864 | 0.3403 | 0.3378 to 0.3428 | yes |
| cell_pfet_01v8_hvt_0.42_0.15 | 0.5558 | 0.5201 | 0.936 | 0.5950 | 0.1372 | 0.1367 to 0.1378 | yes |
| cell_pfet_01v8_hvt_1.0_0.15 | 0.3940 | 0.3798 | 0.964 | 0.4043 | 0.1314 | 0.1311 to 0.1317 | yes |

## Sigma VT against current per square

Device sigma VT (mV), the paper's quantity, at each decade of current per square above the leakage floor, base bias.

| run | 1e-12 A | 1e-11 A | 1e-10 A | 1e-09 A | 1e-08 A | 1e-07 A | 1e-06 A | 1e-05 A | 0.0001 A |
|---|---|---|---|---|---|---|---|---|---|
| study_nfet_01v8_0.42_0.15 | below floor | 54.06 | 53.0 | 52.84 | 52.81 | 52.85 | 53.25 | 55.7 | below floor |
| study_nfet_01v8_0.65_0.15 | 29.92 | 29.41 | 29.36 | 29.35 | 29.35 | 29.39 | 29.54 | 30.46 | below floor |
| study_nfet_01v8_1.3_0.3 | 8.32 | 8.29 | 8.28 | 8.28 | 8.27 | 8.27 | 8.26 | 8.36 | below floor |
| study_nfet_01v8_2.0_0.5 | 4.0 | 3.99 | 3.99 | 3.98 | 3.98 | 3.98 | 3.97 | 4.01 | 5.13 |
| study_pfet_01v8_hvt_0.42_0.15 | 22.0 | 21.23 | 21.02 | 20.69 | 20.49 | 20.37 | 19.5 | 20.93 | below floor |
| study_pfet_01v8_hvt_1.0_0.15 | 11.92 | 11.93 | 11.9 | 11.76 | 11.53 | 11.46 | 11.14 | 12.19 | below floor |
| study_pfet_01v8_hvt_2.0_0.3 | 7.0 | 7.01 | 7.01 | 7.0 | 6.99 | 6.99 | 7.01 | 7.33 | below floor |
| study_pfet_01v8_hvt_3.0_0.5 | 4.49 | 4.49 | 4.49 | 4.49 | 4.48 | 4.48 | 4.46 | 4.56 | below floor |
| study_nfet_01v8_lvt_0.42_0.15 | 21.38 | 21.14 | 21.14 | 21.13 | 21.1 | 21.06 | 21.02 | 20.74 | below floor |
| study_nfet_01v8_lvt_0.84_0.3 | 10.36 | 10.38 | 10.38 | 10.38 | 10.37 | 10.36 | 10.35 | 10.34 | below floor |
| study_nfet_01v8_lvt_2.0_0.5 | 5.22 | 5.22 | 5.22 | 5.22 | 5.22 | 5.22 | 5.22 | 5.28 | 6.64 |
| study_pfet_01v8_0.42_0.15 | below floor | 21.33 | 21.12 | 20.67 | 20.55 | 20.71 | 20.28 | 20.35 | below floor |
| study_pfet_01v8_1.0_0.15 | below floor | 14.04 | 13.76 | 13.53 | 13.57 | 13.64 | 13.01 | 12.47 | below floor |
| study_pfet_01v8_3.0_0.5 | 5.02 | 5.01 | 5.0 | 5.0 | 5.0 | 5.01 | 5.02 | 5.27 | below floor |
| study_nfet_g5v0d10v5_0.42_0.5 | below floor | 19.5 | 19.33 | 19.32 | 19.31 | 19.3 | 19.27 | 19.43 | 20.6 |
| study_nfet_g5v0d10v5_1.0_1.0 | below floor | 8.13 | 8.13 | 8.12 | 8.12 | 8.12 | 8.13 | 8.22 | 8.77 |
| study_nfet_g5v0d10v5_3.0_1.0 | below floor | 4.43 | 4.43 | 4.43 | 4.43 | 4.43 | 4.44 | 4.49 | 4.78 |
| cell_nfet_01v8_0.42_0.15 | below floor | 56.12 | 55.26 | 55.19 | 55.18 | 55.29 | 55.93 | 58.65 | below floor |
| cell_nfet_01v8_0.65_0.15 | 31.76 | 31.27 | 31.26 | 31.26 | 31.27 | 31.32 | 31.53 | 32.54 | below floor |
| cell_pfet_01v8_hvt_0.42_0.15 | 20.73 | 20.51 | 20.38 | 20.06 | 19.76 | 19.75 | 18.97 | 20.28 | below floor |
| cell_pfet_01v8_hvt_1.0_0.15 | 13.47 | 13.45 | 13.39 | 13.23 | 12.99 | 12.9 | 12.53 | 13.72 | below floor |

## Bias sets

Ratios of sigma(x) at the reading point to the base bias, with jackknife errors, and the same ratio of device sigma VT. The paper saw hardly any drain dependence and a mean worsening of 50% with 1 V of substrate bias.

| run | VDS (V) | VSB (V) | kind | sigma(x) ratio | error | sigma VT ratio |
|---|---|---|---|---|---|---|
| study_nfet_01v8_0.42_0.15 | 1.8 | 0 | drain | 0.981 | 0.0007 | 1.001 |
| study_nfet_01v8_0.42_0.15 | 0.9 | 0.9 | body | 1.066 | 0.0006 | 1.004 |
| study_nfet_01v8_0.42_0.15 | 1.8 | 0.9 | both | 1.027 | 0.0012 | 1.005 |
| study_nfet_01v8_0.65_0.15 | 1.8 | 0 | drain | 0.984 | 0.0002 | 1.000 |
| study_nfet_01v8_0.65_0.15 | 0.9 | 0.9 | body | 1.079 | 0.0001 | 1.003 |
| study_nfet_01v8_0.65_0.15 | 1.8 | 0.9 | both | 1.043 | 0.0002 | 1.003 |
| study_nfet_01v8_1.3_0.3 | 1.8 | 0 | drain | 0.999 | 0.0000 | 1.000 |
| study_nfet_01v8_1.3_0.3 | 0.9 | 0.9 | body | 1.099 | 0.0001 | 1.007 |
| study_nfet_01v8_1.3_0.3 | 1.8 | 0.9 | both | 1.094 | 0.0000 | 1.007 |
| study_nfet_01v8_2.0_0.5 | 1.8 | 0 | drain | 1.000 | 0.0000 | 1.000 |
| study_nfet_01v8_2.0_0.5 | 0.9 | 0.9 | body | 1.110 | 0.0000 | 1.008 |
| study_nfet_01v8_2.0_0.5 | 1.8 | 0.9 | both | 1.110 | 0.0000 | 1.008 |
| study_pfet_01v8_hvt_0.42_0.15 | 1.8 | 0 | drain | 1.029 | 0.0002 | 1.000 |
| study_pfet_01v8_hvt_0.42_0.15 | 0.9 | 0.9 | body | 1.052 | 0.0002 | 1.025 |
| study_pfet_01v8_hvt_0.42_0.15 | 1.8 | 0.9 | both | 1.086 | 0.0004 | 1.023 |
| study_pfet_01v8_hvt_1.0_0.15 | 1.8 | 0 | drain | 1.063 | 0.0002 | 1.002 |
| study_pfet_01v8_hvt_1.0_0.15 | 0.9 | 0.9 | body | 1.050 | 0.0003 | 1.022 |
| study_pfet_01v8_hvt_1.0_0.15 | 1.8 | 0.9 | both | 1.123 | 0.0003 | 1.023 |
| study_pfet_01v8_hvt_2.0_0.3 | 1.8 | 0 | drain | 1.017 | 0.0000 | 1.000 |
| study_pfet_01v8_hvt_2.0_0.3 | 0.9 | 0.9 | body | 1.035 | 0.0003 | 1.009 |
| study_pfet_01v8_hvt_2.0_0.3 | 1.8 | 0.9 | both | 1.057 | 0.0003 | 1.009 |
| study_pfet_01v8_hvt_3.0_0.5 | 1.8 | 0 | drain | 1.003 | 0.0000 | 1.000 |
| study_pfet_01v8_hvt_3.0_0.5 | 0.9 | 0.9 | body | 1.076 | 0.0003 | 1.008 |
| study_pfet_01v8_hvt_3.0_0.5 | 1.8 | 0.9 | both | 1.080 | 0.0003 | 1.008 |
| study_nfet_01v8_lvt_0.42_0.15 | 1.8 | 0 | drain | 1.000 | 0.0001 | 0.999 |
| study_nfet_01v8_lvt_0.42_0.15 | 0.9 | 0.9 | body | 1.075 | 0.0000 | 1.009 |
| study_nfet_01v8_lvt_0.42_0.15 | 1.8 | 0.9 | both | 1.074 | 0.0001 | 1.008 |
| study_nfet_01v8_lvt_0.84_0.3 | 1.8 | 0 | drain | 1.003 | 0.0001 | 1.000 |
| study_nfet_01v8_lvt_0.84_0.3 | 0.9 | 0.9 | body | 1.088 | 0.0001 | 1.009 |
| study_nfet_01v8_lvt_0.84_0.3 | 1.8 | 0.9 | both | 1.091 | 0.0000 | 1.009 |
| study_nfet_01v8_lvt_2.0_0.5 | 1.8 | 0 | drain | 1.003 | 0.0000 | 1.000 |
| study_nfet_01v8_lvt_2.0_0.5 | 0.9 | 0.9 | body | 1.093 | 0.0000 | 1.006 |
| study_nfet_01v8_lvt_2.0_0.5 | 1.8 | 0.9 | both | 1.097 | 0.0000 | 1.006 |
| study_pfet_01v8_0.42_0.15 | 1.8 | 0 | drain | 1.015 | 0.0003 | 0.998 |
| study_pfet_01v8_0.42_0.15 | 0.9 | 0.9 | body | 1.091 | 0.0011 | 1.019 |
| study_pfet_01v8_0.42_0.15 | 1.8 | 0.9 | both | 1.088 | 0.0009 | 1.013 |
| study_pfet_01v8_1.0_0.15 | 1.8 | 0 | drain | 0.991 | 0.0001 | 0.993 |
| study_pfet_01v8_1.0_0.15 | 0.9 | 0.9 | body | 1.126 | 0.0004 | 1.024 |
| study_pfet_01v8_1.0_0.15 | 1.8 | 0.9 | both | 1.111 | 0.0005 | 1.011 |
| study_pfet_01v8_3.0_0.5 | 1.8 | 0 | drain | 1.005 | 0.0000 | 1.000 |
| study_pfet_01v8_3.0_0.5 | 0.9 | 0.9 | body | 1.000 | 0.0001 | 1.008 |
| study_pfet_01v8_3.0_0.5 | 1.8 | 0.9 | both | 1.005 | 0.0001 | 1.008 |
| study_nfet_g5v0d10v5_0.42_0.5 | 5 | 0 | drain | 0.997 | 0.0001 | 1.000 |
| study_nfet_g5v0d10v5_0.42_0.5 | 2.5 | 1.5 | body | 1.185 | 0.0001 | 1.001 |
| study_nfet_g5v0d10v5_0.42_0.5 | 5 | 1.5 | both | 1.181 | 0.0003 | 1.001 |
| study_nfet_g5v0d10v5_1.0_1.0 | 5 | 0 | drain | 0.997 | 0.0000 | 1.000 |
| study_nfet_g5v0d10v5_1.0_1.0 | 2.5 | 1.5 | body | 1.176 | 0.0000 | 1.001 |
| study_nfet_g5v0d10v5_1.0_1.0 | 5 | 1.5 | both | 1.172 | 0.0000 | 1.001 |
| study_nfet_g5v0d10v5_3.0_1.0 | 5 | 0 | drain | 0.998 | 0.0000 | 1.000 |
| study_nfet_g5v0d10v5_3.0_1.0 | 2.5 | 1.5 | body | 1.163 | 0.0000 | 1.001 |
| study_nfet_g5v0d10v5_3.0_1.0 | 5 | 1.5 | both | 1.161 | 0.0000 | 1.001 |
| cell_nfet_01v8_0.42_0.15 | 1.8 | 0 | drain | 0.980 | 0.0003 | 1.000 |
| cell_nfet_01v8_0.42_0.15 | 0.9 | 0.9 | body | 1.065 | 0.0004 | 1.003 |
| cell_nfet_01v8_0.42_0.15 | 1.8 | 0.9 | both | 1.025 | 0.0006 | 1.004 |
| cell_nfet_01v8_0.65_0.15 | 1.8 | 0 | drain | 0.984 | 0.0001 | 1.000 |
| cell_nfet_01v8_0.65_0.15 | 0.9 | 0.9 | body | 1.079 | 0.0001 | 1.003 |
| cell_nfet_01v8_0.65_0.15 | 1.8 | 0.9 | both | 1.043 | 0.0001 | 1.003 |
| cell_pfet_01v8_hvt_0.42_0.15 | 1.8 | 0 | drain | 1.030 | 0.0001 | 1.001 |
| cell_pfet_01v8_hvt_0.42_0.15 | 0.9 | 0.9 | body | 1.051 | 0.0001 | 1.024 |
| cell_pfet_01v8_hvt_0.42_0.15 | 1.8 | 0.9 | both | 1.086 | 0.0002 | 1.024 |
| cell_pfet_01v8_hvt_1.0_0.15 | 1.8 | 0 | drain | 1.063 | 0.0001 | 1.002 |
| cell_pfet_01v8_hvt_1.0_0.15 | 0.9 | 0.9 | body | 1.050 | 0.0001 | 1.022 |
| cell_pfet_01v8_hvt_1.0_0.15 | 1.8 | 0.9 | both | 1.123 | 0.0001 | 1.022 |

## Area scaling

Slope of ln(kit-referred sigma) against ln(WL) over the study runs at the reading point, with its jackknife error, and each size's departure from the fitted line. 1/sqrt(WL) is a slope of -0.5.

| device | slope | error | departures |
|---|---|---|---|
| nfet_01v8 | -0.914 | 0.019 | 0.42/0.15 +10.1%, 0.65/0.15 -8.2%, 1.3/0.3 -6.8%, 2.0/0.5 +6.2% |
| pfet_01v8_hvt | -0.488 | 0.011 | 0.42/0.15 +6.4%, 1.0/0.15 -8.6%, 2.0/0.3 +1.2%, 3.0/0.5 +1.6% |
| nfet_01v8_lvt | -0.514 | 0.032 | 0.42/0.15 +0.4%, 0.84/0.3 -0.8%, 2.0/0.5 +0.4% |
| pfet_01v8 | -0.473 | 0.018 | 0.42/0.15 -0.2%, 1.0/0.15 +0.3%, 3.0/0.5 -0.1% |
| nfet_g5v0d10v5 | -0.553 | 0.025 | 0.42/0.5 +0.0%, 1.0/1.0 -0.1%, 3.0/1.0 +0.0% |

## Same-sample extraction

Each pair's threshold difference inferred from x at the reading point, against the difference of the delvto values read back from the same two instances, in units of the read-back spread. The histogram counts pairs by the size of that error.

| run | read-back spread (mV) | mean error | RMS error | largest error | below 0.005 | 0.005 to 0.01 | 0.01 to 0.02 | 0.02 to 0.05 | 0.05 to 0.1 | 0.1 to 0.2 | 0.2 and above |
|---|---|---|---|---|---|---|---|---|---|---|---|
| study_nfet_01v8_0.42_0.15 | 73.61 | -0.0002 | 0.0118 | 0.0617 | 96 | 47 | 42 | 13 | 2 | 0 | 0 |
| study_nfet_01v8_0.65_0.15 | 41.19 | +0.0002 | 0.0081 | 0.0368 | 127 | 26 | 43 | 4 | 0 | 0 | 0 |
| study_nfet_01v8_1.3_0.3 | 11.78 | -0.0002 | 0.0025 | 0.0110 | 186 | 12 | 2 | 0 | 0 | 0 | 0 |
| study_nfet_01v8_2.0_0.5 | 5.68 | +0.0001 | 0.0015 | 0.0076 | 197 | 3 | 0 | 0 | 0 | 0 | 0 |
| study_pfet_01v8_hvt_0.42_0.15 | 31.59 | +0.0017 | 0.0432 | 0.2361 | 54 | 21 | 38 | 63 | 15 | 7 | 2 |
| study_pfet_01v8_hvt_1.0_0.15 | 17.66 | -0.0006 | 0.0268 | 0.1356 | 76 | 31 | 38 | 38 | 15 | 2 | 0 |
| study_pfet_01v8_hvt_2.0_0.3 | 9.96 | +0.0004 | 0.0096 | 0.0524 | 115 | 42 | 33 | 9 | 1 | 0 | 0 |
| study_pfet_01v8_hvt_3.0_0.5 | 6.40 | -0.0004 | 0.0041 | 0.0253 | 173 | 21 | 5 | 1 | 0 | 0 | 0 |
| study_nfet_01v8_lvt_0.42_0.15 | 30.80 | -0.0005 | 0.0062 | 0.0375 | 154 | 29 | 13 | 4 | 0 | 0 | 0 |
| study_nfet_01v8_lvt_0.84_0.3 | 14.90 | +0.0000 | 0.0039 | 0.0164 | 169 | 24 | 7 | 0 | 0 | 0 | 0 |
| study_nfet_01v8_lvt_2.0_0.5 | 7.43 | -0.0002 | 0.0018 | 0.0100 | 195 | 4 | 1 | 0 | 0 | 0 | 0 |
| study_pfet_01v8_0.42_0.15 | 31.59 | -0.0009 | 0.0186 | 0.0808 | 78 | 38 | 51 | 25 | 8 | 0 | 0 |
| study_pfet_01v8_1.0_0.15 | 21.11 | -0.0003 | 0.0048 | 0.0259 | 159 | 32 | 8 | 1 | 0 | 0 | 0 |
| study_pfet_01v8_3.0_0.5 | 7.09 | +0.0004 | 0.0080 | 0.0287 | 131 | 29 | 32 | 8 | 0 | 0 | 0 |
| study_nfet_g5v0d10v5_0.42_0.5 | 27.17 | +0.0001 | 0.0006 | 0.0035 | 200 | 0 | 0 | 0 | 0 | 0 | 0 |
| study_nfet_g5v0d10v5_1.0_1.0 | 11.45 | -0.0000 | 0.0004 | 0.0015 | 200 | 0 | 0 | 0 | 0 | 0 | 0 |
| study_nfet_g5v0d10v5_3.0_1.0 | 6.24 | +0.0000 | 0.0002 | 0.0006 | 200 | 0 | 0 | 0 | 0 | 0 | 0 |
| cell_nfet_01v8_0.42_0.15 | 76.90 | -0.0006 | 0.0123 | 0.0980 | 425 | 255 | 240 | 74 | 6 | 0 | 0 |
| cell_nfet_01v8_0.65_0.15 | 43.87 | +0.0001 | 0.0081 | 0.0690 | 645 | 199 | 127 | 28 | 1 | 0 | 0 |
| cell_pfet_01v8_hvt_0.42_0.15 | 30.46 | -0.0003 | 0.0397 | 0.2513 | 270 | 129 | 174 | 275 | 121 | 28 | 3 |
| cell_pfet_01v8_hvt_1.0_0.15 | 19.91 | +0.0017 | 0.0306 | 0.2085 | 305 | 177 | 193 | 240 | 69 | 15 | 1 |
