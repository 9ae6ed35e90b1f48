source [file join [file dirname [file normalize [info script]]] setup.tcl]

# INTERPOLATION

# The entries all differ and follow no single bilinear function, so a
# point read from the wrong grid cell or with the axes swapped comes out
# wrong. The axes are unevenly spaced for the same reason.
set slews {1 2 4}
set loads {10 30 40}
set table {
    {2 5 7}
    {3 8 11}
    {6 13 20}
}

test interpolate-first {a point inside the first cell weighs its four corners} -body {
    ::abmis::nldm::interpolate $slews $loads $table 1.25 25
} -match close -result [expr {0.75 * 0.25 * 2 + 0.75 * 0.75 * 5 + 0.25 * 0.25 * 3 + 0.25 * 0.75 * 8}]

test interpolate-last {a point inside the last cell of both axes weighs its four corners} -body {
    ::abmis::nldm::interpolate $slews $loads $table 3.5 32.5
} -match close -result [expr {0.25 * 0.75 * 8 + 0.25 * 0.25 * 11 + 0.75 * 0.75 * 13 + 0.75 * 0.25 * 20}]

test interpolate-grid {a grid point gives its entry} -body {
    concat {*}[lmap slew $slews {
        lmap load $loads {::abmis::nldm::interpolate $slews $loads $table $slew $load}
    }]
} -match close -result {2.0 5.0 7.0 3.0 8.0 11.0 6.0 13.0 20.0}

test interpolate-outside {a point past either axis fails} -body {
    list [catch {::abmis::nldm::interpolate $slews $loads $table 0.5 20} slew_message] $slew_message \
        [catch {::abmis::nldm::interpolate $slews $loads $table 2 45} load_message] $load_message
} -match glob -result {1 {*0.5 lies outside 1 to 4} 1 {*45 lies outside 10 to 40}}

test interpolate-single {an axis of one point fails} -body {
    ::abmis::nldm::interpolate {1} $loads {{2 5 7}} 1 20
} -returnCodes error -match glob -result "*an axis needs two points, it has 1"

test interpolate-repeated {a repeated point under the value fails} -body {
    ::abmis::nldm::interpolate {1 1 4} $loads $table 1 20
} -returnCodes error -match glob -result "*axis is not increasing at 1, 1"

# Only the two points around the value are compared, so an axis that falls
# back anywhere else is read without complaint.
test interpolate-decreasing {an axis that falls back fails wherever the value lies} -body {
    ::abmis::nldm::interpolate {1 4 2} $loads $table 1.5 20
} -returnCodes error -match glob -result "*axis is not increasing*"

# GRID REFINEMENT

test middles-axis {middles lie halfway along each interval} -body {
    ::abmis::nldm::middles {1 2 4}
} -match close -result {1.5 3}

proc miss {slew load {type combinational}} {
    return [dict create slew $slew load $load timing_type $type]
}

test refine-concentrated {misses in one slew and one load interval add one middle on each axis} -body {
    ::abmis::nldm::refine {1 2 4 8} {10 20 40 80} [list [miss 6.0 30.0] [miss 6.0 30.0] [miss 6.0 30.0]]
} -result {{1 2 4 6.0 8} {10 20 30.0 40 80}}

test refine-spread {every interval holding a miss gains its middle once, in either order} -body {
    set misses [list [miss 1.5 60.0] [miss 3.0 60.0] [miss 3.0 15.0]]
    list [::abmis::nldm::refine {1 2 4 8} {10 20 40 80} $misses] \
        [::abmis::nldm::refine {1 2 4 8} {10 20 40 80} [lreverse $misses]]
} -result {{{1 1.5 2 3.0 4 8} {10 15.0 20 40 60.0 80}} {{1 1.5 2 3.0 4 8} {10 15.0 20 40 60.0 80}}}

test refine-disable {a disable miss adds its slew middle and no load, since its table is flat in load} -body {
    list [::abmis::nldm::refine {1 2 4 8} {10 20 40 80} [list [miss 3.0 60.0 three_state_disable]]] \
        [::abmis::nldm::refine {1 2 4 8} {10 20 40 80} [list [miss 3.0 60.0 three_state_disable] [miss 1.5 15.0]]]
} -result {{{1 2 3.0 4 8} {10 20 40 80}} {{1 1.5 2 3.0 4 8} {10 15.0 20 40 80}}}

test refine-crossing {a miss at a zero crossing adds the crossing slew, off the middle} -body {
    ::abmis::nldm::refine {1 2 4 8} {10 20 40 80} [list [miss 5.25 15.0 three_state_disable]]
} -result {{1 2 4 5.25 8} {10 20 40 80}}

# ZERO CROSSINGS

# From 3 to -1 over 1 to 2 the line reads zero at 1.75, and from -1 to 2
# over 4 to 8 at 4 + 4/3.
test crossings-hand {each interval whose ends differ in sign, falling or rising, gives the slew where its line reads zero} -body {
    concat {*}[::abmis::nldm::crossings {1 2 4 8} {{3 3} {-1 -1} {-1 -1} {2 2}}]
} -match close -result [list 0 1.75 2 [expr {4 + 4 / 3.0}]]

test crossings-first-load {only the first load column is read} -body {
    ::abmis::nldm::crossings {1 2} {{1 1} {1 -1}}
} -result {}

test crossings-zero-end {an interval ending on zero or keeping its sign has no crossing} -body {
    list [::abmis::nldm::crossings {1 2 4} {{0 0} {-1 -1} {-2 -2}}] [::abmis::nldm::crossings {1 2} {{-1e-12 -1e-12} {-5e-12 -5e-12}}]
} -result {{} {}}

test crossings-garbled {a value that is not a number fails} -body {
    ::abmis::nldm::crossings {1 2} {{1 1} {x x}}
} -returnCodes error -match glob -result {*non-numeric*}

# AXES

test geometric-decades {three points from 0.1 to 10 are a decade apart} -body {
    ::abmis::nldm::geometric 0.1 10 3
} -match close -result {0.1 1 10}

test geometric-ends {an end at or below zero fails naming the axis, either end, and just above zero passes} -body {
    set results {}
    foreach {low high} {-0.5e-15 1e-13 0 1e-13 1e-15 -1e-13 1e-15 0} {
        lappend results [catch {::abmis::nldm::geometric $low $high 7 "load axis from load_low of config/nldm.tcl"} message] $message
    }
    lappend results [llength [::abmis::nldm::geometric 1e-18 1e-13 7]]
} -result [list \
    1 {abmis: nldm: the load axis from load_low of config/nldm.tcl would run from -0.5e-15 to 1e-13, and a geometric axis needs two finite ends above 0} \
    1 {abmis: nldm: the load axis from load_low of config/nldm.tcl would run from 0 to 1e-13, and a geometric axis needs two finite ends above 0} \
    1 {abmis: nldm: the load axis from load_low of config/nldm.tcl would run from 1e-15 to -1e-13, and a geometric axis needs two finite ends above 0} \
    1 {abmis: nldm: the load axis from load_low of config/nldm.tcl would run from 1e-15 to 0, and a geometric axis needs two finite ends above 0} \
    7]

