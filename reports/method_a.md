# Method A

Written by bin/abmis report method_a from build/methoda/result.tcl and build/truth/sigmas.tcl of run '.ci/run on a clean clone of commit 8823b43, 2 cores, 2026-12-21'. Every figure below comes from that run's ngspice sessions.

## Sigma VT at 1 nA per square, base bias

Pair and device sigma are the paper's, sigma(x) over gm/ID. The kit-referred sigma divides by kappa as well. Intervals are 68%, from the chi-squared distribution. The truth ratio is the kit-referred sigma over the truth bench's, with its 99.9% interval from the F distribution for the run's pairs and the bench's devices at that size.

| run | pairs | gm/ID (1/V) | kappa | pair sigma (mV) | device sigma (mV) | kit-referred sigma (mV) | truth devices | truth (mV) | truth ratio | interval | check |
|---|---|---|---|---|---|---|---|---|---|---|---|
| study_nfet_01v8_0.42_0.15 | 200 | 26.75 | 1.0157 | 74.70 (71.24 to 78.72) | 52.82 (50.37 to 55.66) | 52.00 (49.59 to 54.80) | 4000 | 54.80 | 0.949 | 0.835 to 1.173 | pass |
| study_nfet_01v8_0.65_0.15 | 200 | 25.84 | 1.0080 | 41.51 (39.59 to 43.74) | 29.35 (27.99 to 30.93) | 29.12 (27.77 to 30.69) | 4000 | 31.85 | 0.914 | 0.835 to 1.173 | pass |
| study_nfet_01v8_1.3_0.3 | 200 | 26.15 | 0.9946 | 11.71 (11.17 to 12.34) | 8.28 (7.90 to 8.73) | 8.32 (7.94 to 8.77) | 400 | 8.86 | 0.940 | 0.812 to 1.218 | pass |
| study_nfet_01v8_2.0_0.5 | 200 | 25.79 | 0.9928 | 5.63 (5.37 to 5.94) | 3.98 (3.80 to 4.20) | 4.01 (3.83 to 4.23) | 400 | 4.26 | 0.943 | 0.812 to 1.218 | pass |
| study_pfet_01v8_hvt_0.42_0.15 | 200 | 19.42 | 0.9296 | 29.24 (27.89 to 30.82) | 20.68 (19.72 to 21.79) | 22.24 (21.21 to 23.44) | 4000 | 21.96 | 1.013 | 0.835 to 1.173 | pass |
| study_pfet_01v8_hvt_1.0_0.15 | 200 | 20.96 | 0.9390 | 16.63 (15.86 to 17.52) | 11.76 (11.21 to 12.39) | 12.52 (11.94 to 13.20) | 4000 | 14.47 | 0.865 | 0.835 to 1.173 | pass |
| study_pfet_01v8_hvt_2.0_0.3 | 200 | 23.44 | 0.9942 | 9.91 (9.45 to 10.44) | 7.00 (6.68 to 7.38) | 7.05 (6.72 to 7.42) | 400 | 7.30 | 0.965 | 0.812 to 1.218 | pass |
| study_pfet_01v8_hvt_3.0_0.5 | 200 | 23.36 | 0.9914 | 6.34 (6.05 to 6.69) | 4.49 (4.28 to 4.73) | 4.52 (4.32 to 4.77) | 400 | 4.34 | 1.043 | 0.812 to 1.218 | pass |
| study_nfet_01v8_lvt_0.42_0.15 | 200 | 24.25 | 0.9702 | 29.87 (28.49 to 31.48) | 21.12 (20.15 to 22.26) | 21.77 (20.76 to 22.95) | 400 | 20.77 | 1.048 | 0.812 to 1.218 | pass |
| study_nfet_01v8_lvt_0.84_0.3 | 200 | 27.19 | 0.9845 | 14.68 (14.00 to 15.47) | 10.38 (9.90 to 10.94) | 10.54 (10.05 to 11.11) | 400 | 11.24 | 0.938 | 0.812 to 1.218 | pass |
| study_nfet_01v8_lvt_2.0_0.5 | 200 | 27.18 | 0.9945 | 7.39 (7.04 to 7.78) | 5.22 (4.98 to 5.50) | 5.25 (5.01 to 5.53) | 400 | 5.11 | 1.027 | 0.812 to 1.218 | pass |
| study_pfet_01v8_0.42_0.15 | 200 | 14.29 | 0.9227 | 29.22 (27.86 to 30.79) | 20.66 (19.70 to 21.77) | 22.39 (21.35 to 23.60) | 400 | 23.76 | 0.942 | 0.812 to 1.218 | pass |
| study_pfet_01v8_1.0_0.15 | 200 | 14.15 | 0.9063 | 19.14 (18.25 to 20.17) | 13.53 (12.90 to 14.26) | 14.93 (14.24 to 15.73) | 400 | 14.44 | 1.034 | 0.812 to 1.218 | pass |
| study_pfet_01v8_3.0_0.5 | 200 | 20.28 | 0.9983 | 7.07 (6.74 to 7.45) | 5.00 (4.77 to 5.27) | 5.01 (4.78 to 5.28) | 400 | 4.98 | 1.006 | 0.812 to 1.218 | pass |
| study_nfet_g5v0d10v5_0.42_0.5 | 200 | 16.25 | 1.0054 | 27.32 (26.05 to 28.79) | 19.32 (18.42 to 20.36) | 19.21 (18.32 to 20.25) | 400 | 17.52 | 1.097 | 0.812 to 1.218 | pass |
| study_nfet_g5v0d10v5_1.0_1.0 | 200 | 16.71 | 1.0033 | 11.49 (10.96 to 12.11) | 8.12 (7.75 to 8.56) | 8.10 (7.72 to 8.53) | 400 | 7.98 | 1.015 | 0.812 to 1.218 | pass |
| study_nfet_g5v0d10v5_3.0_1.0 | 200 | 17.44 | 1.0033 | 6.26 (5.97 to 6.60) | 4.43 (4.22 to 4.67) | 4.42 (4.21 to 4.65) | 400 | 5.06 | 0.873 | 0.812 to 1.218 | pass |
| cell_nfet_01v8_0.42_0.15 | 1000 | 26.74 | 1.0157 | 78.04 (76.36 to 79.84) | 55.18 (54.00 to 56.45) | 54.33 (53.16 to 55.58) | 4000 | 54.80 | 0.991 | 0.919 to 1.084 | pass |
| cell_nfet_01v8_0.65_0.15 | 1000 | 25.84 | 1.0080 | 44.21 (43.26 to 45.23) | 31.26 (30.59 to 31.98) | 31.02 (30.35 to 31.73) | 4000 | 31.85 | 0.974 | 0.919 to 1.084 | pass |
| cell_pfet_01v8_hvt_0.42_0.15 | 1000 | 19.42 | 0.9296 | 28.35 (27.74 to 29.00) | 20.04 (19.61 to 20.51) | 21.56 (21.10 to 22.06) | 4000 | 21.96 | 0.982 | 0.919 to 1.084 | pass |
| cell_pfet_01v8_hvt_1.0_0.15 | 1000 | 20.96 | 0.9390 | 18.71 (18.31 to 19.14) | 13.23 (12.95 to 13.54) | 14.09 (13.79 to 14.41) | 4000 | 14.47 | 0.974 | 0.919 to 1.084 | pass |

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
| study_nfet_01v8_0.42_0.15 | 1.9984 | 1.2720 | 0.637 | 1.8728 | 0.3324 | 0.3222 to 0.343 | yes |
| study_nfet_01v8_0.65_0.15 | 1.0728 | 0.8796 | 0.820 | 1.0169 | 0.3353 | 0.331 to 0.3397 | yes |
| study_nfet_01v8_1.3_0.3 | 0.3062 | 0.2996 | 0.979 | 0.2919 | 0.4533 | 0.4522 to 0.4544 | yes |
| study_nfet_01v8_2.0_0.5 | 0.1453 | 0.1447 | 0.996 | 0.1383 | 0.5861 | 0.5849 to 0.5874 | yes |
| study_pfet_01v8_hvt_0.42_0.15 | 0.5680 | 0.5250 | 0.924 | 0.6152 | 0.1356 | 0.1344 to 0.1369 | yes |
| study_pfet_01v8_hvt_1.0_0.15 | 0.3485 | 0.3381 | 0.970 | 0.3582 | 0.132 | 0.1309 to 0.133 | yes |
| study_pfet_01v8_hvt_2.0_0.3 | 0.2322 | 0.2286 | 0.984 | 0.2240 | 0.2003 | 0.1996 to 0.2011 | yes |
| study_pfet_01v8_hvt_3.0_0.5 | 0.1482 | 0.1474 | 0.994 | 0.1410 | 0.2267 | 0.2257 to 0.2276 | yes |
| study_nfet_01v8_lvt_0.42_0.15 | 0.7245 | 0.6559 | 0.905 | 0.7053 | 0.315 | 0.3097 to 0.3203 | yes |
| study_nfet_01v8_lvt_0.84_0.3 | 0.3991 | 0.3840 | 0.962 | 0.3795 | 0.4145 | 0.4112 to 0.4179 | yes |
| study_nfet_01v8_lvt_2.0_0.5 | 0.2007 | 0.1988 | 0.990 | 0.1922 | 0.5466 | 0.5451 to 0.5481 | yes |
| study_pfet_01v8_0.42_0.15 | 0.4175 | 0.4032 | 0.966 | 0.4900 | 0.2402 | 0.239 to 0.2414 | yes |
| study_pfet_01v8_1.0_0.15 | 0.2708 | 0.2662 | 0.983 | 0.3203 | 0.1969 | 0.1961 to 0.1977 | yes |
| study_pfet_01v8_3.0_0.5 | 0.1434 | 0.1427 | 0.995 | 0.1549 | 0.255 | 0.2546 to 0.2554 | yes |
| study_nfet_g5v0d10v5_0.42_0.5 | 0.4438 | 0.4218 | 0.950 | 0.4434 | 0.2586 | 0.2566 to 0.2606 | yes |
| study_nfet_g5v0d10v5_1.0_1.0 | 0.1920 | 0.1903 | 0.991 | 0.1934 | 0.3825 | 0.3819 to 0.3832 | yes |
| study_nfet_g5v0d10v5_3.0_1.0 | 0.1093 | 0.1090 | 0.997 | 0.1095 | 0.3474 | 0.347 to 0.3478 | yes |
| cell_nfet_01v8_0.42_0.15 | 2.0865 | 1.2906 | 0.619 | 1.9522 | 0.3373 | 0.3335 to 0.3411 | yes |
| cell_nfet_01v8_0.65_0.15 | 1.1426 | 0.9176 | 0.803 | 1.0800 | 0.3389 | 0.3364 to 0.3413 | yes |
| cell_pfet_01v8_hvt_0.42_0.15 | 0.5506 | 0.5158 | 0.937 | 0.5936 | 0.1372 | 0.1366 to 0.1377 | yes |
| cell_pfet_01v8_hvt_1.0_0.15 | 0.3921 | 0.3781 | 0.964 | 0.4039 | 0.1314 | 0.1311 to 0.1317 | yes |

