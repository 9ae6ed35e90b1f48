source [file join [file dirname [file normalize [info script]]] setup.tcl]

# KIT TABLES

proc reference {text} {
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    return [makeFile [join [linsert $lines 0 cell,arc,timing_type,table,index,own_ps,kit_ps] \n] reference.csv]
}

# CELLS WITH TABLES

proc built_cells_project {pending} {
    set root [makeDirectory project]
    file mkdir [file join $root signoff] [file join $root build nldm corner]
    ::abmis::write_file [file join $root signoff pending] $pending
    ::abmis::write_file [file join $root build nldm corner a_cell.tcl] "set result {}\n"
    set ::abmis::root $root
}

test built-cells-left-out {a cell without tables that signoff/pending lists as left out of the corner is skipped, in either order} -setup {
    set project $::abmis::root
    built_cells_project "abmis:liberty:b_cell/corner/present    not built\n"
} -body {
    list [::abmis::report::built_cells corner {a_cell b_cell}] [::abmis::report::built_cells corner {b_cell a_cell}]
} -cleanup {
    set ::abmis::root $project
    removeDirectory project
} -result {a_cell a_cell}

test built-cells-unlisted {a cell without tables that the list does not name, or names at another corner, stays in and fails when its tables are read} -setup {
    set project $::abmis::root
    built_cells_project "abmis:liberty:b_cell/other/present    not built\n"
} -body {
    ::abmis::report::built_cells corner {a_cell b_cell}
} -cleanup {
    set ::abmis::root $project
    removeDirectory project
} -result {a_cell b_cell}

test kit-errors-medians {each cell's median of |own / kit - 1| in percent, odd and even counts} -body {
    set file [reference {
        b_cell,A-Y,combinational,cell_rise,0 0,110,100
        a_cell,A-Y,combinational,cell_rise,0 0,80,100
        b_cell,A-Y,combinational,cell_fall,0 1,50,100
        a_cell,A-Y,combinational,cell_fall,0 0,100,80
        b_cell,A-Y,combinational,cell_fall,1 1,130,100
    }]
    set medians [::abmis::report::kit_errors $file]
    concat [dict get $medians a_cell] [dict get $medians b_cell]
} -cleanup {
    removeFile reference.csv
} -match close -result {2 22.5 3 30.0}

test kit-errors-garbled {an entry that is no number fails with its line} -body {
    ::abmis::report::kit_errors [reference {a_cell,A-Y,combinational,cell_rise,0 0,1x0,100}]
} -cleanup {
    removeFile reference.csv
} -returnCodes error -match glob -result {*reference.csv line 2: 'a_cell,A-Y,combinational,cell_rise,0 0,1x0,100' is no entry}

test kit-errors-short {an entry with a field missing fails} -body {
    ::abmis::report::kit_errors [reference {a_cell,A-Y,combinational,cell_rise,110,100}]
} -cleanup {
    removeFile reference.csv
} -returnCodes error -match glob -result {*line 2: * is no entry}

test kit-errors-header {another header fails} -body {
    ::abmis::report::kit_errors [makeFile "cell,own_ps,kit_ps\na,1,1" reference.csv]
} -cleanup {
    removeFile reference.csv
} -returnCodes error -match glob -result {*the header is not cell,arc,timing_type,table,index,own_ps,kit_ps}

test kit-errors-empty {a file without entries fails} -body {
    ::abmis::report::kit_errors [reference {}]
} -cleanup {
    removeFile reference.csv
} -returnCodes error -match glob -result {*holds no entry}

test kit-errors-missing {a missing file fails} -body {
    ::abmis::report::kit_errors [file join [temporaryDirectory] none.csv]
} -returnCodes error -match glob -result {*none.csv*}

# RESPONSE CURVES

proc curves_point {role delay steps} {
    return [dict create arc {A->Z combinational when TE} timing_type combinational edge fall slew 1e-9 load 1e-15 role $role \
        delay $delay transition 1e-10 steps $steps]
}

proc curve {low high} {
    return [dict create delay [list $low [expr {($low + 1.0) / 2}] [expr {($high + 1.0) / 2}] $high] transition {1 1 1 1}]
}

# Printed lines of the curves report
proc capture_response {points} {
    set ::captured {}
    rename ::puts ::held_puts
    proc ::puts {args} {
        lappend ::captured [lindex $args end]
    }
    try {
        ::abmis::report::response_curves [dict create points $points]
    } finally {
        rename ::puts {}
        rename ::held_puts ::puts
    }
    return [join $::captured \n]
}

# Group spreads from the first node to the last are 0.4, 0.1, 0.6 and 0.2 of
# d0, so X2, X0 and X3 are printed in that order whatever the group order.
test response-curves-largest {the three groups of largest spread are printed, in either group order} -body {
    set groups [dict create X0 [curve 0.8 1.2] X1 [curve 0.95 1.05] X2 [curve 0.7 1.3] X3 [curve 0.9 1.1]]
    set reversed [dict create {*}[lreverse [concat {*}[lmap {name curves} $groups {list $curves $name}]]]]
    lmap order [list $groups $reversed] {
        set lines [split [string trim [capture_response [list [curves_point template 1.0 $order]]]] \n]
        regexp -inline -all {X\d} [lindex $lines 0]
    }
} -result {{X2 X0 X3} {X2 X0 X3}}

test response-curves-validation {an arc is shown at its validation point before its template points} -body {
    capture_response [list [curves_point template 1.0 [dict create X0 [curve 0.8 1.2]]] \
        [curves_point validation 2.0 [dict create X0 [curve 1.6 2.4]]]]
} -match glob -result {*(validation): delay 2e+09 ns*}

test response-curves-negative {a delay that is not positive is shown as its change in ps} -body {
    capture_response [list [curves_point template -1e-12 [dict create X0 [dict create delay {-3e-12 -2e-12 0 1e-12} transition {1 1 1 1}]]]]
} -match glob -result {*X0 -2.00 ps -1.00 ps +1.00 ps +2.00 ps*}

cleanupTests