set settings [::abmis::nldm::settings]
set fo4 {far_fanout 16 four {rise 100e-12 fall 60e-12} far {rise 340e-12 fall 220e-12}}
set input_capacitance 2e-15

# config/nldm.tcl gives load_transition 10 and disable_drive_ratio 20. The
# fanout-of-four transition is 80 ps and fanout of sixteen 280 ps, so the
# line rises 200 ps over twelve input loads.
test axes-hand {axes give the hand transition, slope and largest load} -body {
    set axes [::abmis::nldm::axes $fo4 $input_capacitance $settings]
    list [dict get $axes transition] [dict get $axes slope] [dict get $axes largest_load] \
        [lindex [dict get $axes slews] 0] [lindex [dict get $axes slews] end] \
        [lindex [dict get $axes loads] 0] [lindex [dict get $axes loads] end]
} -match close -result [list 80e-12 [expr {200e-12 / 24e-15}] [expr {8e-15 + 9 * 80e-12 * 24e-15 / 200e-12}] \
    8e-12 800e-12 0.5e-15 [expr {8e-15 + 9 * 80e-12 * 24e-15 / 200e-12}]]

test axes-flat {a far fanout no slower than four fails} -body {
    ::abmis::nldm::axes {far_fanout 8 four {rise 100e-12 fall 60e-12} far {rise 90e-12 fall 70e-12}} $input_capacitance $settings
} -returnCodes error -match glob -result "*fanout of 8 gives 8e-11 s, no slower than fanout of four 8e-11 s"

test chain-window-corner {a corner without a chain window fails before any session} -body {
    ::abmis::nldm::chain_transitions {} sky130_fd_sc_hd__nand3_1 tt_025C_0v45 {vdd 0.45} {} four {} $settings
} -returnCodes error -result {abmis: config/nldm.tcl sets no chain_window of tt_025C_0v45}

# The pull-up replaces a driver that pulls Z down, so it takes the fall
# transition, and the pull-down takes the rise.
test pull_resistors-hand {each pull resistor comes from the opposite edge} -body {
    set pull [::abmis::nldm::pull_resistors $fo4 $input_capacitance $settings]
    list [dict get $pull up] [dict get $pull down]
} -match close -result [list [expr {20 * 60e-12 / (log(4) * 8e-15)}] [expr {20 * 100e-12 / (log(4) * 8e-15)}]]

# RAMPS AND TRANSITIONS

set thresholds {
    slew_lower_rise 0.2 slew_upper_rise 0.8
    slew_lower_fall 0.2 slew_upper_fall 0.8
    derate 1.0
}

# Time between the 20% and 80% crossings of a ramp's corner points
proc ramp_slew {edge slew} {
    lassign [::abmis::nldm::ramp $edge $slew 1.8 50e-12 $::thresholds] full points
    set times [lmap {time value} $points {set time}]
    set values [lmap {time value} $points {set value}]
    set low [::abmis::wave::crossing $times $values 0.36 $edge]
    set high [::abmis::wave::crossing $times $values 1.44 $edge]
    return [expr {abs($high - $low)}]
}

test ramp-crossings {the slew thresholds of a ramp lie the slew apart} -body {
    list [ramp_slew rise 100e-12] [ramp_slew fall 100e-12] [ramp_slew rise 7e-9]
} -match close -result {100e-12 100e-12 7e-9}

test transition-ramp {a straight ramp has the slew of its thresholds} -body {
    list [::abmis::nldm::transition {0 1e-9 2e-9 3e-9} {0 0 1.8 1.8} rise 1.8 $thresholds] \
        [::abmis::nldm::transition {0 1e-9 2e-9 3e-9} {1.8 1.8 0 0} fall 1.8 $thresholds]
} -match close -result {0.6e-9 0.6e-9}

# Samples on the two slew levels one step apart give one step. A jump to
# 1e308 passes both levels within a part in 1e308 of the step, which
# rounds to the same time.
test transition-one-step {a transition of one time step is read, of either edge} -body {
    list [::abmis::nldm::transition {0 1e-9 2e-9 3e-9} {0 0.36 1.44 1.8} rise 1.8 $thresholds] \
        [::abmis::nldm::transition {0 1e-9 2e-9 3e-9} {1.8 1.44 0.36 0} fall 1.8 $thresholds]
} -match close -result {1e-9 1e-9}

test transition-zero {a jump that passes both slew levels at one time fails, of either edge, naming file and vector} -body {
    list [catch {::abmis::nldm::output_transition fo4_rise.txt v(stage2) {0 1e-9 2e-9 3e-9} {0 0 1e308 1e308} rise 1.8 $thresholds} message] \
        $message \
        [catch {::abmis::nldm::output_transition fo4_fall.txt v(stage2) {0 1e-9 2e-9 3e-9} {1.8 1.8 -1e308 -1e308} fall 1.8 $thresholds} message] \
        $message
} -match glob -result {1 {fo4_rise.txt: v(stage2): abmis: transition: the rise passes its slew levels at 1e-09 s and 1e-09 s, a transition of 0 s} 1 {fo4_fall.txt: v(stage2): abmis: transition: the fall passes its slew levels at 1e-09 s and 1e-09 s, a transition of 0 s}}

test transition-zero-retry {a transition of zero is not retried as an uncrossed output} -body {
    list [catch {::abmis::nldm::output_transition fo4_rise.txt v(stage2) {0 1e-9 2e-9 3e-9} {0 0 1e308 1e308} rise 1.8 $thresholds} message options] \
        [dict get $options -errorcode]
} -result {1 NONE}

# PIN CAPACITANCE

# A settled pin current of 2 pA that alternates by 70 pA from one step to
# the next, as ngspice's trapezoidal steps leave it, on steps of 1 ns
proc ringing {count level swing} {
    set times {}
    set currents {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {1e-9 * $index}]
        lappend currents [expr {$level + ($index % 2 ? $swing : -$swing)}]
    }
    return [list $times $currents]
}

test steady-current-ringing {the plateau's mean current drops the step-to-step swing that one sample keeps} -body {
    lassign [ringing 101 2e-12 7e-11] times currents
    list [format %.3g [::abmis::nldm::steady_current $times $currents 50e-9 100e-9]] [format %.3g [lindex $currents 99]]
} -result {2e-12 7.2e-11}

test steady-current-level {a current that changes over the plateau gives its mean, either way} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    list [::abmis::nldm::steady_current $times {1e-12 2e-12 3e-12 4e-12 5e-12} 2e-9 4e-9] \
        [::abmis::nldm::steady_current $times {5e-12 4e-12 3e-12 2e-12 1e-12} 2e-9 4e-9]
} -result {4e-12 2e-12}

test steady-current-outside {a plateau past the samples fails} -body {
    lassign [ringing 11 0.0 1e-11] times currents
    ::abmis::nldm::steady_current $times $currents 5e-9 20e-9
} -returnCodes error -match glob -result {abmis: integral: window 5e-9 to 20e-9 lies outside 0.0 to 1e-8}

# STEPS

