# BETWEEN-POINT CHECK

# Middle of every grid cell. A disable table is flat in load, so its
# middles are read at the first load interval alone. A disable table whose
# slew interval runs from one sign to the other is also read where its
# line crosses zero, since there the bound is the absolute floor alone. A
# disable table is also read where the enable ramp ends as Z crosses,
# since there the delay bends.
proc ::abmis::nldm::between_check {kit cell corner_name corner arcs tables slews loads context tag} {
    set settings [dict get $context settings]
    set limit [dict get $settings between_limit]
    set floor [dict get $settings between_limit_s]
    set middle_slews [middles $slews]
    set middle_loads [middles $loads]
    set first_load [lindex $loads 0]
    set all_points [cell_tables $kit $cell $corner_name $corner $arcs $middle_slews $middle_loads $context $tag $first_load]

    # Runs at the zero crossings
    lassign [split_disable $arcs {}] - disabled
    set crossing_slews [lsort -real -unique [concat {*}[lmap arc $arcs table $tables {
        if {[dict get $arc timing_type] ne "three_state_disable"} continue
        concat {*}[lmap {name entry} $table {
            if {[string match start_* $name]} continue
            lmap crossing [crossings $slews [dict get $entry values]] {lindex $crossing 1}
        }]
    }]]]
    set crossing_points {}
    if {[llength $crossing_slews]} {
        set crossing_points [cell_tables $kit $cell $corner_name $corner $disabled $crossing_slews [list $first_load] \
            $context ${tag}_crossings $first_load]
    }

    # Runs at the ramp ends
    set ramp_ends [ramp_end_runs $kit $cell $corner_name $corner $arcs $tables $slews $first_load $context $tag]

    set misses {}
    set worst {}
    foreach arc $arcs table $tables points $all_points arc_index [range [llength $arcs]] {
        set disable [expr {[dict get $arc timing_type] eq "three_state_disable"}]
        dict for {name entry} $table {
            if {[string match start_* $name]} {
                continue
            }

            # Middles
            set checks {}
            foreach slew $middle_slews row [dict get $points $name values] slew_index [range [llength $middle_slews]] {
                foreach load $middle_loads simulated $row load_index [range [llength $middle_loads]] {
                    if {$load_index > 0 && $disable} {
                        break
                    }
                    lappend checks [list middle $slew_index $load_index $slew $load $simulated]
                }
            }

            # Zero crossings
            if {$disable} {
                foreach crossing [crossings $slews [dict get $entry values]] {
                    lassign $crossing slew_index slew
                    set crossing_values [dict get [lindex $crossing_points [lsearch -exact $disabled $arc]] $name values]
                    set simulated [lindex $crossing_values [lsearch -exact -real $crossing_slews $slew] 0]
                    lappend checks [list crossing $slew_index 0 $slew $first_load $simulated]
                }
                foreach search $ramp_ends {
                    if {[dict get $search arc] == $arc_index && [dict get $search table] eq $name} {
                        lassign [dict get $search closest] slew simulated
                        lappend checks [list ramp_end [dict get $search interval] 0 $slew $first_load $simulated]
                    }
                }
            }

            set largest 0.0
            set largest_s 0.0
            foreach check $checks {
                lassign $check point slew_index load_index slew load simulated
                set read [interpolate $slews $loads [dict get $entry values] $slew $load]
                lassign [between_miss $read $simulated $limit $floor] missed error difference
                set largest_s [expr {max($largest_s, $difference)}]
                if {$difference > $floor} {
                    set largest [expr {max($largest, $error)}]
                }
                if {$missed} {
                    lappend misses [dict create arc [arc_name $arc] pair [pair $arc] timing_type [dict get $arc timing_type] \
                        table $name point $point slew_interval $slew_index load_interval $load_index slew $slew load $load \
                        table_value $read simulated $simulated error $error]
                }
            }
            lappend worst [dict create arc [arc_name $arc] table $name error $largest difference $largest_s]
        }
    }
    return [list $misses $worst]
}

