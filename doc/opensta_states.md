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

The tt_025C_1v80 figures below come from the library of run 'full build on 8 cores, 2026-12-21, commits 1e5c356 to 5c4b09b', and the tt_025C_0v90 figures from the library of run 'full build of issue 9 on 8 cores, 2026-12-20', which is still the committed one at that corner. The test holds OpenSTA to the tables of whichever library is committed, so it does not depend on these figures.

## Delay and slew of a selected group

OpenSTA takes the delay from the selected group. It takes the output transition from the slowest group of the pin pair on max paths and from the fastest on min paths, whatever the constants on the side inputs.

| corner | Y rise delay, selected group (ns) | Y rise slew on max paths (ns) | from group | selected group's own rise transition (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.0879 | 0.0889 | A1&!A2 | 0.0587 |
| tt_025C_0v90 | 2.539 | 2.165 | A1&!A2 | 1.395 |

The min-path slew equals the selected group's own value here only because the selected state is the fastest. On max paths the next stage sees a slew 51% slower than the selected state gives at 1.80 V and 55% slower at 0.90 V, so its delay comes out pessimistic.

## Disable groups on min paths

The disable group of einvp_1 carries the scalar zero rise_transition and fall_transition of the kit's own libraries, since a pin going to Z has no transition. OpenSTA counts these zeros among the slews of TE to Z. On min paths Z therefore carries a slew of 0 at both corners, while the max slews of Z, from the enable groups, are 0.179 ns rising at 1.80 V and 5.21 ns at 0.90 V. The stage that Z drives is then read at an input slew of 0, below the first index of its tables, and its min delay is extrapolated.

## Effect on paths

The path gate times every chain on max paths with the tied pins as constants, through a21oi_2 B1 with A1 and A2 low (chain mixed) and with A1 high (chains enable and states). It measures the effect of the carried slews on whole paths against ngspice at every corner. Min paths are not timed by the gate.
