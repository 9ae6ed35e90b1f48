# Full build

Written by bin/abmis report full_build from build/axes, build/closing and build/nldm of run 'full build on 8 cores, 2026-12-22, commits b6b4f28 to 3823a86', the run that wrote liberty/.

## Opening and closing slews

The opening slew comes from the runs of every cell at its lightest load, and the closing slew from those at its largest load. The latest axis start and the largest table transition are read from the final tables of the corner. max_transition is the corner's design rule on every pin.

| corner | opening slew (ns) | rounds | latest axis start (ns) | closing slew (ns) | rounds | slew axes reach (ns) | largest table transition (ns) | max_transition (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.004493 | 1 | 0.004279 | 2.615 | 2 | 2.746 | 2.655 | 1.5 |
| tt_025C_0v90 | 0.03718 | 2 | 0.03541 | 76.15 | 2 | 79.96 | 76.15 | 24.31 |
| tt_025C_0v60 | 3.445 | 2 | 3.281 | 5772 | 2 | 6061 | 5772 | 2094 |

## Cells

The final grid is slews by loads after the between-point rounds. Disable tables take a slew axis of their own, refined in rounds of their own from the final one at the middles of its intervals, at the zero crossing of any interval that changes sign and where the delay equals half of the enable's full ramp. The step check is the largest difference of a delay or transition over every group between the corner's steps an edge and a finer run, at the smallest and the largest slew, 1000 against 5000 at tt_025C_1v80 (mux2i_1 1250 against 6250), 1000 against 5000 at tt_025C_0v90 (a21oi_2 1250 against 6250), 2000 against 10000 at tt_025C_0v60. A difference within 0.2 ps counts as none, so a cell whose every difference lies within it shows 0. Sessions and core-minutes count the axes and table runs of the cell. The table wall time runs from the start of the cell's first table job to the end of its last, and it includes the waits for a free session while other cells of the build held the cores.

| cell | corner | groups | FO4 transition (ns) | largest load (fF) | final grid | rounds | disable slews | disable rounds | pairs left out | step check (%) | sessions | core-minutes | table wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| einvp_1 | tt_025C_1v80 | 5 | 0.153 | 98.26 | 14 by 18 | 3 | 14 | 1 | none | 0.000 | 74 | 4.56 | 4.8 |
| nand3_1 | tt_025C_1v80 | 3 | 0.1196 | 103.6 | 12 by 16 | 3 | none | none | none | 0.082 | 22 | 2.92 | 3.0 |
| a21oi_2 | tt_025C_1v80 | 5 | 0.1558 | 208.3 | 13 by 20 | 3 | none | none | none | 0.260 | 41 | 16.55 | 16.4 |
| mux2i_1 | tt_025C_1v80 | 6 | 0.1836 | 123.4 | 12 by 17 | 3 | none | none | none | 0.386 | 63 | 19.63 | 19.9 |
| fa_1 | tt_025C_1v80 | 18 | 0.145 | 185 | 9 by 10 | 2 | none | none | none | 0.000 | 182 | 51.77 | 33.6 |
| buf_8 | tt_025C_1v80 | 1 | 0.03186 | 351.6 | 9 by 12 | 2 | none | none | none | 0.000 | 36 | 1.84 | 1.7 |
| einvp_1 | tt_025C_0v90 | 5 | 3.762 | 80.89 | 11 by 13 | 2 | 15 | 3 | none | 0.433 | 109 | 3.10 | 3.2 |
| nand3_1 | tt_025C_0v90 | 3 | 1.938 | 76.47 | 13 by 18 | 3 | none | none | none | 0.048 | 29 | 4.07 | 4.1 |
| a21oi_2 | tt_025C_0v90 | 5 | 3.761 | 164.1 | 16 by 18 | 3 | none | none | none | 0.249 | 135 | 28.14 | 26.7 |
| mux2i_1 | tt_025C_0v90 | 6 | 4.332 | 91.09 | 13 by 15 | 3 | none | none | none | 0.341 | 132 | 20.53 | 19.8 |
| fa_1 | tt_025C_0v90 | 18 | 2.839 | 152.5 | 10 by 30 | 4 | none | none | none | 0.175 | 1464 | 201.75 | 42.8 |
| buf_8 | tt_025C_0v90 | 1 | 0.6971 | 332.1 | 10 by 14 | 3 | none | none | none | 0.038 | 93 | 4.90 | 4.8 |
| einvp_1 | tt_025C_0v60 | 5 | 311 | 72.23 | 12 by 14 | 3 | 19 | 4 | none | 0.318 | 93 | 8.22 | 8.7 |
| nand3_1 | tt_025C_0v60 | 3 | 166.9 | 64.92 | 13 by 15 | 3 | none | none | none | 0.070 | 27 | 6.12 | 6.3 |
| a21oi_2 | tt_025C_0v60 | 5 | 302.4 | 138 | 15 by 21 | 4 | none | none | none | 0.210 | 114 | 48.25 | 34.8 |
| mux2i_1 | tt_025C_0v60 | 6 | 353.8 | 77.9 | 13 by 16 | 3 | none | none | none | 0.121 | 66 | 32.39 | 25.8 |
| buf_8 | tt_025C_0v60 | 1 | 64.8 | 322.5 | 9 by 16 | 3 | none | none | none | 0.088 | 32 | 5.83 | 5.6 |

fa_1 at tt_025C_0v60 has no tables, and signoff/pending lists it as left out of the library. The total below counts the axes runs, which the closing slews read.

With the closing runs of every corner, the build ran 2813 sessions for 464.5 core-minutes.

## Kit tables

signoff's reference check compares the library with the kit's tables of the same corner and gates the median error of all entries. The table splits that median by cell, from the entries the check wrote to build/signoff/abmis/models.

| cell | corner | entries | median error (%) |
|---|---|---|---|
| a21oi_2 | tt_025C_1v80 | 3240 | 11.52 |
| buf_8 | tt_025C_1v80 | 336 | 15.74 |
| einvp_1 | tt_025C_1v80 | 800 | 13.14 |
| fa_1 | tt_025C_1v80 | 3888 | 23.96 |
| mux2i_1 | tt_025C_1v80 | 2880 | 10.64 |
| nand3_1 | tt_025C_1v80 | 1536 | 8.64 |