# Slew intervals whose ends, at the first load, differ in sign, each with
# the slew at which the line between them reads zero
proc ::abmis::nldm::crossings {slews values} {
    set found {}
    set column [lmap row $values {lindex $row 0}]
    foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] below [lrange $column 0 end-1] above [lrange $column 1 end] \
        index [range [expr {[llength $slews] - 1}]] {
        if {$below * $above < 0} {
            lappend found [list $index [zero_between $low $below $high $above]]
        }
    }
    return $found
}

# RAMP ENDS

# Slew intervals of a disable table over which its delay at the first load
# passes the rest of the enable ramp after its delay threshold, each with
# its ends and their delays less that rest. Ratio is the rest over the
# slew. An end within the floor of the rest already puts the ramp end on
# the grid.
proc ::abmis::nldm::ramp_ends {slews values ratio floor} {
    set found {}
    set column [lmap row $values {lindex $row 0}]
    foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] below [lrange $column 0 end-1] above [lrange $column 1 end] \
        index [range [expr {[llength $slews] - 1}]] {
        set below [expr {$below - $ratio * $low}]
        set above [expr {$above - $ratio * $high}]
        if {$below * $above < 0 && abs($below) > $floor && abs($above) > $floor} {
            lappend found [list $index [list [list $low $below] [list $high $above]]]
        }
    }
    return $found
}

# The next slew to run. Points are slews with their delays less the rest
# of the ramp, the interval's ends first and then the runs in order. The
# secant through the last two points is taken when it falls inside the
# closest pair of opposite sign, and that pair's own line otherwise. The
# delay bends at the ramp end itself, so the line of a bracketing pair
# falls short on one side every time, while the secant of two runs on one
# side of the bend follows that side's slope. A point at zero is the slew
# itself.
proc ::abmis::nldm::next_ramp_end {points} {
    foreach point $points {
        if {[lindex $point 1] == 0} {
            return [lindex $point 0]
        }
    }

    # Closest pair of opposite sign
    set sorted [lsort -real -index 0 $points]
    set bracket {}
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        if {[lindex $low 1] * [lindex $high 1] < 0} {
            set bracket [list $low $high]
            break
        }
    }
    if {$bracket eq {}} {
        return -code error "abmis: ramp end: no two runs of opposite sign in $points"
    }
    lassign $bracket low high

    # Secant of the last two
    lassign [lindex $points end-1] first_slew first
    lassign [lindex $points end] last_slew last
    if {$first != $last} {
        set secant [expr {$last_slew - $last * ($last_slew - $first_slew) / double($last - $first)}]
        if {$secant > [lindex $low 0] && $secant < [lindex $high 0]} {
            return $secant
        }
    }
    return [zero_between {*}$low {*}$high]
}

proc ::abmis::nldm::zero_between {low_slew below high_slew above} {
    return [expr {$low_slew + ($high_slew - $low_slew) * $below / double($below - $above)}]
}

# Runs toward the slew of each interval where the delay equals the rest of
# the enable ramp, at most disable_ramp_runs of them, each search ending
# once a run lies within the absolute floor of that rest. Each search keeps
# its run closest to it.
proc ::abmis::nldm::ramp_end_runs {kit cell corner_name corner arcs tables slews first_load context tag} {
    set count [dict get $context settings disable_ramp_runs]
    set floor [dict get $context settings between_limit_s]
    lassign [split_disable $arcs {}] - disabled

    # Intervals holding a ramp end
    set searches {}
    foreach arc $arcs table $tables arc_index [range [llength $arcs]] {
        if {[dict get $arc timing_type] ne "three_state_disable"} {
            continue
        }
        foreach case [dict get $arc cases] {
            set name cell_[dict get $case output]
            if {![dict exists $table $name values]} {
                return -code error "abmis: ramp end: [arc_name $arc] has no $name table"
            }
            set ratio [ramp_rest [dict get $case input] [dict get $context thresholds]]
            foreach interval [ramp_ends $slews [dict get $table $name values] $ratio $floor] {
                lassign $interval index points
                lappend searches [dict create arc $arc_index disabled [lsearch -exact $disabled $arc] table $name \
                    interval $index ratio $ratio points $points runs {} done 0]
            }
        }
    }

    # Runs toward each ramp end
    for {set run 0} {$run < $count} {incr run} {
        set wanted {}
        set searches [lmap search $searches {
            if {![dict get $search done]} {
                dict set search next [next_ramp_end [dict get $search points]]
                lappend wanted [dict get $search next]
            }
            set search
        }]
        if {![llength $wanted]} {
            break
        }
        set run_slews [lsort -real -unique $wanted]
        set results [cell_tables $kit $cell $corner_name $corner $disabled $run_slews [list $first_load] $context \
            ${tag}_ramp_ends$run $first_load]
        set searches [lmap search $searches {
            if {[dict get $search done]} {
                set search
            } else {
                set slew [dict get $search next]
                set values [dict get [lindex $results [dict get $search disabled]] [dict get $search table] values]
                set simulated [lindex $values [lsearch -exact -real $run_slews $slew] 0]
                lassign [::abmis::finite [list $simulated] "ramp end run"] simulated
                set distance [expr {$simulated - [dict get $search ratio] * $slew}]
                dict lappend search points [list $slew $distance]
                dict lappend search runs [list $slew $simulated $distance]
                if {abs($distance) <= $floor} {
                    dict set search done 1
                }
                set search
            }
        }]
    }

    # Closest run of each search
    return [lmap search $searches {
        if {![llength [dict get $search runs]]} {
            continue
        }
        dict create arc [dict get $search arc] table [dict get $search table] interval [dict get $search interval] \
            closest [closest_run [dict get $search runs]]
    }]
}

