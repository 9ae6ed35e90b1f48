source [file join [file dirname [file normalize [info script]]] setup.tcl]

# HAND VALUE

# At 0.9 V the threshold of 0.694 V lies above half the supply, so the
# device lets go before the enable ramp reaches its middle and the release
# term is negative. Z then charges 11.5 fF through 1 Mohm from 40 mV to
# 90 mV. A factor of two on either term, or the release term with its sign
# turned, moves the sum far past the match.
test hand_value-point {the hand value is the release time plus the charge time} -body {
    ::abmis::disable::hand_value 0.9 100e-12 1.0 0.6 0.694 1e6 10e-15 1.5e-15 0.04 0.1
} -match close -result [expr {(0.5 - 0.694 / 0.9) * 100e-12 / 0.6 + 1e6 * 11.5e-15 * log((0.9 - 0.04) / (0.9 - 0.09))}]

test hand_value-start {a start past the swing fails} -body {
    ::abmis::disable::hand_value 0.9 100e-12 1.0 0.6 0.694 1e6 10e-15 1.5e-15 0.1 0.1
} -returnCodes error -match glob -result "*Z starts at 0.1 V, past the 0.09* V it is timed to"

# LEAST ENTRY

test least-entry-orders {the least entry and its axes are found wherever it lies} -body {
    list [::abmis::disable::least_entry {1 2} {10 20} {{5 -3} {4 6}}] \
        [::abmis::disable::least_entry {1 2} {10 20} {{5 4} {-3 6}}]
} -result {{-3 1 20} {-3 2 10}}

test hand_value-start-at-target {a start equal to the swing fails} -body {
    ::abmis::disable::hand_value 0.9 100e-12 1.0 0.6 0.694 1e6 10e-15 1.5e-15 [expr {0.1 * 0.9}] 0.1
} -returnCodes error -match glob -result "*Z starts at 0.09* V, past the 0.09* V it is timed to"

test least-entry-garbled {a non-numeric entry fails} -body {
    ::abmis::disable::least_entry {1} {10} {{x}}
} -returnCodes error -result {abmis: least entry: 'x' is not a finite number}

test least-entry-nan {a NaN or Inf entry fails wherever it lies} -body {
    list [catch {::abmis::disable::least_entry {1 2} {10} {{NaN} {-3}}} first] $first \
        [catch {::abmis::disable::least_entry {1 2} {10} {{-3} {-Inf}}} last] $last
} -result {1 {abmis: least entry: 'NaN' is not a finite number} 1 {abmis: least entry: '-Inf' is not a finite number}}

test least-entry-empty {an empty table fails} -body {
    ::abmis::disable::least_entry {} {} {}
} -returnCodes error -result {abmis: least entry: the table is empty}

test least-entry-tie {the first of two equal least entries stands} -body {
    ::abmis::disable::least_entry {1 2} {10 20} {{5 -3} {-3 6}}
} -result {-3 1 20}

# VERDICT

proc outcome {error table run} {
    dict create error $error limit 0.25 table $table table_load 5e-16 run $run load 9e-14
}

test verdict-limit {25% apart passes and just past it fails} -body {
    list [::abmis::disable::verdict [outcome 0.25 1e-10 1e-9]] [::abmis::disable::verdict [outcome 0.2501 1e-10 1e-9]]
} -result {{} {{the run lies 25.0% from the hand value, limit 25%}}}

# A table taken at the largest load, as the tables were before, would equal
# the run or pass it.
test verdict-table-order {a table entry at or above the run fails, one just below passes} -body {
    list [::abmis::disable::verdict [outcome 0.1 0.999e-9 1e-9]] [::abmis::disable::verdict [outcome 0.1 1e-9 1e-9]] \
        [::abmis::disable::verdict [outcome 0.3 2e-9 1e-9]]
} -result {{} {{the table's entry of 1 ns at 0.5 fF is not below the run's 1 ns at 90 fF}} {{the run lies 30.0% from the hand value, limit 25%} {the table's entry of 2 ns at 0.5 fF is not below the run's 1 ns at 90 fF}}}

