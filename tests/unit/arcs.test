source [file join [file dirname [file normalize [info script]]] setup.tcl]

# BOOLEAN FUNCTIONS

# Output of a function in every state of its pins, counting up in binary
# with the first pin as the most significant bit
proc truth {function pins} {
    set outputs {}
    for {set number 0} {$number < (1 << [llength $pins])} {incr number} {
        set values {}
        set place [llength $pins]
        foreach pin $pins {
            incr place -1
            dict set values $pin [expr {($number >> $place) & 1}]
        }
        lappend outputs [::abmis::arcs::evaluate $function $values]
    }
    return $outputs
}

test evaluate-not {! and a postfix ' both invert} -body {
    list [truth "!A" {A}] [truth "A'" {A}] [truth "A''" {A}]
} -result {{1 0} {1 0} {0 1}}

test evaluate-and {& and juxtaposition both give and} -body {
    list [truth "A&B" {A B}] [truth "A B" {A B}] [truth "A'B" {A B}]
} -result {{0 0 0 1} {0 0 0 1} {0 1 0 0}}

test evaluate-or {| and + both give or} -body {
    list [truth "A|B" {A B}] [truth "A+B" {A B}]
} -result {{0 1 1 1} {0 1 1 1}}

test evaluate-xor {^ gives exclusive or} -body {
    list [truth "A^B" {A B}] [truth "A^B^C" {A B C}]
} -result {{0 1 1 0} {0 1 1 0 1 0 0 1}}

test evaluate-parentheses {a group is read first and a postfix ' inverts all of it} -body {
    list [truth "!(A&B)|C" {A B C}] [truth "(A+B)'C" {A B C}] [truth "A(B+C)" {A B C}] [truth "A+B C" {A B C}]
} -result {{1 1 1 1 1 1 0 1} {0 1 0 0 0 0 0 0} {0 0 0 0 0 1 1 1} {0 0 0 1 1 1 1 1}}

test evaluate-unset {a pin without a value fails} -body {
    ::abmis::arcs::evaluate "A&B" {A 1}
} -returnCodes error -match glob -result "*function 'A&B' names pin B, which has no value"

test evaluate-token {a token outside the syntax fails} -body {
    ::abmis::arcs::evaluate "A # B" {A 1 B 1}
} -returnCodes error -match glob -result "*function 'A # B' has an unknown token '#'"

test evaluate-operand {an operator without its operand fails} -body {
    ::abmis::arcs::evaluate "A &" {A 1}
} -returnCodes error -match glob -result "*function 'A &' cannot be read: *"

# ARCS OF THE KIT CELLS

set cells [::abmis::config::value cells cells]

proc arcs_of {cell} {
    return [::abmis::arcs::derive [dict get $::cells sky130_fd_sc_hd__$cell]]
}

proc summary {arc} {
    return [list [dict get $arc output] [dict get $arc related] [dict get $arc timing_type] [dict get $arc timing_sense]]
}

proc side_states {arc} {
    return [lsort -unique [lmap case [dict get $arc cases] {dict get $case state}]]
}

test derive-einvp {einvp_1 has an inverting arc from A and an enable and a disable arc from TE} -body {
    lmap arc [arcs_of einvp_1] {summary $arc}
} -result {{Z A combinational negative_unate} {Z TE three_state_enable positive_unate} {Z TE three_state_disable negative_unate}}

test derive-einvp-disable {a falling TE leaves Z from 0 when A is 1 and from 1 when A is 0} -body {
    set arc [lindex [arcs_of einvp_1] 2]
    lsort [lmap case [dict get $arc cases] {list [dict get $case state] [dict get $case input] [dict get $case output]}]
} -result {{{A 0} fall fall} {{A 1} fall rise}}

test derive-nand3 {each nand3_1 input switches Y only with the other two at 1} -body {
    lmap arc [arcs_of nand3_1] {list {*}[summary $arc] [side_states $arc]}
} -result {{Y A combinational negative_unate {{B 1 C 1}}} {Y B combinational negative_unate {{A 1 C 1}}} {Y C combinational negative_unate {{A 1 B 1}}}}

test derive-mux2i {the select arc of mux2i_1 is non_unate} -body {
    lmap arc [arcs_of mux2i_1] {
        if {[dict get $arc related] ne "S"} continue
        summary $arc
    }
} -result {{Y S combinational non_unate}}

test derive-fa {every SUM arc of fa_1 is non_unate in all four side states} -body {
    lmap arc [arcs_of fa_1] {
        if {[dict get $arc output] ne "SUM"} continue
        list [dict get $arc related] [dict get $arc timing_sense] [llength [side_states $arc]]
    }
} -result {{A non_unate 4} {B non_unate 4} {CIN non_unate 4}}

# SLOWEST SIDE STATE

test slowest-order {the larger value wins in either order} -body {
    list [::abmis::arcs::slowest {1 3}] [::abmis::arcs::slowest {3 1}] [::abmis::arcs::slowest {2e-12 5e-12 4e-12}]
} -result {1 0 1}

test slowest-tie {a tie keeps the first state} -body {
    ::abmis::arcs::slowest {2 5 5}
} -result 1

test slowest-empty {no values fail} -body {
    ::abmis::arcs::slowest {}
} -returnCodes error -match glob -result "*slowest: no values"

test slowest-text {a word among the values fails} -body {
    ::abmis::arcs::slowest {1 slow}
} -returnCodes error -match glob -result "*slowest: 'slow' is not a finite number"

test slowest-nan {a NaN or Inf fails wherever it lies} -body {
    list [catch {::abmis::arcs::slowest {NaN 1 3}} first] $first [catch {::abmis::arcs::slowest {1 3 Inf}} last] $last
} -result {1 {abmis: slowest: 'NaN' is not a finite number} 1 {abmis: slowest: 'Inf' is not a finite number}}

# The larger entry alternates between the two tables, so every entry of
# the chosen matrix shows which table it came from.
set first {{1 4} {5 2}}
set second {{3 2} {1 6}}

test worst_table-order {entries and chosen states follow the tables in either order} -body {
    list [::abmis::arcs::worst_table [list $first $second]] [::abmis::arcs::worst_table [list $second $first]]
} -result {{{{3 4} {5 6}} {{1 0} {0 1}}} {{{3 4} {5 6}} {{0 1} {1 0}}}}

test worst_table-empty {no tables fail} -body {
    ::abmis::arcs::worst_table {}
} -returnCodes error -result {abmis: worst_table: no tables}

test worst_table-nan {a NaN entry fails} -body {
    ::abmis::arcs::worst_table [list $first {{3 NaN} {1 6}}]
} -returnCodes error -result {abmis: slowest: 'NaN' is not a finite number}

test worst_table-columns {tables with different column counts fail} -body {
    ::abmis::arcs::worst_table [list $first {{3 2 1} {1 6 1}}]
} -returnCodes error -match glob -result "*worst_table: tables of different shapes"

test worst_table-rows {tables with different row counts fail} -body {
    ::abmis::arcs::worst_table [list $first {{3 2}}]
} -returnCodes error -match glob -result "*worst_table: tables of different shapes"

cleanupTests
