# Full build

This records the run `ABMIS_SESSIONS=3 make all reports` of 2026-12-20 on an 8-core machine, from a clean build folder, which wrote the committed liberty/ and reports/three_state.md. Every figure below is copied from that run's output.

The run took 21 min 48 s of wall time, against a budget of 90 minutes on 8 cores. Its sessions ran up to 36 at once on 8 cores, so the core-minutes below, which sum session wall times, overstate the cores used. The shell's own count of CPU time for the whole run was 149 minutes.

## Cells

The final grid is slews by loads after the between-point rounds. A check is one between-point check, and the misses are those left after the last one. The step check is the largest difference of a delay or transition between 1000 and 5000 steps an edge.

| cell | corner | FO4 transition (ns) | largest load (fF) | final grid | checks | misses left | step check (%) | sessions | core-minutes |
|---|---|---|---|---|---|---|---|---|---|
| einvp_1 | tt_025C_1v80 | 0.153 | 97.61 | 11 by 13 | 3 | 0 | 0.114 | 56 | 9.03 |
| nand3_1 | tt_025C_1v80 | 0.1196 | 102.9 | 8 by 10 | 2 | 0 | 0.039 | 16 | 2.56 |
| a21oi_2 | tt_025C_1v80 | 0.1558 | 206.8 | 11 by 14 | 3 | 0 | 0.110 | 26 | 25.66 |
| mux2i_1 | tt_025C_1v80 | 0.1836 | 122.2 | 13 by 14 | 4 | 6 | 0.067 | 33 | 31.02 |
| fa_1 | tt_025C_1v80 | 0.145 | 182.8 | 7 by 7 | 1 | 0 | 0.035 | 31 | 27.40 |
| buf_8 | tt_025C_1v80 | 0.03186 | 350.9 | 7 by 7 | 1 | 0 | 0.102 | 12 | 1.33 |
| einvp_1 | tt_025C_0v90 | 3.762 | 79.58 | 8 by 8 | 2 | 0 | 0.228 | 38 | 3.26 |
| nand3_1 | tt_025C_0v90 | 1.938 | 74.24 | 9 by 11 | 2 | 0 | 0.026 | 16 | 2.72 |
| a21oi_2 | tt_025C_0v90 | 3.761 | 147.7 | 12 by 12 | 2 | 0 | 0.476 | 19 | 14.28 |
| mux2i_1 | tt_025C_0v90 | 4.332 | 90.24 | 8 by 8 | 2 | 0 | 0.230 | 16 | 12.46 |
| fa_1 | tt_025C_0v90 | 2.839 | 154.7 | 7 by 7 | 1 | 0 | 0.008 | 31 | 22.13 |
| buf_8 | tt_025C_0v90 | 0.6971 | 319.8 | 7 by 7 | 1 | 0 | 0.011 | 12 | 2.03 |

mux2i_1 at tt_025C_1v80 is left out of the merged library, and signoff/pending gives its measured error.
