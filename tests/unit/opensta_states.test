source [file join [file dirname [file normalize [info script]]] setup.tcl]

testConstraint sta [expr {![catch {exec sh -c {command -v sta}}]}]

# OPENSTA ON PER-STATE GROUPS

# tests/cases/opensta_states.tcl runs on each corner's committed library
# with the input slew and output load below, in ns and pF. The expected
# values are read from the same library's tables, so the tests hold
# OpenSTA's choice of group and not a number of one build.
set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set corners {
    tt_025C_1v80 {slew 0.1 load 0.005}
    tt_025C_0v90 {slew 2.0 load 0.003}
}

proc opensta_properties {library slew load} {
    set folder [makeDirectory sta]
    set lines [list [list set library $library] [list set slew $slew] [list set load $load] \
        [list source [file join $::project tests cases opensta_states.tcl]] exit]
    makeFile [join $lines \n] states.tcl $folder
    set output [exec sta -no_init -exit [file join $folder states.tcl] 2>@1]
    removeDirectory sta
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            return -code error "OpenSTA: $line"
        }
        if {[regexp {^(u[0-9]/[A-Z0-9]+) (\w+) (\S+)$} $line -> pin property value]} {
            dict set values $pin $property $value
        }
    }
    return $values
}

proc table_value {group name slew load} {
    set table [dict get $group tables $name]
    ::abmis::nldm::interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load
}

# An input port without set_input_transition has a slew of 0, below the
# first index, and OpenSTA then extends the first slew interval linearly.
proc table_value_below {group name load} {
    set table [dict get $group tables $name]
    lassign [dict get $table index_1] first second
    set at_first [table_value $group $name $first $load]
    set at_second [table_value $group $name $second $load]
    expr {$at_first - $first * ($at_second - $at_first) / ($second - $first)}
}

# OpenSTA prints six decimals, and its reading of a table point may differ
# from ours by a part in 10^5. The groups differ by tens of percent.
proc near {value expected} {
    expr {abs($value - $expected) <= 5e-6 + 1e-4 * abs($expected)}
}

foreach {corner inputs} $corners {
    set library [file join $project liberty $corner abmis_$corner.lib]
    set slew [dict get $inputs slew]
    set load [dict get $inputs load]

    # With A1 = A2 = 0 the B1 group of both pull-ups on is the one that
    # when selects. OpenSTA takes its delay, and the rise transition of
    # the slowest group into Y on max paths and of the fastest on min
    # paths. The groups of the tied inputs A1 and A2 count too, read at
    # their ports' slew of 0.
    test states-a21oi-$corner "a21oi_2 B1 at $corner: the delay of the selected group, the max and min slews of the worst and best groups into Y" -constraints sta -body {
        set values [opensta_properties $library $slew $load]
        set all [timing_groups $library sky130_fd_sc_hd__a21oi_2 Y]
        set groups [lmap group $all {
            if {[dict get $group related] ne "B1"} continue
            set group
        }]
        set own [lindex $groups [lsearch -exact [lmap group $groups {dict get $group when}] [::abmis::arcs::when {A1 0 A2 0}]]]
        set slews [lmap group $all {
            if {[dict get $group related] eq "B1"} {
                table_value $group rise_transition $slew $load
            } else {
                table_value_below $group rise_transition $load
            }
        }]
        set own_slew [table_value $own rise_transition $slew $load]
        list [llength $groups] \
            [near [dict get $values u1/Y arrival_max_rise] [table_value $own cell_rise $slew $load]] \
            [near [dict get $values u1/Y slew_max_rise] [tcl::mathfunc::max {*}$slews]] \
            [near [dict get $values u1/Y slew_min_rise] [tcl::mathfunc::min {*}$slews]] \
            [expr {[dict get $values u1/Y slew_max_rise] > 1.2 * $own_slew}]
    } -result {3 1 1 1 1}

    # The disable group's transitions are the scalar zero of the kit's
    # libraries, and OpenSTA takes them as the fastest slew of TE to Z.
    test states-einvp-$corner "einvp_1 Z at $corner: the disable group's zero transitions are the min slew of Z" -constraints sta -body {
        set values [opensta_properties $library $slew $load]
        list [dict get $values u2/Z slew_min_rise] [dict get $values u2/Z slew_min_fall] \
            [expr {[dict get $values u2/Z slew_max_rise] > 0}] [expr {[dict get $values u2/Z slew_max_fall] > 0}]
    } -result {0.000000 0.000000 1 1}
}

cleanupTests