## Geometric and arithmetic mean current

The current per square is the geometric mean current of both devices of every pair over W/L, which is the median device's current and the mean that gm/ID uses. The arithmetic mean of the same currents exceeds it wherever sigma(x) is large. A reading on the arithmetic mean therefore sits at a lower gate voltage, where the median current is smaller. Both means come from the same sessions, and the arithmetic columns are for comparison only. The ratio of the means is taken at the reading point, and the gate shift is the arithmetic reading's gate voltage less the geometric one's.

| run | arithmetic over geometric mean | median current where the arithmetic mean reads 1 nA (nA per square) | gate shift (mV) | I0 geometric (uA per square) | I0 arithmetic (uA per square) | kit-referred sigma geometric (mV) | kit-referred sigma arithmetic (mV) |
|---|---|---|---|---|---|---|---|
| study_nfet_01v8_0.42_0.15 | 2.651 | 0.3635 | -37.6 | 0.3324 | 0.336 | 52.00 | 52.02 |
| study_nfet_01v8_0.65_0.15 | 1.380 | 0.7223 | -12.6 | 0.3353 | 0.3366 | 29.12 | 29.12 |
| study_nfet_01v8_1.3_0.3 | 1.021 | 0.9791 | -0.8 | 0.4533 | 0.4534 | 8.32 | 8.32 |
| study_nfet_01v8_2.0_0.5 | 1.005 | 0.9947 | -0.2 | 0.5861 | 0.5862 | 4.01 | 4.01 |
| study_pfet_01v8_hvt_0.42_0.15 | 1.081 | 0.9237 | -4.1 | 0.1356 | 0.1357 | 22.24 | 22.25 |
| study_pfet_01v8_hvt_1.0_0.15 | 1.033 | 0.9676 | -1.6 | 0.132 | 0.132 | 12.52 | 12.53 |
| study_pfet_01v8_hvt_2.0_0.3 | 1.014 | 0.9863 | -0.6 | 0.2003 | 0.2004 | 7.05 | 7.05 |
| study_pfet_01v8_hvt_3.0_0.5 | 1.006 | 0.9943 | -0.2 | 0.2267 | 0.2267 | 4.52 | 4.52 |
| study_nfet_01v8_lvt_0.42_0.15 | 1.142 | 0.8756 | -5.5 | 0.315 | 0.3164 | 21.77 | 21.77 |
| study_nfet_01v8_lvt_0.84_0.3 | 1.043 | 0.9585 | -1.6 | 0.4145 | 0.4147 | 10.54 | 10.54 |
| study_nfet_01v8_lvt_2.0_0.5 | 1.011 | 0.9895 | -0.4 | 0.5466 | 0.5466 | 5.25 | 5.25 |
| study_pfet_01v8_0.42_0.15 | 1.047 | 0.9551 | -3.2 | 0.2402 | 0.2406 | 22.39 | 22.40 |
| study_pfet_01v8_1.0_0.15 | 1.019 | 0.9816 | -1.3 | 0.1969 | 0.197 | 14.93 | 14.93 |
| study_pfet_01v8_3.0_0.5 | 1.005 | 0.9951 | -0.2 | 0.255 | 0.255 | 5.01 | 5.01 |
| study_nfet_g5v0d10v5_0.42_0.5 | 1.049 | 0.953 | -3.0 | 0.2586 | 0.2587 | 19.21 | 19.21 |
| study_nfet_g5v0d10v5_1.0_1.0 | 1.009 | 0.9909 | -0.5 | 0.3825 | 0.3825 | 8.10 | 8.10 |
| study_nfet_g5v0d10v5_3.0_1.0 | 1.003 | 0.9967 | -0.2 | 0.3474 | 0.3474 | 4.42 | 4.42 |
| cell_nfet_01v8_0.42_0.15 | 2.890 | 0.33 | -41.2 | 0.3373 | 0.3411 | 54.33 | 54.34 |
| cell_nfet_01v8_0.65_0.15 | 1.381 | 0.7217 | -12.6 | 0.3389 | 0.3403 | 31.02 | 31.02 |
| cell_pfet_01v8_hvt_0.42_0.15 | 1.078 | 0.9264 | -3.9 | 0.1372 | 0.1372 | 21.56 | 21.58 |
| cell_pfet_01v8_hvt_1.0_0.15 | 1.039 | 0.9617 | -1.9 | 0.1314 | 0.1314 | 14.09 | 14.09 |

