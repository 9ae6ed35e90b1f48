# Full build

Written by bin/abmis report full_build from build/axes, build/closing and build/nldm of run 'full build of issue 9 on 8 cores, 2026-12-20', the run that wrote liberty/.

## Closing slews

The closing slew comes from the runs of every cell at its largest load. The largest table transition is read from the final tables of the corner.

| corner | closing slew (ns) | rounds | slew axes reach (ns) | largest table transition (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 2.592 | 2 | 2.721 | 2.631 |
| tt_025C_0v90 | 75.45 | 2 | 79.22 | 75.45 |

## Cells

The final grid is slews by loads after the between-point rounds. The step check is the largest difference of a delay or transition between 1000 and 5000 steps an edge over every group. Sessions and core-minutes count the axes and table runs of the cell.

| cell | corner | groups | FO4 transition (ns) | largest load (fF) | final grid | rounds | pairs left out | step check (%) | sessions | core-minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| einvp_1 | tt_025C_1v80 | 5 | 0.153 | 97.61 | 12 by 18 | 3 | none | 0.129 | 60 | 6.54 |
| nand3_1 | tt_025C_1v80 | 3 | 0.1196 | 102.9 | 10 by 13 | 3 | none | 0.037 | 22 | 3.63 |
| a21oi_2 | tt_025C_1v80 | 5 | 0.1558 | 206.8 | 13 by 16 | 3 | none | 0.110 | 28 | 18.37 |
| mux2i_1 | tt_025C_1v80 | 6 | 0.1836 | 122.2 | 10 by 14 | 3 | none | 0.086 | 26 | 16.96 |
| fa_1 | tt_025C_1v80 | 18 | 0.145 | 182.8 | 8 by 10 | 2 | none | 0.149 | 83 | 68.62 |
| buf_8 | tt_025C_1v80 | 1 | 0.03186 | 350.9 | 9 by 12 | 2 | none | 0.104 | 19 | 2.50 |
| einvp_1 | tt_025C_0v90 | 5 | 3.762 | 79.58 | 12 by 11 | 2 | none | 0.228 | 42 | 3.01 |
| nand3_1 | tt_025C_0v90 | 3 | 1.938 | 74.24 | 12 by 13 | 2 | none | 0.026 | 16 | 2.95 |
| a21oi_2 | tt_025C_0v90 | 5 | 3.761 | 147.7 | 13 by 13 | 2 | none | 0.476 | 19 | 12.37 |
| mux2i_1 | tt_025C_0v90 | 6 | 4.332 | 90.24 | 12 by 11 | 2 | none | 0.230 | 16 | 11.46 |
| fa_1 | tt_025C_0v90 | 18 | 2.839 | 154.7 | 8 by 9 | 2 | none | 0.020 | 71 | 56.30 |
| buf_8 | tt_025C_0v90 | 1 | 0.6971 | 319.8 | 10 by 15 | 3 | none | 0.014 | 26 | 5.08 |

With the closing runs of every corner, the build ran 464 sessions for 209.0 core-minutes.

## Kit tables

signoff's reference check compares the library with the kit's tables of the same corner and gates the median error of all entries. The table splits that median by cell, from the entries the check wrote to build/signoff/abmis/models.

| cell | corner | entries | median error (%) |
|---|---|---|---|
| a21oi_2 | tt_025C_1v80 | 2520 | 9.72 |
| buf_8 | tt_025C_1v80 | 336 | 15.74 |
| einvp_1 | tt_025C_1v80 | 640 | 13.24 |
| fa_1 | tt_025C_1v80 | 3888 | 24.46 |
| mux2i_1 | tt_025C_1v80 | 2016 | 9.68 |
| nand3_1 | tt_025C_1v80 | 1248 | 7.88 |
