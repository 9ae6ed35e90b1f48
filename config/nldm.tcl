# Table size and axis span around the fanout-of-four transition
set points 7
set slew_low 0.1
set slew_high 10.0
set load_low 0.5e-15

# The largest useful load gives an output transition of this many
# fanout-of-four transitions, on a line through fanout of four and
# far_fanout. Eight keeps fa_1's far chain within 600 transistors.
set load_transition 10.0
set far_fanout 8

# Transient step count per edge by corner, checked against five times as
# many. Below threshold the edges end in long exponential tails. At 0.60 V
# 1000 steps put an einvp_1 delay 0.51% from the finer run, and 2000 kept
# every einvp_1 entry within 0.17%.
set steps {tt_025C_1v80 1000 tt_025C_0v90 1000 tt_025C_0v60 2000}

# A cell whose step check misses at its corner's count takes a count of its
# own in its table runs. Its axes and closing runs, which the other cells
# read, keep the corner's count. With 1000 steps at 0.90 V a21oi_2's step
# check put a transition 0.53% from the finer run in run 'full build on 8
# cores, 2026-12-21, commits 340f95a to 4221e35'. At 1.80 V mux2i_1's step
# check at the largest slew put a delay of -36.12 ps 0.58% from the finer
# run with 1000 steps, in the first try at mux2i_1 of run 'full build on 8
# cores, 2026-12-22, commits 052c437 to 8e72651'.
set cell_steps {tt_025C_0v90 {sky130_fd_sc_hd__a21oi_2 1250} tt_025C_1v80 {sky130_fd_sc_hd__mux2i_1 1250}}
set step_check_factor 5
set step_check_limit 0.005

# A step check difference within between_limit_s times step_check_limit
# over between_limit, 0.2 ps, counts as none (step_floor in
# lib/tables/steps.tcl).

# Steps an output edge spans at least in a table run. A coarser edge runs
# again with this many ramp points over its transition. Run alone at 1000
# steps, fa_1's A->SUM rise at 79.96 ns and 0.5 fF at 0.90 V spans 1.7
# steps and reads 0.5108 ns, against 0.4722 ns at sixteen times the steps.
# With five steps an edge, the first try at fa_1 of run 'full build on 8
# cores, 2026-12-22, commits 052c437 to 8e72651' read an edge of 1.42 ns
# 1.17% from the finer run of its step check.
set edge_steps 10

# Between-point check at the middle of every grid cell. A miss exceeds both
# limits, as in signoff's arc check.
set between_limit 0.05
set between_limit_s 2e-12
set between_rounds 3

# Disable tables take a slew axis of their own, refined from the final slew
# axis of the other tables. A disable delay bends through zero at slow TE
# edges, where the bound is the absolute floor, and it bends where Z
# crosses just as TE's ramp ends. Each round adds the middle of an interval
# that misses, the slew where an interval's line crosses zero when the
# table misses there, and the ramp end when the table misses there. The
# ramp end is the slew at which the delay equals the time that TE's ramp
# takes from its delay threshold to the rail, found by at most
# disable_ramp_runs runs.
set disable_rounds 6
set disable_ramp_runs 4

# Slew and delay thresholds are read from the kit's tt_025C_1v80 header.
# Three-state disable: the share of the supply Z crosses from its driven
# rail, and driver current over pull resistor current
set disable_swing 0.1
set disable_drive_ratio 20.0

# Enable runs: Z is pulled to the other rail for this many of the cell's
# own fanout-of-four transitions, the mean of rise and fall, after the
# disable and before the edge.
set enable_pull_transitions 10

# Disable runs move Z on the pull resistor's current, 2 nA at 0.60 V, which
# ngspice's default reltol of 1e-3 and abstol of 1 pA leave to drift. In
# runs of einvp_1's disable group alone at 179.66 ns and 0.5 fF at 0.60 V,
# made with the nldm decks of commit b5d0338 on 2026-12-22, the defaults
# read -4.2 ps with 2000 steps an edge and -87.5 ps with 20000, and these
# tolerances -96.4 and -96.6 ps. Disable runs alone take them, since a disable delay
# crosses zero on the pull resistor's current, where its bound is 2 ps.
set disable_reltol 1e-6
set disable_abstol 1e-16

# Disable runs end once Z crosses a tenth of the supply from the rail it was
# driven to, a small part of the pull resistor's time constant; a window
# that misses it is doubled.
set disable_settle 0.3

# Transient window: settle time in estimated output transitions, and retries.
# The window sets the step of every load in a run, so it is kept short and
# doubled when an output has not settled.
set settle_transitions 1.5
set window_retries 3

# A cell whose output stage follows an inner stage settles later by that
# stage's delay, which the estimate leaves out. At 1.5 transitions 313 of
# fa_1's 371 table jobs and all 23 of buf_8's at 0.90 V ran twice in run
# 'full build on 8 cores, 2026-12-21, commits 1e5c356 to 5c4b09b', so
# these cells start at the second window's three transitions.
set settle_cells {sky130_fd_sc_hd__fa_1 3.0 sky130_fd_sc_hd__buf_8 3.0}

# Fanout chains start from a window per corner, which the fastest chains
# of the corner fill, and double it until the chain settles. Below
# threshold the chains slow exponentially with the supply, so no power law
# of the supply gives the window: (1.8/vdd)^4 from 1 ns left the chains at
# 0.60 V four and five doublings short.
set chain_window {tt_025C_1v80 1e-9 tt_025C_0v90 16e-9 tt_025C_0v60 1.296e-6}
set chain_retries 6

# Loads share a window only within a band of this ratio, so that every
# edge keeps close to the stated step count.
set load_band_ratio 6.0

# Opening and closing slews: rounds of runs at each cell's lightest and
# largest load, the change at which they stop, and the headroom of every
# slew axis past them, which covers the step differences between those
# runs and the table runs
set closing_rounds 4
set closing_tolerance 0.02
set closing_headroom 0.05

# Design-rule limits. The kit sets max_transition at its own corner, and
# every corner takes the same multiple of the fanout-of-four transition of
# the reference cell there. Each output's max_capacitance is read at that
# transition as input slew.
set limits {
    cell sky130_fd_sc_hd__nand3_1
    corner tt_025C_1v80
    max_transition 1.5e-9
}