# REFERENCE RUN

proc point_result {point} {
    dict create cell sky130_fd_sc_hd__einvp_1 corner tt_025C_0v90 disable_point $point
}
set fall_arc {cell_fall {values {{2e-9}}} start_fall 0.86}
set rise_arc {cell_rise {values {{3e-9}}} start_rise 0.004}

test reference-run-found {the cell_rise run is found whichever disable arc comes first} -body {
    list [::abmis::disable::reference_run [point_result [dict create slew 1e-10 load 9e-14 arcs [dict create fall $fall_arc rise $rise_arc]]]] \
        [dict get [::abmis::disable::reference_run [point_result [dict create slew 1e-10 load 9e-14 arcs [dict create rise $rise_arc fall $fall_arc]]]] delay]
} -result {{arc rise slew 1e-10 load 9e-14 delay 3e-9 start 0.004} 3e-9}

test reference-run-missing {tables without a disable run, or a run without cell_rise, fail} -body {
    list [catch {::abmis::disable::reference_run [point_result {}]} missing] $missing \
        [catch {::abmis::disable::reference_run [point_result [dict create slew 1e-10 load 9e-14 arcs [dict create fall $fall_arc]]]} rise] $rise
} -result {1 {abmis: disable hand check: the tables of sky130_fd_sc_hd__einvp_1 at tt_025C_0v90 hold no disable run at the largest load; run abmis nldm sky130_fd_sc_hd__einvp_1 tt_025C_0v90} 1 {abmis: disable hand check: the disable run of sky130_fd_sc_hd__einvp_1 at tt_025C_0v90 has no cell_rise}}

test reference-run-garbled {a run whose delay is no number fails} -body {
    ::abmis::disable::reference_run [point_result [dict create slew 1e-10 load 9e-14 arcs [dict create rise {cell_rise {values {{NaN}}} start_rise 0.004}]]]
} -returnCodes error -result {abmis: disable hand check: the run at the largest load: 'NaN' is not a finite number}

# DEVICE AND ARC

set check {device nfet_01v8 width 0.65 length 0.15}

test device-threshold-found {the check's device and size give their threshold} -body {
    ::abmis::disable::device_threshold {
        {device nfet_01v8 width 0.42 length 0.15 threshold 0.7012}
        {device nfet_01v8 width 0.65 length 0.15 threshold 0.6938}
    } $check
} -result 0.6938

test device-threshold-missing {a device the threshold stage did not measure fails} -body {
    ::abmis::disable::device_threshold {{device nfet_01v8 width 0.42 length 0.15 threshold 0.7012}} $check
} -returnCodes error -result {abmis: disable hand check: the threshold stage did not measure nfet_01v8 0.65/0.15}

test disable-arc-missing {a cell with no disable arc fails} -body {
    ::abmis::disable::disable_arc {cell sky130_fd_sc_hd__nand3_1 corner tt_025C_1v80 arcs {{timing_type combinational}}}
} -returnCodes error -result {abmis: disable hand check: sky130_fd_sc_hd__nand3_1 at tt_025C_1v80 has no three_state_disable arc with a cell_rise table}

test disable-arc-states {the two disable states come back as one group holding both tables} -body {
    set rise {output Z related TE timing_type three_state_disable state {A 1} when A sdf_cond {} tables {cell_rise {values {{1}}} start_rise 0.1}}
    set fall {output Z related TE timing_type three_state_disable state {A 0} when !A sdf_cond {} tables {cell_fall {values {{2}}} start_fall 0.8}}
    set arc [::abmis::disable::disable_arc [list cell einvp corner tt_025C_0v90 arcs [list $fall $rise]]]
    list [dict get $arc when] [lsort [dict keys [dict get $arc tables]]]
} -result {{} {cell_fall cell_rise start_fall start_rise}}

