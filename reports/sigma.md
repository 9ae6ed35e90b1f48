# Delay sigma

Written by bin/abmis report sigma from build/sigma, build/response and build/direct of run 'full build on 8 cores, 2026-12-21, commits 1e5c356 to 5c4b09b'. Every figure below comes from that run's ngspice sessions. The written sigma is read from each cell's 4 by 4 sigma table by bilinear interpolation, as OpenSTA reads it, and sigma_MC is the direct Monte Carlo's control-variate sigma.

## Class gates

The mean of ln(written/sigma_MC) over a class's arcs must lie within +-ln(1 + 0.0982). A miss fails CI.

| cell | corner | class | arcs | mean ln(written/sigma_MC) | limit | verdict |
|---|---|---|---|---|---|---|
| einvp_1 | tt_025C_0v90 | combinational_delay | 2 | -0.0050 | 0.0937 | pass |
| einvp_1 | tt_025C_0v90 | combinational_transition | 2 | -0.0425 | 0.0937 | pass |
| einvp_1 | tt_025C_0v90 | three_state_enable | 2 | +0.0119 | 0.0937 | pass |
| einvp_1 | tt_025C_0v90 | three_state_disable | 2 | -0.0282 | 0.0937 | pass |
| nand3_1 | tt_025C_0v90 | combinational_delay | 6 | +0.0094 | 0.0937 | pass |
| nand3_1 | tt_025C_0v90 | combinational_transition | 6 | -0.0457 | 0.0937 | pass |

## Arc gates

Each arc's written sigma over sigma_MC must lie within 1 +- the bound, for the delay and for ln(delay), disable arcs for the delay only. s_draws/s_MC near one and a correlation near one show that the model follows the Monte Carlo copy by copy.

