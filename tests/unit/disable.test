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

test verdict-limit {25% apart passes and just past it fails} -body {
    list [catch {::abmis::disable::verdict 0.25 0.25 tt_025C_0v90}] \
        [catch {::abmis::disable::verdict 0.2501 0.25 tt_025C_0v90} message] $message
} -result {0 1 {abmis: disable hand check fails at tt_025C_0v90: 25.0% apart, limit 25%}}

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

test report-signs-missing {a disable group without cell_fall fails instead of passing over it} -body {
    ::abmis::disable::report_signs {output Z related TE tables {cell_rise {values {{1}}}}} {1} {10}
} -returnCodes error -match glob -output * -result {abmis: disable hand check: the TE to Z disable group has no cell_fall table}

cleanupTests
