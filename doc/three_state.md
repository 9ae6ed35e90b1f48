# Three-state arcs

## The cell

sky130_fd_sc_hd__einvp_1 is an inverter whose output Z is driven only while the enable pin TE is high. TE drives the nMOS footer (nfet_01v8 0.65/0.15) directly and the pMOS header through an internal inverter.

| pin | direction | Liberty |
|---|---|---|
| A | input | data |
| TE | input | enable, active high |
| Z | output | function "!A", three_state "!TE" |

We follow the kit's timing_sense convention. TE rising enables Z, so the enable groups are positive_unate and the disable groups negative_unate. Each state of A is characterised on its own and carries the tables of the one edge that Z makes in that state. The enable groups are written one a state, named by `when`. The two disable states are written as one group without `when`, as the kit writes them, because OpenSTA warns on a disable group that lacks cell_rise or cell_fall. Each of its tables comes from one state of A, so nothing is merged.

| related pin | timing_type | timing_sense | when | tables |
|---|---|---|---|---|
| A | combinational | negative_unate | TE | cell_rise, cell_fall, rise_transition, fall_transition |
| TE | three_state_enable | positive_unate | !A | cell_rise, rise_transition |
| TE | three_state_enable | positive_unate | A | cell_fall, fall_transition |
| TE | three_state_disable | negative_unate | none | cell_rise from A high, cell_fall from A low, with zero transitions |

## Enable runs

An enable run starts with Z at the rail opposite to the one it is enabled to. Without that, leakage leaves the undriven Z at 24 to 75% of the supply, depending on A, which is already past 50% for one of the two directions.

We reach that start the way a shared bus does. The run opens with the cell enabled and driving Z, disables it with a fast edge, and pulls Z to the other rail through a switch. Every length of this history is counted in einvp_1's own fanout-of-four transition at the corner, the mean of its rise and fall transitions at fanout of four, which reports/full_build.md gives. The switch holds Z for ten such transitions and opens over a tenth of one. One more transition passes before the history ends, and the enable ramp starts a twentieth of its full ramp after that, as every table ramp starts after its own run begins. The cell's inner nodes then hold the charge that a real disable leaves behind. An initial condition on Z alone leaves the node between the A and TE nMOS at its DC leakage level instead. At slow enable edges and small loads that moves the delay by several picoseconds. The deck tests/cases/enable_history.sp runs both starts at 1.80 V with a 1.325 ns enable edge and 1.2 fF, and prints -5.2 ps with the initial condition against -9.6 ps with the history. Delay and transition are measured from the table's edge, after the history.

The history adds simulated time, so enable groups run in sessions of their own, and the step count applies to the part after the history.

## Disable runs

After the driver lets go, a floating Z moves only by leakage and never crosses 50%. A disable run therefore loads Z with a pull resistor to the rail opposite its driven level, and measures the delay from TE at 50% to Z crossing a tenth of the supply away from the rail it was driven to, 0.1 VDD when Z rises and 0.9 VDD when it falls. These levels are absolute, so they do not move with the level at which the driver held Z.

Liberty's rise tables of a disable arc describe 0 to Z and its fall tables 1 to Z.

| table | Z before the edge | A | pull resistor to |
|---|---|---|---|
| cell_rise | low | high | VPWR |
| cell_fall | high | low | VGND |

Disable transitions are not tabled.

A disable run takes the smallest load of the axis, and the table repeats that delay along the load axis, as the kit's tables do. Once the driver has let go, a larger load adds only the pull resistor's own RC, which belongs to the measurement and not to the cell. In the libraries of run 'full build of issue 9 on 8 cores, 2026-12-20', which ran the disable groups at every load, einvp_1's cell_fall reached 143.3 ns at 79.6 fF at 0.90 V, where the kit's tables at 1.80 V stay flat between 0.096 and 0.460 ns. The between-point check and the step check run disable groups at that one load too.

Z moves on the pull resistor's current alone, some 2 nA at 0.60 V with the pull-up that reports/three_state.md gives, which ngspice's default reltol and abstol let drift by tens of picoseconds of delay. Disable decks therefore take the tighter tolerances disable_reltol and disable_abstol of config/nldm.tcl, which names the runs that set them.

