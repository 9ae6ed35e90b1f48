source [file join [file dirname [file normalize [info script]]] setup.tcl]

testConstraint sta [expr {![catch {exec sh -c {command -v sta}}]}]

# LIBRARY LIMITS IN OPENSTA

# Each case times one small netlist on a corner's committed library and
# lists the pins that report_check_types marks VIOLATED, by check. A net is
# set just past or just inside one limit that the library gives. The report
# runs twice. With -violators it lists every violating pin but leaves out a
# max_capacitance slack under 1 fF, since OpenSTA compares the slack in
# farads with zero at an absolute tolerance of 1e-15. Without it the report
# gives the worst pin of each check with its verdict.
set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set nand3 sky130_fd_sc_hd__nand3_1
set buf8 sky130_fd_sc_hd__buf_8

proc violations {library module instance cell inputs output commands} {
    set folder [makeDirectory sta]
    set pins [lmap pin $inputs {string cat . $pin (a)}]
    makeFile [join [list "module $module (a, y);" "  input a;" "  output y;" \
        "  $cell $instance ([join [linsert $pins end .${output}(y)] {, }]);" "endmodule"] \n] $module.v $folder
    makeFile [join [concat [list [list read_liberty $library] [list read_verilog [file join $folder $module.v]] \
        "link_design $module"] $commands [list "report_check_types -max_slew -max_capacitance -violators -verbose" \
        "report_check_types -max_slew -max_capacitance -verbose" exit]] \n] $module.tcl $folder
    set output [exec sta -no_init -exit [file join $folder $module.tcl] 2>@1]
    removeDirectory sta
    set found {}
    set check {}
    set pin {}
    foreach line [split $output \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            return -code error "OpenSTA: $line"
        }
        regexp {^(max slew|max capacitance)$} $line -> check
        if {[regexp {^Pin (\S+)} $line -> name]} {
            if {$pin ne {}} {
                return -code error "OpenSTA: pin $pin has no slack line"
            }
            set pin $name
        }
        if {[regexp {^Slack\s+\S+\s+\((VIOLATED|MET)\)$} $line -> verdict]} {
            if {$pin eq {}} {
                return -code error "OpenSTA: a slack line without a pin: $line"
            }
            if {$verdict eq "VIOLATED"} {
                lappend found "$check $pin"
            }
            set pin {}
        }
    }
    if {$pin ne {}} {
        return -code error "OpenSTA: pin $pin has no slack line"
    }
    return [lsort -unique $found]
}

# Greatest transition of any group and edge of an output at one input slew
# and load, as OpenSTA takes it when no constant selects a group
proc worst_transition {groups slew load} {
    set values {}
    foreach group $groups {
        foreach name {rise_transition fall_transition} {
            if {[dict exists $group tables $name]} {
                set table [dict get $group tables $name]
                lappend values [::abmis::nldm::interpolate [dict get $table index_1] [dict get $table index_2] \
                    [dict get $table values] $slew $load]
            }
        }
    }
    tcl::mathfunc::max {*}$values
}

# The input slew at which the output's worst transition reaches
# max_transition at its max_capacitance, by bisection on the slew axis. At
# a heavy load the transition can be flat in slew up to the fanout-of-four
# slew that sets max_capacitance, and then the first slew reaches it too.
proc limit_slew {groups capacitance limit} {
    set axis [dict get [lindex [dict values [dict get [lindex $groups 0] tables]] 0] index_1]
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {abs([worst_transition $groups $low $capacitance] - $limit) <= 1e-4 * $limit} {
        return $low
    }
    if {[worst_transition $groups $low $capacitance] > $limit || [worst_transition $groups $high $capacitance] < $limit} {
        return -code error "no slew on the axis gives max_transition $limit at $capacitance"
    }
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[worst_transition $groups $middle $capacitance] < $limit} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The first single-output cell whose max_capacitance lies below the end of
# its load axis, so that max_transition sets it
proc transition_bound_output {library} {
    foreach cell {sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__nand3_1} {
        set inputs [dict get [::abmis::config::cell $cell] inputs]
        set output [lindex [dict keys [dict get [::abmis::config::cell $cell] outputs]] 0]
        set groups [timing_groups $library $cell $output]
        set capacitance [pin_attribute $library $cell $output max_capacitance]
        set end [lindex [dict get [lindex [dict values [dict get [lindex $groups 0] tables]] 0] index_2] end]
        if {$capacitance < $end * 0.999} {
            return [list $cell $inputs $output $groups $capacitance]
        }
    }
    return -code error "$library has no cell whose max_capacitance lies below its load axis end"
}

foreach corner [dict keys [::abmis::config::value corners corners]] {
    set library [file join $project liberty $corner abmis_$corner.lib]

    # An input port drives all three inputs of nand3_1 at a share of their
    # max_transition.
    foreach {share expected} {1.01 {{max slew u1/A} {max slew u1/B} {max slew u1/C}} 0.99 {}} {
        test limits-input-$share-$corner "an input slew of $share times max_transition at $corner" -constraints sta -body {
            set limit [pin_attribute $library $nand3 A max_transition]
            violations $library input_slew u1 $nand3 {A B C} Y [list "set_input_transition [expr {$share * $limit}] \[get_ports a\]"]
        } -result $expected
    }

    # buf_8 drives so well that its max_capacitance is the end of its load
    # axis. A fast input keeps its transition far inside max_transition.
    foreach {share expected} {1.01 {{max capacitance u1/X}} 0.99 {}} {
        test limits-axis-end-$share-$corner "buf_8 at $share times its max_capacitance at $corner" -constraints sta -body {
            set capacitance [pin_attribute $library $buf8 X max_capacitance]
            set groups [timing_groups $library $buf8 X]
            set axes [dict get [lindex [dict values [dict get [lindex $groups 0] tables]] 0]]
            list [expr {$capacitance == [lindex [dict get $axes index_2] end]}] \
                [violations $library axis_end u1 $buf8 A X [list "set_input_transition [lindex [dict get $axes index_1] 0] \[get_ports a\]" \
                    "set_load [expr {$share * $capacitance}] \[get_ports y\]"]]
        } -result [list 1 $expected]
    }

    # At the input slew where the worst state reaches max_transition at
    # max_capacitance, a load just past max_capacitance breaks both limits
    # of the output, and one just inside neither.
    foreach {share expected} {1.01 {{max capacitance u1/Y} {max slew u1/Y}} 0.99 {}} {
        test limits-output-$share-$corner "an output at $share times its max_capacitance at the limit slew at $corner" -constraints sta -body {
            lassign [transition_bound_output $library] cell inputs output groups capacitance
            set slew [limit_slew $groups $capacitance [pin_attribute $library $cell $output max_transition]]
            violations $library output_load u1 $cell $inputs $output [list "set_input_transition $slew \[get_ports a\]" \
                "set_load [expr {$share * $capacitance}] \[get_ports y\]"]
        } -result $expected
    }
}

cleanupTests