test table-steps-cell {a cell of cell_steps takes its own count at its corner, and the corner's count elsewhere} -body {
    set settings {steps {c1 1000 c2 2000} cell_steps {c1 {x_cell 1250}}}
    list [::abmis::nldm::table_steps $settings c1 x_cell] [::abmis::nldm::table_steps $settings c1 y_cell] \
        [::abmis::nldm::table_steps $settings c2 x_cell]
} -result {1250 1000 2000}

test context-steps {a table context gives its steps, and a closing context without them the corner's} -body {
    set settings {steps {c1 1000}}
    list [::abmis::nldm::context_steps [dict create settings $settings steps 1250] c1] \
        [::abmis::nldm::context_steps [dict create settings $settings] c1]
} -result {1250 1000}

test table-steps-corner-missing {a corner without steps fails naming it} -body {
    ::abmis::nldm::table_steps {steps {c1 1000} cell_steps {}} c3 x_cell
} -returnCodes error -result {abmis: config/nldm.tcl sets no steps of c3}

# SETTLE TIME

test settle-cells {a cell of settle_cells takes its own transitions, any other cell and a context without one the default} -body {
    set settings [dict merge [::abmis::nldm::settings] {settle_transitions 1.5 settle_cells {sky130_fd_sc_hd__fa_1 3.0}}]
    lmap context [list [dict create settings $settings cell sky130_fd_sc_hd__fa_1] [dict create settings $settings cell sky130_fd_sc_hd__nand3_1] \
        [dict create settings $settings]] {::abmis::nldm::settle_transitions $context}
} -result {3.0 1.5 1.5}

test settle-hand {the settle time is the cell's transitions times the transition at the largest load} -body {
    set settings [dict merge [::abmis::nldm::settings] {settle_transitions 1.5 settle_cells {sky130_fd_sc_hd__fa_1 3.0}}]
    set group [dict create arc [dict create timing_type combinational]]
    lmap cell {sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__nand3_1} {
        format %.4g [::abmis::nldm::settle $group {1e-15 4e-15} [dict create settings $settings cell $cell transition 1e-9 slope 1e5]]
    }
} -result {4.2e-09 2.1e-09}

# LOAD BANDS

test bands-ratio {a band closes just past the ratio} -body {
    list [::abmis::nldm::bands {1 2 6 6.01 20 36.06} 6.0] [::abmis::nldm::bands {1} 6.0]
} -result {{{0 1 2} {3 4 5}} 0}

test bands-edge {a load exactly ratio times the first stays in the band} -body {
    ::abmis::nldm::bands {1 6 6.0000001} 6.0
} -result {{0 1} 2}

test join-band {a band's loads follow the earlier ones in every row} -body {
    set first {rise {delay {0 {1 2} 1 {3 4}} transition {0 {5 6} 1 {7 8}}}}
    set second {rise {delay {0 9 1 10} transition {0 11 1 12}}}
    list [::abmis::nldm::join_band {} $first] [::abmis::nldm::join_band $first $second]
} -result {{rise {delay {0 {1 2} 1 {3 4}} transition {0 {5 6} 1 {7 8}}}} {rise {delay {0 {1 2 9} 1 {3 4 10}} transition {0 {5 6 11} 1 {7 8 12}}}}}

# STEP CHECK SELECTION

test largest-difference-orders {the furthest comparison is picked in either order} -body {
    set near {arc a value 1.00 fine_value 1.01}
    set far {arc b value 1.10 fine_value 1.00}
    list [dict get [::abmis::nldm::largest_difference [list $near $far]] arc] \
        [dict get [::abmis::nldm::largest_difference [list $far $near]] arc]
} -result {b b}

test largest-difference-value {the difference is relative to the finer run} -body {
    dict get [::abmis::nldm::largest_difference {{value 1.005 fine_value 1.0}}] difference
} -match close -result 0.005

test largest-difference-empty {nothing to compare fails} -body {
    ::abmis::nldm::largest_difference {}
} -returnCodes error -result {abmis: step check: nothing to compare}

test largest-difference-tie {the first of two equal differences stands} -body {
    set first {arc a value 1.01 fine_value 1.00}
    set second {arc b value 2.02 fine_value 2.00}
    list [dict get [::abmis::nldm::largest_difference [list $first $second]] arc] \
        [dict get [::abmis::nldm::largest_difference [list $second $first]] arc]
} -result {a b}

test largest-difference-zero {a finer value of zero fails} -body {
    ::abmis::nldm::largest_difference {{arc a value 1e-12 fine_value 0}}
} -returnCodes error -match glob -result "*the finer run gives 0 for 1e-12, no relative difference"

test largest-difference-garbled {a non-numeric or NaN finer value fails} -body {
    list [catch {::abmis::nldm::largest_difference {{arc a value 1.0 fine_value slow}}} text] $text \
        [catch {::abmis::nldm::largest_difference {{arc a value 1.0 fine_value NaN}}} nan] $nan
} -result {1 {abmis: step check: 'slow' is not a finite number} 1 {abmis: step check: 'NaN' is not a finite number}}

# mux2i_1 at 1.80 V and 2.746 ns gave -0.0111 ps against 0.0015 ps.
test largest-difference-floor {a difference within the floor counts as none, one just past it counts in full, in either order} -body {
    set zero {arc zero value -1.11e-14 fine_value 1.506e-15}
    set past {arc past value 1.21e-12 fine_value 1e-12}
    set within {arc within value 1.19e-12 fine_value 1e-12}
    list [dict get [::abmis::nldm::largest_difference [list $zero $past] 2e-13] arc] \
        [dict get [::abmis::nldm::largest_difference [list $past $zero] 2e-13] arc] \
        [format %.3f [dict get [::abmis::nldm::largest_difference [list $zero $past] 2e-13] difference]] \
        [dict get [::abmis::nldm::largest_difference [list $zero $within] 2e-13] difference]
} -result {past past 0.210 0.0}

test largest-difference-zero-floor {a finer run of 0 fails only past the floor} -body {
    list [dict get [::abmis::nldm::largest_difference {{arc a value 1e-13 fine_value 0}} 2e-13] difference] \
        [catch {::abmis::nldm::largest_difference {{arc a value 3e-13 fine_value 0}} 2e-13} message] $message
} -result {0.0 1 {abmis: step check: the finer run gives 0 for 3e-13, no relative difference}}

proc step_result {difference} {
    return [dict create difference $difference steps 1000 fine_steps 5000 quantity delay value 1.0 fine_value 1.0 slew 8e-8]
}

test step-verdict-limit {a difference at the limit passes and just past it fails} -body {
    list [catch {::abmis::nldm::step_verdict [step_result 0.005] 0.005 cell} at] \
        [catch {::abmis::nldm::step_verdict [step_result 0.0050001] 0.005 cell} past] $past
} -match glob -result {0 1 {abmis: nldm cell: 1000 steps give a delay of 1 s against 1 s at 5000 steps, 0.50% apart (limit 0.50%), at a slew of 8e-08 s}}

# OPENING AND CLOSING SLEW SELECTION