## Sigma VT against current per square

Device sigma VT (mV), the paper's quantity, at each decade of current per square above the leakage floor, base bias.

| run | 1e-12 A | 1e-11 A | 1e-10 A | 1e-09 A | 1e-08 A | 1e-07 A | 1e-06 A | 1e-05 A | 0.0001 A |
|---|---|---|---|---|---|---|---|---|---|
| study_nfet_01v8_0.42_0.15 | 57.06 | 53.38 | 52.89 | 52.82 | 52.8 | 52.89 | 53.36 | 55.82 | below floor |
| study_nfet_01v8_0.65_0.15 | 29.8 | 29.39 | 29.36 | 29.35 | 29.36 | 29.39 | 29.55 | 30.48 | below floor |
| study_nfet_01v8_1.3_0.3 | 8.32 | 8.29 | 8.28 | 8.28 | 8.27 | 8.27 | 8.26 | 8.36 | below floor |
| study_nfet_01v8_2.0_0.5 | 4.0 | 3.99 | 3.99 | 3.98 | 3.98 | 3.98 | 3.97 | 4.01 | 5.13 |
| study_pfet_01v8_hvt_0.42_0.15 | 21.92 | 21.22 | 21.0 | 20.68 | 20.49 | 20.37 | 19.49 | 20.94 | below floor |
| study_pfet_01v8_hvt_1.0_0.15 | 11.92 | 11.93 | 11.89 | 11.76 | 11.53 | 11.46 | 11.14 | 12.19 | below floor |
| study_pfet_01v8_hvt_2.0_0.3 | 7.0 | 7.01 | 7.01 | 7.0 | 6.99 | 6.99 | 7.01 | 7.33 | below floor |
| study_pfet_01v8_hvt_3.0_0.5 | 4.49 | 4.49 | 4.49 | 4.49 | 4.48 | 4.48 | 4.46 | 4.56 | below floor |
| study_nfet_01v8_lvt_0.42_0.15 | 21.35 | 21.14 | 21.14 | 21.12 | 21.1 | 21.06 | 21.01 | 20.73 | below floor |
| study_nfet_01v8_lvt_0.84_0.3 | 10.36 | 10.38 | 10.38 | 10.38 | 10.37 | 10.36 | 10.35 | 10.34 | below floor |
| study_nfet_01v8_lvt_2.0_0.5 | 5.22 | 5.22 | 5.22 | 5.22 | 5.22 | 5.22 | 5.22 | 5.28 | 6.64 |
| study_pfet_01v8_0.42_0.15 | below floor | 21.33 | 21.1 | 20.66 | 20.55 | 20.71 | 20.28 | 20.36 | below floor |
| study_pfet_01v8_1.0_0.15 | below floor | 14.03 | 13.76 | 13.53 | 13.58 | 13.64 | 13.01 | 12.47 | below floor |
| study_pfet_01v8_3.0_0.5 | 5.02 | 5.01 | 5.0 | 5.0 | 5.0 | 5.01 | 5.02 | 5.27 | below floor |
| study_nfet_g5v0d10v5_0.42_0.5 | below floor | 19.49 | 19.33 | 19.32 | 19.31 | 19.3 | 19.27 | 19.43 | 20.6 |
| study_nfet_g5v0d10v5_1.0_1.0 | below floor | 8.13 | 8.13 | 8.12 | 8.12 | 8.12 | 8.13 | 8.22 | 8.77 |
| study_nfet_g5v0d10v5_3.0_1.0 | below floor | 4.43 | 4.43 | 4.43 | 4.43 | 4.43 | 4.44 | 4.49 | 4.78 |
| cell_nfet_01v8_0.42_0.15 | 59.53 | 55.48 | 55.21 | 55.18 | 55.19 | 55.39 | 56.08 | 58.77 | below floor |
| cell_nfet_01v8_0.65_0.15 | 31.62 | 31.27 | 31.26 | 31.26 | 31.27 | 31.33 | 31.54 | 32.56 | below floor |
| cell_pfet_01v8_hvt_0.42_0.15 | 20.71 | 20.5 | 20.37 | 20.04 | 19.76 | 19.75 | 18.96 | 20.29 | below floor |
| cell_pfet_01v8_hvt_1.0_0.15 | 13.47 | 13.45 | 13.39 | 13.23 | 12.99 | 12.9 | 12.53 | 13.72 | below floor |

