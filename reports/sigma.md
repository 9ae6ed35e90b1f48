# Delay sigma

Written by bin/abmis report sigma from build/sigma, build/response and build/direct of run 'full build on 8 cores, 2026-12-22, commits b6b4f28 to 3823a86'. Every figure below comes from that run's ngspice sessions. The written sigma is read from each cell's 4 by 4 sigma table by bilinear interpolation, as OpenSTA reads it, and sigma_MC is the direct Monte Carlo's control-variate sigma.

## Class gates

The mean of ln(written/sigma_MC) over a class's arcs must lie within +-ln(1 + 0.0982). A miss fails CI.

| cell | corner | class | arcs | mean ln(written/sigma_MC) | limit | verdict |
|---|---|---|---|---|---|---|
| einvp_1 | tt_025C_0v90 | combinational_delay | 2 | -0.0051 | 0.0937 | pass |
| einvp_1 | tt_025C_0v90 | combinational_transition | 2 | -0.0425 | 0.0937 | pass |
| einvp_1 | tt_025C_0v90 | three_state_enable | 2 | +0.0123 | 0.0937 | pass |
| einvp_1 | tt_025C_0v90 | three_state_disable | 2 | -0.0310 | 0.0937 | pass |
| nand3_1 | tt_025C_0v90 | combinational_delay | 6 | +0.0089 | 0.0937 | pass |
| nand3_1 | tt_025C_0v90 | combinational_transition | 6 | -0.0460 | 0.0937 | pass |

## Arc gates

Each arc's written sigma over sigma_MC must lie within 1 +- the bound, for the delay and for ln(delay), disable arcs for the delay only. s_draws/s_MC near one and a correlation near one show that the model follows the Monte Carlo copy by copy.

