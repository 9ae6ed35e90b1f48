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
    return [list [dict get $arc output] [dict get $arc related] [dict get $arc timing_type] [dict get $arc timing_sense] \
        [dict get $arc state]]
}

test derive-einvp {einvp_1 has one arc from A and an enable and a disable arc from TE in each state of A} -body {
    lmap arc [arcs_of einvp_1] {summary $arc}
} -result {{Z A combinational negative_unate {TE 1}} {Z TE three_state_enable positive_unate {A 0}} {Z TE three_state_disable negative_unate {A 0}} {Z TE three_state_enable positive_unate {A 1}} {Z TE three_state_disable negative_unate {A 1}}}

test derive-einvp-disable {a falling TE leaves Z from 1 when A is 0 and from 0 when A is 1} -body {
    lmap arc [arcs_of einvp_1] {
        if {[dict get $arc timing_type] ne "three_state_disable"} continue
        lmap case [dict get $arc cases] {list [dict get $case state] [dict get $case input] [dict get $case output]}
    }
} -result {{{{A 0} fall fall}} {{{A 1} fall rise}}}

test derive-nand3 {each nand3_1 input switches Y only with the other two at 1} -body {
    lmap arc [arcs_of nand3_1] {list {*}[summary $arc] [dict get $arc when] [dict get $arc sdf_cond]}
} -result {{Y A combinational negative_unate {B 1 C 1} B&C {B == 1'b1 && C == 1'b1}} {Y B combinational negative_unate {A 1 C 1} A&C {A == 1'b1 && C == 1'b1}} {Y C combinational negative_unate {A 1 B 1} A&B {A == 1'b1 && B == 1'b1}}}

test derive-a21oi-b1 {B1 of a21oi_2 has a group for each of the three states that leave A1 & A2 false} -body {
    lmap arc [arcs_of a21oi_2] {
        if {[dict get $arc related] ne "B1"} continue
        list [dict get $arc when] [dict get $arc timing_sense]
    }
} -result {{!A1&!A2 negative_unate} {!A1&A2 negative_unate} {A1&!A2 negative_unate}}

test derive-mux2i {the select arc of mux2i_1 is one group of each sense, never non_unate} -body {
    lmap arc [arcs_of mux2i_1] {
        if {[dict get $arc related] ne "S"} continue
        list [dict get $arc when] [dict get $arc timing_sense]
    }
} -result {{!A0&A1 negative_unate} {A0&!A1 positive_unate}}

test derive-fa {SUM of fa_1 from A has four states of alternating sense, COUT two} -body {
    lmap arc [arcs_of fa_1] {
        if {[dict get $arc related] ne "A"} continue
        list [dict get $arc output] [dict get $arc when] [dict get $arc timing_sense]
    }
} -result {{COUT !B&CIN positive_unate} {COUT B&!CIN positive_unate} {SUM !B&!CIN positive_unate} {SUM !B&CIN negative_unate} {SUM B&!CIN negative_unate} {SUM B&CIN positive_unate}}

test derive-counts {groups a cell, and no sense is non_unate} -body {
    set counts {}
    set senses {}
    foreach cell {einvp_1 nand3_1 a21oi_2 mux2i_1 fa_1 buf_8} {
        set arcs [arcs_of $cell]
        lappend counts [llength $arcs]
        lappend senses {*}[lmap arc $arcs {dict get $arc timing_sense}]
    }
    list $counts [lsort -unique $senses]
} -result {{5 3 5 6 18 1} {negative_unate positive_unate}}

test derive-cases {a combinational group has both input edges and a three-state group one} -body {
    lmap arc [arcs_of einvp_1] {llength [dict get $arc cases]}
} -result {2 1 1 1 1}

test when-empty {a cell without side inputs has no when and no sdf_cond} -body {
    set arc [lindex [arcs_of buf_8] 0]
    list [dict get $arc when] [dict get $arc sdf_cond]
} -result {{} {}}

cleanupTests
