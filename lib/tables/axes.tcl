# FANOUT OF FOUR

# Stage 2 of the first chain drives four inputs and of the second
# far_fanout, while stages 0 and 1 drive four in both, so both stage-2
# cells see the same input slew.
proc ::abmis::nldm::fanout_of_four {kit cell corner_name corner spec arcs thresholds settings} {
    set result [dict create far_fanout [dict get $settings far_fanout]]
    foreach {name fanouts} [list four {4 4 4 1} far [list 4 4 [dict get $settings far_fanout]]] {
        set instances [chain_instances $kit $cell [lindex $arcs 0] $fanouts]
        dict set result $name [chain_transitions $kit $cell $corner_name $corner $instances $name $thresholds $settings]
    }
    return $result
}

proc ::abmis::nldm::chain_instances {kit cell arc fanouts} {
    set related [dict get $arc related]
    set output [dict get $arc output]
    set sides [side_nodes [dict get [lindex [dict get $arc cases] 0] state]]
    set instances {}
    set node in
    set stage 0
    foreach fanout $fanouts {
        set out stage$stage
        lappend instances [instance $kit $cell stage$stage [dict merge $sides [list $related $node $output $out]]]
        if {$stage == [llength $fanouts] - 1} {
            break
        }
        for {set load 1} {$load < $fanout} {incr load} {
            lappend instances [instance $kit $cell load${stage}_$load [dict merge $sides [list $related $out]]]
        }
        set node $out
        incr stage
    }
    for {set load 0} {$load < [lindex $fanouts end]} {incr load} {
        lappend instances [instance $kit $cell load${stage}_$load [dict merge $sides [list $related $out]]]
    }
    return $instances
}

# Stage-2 transitions
proc ::abmis::nldm::chain_transitions {kit cell corner_name corner instances name thresholds settings} {
    if {![dict exists $settings chain_window $corner_name]} {
        return -code error "abmis: config/nldm.tcl sets no chain_window of $corner_name"
    }
    set window [dict get $settings chain_window $corner_name]
    set vdd [dict get $corner vdd]
    set transistors [expr {[llength $instances] * [dict get [::abmis::kit::cell_netlist $kit $cell] transistors]}]
    for {set attempt 0} {$attempt <= [dict get $settings chain_retries]} {incr attempt} {
        set fields [fields $kit fanout_of_four $cell $corner_name $corner]
        lassign [ramp rise [expr {$window / 100.0}] $vdd [expr {$window / 100.0}] $thresholds] full points
        dict set fields sources "vinput in 0 pwl([pwl $points])"
        dict set fields instances [join $instances \n]
        set runs {}
        foreach edge {rise fall} {
            lassign [ramp $edge [expr {$window / 100.0}] $vdd [expr {$window / 100.0}] $thresholds] full points
            lappend runs {*}[run_lines [list vinput $points] $window [expr {$window / [step_count $settings $corner_name]}] fo4_$edge.txt {v(stage2)}]
        }
        dict set fields runs [join $runs \n]
        set job fanout_of_$name
        set here [::abmis::session::run axes $corner_name/$cell/$job [::abmis::deck::fill cell_transient $fields] $transistors]

        set result {}
        try {
            foreach edge {rise fall} {
                set file [file join $here fo4_$edge.txt]
                set table [::abmis::session::read_table axes/$job $file -columns 1 -until $window]
                set values [::abmis::session::column $table v(stage2)]
                set out_edge [edge_of $values]
                dict set result $out_edge [output_transition $file v(stage2) [::abmis::session::column $table time] $values \
                    $out_edge $vdd $thresholds]
            }
            return $result
        } trap {ABMIS UNCROSSED} message {
            report_retry axes/$job $message window
        }
        set window [expr {$window * 2}]
    }
    return -code error "abmis: nldm $cell $corner_name: the $name fanout chain never settled: $message"
}

# AXES

# Both ends must lie above zero, since a power of a negative ratio has no
# real value.
proc ::abmis::nldm::geometric {low high count {label axis}} {
    foreach end [list $low $high] {
        if {[catch {::abmis::finite [list $end] axis}] || $end <= 0} {
            return -code error "abmis: nldm: the $label would run from $low to $high, and a geometric axis needs two finite ends above 0"
        }
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low * ($high / $low) ** ($index / double($count - 1))}]
    }
    return $values
}

# Mean of rise and fall
proc ::abmis::nldm::fo4_transition {fo4} {
    return [expr {([dict get $fo4 four rise] + [dict get $fo4 four fall]) / 2.0}]
}

# The largest useful load gives load_transition times the fanout-of-four
# transition, on the line through the four and far fanout points.
proc ::abmis::nldm::axes {fo4 input_capacitance settings} {
    set four [fo4_transition $fo4]
    set far [expr {([dict get $fo4 far rise] + [dict get $fo4 far fall]) / 2.0}]
    set fanout [dict get $fo4 far_fanout]
    if {$far <= $four} {
        return -code error "abmis: fanout of $fanout gives [format %.3g $far] s, no slower than fanout of four [format %.3g $four] s"
    }
    set slope [expr {($far - $four) / (($fanout - 4.0) * $input_capacitance)}]
    set largest [expr {4.0 * $input_capacitance + ([dict get $settings load_transition] - 1.0) * $four / $slope}]
    set points [dict get $settings points]
    set slews [geometric [expr {[dict get $settings slew_low] * $four}] [expr {[dict get $settings slew_high] * $four}] $points \
        "slew axis from slew_low and slew_high of config/nldm.tcl"]
    set loads [geometric [dict get $settings load_low] $largest $points "load axis from load_low of config/nldm.tcl"]
    return [dict create transition $four slope $slope largest_load $largest slews $slews loads $loads]
}

# Disable pull resistors
proc ::abmis::nldm::pull_resistors {fo4 input_capacitance settings} {
    set load [expr {4.0 * $input_capacitance}]
    set ratio [dict get $settings disable_drive_ratio]
    return [dict create \
        up [expr {$ratio * [dict get $fo4 four fall] / (log(4.0) * $load)}] \
        down [expr {$ratio * [dict get $fo4 four rise] / (log(4.0) * $load)}]]
}