# Time from the delay threshold of a unit slew's ramp to its rail
proc ::abmis::nldm::ramp_rest {edge thresholds} {
    set full [lindex [ramp $edge 1.0 1.0 0 $thresholds] 0]
    set share [dict get $thresholds input_$edge]
    return [expr {$full * ($edge eq "fall" ? $share : 1.0 - $share)}]
}

# Slew and delay of the run whose delay lies closest to the rest of the ramp
proc ::abmis::nldm::closest_run {runs} {
    set closest {}
    foreach run $runs {
        lassign $run slew simulated distance
        if {$closest eq {} || abs($distance) < abs([lindex $closest 2])} {
            set closest $run
        }
    }
    return [lrange $closest 0 1]
}

# A miss is past both the relative limit and the absolute floor, as
# signoff's arc check judges.
proc ::abmis::nldm::between_miss {read simulated limit floor} {
    lassign [::abmis::finite [list $read $simulated] "between-point check"] read simulated
    set difference [expr {abs($read - $simulated)}]
    set error [expr {$simulated == 0 ? Inf : $difference / abs($simulated)}]
    return [list [expr {$error > $limit && $difference > $floor}] $error $difference]
}

proc ::abmis::nldm::middles {axis} {
    return [lmap low [lrange $axis 0 end-1] high [lrange $axis 1 end] {expr {($low + $high) / 2.0}}]
}

# Each miss adds the slew and load it was read at, a middle, a zero
# crossing or a ramp end. A disable table is flat in load, so its miss adds
# a slew only.
proc ::abmis::nldm::refine {slews loads misses} {
    foreach miss $misses {
        lappend slews [dict get $miss slew]
        if {[dict get $miss timing_type] ne "three_state_disable"} {
            lappend loads [dict get $miss load]
        }
    }
    return [list [lsort -real -unique $slews] [lsort -real -unique $loads]]
}

# INTERPOLATION

# Bilinear, as an STA tool reads Liberty
proc ::abmis::nldm::interpolate {first second table x y} {
    lassign [bracket $first $x] i0 i1 u
    lassign [bracket $second $y] j0 j1 v
    set f00 [lindex $table $i0 $j0]
    set f01 [lindex $table $i0 $j1]
    set f10 [lindex $table $i1 $j0]
    set f11 [lindex $table $i1 $j1]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

proc ::abmis::nldm::bracket {axis value} {
    set count [llength $axis]
    if {$count < 2} {
        return -code error "abmis: interpolate: an axis needs two points, it has $count"
    }
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        if {$high <= $low} {
            return -code error "abmis: interpolate: axis is not increasing at $low, $high"
        }
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        return -code error "abmis: interpolate: $value lies outside [lindex $axis 0] to [lindex $axis end]"
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$value <= [lindex $axis $index+1]} {
            break
        }
    }
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    return [list $index [expr {$index + 1}] [expr {($value - $low) / double($high - $low)}]]
}