| cell | arc | edge | quantity | point | written (ps) | sigma_MC (ps) | ratio | ratio of ln | s_draws/s_MC | correlation | mean shift, model and Monte Carlo (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| einvp_1 | A->Z combinational when TE | fall | delay | grid at 1.067 ns, 2.71 fF | 74.24 | 77.01 | 0.964 | 0.979 | 0.995 | 0.9999 | +8.652, +10.04 | pass |
| einvp_1 | A->Z combinational when TE | fall | transition | grid at 1.067 ns, 2.71 fF | 47.84 | 48.94 | 0.977 | 1.134 | 1.023 | 0.9993 | +18.04, +19.1 | MISS |
| einvp_1 | A->Z combinational when TE | rise | delay | between at 46.6 ns, 47.13 fF | 3951 | 3847 | 1.027 | 1.042 | 1.007 | 0.9996 | +514, +323.6 | pass |
| einvp_1 | A->Z combinational when TE | rise | transition | between at 46.6 ns, 47.13 fF | 4728 | 5032 | 0.940 | 0.955 | 1.015 | 0.9977 | +735.8, +509.5 | pass |
| einvp_1 | TE->Z three_state_enable when !A | rise | delay | grid at 1.067 ns, 2.71 fF | 330.8 | 331.4 | 0.998 | 1.02 | 1.026 | 0.9981 | +55.59, +86.74 | pass |
| einvp_1 | TE->Z three_state_enable when !A | rise | transition | grid at 1.067 ns, 2.71 fF | 343.3 | 346.3 | 0.991 | 1.01 | 1.021 | 0.9978 | +52.42, +80.54 | pass |
| einvp_1 | TE->Z three_state_disable when !A | fall | delay | grid at 1.067 ns, 2.71 fF | 124.4 | 128.2 | 0.971 | - | 0.996 | 0.9983 | -8.48, -2.999 | pass |
| einvp_1 | TE->Z three_state_enable when A | fall | delay | between at 46.6 ns, 47.13 fF | 2872 | 2800 | 1.026 | 1.019 | 1.002 | 0.9999 | +89.66, +149.5 | pass |
| einvp_1 | TE->Z three_state_enable when A | fall | transition | between at 46.6 ns, 47.13 fF | 580.8 | 388.9 | 1.493 | 1.576 | 0.994 | 0.9991 | +164.9, +137.6 | MISS |
| einvp_1 | TE->Z three_state_disable when A | rise | delay | between at 46.6 ns, 47.13 fF | 2702 | 2775 | 0.974 | - | 1.000 | 1.0000 | -15.94, +9.444 | pass |
| nand3_1 | A->Y combinational when B&C | fall | delay | grid at 1.672 ns, 2.648 fF | 115.4 | 119.5 | 0.966 | 0.979 | 0.996 | 0.9994 | +16.22, -0.3279 | pass |
| nand3_1 | A->Y combinational when B&C | fall | transition | grid at 1.672 ns, 2.648 fF | 75.67 | 77.01 | 0.983 | 1.112 | 1.026 | 0.9993 | +31.28, +24.44 | MISS |
| nand3_1 | A->Y combinational when B&C | rise | delay | between at 46.6 ns, 43.14 fF | 2253 | 2019 | 1.115 | 1.13 | 1.000 | 1.0000 | +167.7, +20.44 | MISS |
| nand3_1 | A->Y combinational when B&C | rise | transition | between at 46.6 ns, 43.14 fF | 2432 | 2545 | 0.955 | 0.987 | 1.000 | 1.0000 | +297, +152.6 | pass |
| nand3_1 | B->Y combinational when A&C | fall | delay | grid at 13.97 ns, 12.04 fF | 829.3 | 848.9 | 0.977 | 0.966 | 1.004 | 0.9999 | +30.77, +33.37 | pass |
| nand3_1 | B->Y combinational when A&C | fall | transition | grid at 13.97 ns, 12.04 fF | 162.8 | 172.6 | 0.944 | 1.001 | 0.983 | 0.9983 | +54.66, +49.14 | pass |
| nand3_1 | B->Y combinational when A&C | rise | delay | between at 0.8536 ns, 1.574 fF | 163.8 | 167 | 0.981 | 1.002 | 1.000 | 1.0000 | +16.39, -15.03 | pass |
| nand3_1 | B->Y combinational when A&C | rise | transition | between at 0.8536 ns, 1.574 fF | 187.2 | 192.8 | 0.971 | 0.988 | 1.000 | 1.0000 | +20.67, -15.03 | pass |
| nand3_1 | C->Y combinational when A&B | fall | delay | grid at 0.03529 ns, 0.5 fF | 61.39 | 60.83 | 1.009 | 1.083 | 1.048 | 0.9950 | +19.39, +20.74 | pass |
| nand3_1 | C->Y combinational when A&B | fall | transition | grid at 0.03529 ns, 0.5 fF | 44.02 | 43.84 | 1.004 | 1.087 | 1.044 | 0.9916 | +14.5, +15.66 | pass |
| nand3_1 | C->Y combinational when A&B | rise | delay | between at 7.822 ns, 7.343 fF | 465 | 458 | 1.015 | 1.032 | 1.001 | 1.0000 | +35.29, +39.19 | pass |
| nand3_1 | C->Y combinational when A&B | rise | transition | between at 7.822 ns, 7.343 fF | 506.8 | 575.8 | 0.880 | 0.901 | 1.000 | 1.0000 | +66.51, +66.24 | MISS |

These arcs miss their arc gate. Each keeps its NLDM tables, loses the ocv tables of its edge, and stands on signoff/pending with its ratios.

- einvp_1 tt_025C_0v90 A->Z combinational when TE fall: delay 0.964 (ln 0.979), transition 0.977 (ln 1.134)
- einvp_1 tt_025C_0v90 TE->Z three_state_enable when A fall: delay 1.026 (ln 1.019), transition 1.493 (ln 1.576)
- nand3_1 tt_025C_0v90 A->Y combinational when B&C fall: delay 0.966 (ln 0.979), transition 0.983 (ln 1.112)
- nand3_1 tt_025C_0v90 A->Y combinational when B&C rise: delay 1.115 (ln 1.130), transition 0.955 (ln 0.987)
- nand3_1 tt_025C_0v90 C->Y combinational when A&B rise: delay 1.015 (ln 1.032), transition 0.880 (ln 0.901)

## Where the curves bend

The sampled sigma of ln(delay) over the first-order sigma from the inner nodes, across each table's 16 points, and the largest group curvature per sigma squared. A ratio away from one marks a curve that bends away from first order. Skewness is kept where every curvature lies below 1/12.

| cell | corner | table | sampled over first order | largest curvature | skewness |
|---|---|---|---|---|---|
| einvp_1 | tt_025C_0v90 | A->Z combinational when TE cell_fall | 1.007 to 1.075 | 0.0231 | 0.007 to 1.545 |
| einvp_1 | tt_025C_0v90 | A->Z combinational when TE fall_transition | 1.013 to 1.121 | 0.0309 | -1.098 to 2.059 |
| einvp_1 | tt_025C_0v90 | A->Z combinational when TE cell_rise | 1.001 to 1.014 | 0.0077 | 0.008 to 0.726 |
| einvp_1 | tt_025C_0v90 | A->Z combinational when TE rise_transition | 1.008 to 1.062 | 0.0071 | -0.602 to 0.952 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_enable when !A cell_rise | 1.009 to 1.116 | 0.018 | 0.018 to 1.426 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_enable when !A rise_transition | 1.008 to 1.026 | 0.0084 | 0.685 to 0.735 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_disable when !A cell_fall | 1.000 to 1.044 | 43.36 ps | -0.401 to 0.016 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_enable when A cell_fall | 1.004 to 1.042 | 0.0231 | 0.008 to 1.544 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_enable when A fall_transition | 0.992 to 1.504 | 0.0306 | 0.451 to 3.309 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_disable when A cell_rise | 0.994 to 1.072 | 0.4115 ps | -0.884 to -0.005 |
| nand3_1 | tt_025C_0v90 | A->Y combinational when B&C cell_fall | 1.007 to 1.049 | 0.0206 | 0.008 to 1.399 |
| nand3_1 | tt_025C_0v90 | A->Y combinational when B&C fall_transition | 1.023 to 1.115 | 0.0221 | -0.514 to 1.599 |
| nand3_1 | tt_025C_0v90 | A->Y combinational when B&C cell_rise | 1.000 to 1.009 | 0.0051 | 0.006 to 0.638 |
| nand3_1 | tt_025C_0v90 | A->Y combinational when B&C rise_transition | 0.990 to 1.887 | 0.0108 | -0.593 to 4.781 |
| nand3_1 | tt_025C_0v90 | B->Y combinational when A&C cell_fall | 1.005 to 1.049 | 0.0205 | 0.009 to 1.399 |
| nand3_1 | tt_025C_0v90 | B->Y combinational when A&C fall_transition | 1.004 to 1.149 | 0.0268 | 0.610 to 1.706 |
| nand3_1 | tt_025C_0v90 | B->Y combinational when A&C cell_rise | 1.000 to 1.009 | 0.0051 | 0.010 to 0.642 |
| nand3_1 | tt_025C_0v90 | B->Y combinational when A&C rise_transition | 0.999 to 1.534 | 0.0107 | 0.002 to 3.545 |
| nand3_1 | tt_025C_0v90 | C->Y combinational when A&B cell_fall | 1.007 to 1.051 | 0.0205 | 0.009 to 1.397 |
| nand3_1 | tt_025C_0v90 | C->Y combinational when A&B fall_transition | 0.982 to 1.947 | 0.0201 | 0.364 to 2.283 |
| nand3_1 | tt_025C_0v90 | C->Y combinational when A&B cell_rise | 1.001 to 1.010 | 0.0051 | 0.009 to 0.652 |
| nand3_1 | tt_025C_0v90 | C->Y combinational when A&B rise_transition | 0.984 to 1.337 | 0.0149 | 0.108 to 2.964 |

## Cost of fa_1's response

The response of fa_1 A->COUT at template point 0 of tt_025C_0v90 took 8.24 core-minutes of curves for 4 edges, 48.78 for the step check and 0.01 for the sign session, retried sessions included. The cell has 36 timing-group edges, each at 16 template points and one validation point, so its whole response at tt_025C_0v90 would take about 1310 core-minutes, or 164 minutes on 8 cores against the plan's 60, before any device group is dropped by the variance survey.