## Bias sets

Ratios of sigma(x) at the reading point to the base bias, with jackknife errors, and the same ratio of device sigma VT. The paper saw hardly any drain dependence and a mean worsening of 50% with 1 V of substrate bias.

| run | VDS (V) | VSB (V) | kind | sigma(x) ratio | error | sigma VT ratio |
|---|---|---|---|---|---|---|
| study_nfet_01v8_0.42_0.15 | 1.8 | 0 | drain | 0.986 | 0.0008 | 1.000 |
| study_nfet_01v8_0.42_0.15 | 0.9 | 0.9 | body | 1.065 | 0.0004 | 1.003 |
| study_nfet_01v8_0.42_0.15 | 1.8 | 0.9 | both | 1.034 | 0.0008 | 1.004 |
| study_nfet_01v8_0.65_0.15 | 1.8 | 0 | drain | 0.985 | 0.0003 | 1.000 |
| study_nfet_01v8_0.65_0.15 | 0.9 | 0.9 | body | 1.078 | 0.0002 | 1.003 |
| study_nfet_01v8_0.65_0.15 | 1.8 | 0.9 | both | 1.044 | 0.0002 | 1.003 |
| study_nfet_01v8_1.3_0.3 | 1.8 | 0 | drain | 0.999 | 0.0000 | 1.000 |
| study_nfet_01v8_1.3_0.3 | 0.9 | 0.9 | body | 1.099 | 0.0001 | 1.007 |
| study_nfet_01v8_1.3_0.3 | 1.8 | 0.9 | both | 1.094 | 0.0000 | 1.007 |
| study_nfet_01v8_2.0_0.5 | 1.8 | 0 | drain | 1.000 | 0.0000 | 1.000 |
| study_nfet_01v8_2.0_0.5 | 0.9 | 0.9 | body | 1.109 | 0.0000 | 1.008 |
| study_nfet_01v8_2.0_0.5 | 1.8 | 0.9 | both | 1.110 | 0.0000 | 1.008 |
| study_pfet_01v8_hvt_0.42_0.15 | 1.8 | 0 | drain | 1.029 | 0.0003 | 1.000 |
| study_pfet_01v8_hvt_0.42_0.15 | 0.9 | 0.9 | body | 1.051 | 0.0001 | 1.025 |
| study_pfet_01v8_hvt_0.42_0.15 | 1.8 | 0.9 | both | 1.084 | 0.0004 | 1.024 |
| study_pfet_01v8_hvt_1.0_0.15 | 1.8 | 0 | drain | 1.062 | 0.0002 | 1.002 |
| study_pfet_01v8_hvt_1.0_0.15 | 0.9 | 0.9 | body | 1.049 | 0.0003 | 1.022 |
| study_pfet_01v8_hvt_1.0_0.15 | 1.8 | 0.9 | both | 1.122 | 0.0003 | 1.023 |
| study_pfet_01v8_hvt_2.0_0.3 | 1.8 | 0 | drain | 1.017 | 0.0000 | 1.000 |
| study_pfet_01v8_hvt_2.0_0.3 | 0.9 | 0.9 | body | 1.034 | 0.0003 | 1.009 |
| study_pfet_01v8_hvt_2.0_0.3 | 1.8 | 0.9 | both | 1.056 | 0.0003 | 1.009 |
| study_pfet_01v8_hvt_3.0_0.5 | 1.8 | 0 | drain | 1.003 | 0.0000 | 1.000 |
| study_pfet_01v8_hvt_3.0_0.5 | 0.9 | 0.9 | body | 1.076 | 0.0003 | 1.008 |
| study_pfet_01v8_hvt_3.0_0.5 | 1.8 | 0.9 | both | 1.080 | 0.0003 | 1.008 |
| study_nfet_01v8_lvt_0.42_0.15 | 1.8 | 0 | drain | 1.000 | 0.0001 | 0.999 |
| study_nfet_01v8_lvt_0.42_0.15 | 0.9 | 0.9 | body | 1.075 | 0.0000 | 1.009 |
| study_nfet_01v8_lvt_0.42_0.15 | 1.8 | 0.9 | both | 1.074 | 0.0001 | 1.008 |
| study_nfet_01v8_lvt_0.84_0.3 | 1.8 | 0 | drain | 1.003 | 0.0001 | 1.000 |
| study_nfet_01v8_lvt_0.84_0.3 | 0.9 | 0.9 | body | 1.087 | 0.0001 | 1.009 |
| study_nfet_01v8_lvt_0.84_0.3 | 1.8 | 0.9 | both | 1.091 | 0.0000 | 1.009 |
| study_nfet_01v8_lvt_2.0_0.5 | 1.8 | 0 | drain | 1.003 | 0.0000 | 1.000 |
| study_nfet_01v8_lvt_2.0_0.5 | 0.9 | 0.9 | body | 1.093 | 0.0000 | 1.006 |
| study_nfet_01v8_lvt_2.0_0.5 | 1.8 | 0.9 | both | 1.096 | 0.0000 | 1.006 |
| study_pfet_01v8_0.42_0.15 | 1.8 | 0 | drain | 1.014 | 0.0003 | 0.998 |
| study_pfet_01v8_0.42_0.15 | 0.9 | 0.9 | body | 1.093 | 0.0011 | 1.020 |
| study_pfet_01v8_0.42_0.15 | 1.8 | 0.9 | both | 1.090 | 0.0009 | 1.013 |
| study_pfet_01v8_1.0_0.15 | 1.8 | 0 | drain | 0.991 | 0.0001 | 0.993 |
| study_pfet_01v8_1.0_0.15 | 0.9 | 0.9 | body | 1.126 | 0.0004 | 1.024 |
| study_pfet_01v8_1.0_0.15 | 1.8 | 0.9 | both | 1.112 | 0.0005 | 1.011 |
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
| cell_nfet_01v8_0.42_0.15 | 1.8 | 0 | drain | 0.986 | 0.0003 | 1.000 |
| cell_nfet_01v8_0.42_0.15 | 0.9 | 0.9 | body | 1.064 | 0.0002 | 1.003 |
| cell_nfet_01v8_0.42_0.15 | 1.8 | 0.9 | both | 1.033 | 0.0003 | 1.004 |
| cell_nfet_01v8_0.65_0.15 | 1.8 | 0 | drain | 0.985 | 0.0001 | 1.000 |
| cell_nfet_01v8_0.65_0.15 | 0.9 | 0.9 | body | 1.078 | 0.0001 | 1.003 |
| cell_nfet_01v8_0.65_0.15 | 1.8 | 0.9 | both | 1.044 | 0.0001 | 1.003 |
| cell_pfet_01v8_hvt_0.42_0.15 | 1.8 | 0 | drain | 1.029 | 0.0001 | 1.001 |
| cell_pfet_01v8_hvt_0.42_0.15 | 0.9 | 0.9 | body | 1.051 | 0.0001 | 1.025 |
| cell_pfet_01v8_hvt_0.42_0.15 | 1.8 | 0.9 | both | 1.084 | 0.0002 | 1.024 |
| cell_pfet_01v8_hvt_1.0_0.15 | 1.8 | 0 | drain | 1.062 | 0.0001 | 1.002 |
| cell_pfet_01v8_hvt_1.0_0.15 | 0.9 | 0.9 | body | 1.049 | 0.0001 | 1.022 |
| cell_pfet_01v8_hvt_1.0_0.15 | 1.8 | 0.9 | both | 1.122 | 0.0001 | 1.022 |