# Measured groups of one job, as a round runs them on one slew and one
# load. A disable group would give no transition.
set job_results {
    {fall {delay {0 1e-9} transition {0 3e-10} start 1.8}}
    {rise {delay {0 1e-9} transition {0 5e-11} start 0}}
}

test transitions-of-job {every group's output transition of a job is read} -body {
    ::abmis::nldm::transitions_of $job_results
} -result {3e-10 5e-11}

test extreme-orders {the largest and the least transition are picked in either order} -body {
    list [::abmis::nldm::extreme cell {5e-11 3e-10 1e-10} max] [::abmis::nldm::extreme cell {1e-10 3e-10 5e-11} max] \
        [::abmis::nldm::extreme cell {3e-10 5e-11 1e-10} min] [::abmis::nldm::extreme cell {1e-10 5e-11 3e-10} min]
} -result {3e-10 3e-10 5e-11 5e-11}

test extreme-none {a cell without an output transition fails} -body {
    ::abmis::nldm::extreme sky130_fd_sc_hd__einvp_1 {} max
} -returnCodes error -result {abmis: opening and closing slews: sky130_fd_sc_hd__einvp_1 gives no output transition}

test extreme-garbled {a transition that is no number fails} -body {
    ::abmis::nldm::extreme cell {3e-10 NaN} min
} -returnCodes error -result {abmis: opening and closing slews of cell: 'NaN' is not a finite number}

# A tolerance of 2% as config/nldm.tcl gives it. The opening end settles
# when the transition falls by no more than that, the closing end when it
# rises by no more.
test settled-tolerance {each end settles just inside the tolerance and moves on just past it} -body {
    list [::abmis::nldm::settled opening 1.0 0.9801 0.02] [::abmis::nldm::settled opening 1.0 0.9799 0.02] \
        [::abmis::nldm::settled opening 1.0 3.0 0.02] \
        [::abmis::nldm::settled closing 1.0 1.0199 0.02] [::abmis::nldm::settled closing 1.0 1.0201 0.02] \
        [::abmis::nldm::settled closing 1.0 0.3 0.02]
} -result {1 0 1 1 0 1}

# DESIGN-RULE LIMITS

# A row of transitions rising 1, 3 and 7 ns over 10, 20 and 40 fF reaches
# 5 ns halfway through the second interval.
test load-reaching-interval {the load is interpolated inside the interval where the row reaches the limit} -body {
    list [::abmis::nldm::load_reaching {10e-15 20e-15 40e-15} {1e-9 3e-9 7e-9} 5e-9 row] \
        [::abmis::nldm::load_reaching {10e-15 20e-15 40e-15} {1e-9 3e-9 7e-9} 3e-9 row]
} -match close -result {30e-15 20e-15}

test load-reaching-capped {a row that stays below the limit gives the end of the load axis} -body {
    ::abmis::nldm::load_reaching {10e-15 20e-15 40e-15} {1e-9 3e-9 6.99e-9} 7e-9 row
} -result 40e-15

test load-reaching-first {a row already at the limit at the smallest load fails} -body {
    ::abmis::nldm::load_reaching {10e-15 20e-15} {7e-9 8e-9} 7e-9 {cell A->Y rise_transition}
} -returnCodes error -result {abmis: max_capacitance: cell A->Y rise_transition gives 7 ns at the smallest load, not below max_transition 7 ns}

test load-reaching-garbled {a row with a NaN fails} -body {
    ::abmis::nldm::load_reaching {10e-15 20e-15} {1e-9 NaN} 7e-9 row
} -returnCodes error -result {abmis: max_capacitance of row: 'NaN' is not a finite number}

# The reference cell's fanout-of-four transition is 120 ps at the kit's
# corner and 2.4 ns at the near-threshold corner, twenty times slower, so
# the kit's 1.5 ns becomes 30 ns.
proc limit_axes {root corner vdd rise fall} {
    ::abmis::write_file [file join $root build axes $corner sky130_fd_sc_hd__nand3_1.tcl] \
        "[list set result [dict create vdd $vdd fo4 [dict create four [dict create rise $rise fall $fall]]]]\n"
}

proc limit_project {} {
    set root [makeDirectory project]
    file copy [file join $::project config] $root
    set ::abmis::root $root
    ::abmis::write_file [::abmis::config::supplies_file] "[list set thresholds {}]\nset near 0.900\nset sub 0.600\n"
    limit_axes $root tt_025C_1v80 1.80 100e-12 140e-12
    return $root
}

proc restore_limit_project {} {
    set ::abmis::root $::project
    removeDirectory project
}

set project $::abmis::root

test design-limits-scaled {max_transition is the kit's value scaled by the reference cell's fanout-of-four transition} -setup {
    set root [limit_project]
    limit_axes $root tt_025C_0v90 0.900 2.0e-9 2.8e-9
} -body {
    set limits [::abmis::nldm::design_limits tt_025C_0v90 [::abmis::nldm::settings]]
    list [dict get $limits multiple] [dict get $limits slew] [dict get $limits max_transition] \
        [dict get [::abmis::nldm::design_limits tt_025C_1v80 [::abmis::nldm::settings]] max_transition]
} -cleanup {
    restore_limit_project
} -match close -result {12.5 2.4e-9 30e-9 1.5e-9}

test design-limits-reference-missing {a corner without the reference cell's axes at the kit's corner fails naming them} -setup {
    set root [limit_project]
    limit_axes $root tt_025C_0v90 0.900 2.0e-9 2.8e-9
    file delete [file join $root build axes tt_025C_1v80 sky130_fd_sc_hd__nand3_1.tcl]
} -body {
    ::abmis::nldm::design_limits tt_025C_0v90 [::abmis::nldm::settings]
} -cleanup {
    restore_limit_project
} -returnCodes error -match glob -result {abmis: no axes of sky130_fd_sc_hd__nand3_1 at tt_025C_1v80 (looked for *); run abmis axes sky130_fd_sc_hd__nand3_1 tt_025C_1v80}

test design-limits-unknown-cell {a reference cell outside config/cells.tcl fails} -body {
    set settings [::abmis::nldm::settings]
    dict set settings limits cell sky130_fd_sc_hd__nocell_1
    ::abmis::nldm::design_limits tt_025C_1v80 $settings
} -returnCodes error -match glob -result {abmis: unknown cell sky130_fd_sc_hd__nocell_1 *}

test design-limits-no-corner {limits without a reference corner fail} -body {
    set settings [::abmis::nldm::settings]
    dict unset settings limits corner
    ::abmis::nldm::design_limits tt_025C_1v80 $settings
} -returnCodes error -result {abmis: config/nldm.tcl sets no limits corner}