The disable tables take a slew axis of their own. It starts from the final slew axis of the cell's other tables and is refined in rounds of its own, up to disable_rounds of config/nldm.tcl. Each round runs the middle of every slew interval and holds the table there to the bound of every other table, 5% or 2 ps. A disable delay bends in two places that can fall between middles, and each round runs those as well.

- The delay bends through zero at slow TE edges, where 5% of the delay is less than the 2 ps floor. Where the two ends of an interval differ in sign, the round runs the slew at which the table's line reads zero and holds the table there to 2 ps.
- The delay bends where Z crosses just as TE's ramp reaches the rail. At faster edges Z crosses after the ramp has ended, and at slower ones while TE is still falling, and below threshold the driver's current keeps falling with TE all the way to the rail. Where an interval's ends lie on either side of the time that TE's ramp takes from 50% to the rail, half its full ramp, the round finds the slew at which the delay equals that time from at most disable_ramp_runs runs. It holds the table at the run closest to it.

A miss adds the slew where it was read, so the rounds add slews around the bends without adding rows to the other tables or moving the sigma template. The Liberty writes these tables with their own index_1 and a template of their size.

The pull resistor of each direction is set per corner so that the driver carries 20 times the resistor's current. We take the drive resistance from the fanout-of-four run that also sets the table axes. An RC edge takes RC ln 4 from 20% to 80%, so

    R_pull = 20 T_fo4 / (ln 4 x C_fo4)

with T_fo4 the output transition at fanout of four and C_fo4 that load. The pull-up resistor fights the nMOS driver, so it takes the falling T_fo4, and the pull-down resistor takes the rising one. The ratio 20 is disable_drive_ratio in config/nldm.tcl, and each corner's resistors are kept with its tables in build/nldm/.

## Pin capacitance

Pin capacitance is charge over swing on a ramped input. Z's capacitance C_Z is measured with the driver off (TE low).

## Disable check

signoff does not simulate disable arcs, so `bin/abmis disable CORNER`, which CI runs, holds one disable run per corner to a hand calculation. The run is cell_rise at the smallest input transition and the largest load, where the pull resistor's charge time dominates and the device that turns off is the TE nMOS.

    delay = t_off + R_pull (C_load + C_Z) ln((V_DD - V_0)/(0.9 V_DD))
    t_off = (0.5 - V_tn/V_DD) T_in / 0.6

t_off is the time the enable ramp takes to fall from 50% to V_tn, the threshold of nfet_01v8 0.65/0.15 measured by the threshold stage. T_in is the input transition, over which the ramp covers 20% to 80% of the supply. t_off is negative when V_tn lies above half the supply. The second term is the pull resistor moving Z from its starting level V_0 to a tenth of the supply against the load and Z's own capacitance. V_0 is the level at which the driver holds Z against the resistor, about a twenty-first of the supply, read from the first sample of the run.

The run must lie within 25% of the hand value. That catches a factor of 2, and it catches a swapped rise and fall entry because the two directions use different resistors.

The tables hold the smallest load, where this model does not hold. There the fast TE edge couples charge onto Z through the TE nMOS before the resistor takes over, and the driver's own turn-off outweighs the RC. The deck tests/cases/disable_kick.sp runs the fastest edge at 1.80 V. It prints Z at 30.7 mV before the edge and -152.5 mV after it, and a delay of 81.0 ps at 0.5 fF against 1.489 ns at 97.6 fF. At 0.5 fF the hand value is 30.5 ps. The nldm stage therefore runs the disable groups once more at the smallest slew and the largest load and keeps that run beside the tables, and the check holds the run to the hand value. The table's entry at the same slew must lie below the run, which fails a table taken at a larger load than the smallest.

## Special cases

At slow inputs and low supply a disable delay can be negative. The TE nMOS releases Z as TE falls through its threshold, and when that threshold lies above half the supply this happens before TE reaches 50%. Negative entries are legal in NLDM tables, and we write them as measured.

The log-domain sigma does not exist for a negative delay. The sigma stage therefore takes the sigma of disable arcs from curves of the delay itself against delvto. The response curves and the direct Monte Carlo of a disable group run at the smallest load, as its tables do, so its ocv_sigma tables repeat that load's sigma along the load axis. The measured disable tables are in reports/three_state.md, which names its run.
