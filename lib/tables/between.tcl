# BETWEEN-POINT CHECK

# Middle of every grid cell. A disable table is flat in load, so its
# middles are read at the first load interval alone. A disable table whose
# slew interval runs from one sign to the other is also read where its
# line crosses zero, since there the bound is the absolute floor alone.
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

    set misses {}
    set worst {}
    foreach arc $arcs table $tables points $all_points {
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
            lappend found [list $index [expr {$low + ($high - $low) * $below / double($below - $above)}]]
        }
    }
    return $found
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

# Each miss adds the slew and load it was read at, a middle or a zero
# crossing. A disable table is flat in load, so its miss adds a slew only.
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