# Two states of one output on slews 1 and 3 ns and loads 10 and 50 fF. At
# the limit slew of 2 ns the first state's fall transition runs 2 to 10 ns
# and reaches 6 ns at 30 fF, the second state's rise runs 2 to 6 ns and
# reaches it at 50 fF. The other output's faster table must not count.
proc limit_result {arcs} {
    dict create cell sky130_fd_sc_hd__fa_1 slews {1e-9 3e-9} loads {10e-15 50e-15} \
        limits {slew 2e-9 max_transition 6e-9} arcs $arcs
}
set slow_state {output SUM related A timing_type combinational when B tables {fall_transition {values {{1e-9 9e-9} {3e-9 11e-9}}}}}
set fast_state {output SUM related A timing_type combinational when !B tables {rise_transition {values {{1e-9 5e-9} {3e-9 7e-9}}} cell_rise {values {{1 1} {1 1}}}}}
set other_output {output COUT related A timing_type combinational when {} tables {rise_transition {values {{1e-9 20e-9} {3e-9 30e-9}}}}}

test max-capacitance-orders {the worst state of the output gives max_capacitance, in either order} -body {
    list [::abmis::nldm::max_capacitance [limit_result [list $slow_state $fast_state $other_output]] SUM] \
        [::abmis::nldm::max_capacitance [limit_result [list $other_output $fast_state $slow_state]] SUM]
} -match close -result {30e-15 30e-15}

test max-capacitance-none {an output without a transition table fails} -body {
    ::abmis::nldm::max_capacitance [limit_result [list $other_output]] SUM
} -returnCodes error -result {abmis: max_capacitance: sky130_fd_sc_hd__fa_1 has no transition table of SUM}

test max-capacitance-outside {a limit slew off the slew axis fails} -body {
    ::abmis::nldm::max_capacitance [dict replace [limit_result [list $slow_state]] limits {slew 4e-9 max_transition 6e-9}] SUM
} -returnCodes error -match glob -result {*4e-9 lies outside 1e-9 to 3e-9}

# BETWEEN-POINT MISS RULE

# 5% and 2 ps, as config/nldm.tcl states them
test between-miss-relative {past 5% and past 2 ps is a miss, just inside 5% is not} -body {
    list [lindex [::abmis::nldm::between_miss 105.01e-12 100e-12 0.05 2e-12] 0] \
        [lindex [::abmis::nldm::between_miss 104.99e-12 100e-12 0.05 2e-12] 0] \
        [lindex [::abmis::nldm::between_miss 94.99e-12 100e-12 0.05 2e-12] 0]
} -result {1 0 1}

test between-miss-absolute {past 5% but within 2 ps is no miss, just past 2 ps is} -body {
    list [lindex [::abmis::nldm::between_miss 21.99e-12 20e-12 0.05 2e-12] 0] \
        [lindex [::abmis::nldm::between_miss 22.01e-12 20e-12 0.05 2e-12] 0]
} -result {0 1}

test between-miss-one-limit {a point past only one of the two limits passes, in either sense} -body {
    concat [::abmis::nldm::between_miss 1.04e-9 1e-9 0.05 2e-12] [::abmis::nldm::between_miss 11.5e-12 10e-12 0.05 2e-12]
} -match close -result {0 0.04 40e-12 0 0.15 1.5e-12}

test between-miss-garbled {a NaN simulation fails} -body {
    ::abmis::nldm::between_miss 1e-9 NaN 0.05 2e-12
} -returnCodes error -result {abmis: between-point check: 'NaN' is not a finite number}

# STORED RESULTS

test load-result-missing {a corner with no tables fails naming the file} -body {
    ::abmis::nldm::load_result unit_corner unit_cell
} -returnCodes error -match glob -result {abmis: no tables of unit_cell at unit_corner (looked for *unit_corner*unit_cell.tcl); run abmis nldm unit_cell unit_corner}

test load-result-garbled {a garbled table file fails} -setup {
    set file [::abmis::nldm::result_file unit_corner unit_cell]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel "set result \{unclosed"
    close $channel
} -body {
    ::abmis::nldm::load_result unit_corner unit_cell
} -cleanup {
    file delete -force [file dirname $file]
} -returnCodes error -match glob -result {abmis: *unit_cell.tcl: *}

# The kit corner takes its supply from config/corners.tcl alone.
test load-result-round-trip {a saved result reads back unchanged} -setup {
    set result {cell unit_cell corner tt_025C_1v80 vdd 1.8 slews {1 2} misses {}}
} -body {
    ::abmis::nldm::save_result $result
    ::abmis::nldm::load_result tt_025C_1v80 unit_cell
} -cleanup {
    file delete [::abmis::nldm::result_file tt_025C_1v80 unit_cell]
} -result {cell unit_cell corner tt_025C_1v80 vdd 1.8 slews {1 2} misses {}}

test load-result-supply {tables made at another supply than the corner's fail} -setup {
    ::abmis::nldm::save_result {cell unit_cell corner tt_025C_1v80 vdd 1.75 slews {1 2} misses {}}
} -body {
    ::abmis::nldm::load_result tt_025C_1v80 unit_cell
} -cleanup {
    file delete [::abmis::nldm::result_file tt_025C_1v80 unit_cell]
} -returnCodes error -match glob -result "*unit_cell.tcl holds a result at 1.75 V, corner tt_025C_1v80 is at 1.80 V*"

# MEASUREMENT RETRIES

# A run file of one group with one load: the input rises at 1 ns, and the
# output falls through 0.9 V at 2 ns unless told to stay high.
proc run_file {name output} {
    set rows [list "time v(in_0) v(out_0_0)"]
    foreach time {0 1e-9 2e-9 3e-9 4e-9} input {0 0.9 1.8 1.8 1.8} falling {1.8 1.8 0.9 0 0} {
        lappend rows "$time $input [expr {$output eq "high" ? 1.8 : $falling}]"
    }
    if {$output eq "garbled"} {
        lset rows 3 "2e-9 1.8 0.x9"
    }
    return [makeFile [join $rows \n] $name]
}

set batch [list [dict create arc {timing_type combinational} case {input rise output fall}]]
set plan_thresholds {
    input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5
    slew_lower_rise 0.2 slew_upper_rise 0.8 slew_lower_fall 0.2 slew_upper_fall 0.8 derate 1.0
}

proc measure_file {name} {
    set plan [list [list 0 $name 4e-9 0 {0 {input rise output fall}}]]
    return [::abmis::nldm::measure_runs unit [temporaryDirectory] $plan $::batch {1e-15} 1.8 $::plan_thresholds $::settings]
}

test measure-runs-good {a crossing output gives its delay} -setup {
    run_file good_run.txt falling
} -body {
    dict get [lindex [measure_file good_run.txt] 0] fall delay 0
} -cleanup {
    removeFile good_run.txt
} -match close -result 1e-9

test measure-runs-uncrossed {an output that never crosses is the one failure a longer window may mend} -setup {
    run_file high_run.txt high
} -body {
    list [catch {measure_file high_run.txt} message options] [dict get $options -errorcode] $message
} -cleanup {
    removeFile high_run.txt
} -match glob -result {1 {ABMIS UNCROSSED} {*high_run.txt: v(out_0_0): abmis: crossing: no fall through 0.9 after 0}}

test measure-runs-garbled {a garbled field fails with its file and line and is not retried} -setup {
    run_file garbled_run.txt garbled
} -body {
    list [catch {measure_file garbled_run.txt} message options] [dict get $options -errorcode] $message
} -cleanup {
    removeFile garbled_run.txt
} -match glob -result {1 NONE {*garbled_run.txt line 4: non-numeric field '0.x9'}}