## Area scaling

Slope of ln(kit-referred sigma) against ln(WL) over the study runs at the reading point, with its jackknife error, and each size's departure from the fitted line. 1/sqrt(WL) is a slope of -0.5.

| device | slope | error | departures |
|---|---|---|---|
| nfet_01v8 | -0.914 | 0.019 | 0.42/0.15 +10.0%, 0.65/0.15 -8.2%, 1.3/0.3 -6.8%, 2.0/0.5 +6.2% |
| pfet_01v8_hvt | -0.488 | 0.011 | 0.42/0.15 +6.4%, 1.0/0.15 -8.6%, 2.0/0.3 +1.2%, 3.0/0.5 +1.6% |
| nfet_01v8_lvt | -0.514 | 0.032 | 0.42/0.15 +0.4%, 0.84/0.3 -0.8%, 2.0/0.5 +0.4% |
| pfet_01v8 | -0.473 | 0.018 | 0.42/0.15 -0.2%, 1.0/0.15 +0.3%, 3.0/0.5 -0.1% |
| nfet_g5v0d10v5 | -0.553 | 0.025 | 0.42/0.5 +0.0%, 1.0/1.0 -0.1%, 3.0/1.0 +0.0% |

## Same-sample extraction

Each pair's threshold difference inferred from x at the reading point, against the difference of the delvto values read back from the same two instances, in units of the read-back spread. The histogram counts pairs by the size of that error.

