namespace eval ::abmis::disable {
    namespace export hand_check
}

# THREE-STATE DISABLE HAND CALCULATION

# Z is let go when the enable ramp reaches the turn-off device's threshold,
# then charges through the pull-up resistor from its start to the swing.
proc ::abmis::disable::hand_value {vdd slew derate slew_share threshold resistance load pin_capacitance start swing} {
    set full [expr {$slew * $derate / $slew_share}]
    set release [expr {(0.5 - $threshold / $vdd) * $full}]
    set target [expr {$swing * $vdd}]
    if {$start >= $target} {
        return -code error "abmis: disable hand check: Z starts at $start V, past the $target V it is timed to"
    }
    set charge [expr {$resistance * ($load + $pin_capacitance) * log(($vdd - $start) / ($vdd - $target))}]
    return [expr {$release + $charge}]
}

# The tables hold each disable delay at the smallest load, where the
# driver's turn-off and the charge that the enable edge couples onto Z
# outweigh the pull resistor's RC, and a hand calculation does not hold.
# The nldm stage therefore also runs the disable groups at the smallest
# slew and the largest load, and the check holds that run to the hand
# value and the table's entry at the same slew to lie below it.
proc ::abmis::disable::hand_check {kit corner_name} {
    ::abmis::session::ready {}
    ::abmis::config::corner $corner_name
    set settings [::abmis::nldm::settings]
    set check [::abmis::config::value cells disable_check]
    set cell [dict get $check cell]
    set result [::abmis::nldm::load_result $corner_name $cell]
    set thresholds [::abmis::kit::thresholds $kit]
    set threshold [device_threshold [dict get [::abmis::config::supplies] thresholds] $check]
    set arc [disable_arc $result]
    set point [reference_run $result]
    set vdd [dict get $result vdd]
    set slew [dict get $point slew]
    set load [dict get $point load]
    set hand [hand_value $vdd $slew [dict get $thresholds derate] \
        [expr {[dict get $thresholds slew_upper_fall] - [dict get $thresholds slew_lower_fall]}] \
        $threshold [dict get $result pull up] $load [dict get $result pins [dict get $arc output] capacitance] \
        [dict get $point start] [dict get $settings disable_swing]]
    set table [lindex [dict get $arc tables cell_rise values] 0 0]
    ::abmis::finite [list $table] "disable hand check: table entry"
    set outcome [dict create cell $cell corner $corner_name slew $slew load $load run [dict get $point delay] hand $hand \
        error [expr {abs([dict get $point delay] - $hand) / abs($hand)}] limit [dict get $check limit] threshold $threshold \
        pull [dict get $result pull up] table $table table_load [lindex [dict get $result loads] 0] \
        signs [signs $arc [::abmis::nldm::table_slews $result [dict get $arc tables cell_rise]] [dict get $result loads]]]
    set failures [verdict $outcome]
    if {[llength $failures]} {
        return -code error -errorcode [list ABMIS CHECKS $outcome] "abmis: disable hand check fails at $corner_name: [join $failures {; }]"
    }
    return $outcome
}

# Reasons a check fails, none when it passes
proc ::abmis::disable::verdict {outcome} {
    set failures {}
    if {[dict get $outcome error] > [dict get $outcome limit]} {
        lappend failures [format "the run lies %.1f%% from the hand value, limit %.0f%%" \
            [expr {100 * [dict get $outcome error]}] [expr {100 * [dict get $outcome limit]}]]
    }
    if {[dict get $outcome table] >= [dict get $outcome run]} {
        lappend failures [format "the table's entry of %.4g ns at %.4g fF is not below the run's %.4g ns at %.4g fF" \
            [expr {1e9 * [dict get $outcome table]}] [expr {1e15 * [dict get $outcome table_load]}] \
            [expr {1e9 * [dict get $outcome run]}] [expr {1e15 * [dict get $outcome load]}]]
    }
    return $failures
}

# The cell_rise run at the smallest slew and the largest load
proc ::abmis::disable::reference_run {result} {
    if {![dict exists $result disable_point arcs]} {
        return -code error "abmis: disable hand check: the tables of [dict get $result cell] at [dict get $result corner] hold no\
            disable run at the largest load; run abmis nldm [dict get $result cell] [dict get $result corner]"
    }
    set point [dict get $result disable_point]
    dict for {name tables} [dict get $point arcs] {
        if {[dict exists $tables cell_rise values] && [dict exists $tables start_rise]} {
            set delay [lindex [dict get $tables cell_rise values] 0 0]
            lassign [::abmis::finite [list $delay [dict get $tables start_rise] [dict get $point slew] [dict get $point load]] \
                "disable hand check: the run at the largest load"] delay start slew load
            return [dict create arc $name slew $slew load $load delay $delay start $start]
        }
    }
    return -code error "abmis: disable hand check: the disable run of [dict get $result cell] at [dict get $result corner] has no cell_rise"
}

# Measured threshold of the device
proc ::abmis::disable::device_threshold {measured check} {
    set device [dict get $check device]
    set threshold [::abmis::threshold::lookup $measured $device [dict get $check width] [dict get $check length]]
    if {$threshold eq {}} {
        return -code error "abmis: disable hand check: the threshold stage did not measure $device [dict get $check width]/[dict get $check length]"
    }
    return $threshold
}

# The disable group as the Liberty writes it, which holds the tables of
# both states of the side inputs
proc ::abmis::disable::disable_arc {result} {
    foreach arc [::abmis::liberty::written_groups [dict get $result arcs]] {
        if {[dict get $arc timing_type] eq "three_state_disable" && [dict exists $arc tables cell_rise]} {
            return $arc
        }
    }
    return -code error "abmis: disable hand check: [dict get $result cell] at [dict get $result corner] has no three_state_disable arc with a cell_rise table"
}

# Negative disable delays by table, with the least entry and where it lies
proc ::abmis::disable::signs {arc slews loads} {
    set signs {}
    foreach name {cell_rise cell_fall} {
        if {![dict exists $arc tables $name]} {
            return -code error "abmis: disable hand check: the [dict get $arc related] to [dict get $arc output] disable group has no $name table"
        }
        set values [dict get $arc tables $name values]
        set negative 0
        foreach row $values {
            foreach value $row {
                if {$value < 0} {
                    incr negative
                }
            }
        }
        dict set signs $name [dict create negative $negative entries [expr {[llength $slews] * [llength $loads]}] \
            least [least_entry $slews $loads $values]]
    }
    return $signs
}

# Smallest entry, first on ties
proc ::abmis::disable::least_entry {slews loads values} {
    set least {}
    foreach slew $slews row $values {
        foreach load $loads value $row {
            ::abmis::finite [list $value] "least entry"
            if {$least eq {} || $value < [lindex $least 0]} {
                set least [list $value $slew $load]
            }
        }
    }
    if {$least eq {}} {
        return -code error "abmis: least entry: the table is empty"
    }
    return $least
}
