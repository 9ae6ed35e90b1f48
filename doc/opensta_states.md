# OpenSTA and per-state timing groups

## The design

Our libraries write one timing group for every output, related pin and sensitizing side-input state, named by `when` and `sdf_cond`. The path gate ties the side inputs of each stage with `set_case_analysis`, so that `when` selects one group. OpenSTA 3.1 uses that selection for the delay but not for every quantity it reads from the pin pair. This note records what it does, because a path timed from our libraries carries the effect.

## What was run

tests/cases/opensta_states.tcl reads one committed library and times a small netlist of our own, tests/cases/opensta_states.v.

- sky130_fd_sc_hd__a21oi_2 with A1 and A2 tied low, driven on B1 from an input port and loading an output port. `when` then selects the B1 group `!A1&!A2`, with both parallel pull-ups on. The other two B1 groups, `!A1&A2` and `A1&!A2`, have one pull-up on and rise more slowly.
- sky130_fd_sc_hd__einvp_1 with A tied high, driven on TE, whose Z drives a buf_8.

The script prints the arrival and the max and min slews of a21oi_2's Y and einvp_1's Z from `get_property`. tests/unit/opensta_states.test runs it at tt_025C_1v80 and tt_025C_0v90 and reads the expected values from the same library's tables by bilinear interpolation.

| corner | input slew (ns) | load on Y (fF) |
|---|---|---|
| tt_025C_1v80 | 0.1 | 5 |
| tt_025C_0v90 | 2.0 | 3 |

The figures below come from the libraries of run 'full build on 8 cores, 2026-12-21, commits 1e5c356 to 5c4b09b' at both corners. The test holds OpenSTA to the tables of whichever library is committed, so it does not depend on these figures.

## Delay and slew of a selected group

OpenSTA takes the delay from the selected group. It takes the output transition from the slowest group into the output pin on max paths and from the fastest on min paths, whatever the constants on the side inputs. The groups of the tied inputs count as well. A1 and A2 have no set_input_transition, so OpenSTA reads their groups at a slew of 0, below the first index, and extends the first slew interval linearly.

| corner | Y rise delay, selected group (ns) | Y rise slew on max paths (ns) | from group | selected group's own rise transition (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.0879 | 0.0889 | B1, A1&!A2 | 0.0587 |
| tt_025C_0v90 | 2.540 | 2.166 | A2, A1&!B1, at a slew of 0 | 1.396 |

At 0.90 V the A2 group, whose when is false with A1 low, gives 2.1657 ns at a slew of 0 and exceeds the slowest B1 group's 2.1655 ns by a part in 10^4. The min-path slew equals the selected group's own value here only because the selected state is the fastest. On max paths the next stage sees a slew 51% slower than the selected state gives at 1.80 V and 55% slower at 0.90 V, so its delay comes out pessimistic.

## Disable groups on min paths

The disable group of einvp_1 carries the scalar zero rise_transition and fall_transition of the kit's own libraries, since a pin going to Z has no transition. OpenSTA counts these zeros among the slews of TE to Z. On min paths Z therefore carries a slew of 0 at both corners, while the max slews of Z, from the enable groups, are 0.179 ns rising at 1.80 V and 5.21 ns at 0.90 V. The stage that Z drives is then read at an input slew of 0, below the first index of its tables, and its min delay is extrapolated.

## Effect on paths

The path gate times every chain on max paths with the tied pins as constants, through a21oi_2 B1 with A1 and A2 low (chain mixed) and with A1 high (chains enable and states). It measures the effect of the carried slews on whole paths against ngspice at every corner. Min paths are not timed by the gate.

## Small capacitance violations

`report_check_types -max_capacitance -violators` leaves out a pin whose capacitance lies less than 1 fF past its max_capacitance. OpenSTA holds capacitance in farads and compares the slack with zero at an absolute tolerance of 1e-15. The same report without -violators gives the worst pin with the verdict VIOLATED. At tt_025C_0v90 a load 1% past a21oi_2's max_capacitance of 56.82 fF lies 0.57 fF past it and is missed by -violators, while a load 2% past it is listed. tests/unit/limits.test therefore reads the verdicts of both reports.
