# Full build

Written by bin/abmis report full_build from build/axes, build/closing and build/nldm of run 'full build on 8 cores, 2026-12-21, commits 1e5c356 to 5c4b09b', the run that wrote liberty/.

## Opening and closing slews

The opening slew comes from the runs of every cell at its lightest load, and the closing slew from those at its largest load. The latest axis start and the largest table transition are read from the final tables of the corner. max_transition is the corner's design rule on every pin.

| corner | opening slew (ns) | rounds | latest axis start (ns) | closing slew (ns) | rounds | slew axes reach (ns) | largest table transition (ns) | max_transition (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.004493 | 1 | 0.004279 | 2.592 | 2 | 2.721 | 2.631 | 1.5 |
| tt_025C_0v90 | 0.03705 | 2 | 0.03529 | 75.45 | 2 | 79.22 | 75.45 | 24.31 |

## Cells

The final grid is slews by loads after the between-point rounds. The step check is the largest difference of a delay or transition over every group between the corner's steps an edge and a finer run, 1000 against 5000 at tt_025C_1v80, 1000 against 5000 at tt_025C_0v90. Sessions and core-minutes count the axes and table runs of the cell. The table wall time runs from the start of the cell's first table job to the end of its last, and it includes the waits for a free session while other cells of the build held the cores.

| cell | corner | groups | FO4 transition (ns) | largest load (fF) | final grid | rounds | pairs left out | step check (%) | sessions | core-minutes | table wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| einvp_1 | tt_025C_1v80 | 5 | 0.153 | 97.61 | 14 by 18 | 3 | none | 0.119 | 62 | 8.75 | 9.2 |
| nand3_1 | tt_025C_1v80 | 3 | 0.1196 | 102.9 | 12 by 16 | 3 | none | 0.044 | 22 | 6.16 | 6.4 |
| a21oi_2 | tt_025C_1v80 | 5 | 0.1558 | 206.8 | 13 by 20 | 3 | none | 0.104 | 41 | 46.94 | 45.9 |
| mux2i_1 | tt_025C_1v80 | 6 | 0.1836 | 122.2 | 12 by 17 | 3 | none | 0.079 | 39 | 43.36 | 42.4 |
| fa_1 | tt_025C_1v80 | 18 | 0.145 | 182.8 | 9 by 10 | 2 | none | 0.180 | 155 | 263.02 | 171.6 |
| buf_8 | tt_025C_1v80 | 1 | 0.03186 | 350.9 | 9 by 12 | 2 | none | 0.104 | 35 | 6.41 | 6.0 |
| einvp_1 | tt_025C_0v90 | 5 | 3.762 | 79.58 | 11 by 13 | 2 | none | 0.444 | 52 | 5.00 | 5.2 |
| nand3_1 | tt_025C_0v90 | 3 | 1.938 | 74.24 | 13 by 18 | 3 | none | 0.051 | 28 | 9.25 | 8.6 |
| a21oi_2 | tt_025C_0v90 | 5 | 3.761 | 147.7 | 16 by 19 | 3 | none | 0.481 | 43 | 57.91 | 58.3 |
| mux2i_1 | tt_025C_0v90 | 6 | 4.332 | 90.24 | 13 by 16 | 4 | none | 0.358 | 51 | 85.58 | 86.4 |
| fa_1 | tt_025C_0v90 | 18 | 2.839 | 154.7 | 10 by 30 | 4 | none | 0.121 | 700 | 786.47 | 120.0 |
| buf_8 | tt_025C_0v90 | 1 | 0.6971 | 319.8 | 10 by 14 | 3 | none | 0.024 | 54 | 13.87 | 13.5 |

With the closing runs of every corner, the build ran 1353 sessions for 1339.6 core-minutes.

## Kit tables

signoff's reference check compares the library with the kit's tables of the same corner and gates the median error of all entries. The table splits that median by cell, from the entries the check wrote to build/signoff/abmis/models.

| cell | corner | entries | median error (%) |
|---|---|---|---|
| a21oi_2 | tt_025C_1v80 | 3240 | 11.54 |
| buf_8 | tt_025C_1v80 | 336 | 15.74 |
| einvp_1 | tt_025C_1v80 | 800 | 13.16 |
| fa_1 | tt_025C_1v80 | 3888 | 23.99 |
| mux2i_1 | tt_025C_1v80 | 2880 | 10.66 |
| nand3_1 | tt_025C_1v80 | 1536 | 8.64 |
