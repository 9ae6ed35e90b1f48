source [file join [file dirname [file normalize [info script]]] setup.tcl]

# KIT TABLES

proc reference {text} {
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    return [makeFile [join [linsert $lines 0 cell,arc,timing_type,table,index,own_ps,kit_ps] \n] reference.csv]
}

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

cleanupTests