# EDGE RESOLUTION

# Two groups of one job at two slews. At the second slew the step is
# 0.28 ns, so edges under 1.4 ns span fewer than five steps: group 0 at
# its first load and group 1 at its second.
set edge_context [dict create settings {edge_steps 5} stage nldm prefix tt_025C_0v90/unit_cell]
set edge_job [dict create batch {first second} slews {1e-9 8e-8} loads {5e-16 1e-15 2e-15} tag grid0_0 steps 1000]
set edge_results [list [list \
    {rise {delay {0 {1e-9 2e-9 3e-9} 1 {6e-8 6.1e-8 6.5e-8}} transition {0 {3e-10 4e-10 5e-10} 1 {4.7e-10 2e-9 4e-9}}
        input {0 1e-9 1 7.33e-8} start 0}} \
    {fall {delay {0 {1e-9 2e-9 3e-9} 1 {6.2e-8 6.3e-8 6.6e-8}} transition {0 {3e-10 4e-10 5e-10} 1 {3e-9 6e-10 5e-9}}
        input {0 1e-9 1 7.33e-8} start 1.8}}]]
set edge_plans [list [list {0 run_0.txt 1e-8 0 {}} {1 run_1.txt 2.8e-7 0 {}}]]

# A finer run gives the transitions named.
proc stub_window_grids {fine_transitions} {
    rename ::abmis::nldm::window_grids ::abmis::nldm::saved_window_grids
    set ::window_calls {}
    proc ::abmis::nldm::window_grids {kit cell corner_name corner jobs context} [string map [list @FINE@ $fine_transitions] {
        lappend ::window_calls $jobs
        if {[llength $::window_calls] == 1} {
            return [list $::edge_results $::edge_plans {1}]
        }
        set transitions {@FINE@}
        set results [list [list \
            [dict create rise [dict create delay {0 {5.9e-8 6.0e-8}} transition [list 0 [lrange $transitions 0 1]] start 0]] \
            [dict create fall [dict create delay {0 {6.1e-8 6.2e-8}} transition [list 0 [lrange $transitions 2 3]] start 1.8]]]]
        return [list $results [list [list [list 0 run_0.txt 2.8e-7 0 {}]]] {1}]
    }]
}

proc restore_window_grids {} {
    rename ::abmis::nldm::window_grids {}
    rename ::abmis::nldm::saved_window_grids ::abmis::nldm::window_grids
}

# Group 0's first edge crosses at 133.3 ns and group 1's second at
# 136.3 ns, the input's 73.3 ns plus each delay.
test coarse-edges-pick {groups and loads under five steps are picked with the fastest edge, in either group order} -body {
    set measured [lindex $edge_results 0]
    set forward [::abmis::nldm::coarse_edges $measured 1 2.8e-10 5]
    set backward [::abmis::nldm::coarse_edges [lreverse $measured] 1 2.8e-10 5]
    list [lrange $forward 0 2] [lrange $backward 0 2] [lmap edge [lindex $forward 3] {format "%.4g %.2g" {*}$edge}]
} -result {{{0 1} {0 1} 4.7e-10} {{0 1} {0 1} 4.7e-10} {{1.333e-07 4.7e-10} {1.363e-07 6e-10}}}

test coarse-edges-limit {an edge of exactly five steps stands, one just under it runs again} -body {
    list [::abmis::nldm::coarse_edges {{rise {delay {0 {1e-9}} transition {0 {5e-10}} input {0 0}}}} 0 1e-10 5] \
        [::abmis::nldm::coarse_edges {{rise {delay {0 {1e-9}} transition {0 {4.99e-10}} input {0 0}}}} 0 1e-10 5]
} -result {{{} {} {} {}} {0 0 4.99e-10 {{1e-9 4.99e-10}}}}

test coarse-edges-disable {a disable group has no transition and never runs again} -body {
    ::abmis::nldm::coarse_edges {{rise {delay {0 {1e-9}} transition {0 {{}}} input {0 0}}}} 0 1e-10 5
} -result {{} {} {} {}}

# The 50% crossing lies at 3 ns and the transition is 1 ns, so five marks
# to a transition run from 1 ns to 5 ns, 0.2 ns apart.
test edge-marks-hand {marks fill two transitions each side of a coarse crossing, cut at the window} -body {
    set whole [::abmis::nldm::edge_marks {{3e-9 1e-9}} 5 0 1e-8]
    set cut [::abmis::nldm::edge_marks {{3e-9 1e-9}} 5 0 4e-9]
    list [llength $whole] [format %.3g [lindex $whole 0]] [format %.3g [lindex $whole end]] [format %.3g [lindex $whole 1]] \
        [llength $cut] [format %.3g [lindex $cut end]]
} -result {21 1e-09 5e-09 1.2e-09 15 3.8e-09}

test thinned-gap {marks closer than the gap to the last kept one are dropped} -body {
    ::abmis::nldm::thinned {1 1.1 1.5 1.55 1.75 3} 0.2
} -result {1 1.5 1.75 3}

test with-marks-collinear {marks add points on the ramp and after it, and a mark on or beside a point adds nothing} -body {
    ::abmis::nldm::with_marks {0 0.9 1e-9 0.9 3e-9 0} {5e-10 1e-9 1.00000001e-9 2e-9 4e-9}
} -match close -result {0 0.9 5e-10 0.9 1e-9 0.9 2e-9 0.45 3e-9 0 4e-9 0}

# Group 1 at the first load is not coarse, so it runs with the others but
# takes no marks. Group 0's first edge of 0.47 ns crosses at 133.3 ns and
# group 1's second of 0.6 ns at 136.3 ns, so the marks run from 132.36 ns
# to 137.5 ns.
test resolved-grids-finer {coarse copies run again in the same window, step and attempt, with marks, and their entries are replaced} -setup {
    stub_window_grids {4.6e-10 1.9e-9 3e-9 5.9e-10}
} -body {
    set results [::abmis::nldm::resolved_grids kit unit_cell tt_025C_0v90 {} [list $edge_job] $edge_context]
    set finer [lindex $::window_calls 1 0]
    set marks [dict get $finer marks]
    list [dict get $finer batch] [dict get $finer slews] [dict get $finer loads] [dict get $finer window_loads] \
        [dict get $finer steps] [dict get $finer attempt] [dict get $finer tag] [format %.5g [lindex $marks 0]] \
        [format %.5g [lindex $marks end]] [expr {$marks eq [lsort -real $marks]}] \
        [dict get [lindex $results 0 0] rise delay 1] [dict get [lindex $results 0 0] rise transition 1] \
        [dict get [lindex $results 0 1] fall delay 1] [dict get [lindex $results 0 0] rise delay 0]
} -cleanup {
    restore_window_grids
} -output {*edge run: job nldm/tt_025C_0v90/unit_cell/grid0_0 at 80 ns: the fastest edge spans 1.68 steps; 2 groups at 2 loads run again with * ramp points around their edges*} \
    -match glob -result {{first second} 8e-8 {5e-16 1e-15} {5e-16 1e-15 2e-15} 1000 1 grid0_0_edge1 1.3236e-07 1.375e-07 1 {5.9e-8 6.0e-8 6.5e-8} {4.6e-10 1.9e-9 4e-9} {6.1e-8 6.2e-8 6.6e-8} {1e-9 2e-9 3e-9}}