| cell | arc | edge | quantity | point | written (ps) | sigma_MC (ps) | ratio | ratio of ln | s_draws/s_MC | correlation | mean shift, model and Monte Carlo (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| einvp_1 | A->Z combinational when TE | fall | delay | grid at 1.074 ns, 2.724 fF | 74.6 | 77.39 | 0.964 | 0.979 | 0.995 | 0.9999 | +8.637, +10.04 | pass |
| einvp_1 | A->Z combinational when TE | fall | transition | grid at 1.074 ns, 2.724 fF | 47.96 | 49.07 | 0.977 | 1.134 | 1.023 | 0.9993 | +18.11, +19.16 | MISS |
| einvp_1 | A->Z combinational when TE | rise | delay | between at 47.02 ns, 47.87 fF | 4010 | 3905 | 1.027 | 1.042 | 1.007 | 0.9996 | +522.2, +329.2 | pass |
| einvp_1 | A->Z combinational when TE | rise | transition | between at 47.02 ns, 47.87 fF | 4802 | 5110 | 0.940 | 0.955 | 1.015 | 0.9976 | +747.1, +517.1 | pass |
| einvp_1 | TE->Z three_state_enable when !A | rise | delay | grid at 1.074 ns, 2.724 fF | 332.1 | 332.6 | 0.998 | 1.02 | 1.026 | 0.9981 | +55.67, +86.97 | pass |
| einvp_1 | TE->Z three_state_enable when !A | rise | transition | grid at 1.074 ns, 2.724 fF | 344.9 | 347.9 | 0.991 | 1.01 | 1.021 | 0.9978 | +52.68, +80.92 | pass |
| einvp_1 | TE->Z three_state_disable when !A | fall | delay | grid at 1.074 ns, 2.724 fF | 88.18 | 91.35 | 0.965 | - | 0.991 | 0.9975 | -5.185, -1.98 | pass |
| einvp_1 | TE->Z three_state_enable when A | fall | delay | between at 47.02 ns, 47.87 fF | 2900 | 2825 | 1.026 | 1.02 | 1.003 | 0.9999 | +91.28, +151.4 | pass |
| einvp_1 | TE->Z three_state_enable when A | fall | transition | between at 47.02 ns, 47.87 fF | 591.2 | 396.3 | 1.492 | 1.575 | 0.993 | 0.9991 | +167.9, +140 | MISS |
| einvp_1 | TE->Z three_state_disable when A | rise | delay | between at 47.02 ns, 47.87 fF | 2725 | 2798 | 0.974 | - | 1.000 | 1.0000 | -9.298, +11.56 | pass |
| nand3_1 | A->Y combinational when B&C | fall | delay | grid at 1.683 ns, 2.674 fF | 116.2 | 120.3 | 0.966 | 0.979 | 0.996 | 0.9994 | +16.31, -0.346 | pass |
| nand3_1 | A->Y combinational when B&C | fall | transition | grid at 1.683 ns, 2.674 fF | 76.17 | 77.52 | 0.983 | 1.112 | 1.026 | 0.9993 | +31.49, +24.6 | MISS |
| nand3_1 | A->Y combinational when B&C | rise | delay | between at 47.02 ns, 44.37 fF | 2306 | 2073 | 1.112 | 1.127 | 1.000 | 1.0000 | +172.5, +21.26 | MISS |
| nand3_1 | A->Y combinational when B&C | rise | transition | between at 47.02 ns, 44.37 fF | 2510 | 2634 | 0.953 | 0.984 | 1.000 | 1.0000 | +305.5, +155.3 | pass |
| nand3_1 | B->Y combinational when A&C | fall | delay | grid at 14.09 ns, 12.27 fF | 836.2 | 856 | 0.977 | 0.966 | 1.004 | 0.9999 | +31.42, +33.94 | pass |
| nand3_1 | B->Y combinational when A&C | fall | transition | grid at 14.09 ns, 12.27 fF | 166.3 | 176.4 | 0.943 | 1.001 | 0.982 | 0.9983 | +55.91, +50.4 | pass |
| nand3_1 | B->Y combinational when A&C | rise | delay | between at 0.859 ns, 1.587 fF | 164.3 | 167.5 | 0.981 | 1.002 | 1.000 | 1.0000 | +16.45, -15.1 | pass |
| nand3_1 | B->Y combinational when A&C | rise | transition | between at 0.859 ns, 1.587 fF | 188.1 | 193.6 | 0.971 | 0.988 | 1.000 | 1.0000 | +20.76, -15.11 | pass |
| nand3_1 | C->Y combinational when A&B | fall | delay | grid at 0.03541 ns, 0.5 fF | 61.38 | 60.83 | 1.009 | 1.083 | 1.048 | 0.9950 | +19.39, +20.66 | pass |
| nand3_1 | C->Y combinational when A&B | fall | transition | grid at 0.03541 ns, 0.5 fF | 44.02 | 43.8 | 1.005 | 1.088 | 1.045 | 0.9916 | +14.47, +15.63 | pass |
| nand3_1 | C->Y combinational when A&B | rise | delay | between at 7.884 ns, 7.472 fF | 470.9 | 463.8 | 1.015 | 1.032 | 1.001 | 1.0000 | +35.78, +39.65 | pass |
| nand3_1 | C->Y combinational when A&B | rise | transition | between at 7.884 ns, 7.472 fF | 514.8 | 584.4 | 0.881 | 0.902 | 1.000 | 1.0000 | +67.36, +66.89 | MISS |

These arcs miss their arc gate. Each keeps its NLDM tables, loses the ocv tables of its edge, and stands on signoff/pending with its ratios.

- einvp_1 tt_025C_0v90 A->Z combinational when TE fall: delay 0.964 (ln 0.979), transition 0.977 (ln 1.134)
- einvp_1 tt_025C_0v90 TE->Z three_state_enable when A fall: delay 1.026 (ln 1.020), transition 1.492 (ln 1.575)
- nand3_1 tt_025C_0v90 A->Y combinational when B&C fall: delay 0.966 (ln 0.979), transition 0.983 (ln 1.112)
- nand3_1 tt_025C_0v90 A->Y combinational when B&C rise: delay 1.112 (ln 1.127), transition 0.953 (ln 0.984)
- nand3_1 tt_025C_0v90 C->Y combinational when A&B rise: delay 1.015 (ln 1.032), transition 0.881 (ln 0.902)

## Where the curves bend

The sampled sigma of ln(delay) over the first-order sigma from the inner nodes, across each table's 16 points, and the largest group curvature per sigma squared. A ratio away from one marks a curve that bends away from first order. Skewness is kept where every curvature lies below 1/12.

| cell | corner | table | sampled over first order | largest curvature | skewness |
|---|---|---|---|---|---|
| einvp_1 | tt_025C_0v90 | A->Z combinational when TE cell_fall | 1.007 to 1.075 | 0.0231 | 0.007 to 1.545 |
| einvp_1 | tt_025C_0v90 | A->Z combinational when TE fall_transition | 1.013 to 1.122 | 0.0309 | -1.124 to 2.060 |
| einvp_1 | tt_025C_0v90 | A->Z combinational when TE cell_rise | 1.001 to 1.014 | 0.0077 | 0.008 to 0.726 |
| einvp_1 | tt_025C_0v90 | A->Z combinational when TE rise_transition | 1.008 to 1.062 | 0.0071 | -0.609 to 0.951 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_enable when !A cell_rise | 1.009 to 1.117 | 0.018 | 0.018 to 1.432 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_enable when !A rise_transition | 1.008 to 1.045 | 0.0085 | 0.685 to 0.874 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_disable when !A cell_fall | 1.000 to 1.042 | 25.18 ps | -0.353 to 0.012 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_enable when A cell_fall | 1.004 to 1.042 | 0.0231 | 0.008 to 1.544 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_enable when A fall_transition | 0.993 to 1.493 | 0.0307 | 0.450 to 3.295 |
| einvp_1 | tt_025C_0v90 | TE->Z three_state_disable when A cell_rise | 0.999 to 1.041 | 0.02392 ps | -0.661 to -0.006 |
| nand3_1 | tt_025C_0v90 | A->Y combinational when B&C cell_fall | 1.007 to 1.049 | 0.0206 | 0.008 to 1.399 |
| nand3_1 | tt_025C_0v90 | A->Y combinational when B&C fall_transition | 1.025 to 1.114 | 0.0221 | -0.462 to 1.599 |
| nand3_1 | tt_025C_0v90 | A->Y combinational when B&C cell_rise | 1.000 to 1.009 | 0.0051 | 0.006 to 0.638 |
| nand3_1 | tt_025C_0v90 | A->Y combinational when B&C rise_transition | 0.990 to 1.893 | 0.0107 | -0.616 to 4.796 |
| nand3_1 | tt_025C_0v90 | B->Y combinational when A&C cell_fall | 1.005 to 1.049 | 0.0205 | 0.010 to 1.399 |
| nand3_1 | tt_025C_0v90 | B->Y combinational when A&C fall_transition | 1.003 to 1.148 | 0.0267 | 0.595 to 1.702 |
| nand3_1 | tt_025C_0v90 | B->Y combinational when A&C cell_rise | 1.000 to 1.009 | 0.0051 | 0.009 to 0.642 |
| nand3_1 | tt_025C_0v90 | B->Y combinational when A&C rise_transition | 0.998 to 1.540 | 0.0106 | -0.013 to 3.564 |
| nand3_1 | tt_025C_0v90 | C->Y combinational when A&B cell_fall | 1.007 to 1.051 | 0.0205 | 0.009 to 1.398 |
| nand3_1 | tt_025C_0v90 | C->Y combinational when A&B fall_transition | 0.981 to 1.899 | 0.0201 | 0.375 to 2.286 |
| nand3_1 | tt_025C_0v90 | C->Y combinational when A&B cell_rise | 1.001 to 1.010 | 0.0051 | 0.009 to 0.652 |
| nand3_1 | tt_025C_0v90 | C->Y combinational when A&B rise_transition | 0.985 to 1.341 | 0.0147 | 0.107 to 2.983 |

## Cost of fa_1's response

The response of fa_1 A->COUT at template point 0 of tt_025C_0v90 took 2.13 core-minutes of curves for 4 edges, 8.90 for the step check and 0.00 for the sign session, retried sessions included. The cell has 36 timing-group edges, each at 16 template points and one validation point, so its whole response at tt_025C_0v90 would take about 335 core-minutes, or 42 minutes on 8 cores against the plan's 60, before any device group is dropped by the variance survey.
