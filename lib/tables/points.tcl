namespace eval ::abmis::points {}

# POINT CHECK

# Points of the committed libraries against transistor runs at the step
# check's finer count, held to the between-point limits of config/nldm.tcl.
# A point that misses must stand on signoff/pending as points:NAME, and a
# listed point that passes fails, so the list follows the libraries.
proc ::abmis::points::check {kit file} {
    ::abmis::session::ready ngspice
    set rows [rows $file]
    set settings [::abmis::nldm::settings]
    set thresholds [::abmis::kit::thresholds $kit]
    set listed [lmap key [::abmis::liberty::pending_keys] {
        if {![string match points:* $key]} continue
        string range $key 7 end
    }]
    set here [::abmis::session::claim points]
    file delete [result_file]

    # Runs by cell and corner
    set simulated [dict create]
    set found [dict create]
    dict for {unit names} [units $rows] {
        lassign $unit cell corner_name
        set corner [::abmis::config::corner $corner_name]
        set context [::abmis::nldm::context [::abmis::nldm::load_axes $corner_name $cell] $settings $thresholds points]
        set steps [expr {[::abmis::nldm::table_steps $settings $corner_name $cell] * [dict get $settings step_check_factor]}]
        set arcs [::abmis::arcs::derive [::abmis::config::cell $cell]]
        set jobs [lmap name $names {
            set row [dict get $rows $name]
            dict set found $name [row_arc $arcs $row]
            dict create batch [::abmis::nldm::groups_of [list [dict get $found $name]]] slews [list [dict get $row slew]] \
                loads [list [dict get $row load]] tag $name steps $steps
        }]
        foreach name $names job $jobs results [::abmis::nldm::grids $kit $cell $corner_name $corner $jobs $context] {
            dict set simulated $name [run_value [dict get $rows $name] [dict get $job batch] $results]
            dict set rows $name steps $steps
        }
    }

    # Library reading and verdict
    set checked {}
    set failures {}
    dict for {name row} $rows {
        set read [library_value $row [dict get $found $name]]
        set outcome [verdict $read [dict get $simulated $name] [dict get $settings between_limit] [dict get $settings between_limit_s]]
        set entry [dict merge $row $outcome [dict create name $name listed [expr {$name in $listed}]]]
        lappend checked $entry
        if {[dict get $entry missed] && ![dict get $entry listed]} {
            lappend failures "$name misses by [format %.2f [dict get $entry multiple]] times the bound and signoff/pending does not list points:$name"
        }
        if {![dict get $entry missed] && [dict get $entry listed]} {
            lappend failures "$name passes, yet signoff/pending lists points:$name"
        }
    }
    foreach name $listed {
        if {![dict exists $rows $name]} {
            lappend failures "signoff/pending lists points:$name, which $file does not hold"
        }
    }
    set result [dict create file $file limit [dict get $settings between_limit] floor [dict get $settings between_limit_s] points $checked]
    ::abmis::publish [result_file] "[list set result $result]\n"
    ::abmis::session::print_minutes $here "points"
    ::abmis::session::complete $here
    if {[llength $failures]} {
        return -code error -errorcode [list ABMIS CHECKS $result] "abmis points: [join $failures {; }]"
    }
    return $result
}

proc ::abmis::points::result_file {} {
    return [file join $::abmis::root build points result.tcl]
}

# Rows of a point file by name
proc ::abmis::points::rows {file} {
    set values [::abmis::config::read_values $file $file]
    if {![dict exists $values points]} {
        return -code error "abmis points: $file sets no points"
    }
    set rows [dict create]
    set points [dict get $values points]
    if {[catch {dict size $points}] || ![dict size $points]} {
        return -code error "abmis points: the points of $file are no list of names and rows"
    }
    dict for {name row} $points {
        if {![regexp {^[A-Za-z0-9_.]+$} $name]} {
            return -code error "abmis points: $file: '$name' is no point name of letters, digits, points and underscores"
        }
        if {[catch {dict size $row}]} {
            return -code error "abmis points: $file: $name is no list of fields and values"
        }
        foreach field {cell corner arc table slew load} {
            if {![dict exists $row $field]} {
                return -code error "abmis points: $file: $name has no $field"
            }
        }
        if {[dict get $row table] ni {cell_rise cell_fall rise_transition fall_transition}} {
            return -code error "abmis points: $file: $name names the table '[dict get $row table]'"
        }
        foreach field {slew load} {
            set value [dict get $row $field]
            if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
                return -code error "abmis points: $file: $name has the $field '$value', not a number above 0"
            }
        }
        dict set rows $name $row
    }
    return $rows
}

# Names by cell and corner
proc ::abmis::points::units {rows} {
    set units [dict create]
    dict for {name row} $rows {
        dict lappend units [list [dict get $row cell] [dict get $row corner]] $name
    }
    return $units
}

proc ::abmis::points::row_arc {arcs row} {
    foreach arc $arcs {
        if {[::abmis::nldm::arc_name $arc] eq [dict get $row arc]} {
            return $arc
        }
    }
    return -code error "abmis points: [dict get $row cell] has no arc '[dict get $row arc]'"
}

# The delay or transition of the row's edge
proc ::abmis::points::run_value {row batch results} {
    lassign [split [dict get $row table] _] first second
    lassign [expr {$first eq "cell" ? [list $second delay] : [list $first transition]}] edge quantity
    foreach group $batch result $results {
        if {[dict get $group case output] eq $edge} {
            set value [lindex [dict get $result $edge $quantity 0] 0]
            ::abmis::finite [list $value] "points: [dict get $row arc] $quantity"
            return $value
        }
    }
    return -code error "abmis points: [dict get $row arc] has no $edge output edge"
}

# The committed library's value by bilinear reading, as OpenSTA reads it,
# from the timing group that the Liberty writer makes of the arc
proc ::abmis::points::library_value {row arc} {
    set group [lindex [::abmis::liberty::written_groups [list [dict merge [dict remove $arc cases] {tables {}}]]] 0]
    set table [::abmis::liberty::read_table [::abmis::liberty::committed_file [dict get $row corner]] [dict get $row cell] \
        [dict get $group output] [dict get $group related] [dict get $group timing_type] [dict get $group when] [dict get $row table]]
    set read [::abmis::nldm::interpolate [dict get $table slews] [dict get $table loads] [dict get $table values] \
        [dict get $row slew] [dict get $row load]]
    return $read
}

# A miss is past both limits. The multiple is the difference over the
# larger of the two.
proc ::abmis::points::verdict {read simulated limit floor} {
    lassign [::abmis::nldm::between_miss $read $simulated $limit $floor] missed error difference
    set bound [expr {max($limit * abs($simulated), $floor)}]
    set signed [expr {$simulated == 0 ? ($read < 0 ? -Inf : Inf) : ($read - $simulated) / abs($simulated)}]
    return [dict create table_value $read simulated $simulated error $signed difference [expr {$read - $simulated}] \
        multiple [expr {$difference / $bound}] missed $missed]
}