test resolved-grids-shrunk {a finer edge under half its coarse transition fails, one just above passes} -setup {
    stub_window_grids {2.3e-10 1.9e-9 3e-9 5.9e-10}
} -body {
    set failed [catch {::abmis::nldm::resolved_grids kit unit_cell tt_025C_0v90 {} [list $edge_job] $edge_context} message]
    restore_window_grids
    stub_window_grids {2.36e-10 1.9e-9 3e-9 5.9e-10}
    list $failed $message [llength [::abmis::nldm::resolved_grids kit unit_cell tt_025C_0v90 {} [list $edge_job] $edge_context]]
} -cleanup {
    restore_window_grids
} -output * -match glob -result {1 {*unit_cell/grid0_0_edge1: an output edge of 4.7e-10 s in the coarse run gives 2.3e-10 s with ramp points around it} 1}

test replace-entries-others {entries outside the replaced loads and slew stay} -body {
    set fine {{rise {delay {0 {40}} transition {0 {9e-10}}}}}
    set replaced [::abmis::nldm::replace_entries [lindex $edge_results 0] $fine 1 {0} {2}]
    list [dict get [lindex $replaced 0] rise delay 1] [dict get [lindex $replaced 0] rise transition 1] [lindex $replaced 1] \
        [dict get [lindex $replaced 0] rise delay 0]
} -result [list {6e-8 6.1e-8 40} {4.7e-10 2e-9 9e-10} [lindex $edge_results 0 1] {1e-9 2e-9 3e-9}]

# DISABLE AXIS

test split-disable-arcs {einvp_1's arcs split into its driven arcs and its two disable arcs, in order} -body {
    lassign [::abmis::nldm::split_disable [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__einvp_1]] {}] driven disabled
    list [lmap arc $driven {dict get $arc timing_type}] [lmap arc $disabled {dict get $arc when}]
} -result {{combinational three_state_enable three_state_enable} {!A A}}

test table-slews-own {a table with its own slew axis gives it, any other the result's} -body {
    set result {slews {1 2}}
    list [::abmis::nldm::table_slews $result {values {} slews {1 1.5 2}}] [::abmis::nldm::table_slews $result {values {}}]
} -result {{1 1.5 2} {1 2}}

test disable-tolerances {a disable deck sets the disable tolerances and a driven deck keeps ngspice's own} -constraints kit -body {
    set kit [::abmis::kit::locate]
    set cell sky130_fd_sc_hd__einvp_1
    lassign [::abmis::nldm::split_disable [::abmis::nldm::groups_of [::abmis::arcs::derive [::abmis::config::cell $cell]]]] driven disabled
    set context [dict create settings [dict merge [::abmis::nldm::settings] {disable_reltol 2e-6 disable_abstol 3e-16}] \
        thresholds [::abmis::kit::thresholds $kit] transition 3.7e-9 slope 4.6e5 pull {up 3.1e6 down 1.4e7} \
        output_capacitance 1.1e-15 stage nldm prefix unit]
    lmap batch [list [lrange $disabled 0 0] [lrange $driven 0 0]] {
        set deck [lindex [::abmis::nldm::grid_deck $kit $cell tt_025C_0v90 {vdd 0.9 temperature 25} $batch {1e-9} {1e-15} $context 1000 0] 0]
        lmap line [split $deck \n] {
            if {![string match .option* $line]} continue
            set line
        }
    }
} -result {{{.option seed=2000} {.option reltol=2e-6 abstol=3e-16}} {{.option seed=2000}}}

# einvp_1's disable cell_rise at 0.90 V in the middles of 1.683 and 3.889 ns:
# the table reads -0.1392 ns where the transistor run gives -0.1747 ns. The
# stub gives the crossing run its own value and records the slews of
# each call.
proc stub_cell_tables {middle {crossing {}}} {
    rename ::abmis::nldm::cell_tables ::abmis::nldm::saved_cell_tables
    set ::table_calls {}
    proc ::abmis::nldm::cell_tables {kit cell corner_name corner arcs slews loads context tag {disable_load {}}} [string map \
        [list @MIDDLE@ $middle @CROSSING@ $crossing] {
        lappend ::table_calls [list $tag $slews]
        set value [expr {[string match *_crossings $tag] ? "@CROSSING@" : "@MIDDLE@"}]
        if {$value eq {}} {
            return -code error "no crossing run was expected"
        }
        return [list [dict create cell_rise [dict create values [lmap slew $slews {lrepeat [llength $loads] $value}]] start_rise 0]]
    }]
}

proc restore_cell_tables {} {
    rename ::abmis::nldm::cell_tables {}
    rename ::abmis::nldm::saved_cell_tables ::abmis::nldm::cell_tables
}

set disable_arc {related TE output Z timing_type three_state_disable when A}
set disable_table {cell_rise {values {{3.312e-10 3.312e-10 3.312e-10} {-6.095e-10 -6.095e-10 -6.095e-10}}}}
set between_context [dict create settings {between_limit 0.05 between_limit_s 2e-12}]

test between-disable-bound {a disable table is held to 5% or 2 ps, and its flat rows miss once an interval} -setup {
    stub_cell_tables -1.747e-10 1e-12
} -body {
    lassign [::abmis::nldm::between_check kit einvp tt {} [list $disable_arc] [list $disable_table] {1.683e-9 3.889e-9} \
        {5e-16 1e-15 2e-15} $between_context disable_between0] misses worst
    list [llength $misses] [format %.4f [dict get [lindex $misses 0] error]] [dict get [lindex $misses 0] load_interval] \
        [dict get [lindex $misses 0] point]
} -cleanup {
    restore_cell_tables
} -result {1 0.2035 0 middle}

# Where the table passes through zero no relative error exists, and the
# absolute floor alone holds.
set zero_table {cell_rise {values {{1e-11 1e-11 1e-11} {-1e-11 -1e-11 -1e-11}}}}

test between-disable-floor {at a zero crossing a middle 1.9 ps from the table passes, one 2.1 ps off misses} -setup {
    stub_cell_tables 1.9e-12 0
} -body {
    set near [llength [lindex [::abmis::nldm::between_check kit einvp tt {} [list $disable_arc] [list $zero_table] \
        {1.683e-9 3.889e-9} {5e-16 1e-15 2e-15} $between_context disable_between0] 0]]
    restore_cell_tables
    stub_cell_tables -2.1e-12 0
    set far [lindex [::abmis::nldm::between_check kit einvp tt {} [list $disable_arc] [list $zero_table] \
        {1.683e-9 3.889e-9} {5e-16 1e-15 2e-15} $between_context disable_between0] 0]
    list $near [llength $far] [dict get [lindex $far 0] point]
} -cleanup {
    restore_cell_tables
} -result {0 1 middle}

