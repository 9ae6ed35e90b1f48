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
    set vdd [dict get $result vdd]
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set table [dict get $arc tables cell_rise values]
    set measured [lindex $table 0 end]
    set hand [hand_value $vdd [lindex $slews 0] [dict get $thresholds derate] \
        [expr {[dict get $thresholds slew_upper_fall] - [dict get $thresholds slew_lower_fall]}] \
        $threshold [dict get $result pull up] [lindex $loads end] [dict get $result pins [dict get $arc output] capacitance] \
        [dict get $arc tables start_rise] [dict get $settings disable_swing]]
    set error [expr {abs($measured - $hand) / abs($hand)}]
    set limit [dict get $check limit]

    # Print and judge
    puts [format "%s %s three_state_disable cell_rise at %.4g ns, %.4g fF: table %.4g ns, hand %.4g ns (threshold %.4f V, pull-up %.4g kohm), %.1f%% apart, limit %.0f%%" \
        $cell $corner_name [expr {1e9 * [lindex $slews 0]}] [expr {1e15 * [lindex $loads end]}] [expr {1e9 * $measured}] \
        [expr {1e9 * $hand}] $threshold [expr {1e-3 * [dict get $result pull up]}] [expr {100 * $error}] [expr {100 * $limit}]]
    report_signs $arc $slews $loads
    verdict $error $limit $corner_name
    return $error
}

proc ::abmis::disable::verdict {error limit corner_name} {
    if {$error > $limit} {
        return -code error "abmis: disable hand check fails at $corner_name: [format %.1f [expr {100 * $error}]]% apart, limit [format %.0f [expr {100 * $limit}]]%"
    }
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

# Count negative disable delays, which the log-domain sigma cannot take.
proc ::abmis::disable::report_signs {arc slews loads} {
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
        set least [least_entry $slews $loads $values]
        lassign $least value slew load
        puts [format "  %s: %d of %d entries negative; least %.4g ns at %.4g ns, %.4g fF" $name $negative \
            [expr {[llength $slews] * [llength $loads]}] [expr {1e9 * $value}] [expr {1e9 * $slew}] [expr {1e15 * $load}]]
    }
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
