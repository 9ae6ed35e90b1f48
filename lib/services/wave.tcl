namespace eval ::abmis::wave {
    namespace export crossing integral
}

# WAVEFORM MEASUREMENTS

# Fail a level never passed with the error code ABMIS UNCROSSED, the one
# failure that a longer window can mend.
proc ::abmis::wave::crossing {times values level sense {after -inf}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        return -code error "abmis: crossing: [llength $times] times against [llength $values] values"
    }
    if {$sense ni {rise fall}} {
        return -code error "abmis: crossing: sense '$sense' is neither rise nor fall"
    }
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time >= $after} {
            if {$sense eq "rise"} {
                set passed [expr {$previous_value < $level && $value >= $level}]
            } else {
                set passed [expr {$previous_value > $level && $value <= $level}]
            }
            if {$passed} {
                set share [expr {($level - $previous_value) / double($value - $previous_value)}]
                set at [expr {$previous_time + $share * ($time - $previous_time)}]
                if {$at >= $after} {
                    return $at
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return -code error -errorcode {ABMIS UNCROSSED} "abmis: crossing: no $sense through [format %.6g $level] after [format %.6g $after]"
}

# Trapezoidal integral
proc ::abmis::wave::integral {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        return -code error "abmis: integral: [llength $times] times against [llength $values] values"
    }
    # Snap an end within printed precision onto the last sample, since data
    # files round times to nine digits.
    set last [lindex $times end]
    if {$to > $last && $to <= $last * (1.0 + $::abmis::printed)} {
        set to $last
    }
    if {$from >= $to || $from < [lindex $times 0] || $to > $last} {
        return -code error "abmis: integral: window $from to $to lies outside [lindex $times 0] to [lindex $times end]"
    }
    set sum 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set start [expr {max($previous_time, $from)}]
            set end [expr {min($time, $to)}]
            if {$end > $start} {
                set slope [expr {($value - $previous_value) / double($time - $previous_time)}]
                set left [expr {$previous_value + $slope * ($start - $previous_time)}]
                set right [expr {$previous_value + $slope * ($end - $previous_time)}]
                set sum [expr {$sum + 0.5 * ($left + $right) * ($end - $start)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $sum
}
