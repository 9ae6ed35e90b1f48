source [file join [file dirname [file normalize [info script]]] setup.tcl]

# LIBRARY LIMITS IN OPENSTA

# A buf_8 drives an output port and a nand3_1 takes all its inputs from one
# input port. At each corner's committed library the port's transition is
# set just past or just inside nand3_1's max_transition, and the load just
# past or just inside buf_8's max_capacitance.
set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc pin_limit {library cell pin attribute} {
    set text [::abmis::read_file $library]
    set start [string first "cell (\"$cell\")" $text]
    set start [string first "pin (\"$pin\")" $text $start]
    if {$start < 0 || ![regexp -start $start "$attribute : (\[0-9.\]+);" $text -> value]} {
        return -code error "no $attribute of $cell/$pin in $library"
    }
    return $value
}

proc limit_checks {library share} {
    set slew [expr {$share * [pin_limit $library sky130_fd_sc_hd__nand3_1 A max_transition]}]
    set load [expr {$share * [pin_limit $library sky130_fd_sc_hd__buf_8 X max_capacitance]}]
    set folder [makeDirectory sta]
    makeFile [join {
        "module limits (a, b, y1, y2);"
        "  input a, b;"
        "  output y1, y2;"
        "  sky130_fd_sc_hd__buf_8 u1 (.A(a), .X(y1));"
        "  sky130_fd_sc_hd__nand3_1 u2 (.A(b), .B(b), .C(b), .Y(y2));"
        "endmodule"
    } \n] limits.v $folder
    makeFile [join [list \
        [list read_liberty $library] \
        [list read_verilog [file join $folder limits.v]] \
        "link_design limits" \
        "set_input_transition $slew \[get_ports b\]" \
        "set_load $load \[get_ports y1\]" \
        "report_check_types -max_slew -max_capacitance -verbose" \
        exit] \n] limits.tcl $folder
    set output [exec sta -no_init -exit [file join $folder limits.tcl] 2>@1]
    removeDirectory sta
    set checks {}
    foreach line [split $output \n] {
        regexp {^Pin (\S+)} $line -> pin
        if {[regexp {^Slack\s.*\((MET|VIOLATED)\)} $line -> status]} {
            lappend checks "$pin $status"
        }
    }
    return [lsort $checks]
}

foreach corner {tt_025C_1v80 tt_025C_0v90} {
    set library [file join $project liberty $corner abmis_$corner.lib]

    test limits-past-$corner "just past each limit at $corner, OpenSTA reports both checks violated" -body {
        limit_checks $library 1.01
    } -result {{u1/X VIOLATED} {u2/A VIOLATED}}

    test limits-inside-$corner "just inside each limit at $corner, OpenSTA reports both checks met" -body {
        limit_checks $library 0.99
    } -result {{u1/X MET} {u2/A MET}}
}

cleanupTests