| run | read-back spread (mV) | mean error | RMS error | largest error | below 0.005 | 0.005 to 0.01 | 0.01 to 0.02 | 0.02 to 0.05 | 0.05 to 0.1 | 0.1 to 0.2 | 0.2 and above |
|---|---|---|---|---|---|---|---|---|---|---|---|
| study_nfet_01v8_0.42_0.15 | 73.61 | -0.0008 | 0.0201 | 0.1171 | 95 | 44 | 32 | 22 | 5 | 2 | 0 |
| study_nfet_01v8_0.65_0.15 | 41.19 | +0.0001 | 0.0095 | 0.0476 | 126 | 43 | 19 | 12 | 0 | 0 | 0 |
| study_nfet_01v8_1.3_0.3 | 11.78 | -0.0002 | 0.0026 | 0.0123 | 186 | 12 | 2 | 0 | 0 | 0 | 0 |
| study_nfet_01v8_2.0_0.5 | 5.68 | +0.0001 | 0.0015 | 0.0078 | 195 | 5 | 0 | 0 | 0 | 0 | 0 |
| study_pfet_01v8_hvt_0.42_0.15 | 31.59 | +0.0002 | 0.0417 | 0.2055 | 46 | 29 | 40 | 60 | 17 | 6 | 2 |
| study_pfet_01v8_hvt_1.0_0.15 | 17.66 | +0.0002 | 0.0260 | 0.1264 | 70 | 35 | 43 | 36 | 13 | 3 | 0 |
| study_pfet_01v8_hvt_2.0_0.3 | 9.96 | +0.0004 | 0.0095 | 0.0497 | 118 | 39 | 37 | 6 | 0 | 0 | 0 |
| study_pfet_01v8_hvt_3.0_0.5 | 6.40 | -0.0004 | 0.0041 | 0.0246 | 172 | 22 | 5 | 1 | 0 | 0 | 0 |
| study_nfet_01v8_lvt_0.42_0.15 | 30.80 | -0.0006 | 0.0065 | 0.0427 | 156 | 28 | 12 | 4 | 0 | 0 | 0 |
| study_nfet_01v8_lvt_0.84_0.3 | 14.90 | +0.0000 | 0.0039 | 0.0178 | 171 | 21 | 8 | 0 | 0 | 0 | 0 |
| study_nfet_01v8_lvt_2.0_0.5 | 7.43 | -0.0002 | 0.0018 | 0.0098 | 196 | 4 | 0 | 0 | 0 | 0 | 0 |
| study_pfet_01v8_0.42_0.15 | 31.59 | -0.0012 | 0.0169 | 0.0724 | 83 | 45 | 42 | 25 | 5 | 0 | 0 |
| study_pfet_01v8_1.0_0.15 | 21.11 | -0.0003 | 0.0045 | 0.0243 | 160 | 33 | 6 | 1 | 0 | 0 | 0 |
| study_pfet_01v8_3.0_0.5 | 7.09 | +0.0004 | 0.0080 | 0.0282 | 131 | 31 | 29 | 9 | 0 | 0 | 0 |
| study_nfet_g5v0d10v5_0.42_0.5 | 27.17 | +0.0000 | 0.0005 | 0.0030 | 200 | 0 | 0 | 0 | 0 | 0 | 0 |
| study_nfet_g5v0d10v5_1.0_1.0 | 11.45 | -0.0000 | 0.0004 | 0.0016 | 200 | 0 | 0 | 0 | 0 | 0 | 0 |
| study_nfet_g5v0d10v5_3.0_1.0 | 6.24 | +0.0000 | 0.0002 | 0.0006 | 200 | 0 | 0 | 0 | 0 | 0 | 0 |
| cell_nfet_01v8_0.42_0.15 | 76.90 | +0.0001 | 0.0220 | 0.1821 | 477 | 191 | 161 | 126 | 37 | 8 | 0 |
| cell_nfet_01v8_0.65_0.15 | 43.87 | -0.0000 | 0.0094 | 0.0906 | 635 | 197 | 126 | 38 | 4 | 0 | 0 |
| cell_pfet_01v8_hvt_0.42_0.15 | 30.46 | -0.0001 | 0.0370 | 0.2246 | 267 | 142 | 183 | 268 | 115 | 23 | 2 |
| cell_pfet_01v8_hvt_1.0_0.15 | 19.91 | +0.0016 | 0.0300 | 0.2086 | 330 | 153 | 207 | 228 | 67 | 14 | 1 |
