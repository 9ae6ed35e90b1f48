# BETWEEN-POINT CHECK

# Middle of every grid cell. A disable table is flat in load, so its
# middles are read at the first load interval alone.
proc ::abmis::nldm::between_check {kit cell corner_name corner arcs tables slews loads context tag} {
    set settings [dict get $context settings]
    set middle_slews [middles $slews]
    set middle_loads [middles $loads]
    set misses {}
    set worst {}
    set all_points [cell_tables $kit $cell $corner_name $corner $arcs $middle_slews $middle_loads $context $tag [lindex $loads 0]]
    foreach arc $arcs table $tables points $all_points {
        dict for {name entry} $table {
            if {[string match start_* $name]} {
                continue
            }
            set largest 0.0
            set largest_s 0.0
            foreach slew $middle_slews row [dict get $points $name values] slew_index [range [llength $middle_slews]] {
                foreach load $middle_loads simulated $row load_index [range [llength $middle_loads]] {
                    if {$load_index > 0 && [dict get $arc timing_type] eq "three_state_disable"} {
                        break
                    }
                    set read [interpolate $slews $loads [dict get $entry values] $slew $load]
                    set floor [dict get $settings between_limit_s]
                    lassign [between_miss $read $simulated [dict get $settings between_limit] $floor] missed error difference
                    set largest_s [expr {max($largest_s, $difference)}]
                    if {$difference > $floor} {
                        set largest [expr {max($largest, $error)}]
                    }
                    if {$missed} {
                        lappend misses [dict create arc [arc_name $arc] pair [pair $arc] timing_type [dict get $arc timing_type] \
                            table $name slew_interval $slew_index load_interval $load_index slew $slew load $load \
                            table_value $read simulated $simulated error $error]
                    }
                }
            }
            lappend worst [dict create arc [arc_name $arc] table $name error $largest difference $largest_s]
        }
    }
    return [list $misses $worst]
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

# Middles of missed intervals. A disable table is flat in load, so its
# miss adds a slew only.
proc ::abmis::nldm::refine {slews loads misses} {
    set middle_slews [middles $slews]
    set middle_loads [middles $loads]
    foreach miss $misses {
        lappend slews [lindex $middle_slews [dict get $miss slew_interval]]
        if {[dict get $miss timing_type] ne "three_state_disable"} {
            lappend loads [lindex $middle_loads [dict get $miss load_interval]]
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
