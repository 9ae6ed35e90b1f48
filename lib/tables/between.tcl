# BETWEEN-POINT CHECK

# Middle of every grid cell. A disable table is flat in load, so its
# middles are read at the first load interval alone. A disable table is
# also read at its bends. Where a slew interval runs from one sign to the
# other it is read where its line crosses zero, since there the bound is
# the absolute floor alone, and where the enable ramp ends as Z crosses.
proc ::abmis::nldm::between_check {kit cell corner_name corner arcs tables slews loads context tag} {
    set settings [dict get $context settings]
    set limit [dict get $settings between_limit]
    set floor [dict get $settings between_limit_s]
    set middle_slews [middles $slews]
    set middle_loads [middles $loads]
    set first_load [lindex $loads 0]
    set all_points [cell_tables $kit $cell $corner_name $corner $arcs $middle_slews $middle_loads $context $tag $first_load]

    # Runs at the bends of disable tables
    set entries [disable_entries $arcs $tables]
    set bends [concat [crossing_runs $kit $cell $corner_name $corner $arcs $entries $slews $first_load $context $tag] \
        [ramp_end_runs $kit $cell $corner_name $corner $arcs $entries $slews $first_load $context $tag]]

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

            # Bends
            foreach bend $bends {
                if {[dict get $bend arc] == $arc_index && [dict get $bend table] eq $name} {
                    lappend checks [list [dict get $bend point] [dict get $bend interval] 0 [dict get $bend slew] $first_load \
                        [dict get $bend simulated]]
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
    return [lmap interval [sign_changes $slews $values 0.0 0.0] {
        lassign $interval index ends
        list $index [zero_between {*}[lindex $ends 0] {*}[lindex $ends 1]]
    }]
}

# Slew intervals over which a table's first load column, less ratio times
# the slew, changes sign with both ends past the floor, each with its ends
# as slews and those differences
proc ::abmis::nldm::sign_changes {slews values ratio floor} {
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

# Disable tables by arc, each with its arc's index, its group's index among
# the disable groups, its name, its values and the input edge of its case
proc ::abmis::nldm::disable_entries {arcs tables} {
    lassign [split_disable $arcs {}] - disabled
    set entries {}
    foreach arc $arcs table $tables arc_index [range [llength $arcs]] {
        if {[dict get $arc timing_type] ne "three_state_disable"} {
            continue
        }
        foreach case [dict get $arc cases] {
            set name cell_[dict get $case output]
            if {![dict exists $table $name values]} {
                return -code error "abmis: disable tables: [arc_name $arc] has no $name table"
            }
            lappend entries [dict create arc $arc_index disabled [lsearch -exact $disabled $arc] table $name \
                values [dict get $table $name values] input [dict get $case input]]
        }
    }
    return $entries
}

# The run at each zero crossing of a disable table, where the bound is the
# absolute floor alone
proc ::abmis::nldm::crossing_runs {kit cell corner_name corner arcs entries slews first_load context tag} {
    set found {}
    foreach entry $entries {
        foreach crossing [crossings $slews [dict get $entry values]] {
            lassign $crossing index slew
            lappend found [dict create arc [dict get $entry arc] disabled [dict get $entry disabled] \
                table [dict get $entry table] point crossing interval $index slew $slew]
        }
    }
    if {![llength $found]} {
        return {}
    }
    lassign [split_disable $arcs {}] - disabled
    set run_slews [lsort -real -unique [lmap bend $found {dict get $bend slew}]]
    set results [cell_tables $kit $cell $corner_name $corner $disabled $run_slews [list $first_load] $context \
        ${tag}_crossings $first_load]
    return [lmap bend $found {
        set values [dict get [lindex $results [dict get $bend disabled]] [dict get $bend table] values]
        dict set bend simulated [lindex $values [lsearch -exact -real $run_slews [dict get $bend slew]] 0]
    }]
}

# RAMP ENDS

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

# Runs toward the slew of each interval where a disable delay equals the
# rest of the enable ramp after its delay threshold, at most
# disable_ramp_runs of them, each search ending once a run lies within the
# absolute floor of that rest. Each search keeps its run closest to it. An
# interval end within the floor already puts the ramp end on the grid.
proc ::abmis::nldm::ramp_end_runs {kit cell corner_name corner arcs entries slews first_load context tag} {
    set count [dict get $context settings disable_ramp_runs]
    set floor [dict get $context settings between_limit_s]
    lassign [split_disable $arcs {}] - disabled

    # Intervals holding a ramp end
    set searches {}
    foreach entry $entries {
        set ratio [ramp_rest [dict get $entry input] [dict get $context thresholds]]
        foreach interval [sign_changes $slews [dict get $entry values] $ratio $floor] {
            lassign $interval index ends
            lappend searches [dict create arc [dict get $entry arc] disabled [dict get $entry disabled] \
                table [dict get $entry table] interval $index ratio $ratio ends $ends runs {}]
        }
    }

    # Runs toward each ramp end
    for {set run 0} {$run < $count} {incr run} {
        set wanted {}
        set searches [lmap search $searches {
            dict set search next {}
            set runs [dict get $search runs]
            if {![llength $runs] || abs([lindex $runs end 1]) > $floor} {
                dict set search next [next_ramp_end [concat [dict get $search ends] [lmap entry $runs {lrange $entry 0 1}]]]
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
            set slew [dict get $search next]
            if {$slew ne {}} {
                set values [dict get [lindex $results [dict get $search disabled]] [dict get $search table] values]
                lassign [::abmis::finite [list [lindex $values [lsearch -exact -real $run_slews $slew] 0]] "ramp end run"] simulated
                dict lappend search runs [list $slew [expr {$simulated - [dict get $search ratio] * $slew}] $simulated]
            }
            set search
        }]
    }

    # Closest run of each search
    return [lmap search $searches {
        if {![llength [dict get $search runs]]} {
            continue
        }
        lassign [closest_run [dict get $search runs]] slew simulated
        dict create arc [dict get $search arc] table [dict get $search table] point ramp_end interval [dict get $search interval] \
            slew $slew simulated $simulated
    }]
}

# Time from the delay threshold of a unit slew's ramp to its rail
proc ::abmis::nldm::ramp_rest {edge thresholds} {
    set full [lindex [ramp $edge 1.0 1.0 0 $thresholds] 0]
    set share [dict get $thresholds input_$edge]
    return [expr {$full * ($edge eq "fall" ? $share : 1.0 - $share)}]
}

# Slew and delay of the run whose delay lies closest to the rest of the
# ramp. Each run is its slew, its delay less that rest, and its delay.
proc ::abmis::nldm::closest_run {runs} {
    set closest {}
    foreach run $runs {
        if {$closest eq {} || abs([lindex $run 1]) < abs([lindex $closest 1])} {
            set closest $run
        }
    }
    return [list [lindex $closest 0] [lindex $closest 2]]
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