# From 0.3 ns at 1 ns to -0.1 ns at 5 ns the line reads zero at 4 ns, away
# from the middle at 3 ns, where the stub's 0.1 ns matches the table.
set crossing_table {cell_rise {values {{3e-10 3e-10} {-1e-10 -1e-10}}}}

test between-disable-crossing {the crossing is run and held to 2 ps, a run 1.9 ps from zero passing and 2.1 ps either side missing} -body {
    set found {}
    foreach crossing {1.9e-12 2.1e-12 -2.1e-12} {
        stub_cell_tables 1e-10 $crossing
        set misses [lindex [::abmis::nldm::between_check kit einvp tt {} [list $disable_arc] [list $crossing_table] \
            {1e-9 5e-9} {5e-16 1e-15} $between_context disable_between0] 0]
        restore_cell_tables
        lappend found [lmap miss $misses {list [dict get $miss point] [dict get $miss slew_interval] [format %.4g [dict get $miss slew]]}]
    }
    list $found [lindex $::table_calls 1 0] [format %.4g [lindex $::table_calls 1 1 0]]
} -result {{{} {{crossing 0 4e-09}} {{crossing 0 4e-09}}} disable_between0_crossings 4e-09}

test between-disable-no-crossing {a disable table of one sign runs its middles alone} -setup {
    stub_cell_tables 1e-10
} -body {
    set misses [lindex [::abmis::nldm::between_check kit einvp tt {} [list $disable_arc] \
        [list {cell_rise {values {{3e-10 3e-10} {1e-10 1e-10}}}}] {1e-9 5e-9} {5e-16 1e-15} $between_context disable_between0] 0]
    list [llength $misses] [llength $::table_calls]
} -cleanup {
    restore_cell_tables
} -result {1 1}

# STEP CHECK SLEWS

# nand3_1's groups at the two ends of the slew axis in the first load band.
# The finer run gives the largest slew's transition the share named apart.
proc stub_resolved_grids {share} {
    rename ::abmis::nldm::resolved_grids ::abmis::nldm::saved_resolved_grids
    set ::resolved_calls {}
    proc ::abmis::nldm::resolved_grids {kit cell corner_name corner jobs context} [string map [list @SHARE@ $share] {
        lappend ::resolved_calls $jobs
        lmap job $jobs {
            set fine [expr {[dict get $job steps] > 1000}]
            lmap group [dict get $job batch] {
                set edge [dict get $group case output]
                set slow [expr {$fine ? 3e-10 * (1 + @SHARE@) : 3e-10}]
                dict create $edge [dict create delay {0 {1e-9 1e-9} 1 {5e-8 5e-8}} transition [list 0 {1e-9 1e-9} 1 [list $slow $slow]]]
            }
        }
    }]
}

proc restore_resolved_grids {} {
    rename ::abmis::nldm::resolved_grids {}
    rename ::abmis::nldm::saved_resolved_grids ::abmis::nldm::resolved_grids
}

set step_context [dict create steps 1000 settings {load_band_ratio 6 step_check_factor 5 step_check_limit 0.005 between_limit 0.05 between_limit_s 2e-12}]

# 2 ps times 0.5% over 5% is 0.2 ps.
test step-floor-hand {the step check's floor is the between-point floor in the proportion of the relative limits} -body {
    ::abmis::nldm::step_floor {between_limit 0.05 between_limit_s 2e-12 step_check_limit 0.005}
} -match close -result 2e-13
set step_arcs [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__nand3_1]]

test step-check-ends {the check runs both ends of the slew axis in the first band and fails a difference at the largest slew} -constraints kit -setup {
    stub_resolved_grids 0.006
} -body {
    set failed [catch {::abmis::nldm::step_check [::abmis::kit::locate] sky130_fd_sc_hd__nand3_1 tt_025C_0v90 {} $step_arcs \
        {1e-9 4e-9 8e-8} {5e-16 1e-15 2e-14} $step_context} message]
    set job [lindex $::resolved_calls 0 0]
    list $failed [dict get $job slews] [dict get $job loads] [lsort -unique [lmap job [lindex $::resolved_calls 0] {dict get $job steps}]] $message
} -cleanup {
    restore_resolved_grids
} -match glob -result {1 {1e-9 8e-8} {5e-16 1e-15} {1000 5000} {*0.60% apart (limit 0.50%), at a slew of 8e-08 s}}

test step-check-inside {a difference inside the limit at the largest slew passes and names that slew} -constraints kit -setup {
    stub_resolved_grids 0.004
} -body {
    set check [::abmis::nldm::step_check [::abmis::kit::locate] sky130_fd_sc_hd__nand3_1 tt_025C_0v90 {} $step_arcs \
        {1e-9 4e-9 8e-8} {5e-16 1e-15 2e-14} $step_context]
    list [dict get $check slew] [dict get $check quantity] [format %.4f [dict get $check difference]] [dict get $check slews]
} -cleanup {
    restore_resolved_grids
} -result {8e-8 transition 0.0040 {1e-9 8e-8}}

# REFINEMENT ROUNDS

# A stub of the table runs and the between-point check: every round misses
# in its last slew interval, so each round adds that middle.
proc stub_rounds {} {
    rename ::abmis::nldm::cell_tables ::abmis::nldm::saved_cell_tables
    rename ::abmis::nldm::between_check ::abmis::nldm::saved_between_check
    proc ::abmis::nldm::cell_tables {kit cell corner_name corner arcs slews loads context tag {disable_load {}}} {
        return [list [dict create cell_rise [dict create values [lrepeat [llength $slews] [lrepeat [llength $loads] 1e-9]]]]]
    }
    proc ::abmis::nldm::between_check {kit cell corner_name corner arcs tables slews loads context tag} {
        set miss [dict create slew_interval [expr {[llength $slews] - 2}] load_interval 0 timing_type three_state_disable \
            arc {TE->Z three_state_disable} table cell_rise point middle slew [lindex [::abmis::nldm::middles $slews] end] \
            load 15.0 table_value 1e-9 simulated 1.1e-9 error 0.1]
        return [list [list $miss] {{error 0.1 difference 1e-11}}]
    }
}

proc restore_rounds {} {
    rename ::abmis::nldm::cell_tables {}
    rename ::abmis::nldm::between_check {}
    rename ::abmis::nldm::saved_cell_tables ::abmis::nldm::cell_tables
    rename ::abmis::nldm::saved_between_check ::abmis::nldm::between_check
}

test refinement-rounds-last {misses of the last round leave the grid its tables were run on} -setup {
    stub_rounds
} -body {
    lassign [::abmis::nldm::refinement_rounds kit cell tt {} {} {1 2 4} {10 20} {} 2 disable_ {}] tables slews loads rounds misses
    list $slews $loads [llength [dict get [lindex $tables 0] cell_rise values]] [llength $rounds] [llength $misses]
} -cleanup {
    restore_rounds
} -output * -match glob -result {{1 2 3.0 3.5 4} {10 20} 5 3 1}

cleanupTests