test signs-missing {a disable group without cell_fall fails instead of passing over it} -body {
    ::abmis::disable::signs {output Z related TE tables {cell_rise {values {{1}}}}} {1} {10}
} -returnCodes error -result {abmis: disable hand check: the TE to Z disable group has no cell_fall table}

test signs-count {negative entries are counted in each table with the least entry} -body {
    ::abmis::disable::signs {output Z related TE tables {cell_rise {values {{1 1} {-2 -2}}} cell_fall {values {{3 3} {4 4}}}}} {1 2} {10 20}
} -result {cell_rise {negative 2 entries 4 least {-2 2 10}} cell_fall {negative 0 entries 4 least {3 1 10}}}

# WHOLE CHECK

# A scratch root with einvp_1's tables at tt_025C_1v80: each disable table
# flat at 80 ps, and a run at 100 fF whose delay is the hand value times
# the given factor. The hand value takes the kit's slew thresholds.
set project $::abmis::root

proc disable_project {factor} {
    set root [makeDirectory project]
    file copy [file join $::project config] $root
    set ::abmis::root $root
    ::abmis::write_file [::abmis::config::supplies_file] \
        "[list set thresholds {{device nfet_01v8 type n width 0.65 length 0.15 threshold 0.6938}}]\nset near 0.900\nset sub 0.600\n"
    set flat {values {{8e-11 8e-11} {9e-11 9e-11}}}
    set arcs [lmap arc [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__einvp_1]] {
        set tables {}
        foreach case [dict get $arc cases] {
            dict set tables cell_[dict get $case output] $flat
            dict set tables start_[dict get $case output] 0.03
        }
        dict merge [dict remove $arc cases] [dict create tables $tables]
    }]
    set thresholds [::abmis::kit::thresholds [::abmis::kit::locate]]
    set hand [::abmis::disable::hand_value 1.80 1e-11 [dict get $thresholds derate] \
        [expr {[dict get $thresholds slew_upper_fall] - [dict get $thresholds slew_lower_fall]}] 0.6938 1.6e5 1e-13 1.5e-15 0.03 0.1]
    ::abmis::nldm::save_result [dict create cell sky130_fd_sc_hd__einvp_1 corner tt_025C_1v80 vdd 1.80 \
        slews {1e-11 1e-10} loads {5e-16 1e-13} pull {up 1.6e5 down 3.7e5} pins {Z {capacitance 1.5e-15}} arcs $arcs \
        disable_point [dict create slew 1e-11 load 1e-13 arcs [dict create {TE->Z three_state_disable when A} \
            [dict create cell_rise [list values [list [list [expr {$factor * $hand}]]]] start_rise 0.03]]]]
}

proc restore_disable_project {} {
    ::abmis::session::release
    set ::abmis::root $::project
    removeDirectory project
}

test hand-check-pass {a run at the hand value with a lighter table entry below it passes} -constraints kit -setup {
    disable_project 1.0
} -body {
    set outcome [::abmis::disable::hand_check [::abmis::kit::locate] tt_025C_1v80]
    list [dict get $outcome error] [dict get $outcome table] [dict get [dict get $outcome signs] cell_rise negative]
} -cleanup {
    restore_disable_project
} -result {0.0 8e-11 0}

test hand-check-fail {a run 30% past the hand value fails with the outcome for the report} -constraints kit -setup {
    disable_project 1.3
} -body {
    list [catch {::abmis::disable::hand_check [::abmis::kit::locate] tt_025C_1v80} message options] $message \
        [lrange [dict get $options -errorcode] 0 1] [format %.3f [dict get [lindex [dict get $options -errorcode] 2] error]]
} -cleanup {
    restore_disable_project
} -result {1 {abmis: disable hand check fails at tt_025C_1v80: the run lies 30.0% from the hand value, limit 25%} {ABMIS CHECKS} 0.300}

cleanupTests
