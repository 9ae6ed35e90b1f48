namespace eval ::abmis::arcs {
    namespace export evaluate derive slowest worst_table
}

# BOOLEAN FUNCTIONS

# Liberty function syntax: ! and postfix ' for not, & or space for and, | or
# + for or, ^ for exclusive or, parentheses. Pins are replaced by 0 or 1 and
# the result is evaluated by expr.
proc ::abmis::arcs::evaluate {function values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^+()']|\S} $function]
    set text {}
    set previous {}
    foreach token $tokens {
        set operand_end [expr {$previous ne {} && ($previous eq ")" || $previous eq "'" || [regexp {^[A-Za-z_01]} $previous])}]
        set operand_start [expr {$token eq "(" || $token eq "!" || [regexp {^[A-Za-z_01]} $token]}]
        if {$operand_end && $operand_start} {
            append text " && "
        }
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} {
                    return -code error "abmis: function '$function' names pin $token, which has no value"
                }
                append text "([dict get $values $token] ? 1 : 0)"
            }
            {^[01]$} { append text $token }
            {^!$} { append text "!" }
            {^&$} { append text " && " }
            {^[|+]$} { append text " || " }
            {^\^$} { append text " ^ " }
            {^[()]$} { append text $token }
            {^'$} {
                set operand [postfix_operand text]
                append text "!($operand)"
            }
            default {
                return -code error "abmis: function '$function' has an unknown token '$token'"
            }
        }
        set previous $token
    }
    if {[catch {expr $text} result]} {
        return -code error "abmis: function '$function' cannot be read: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Splits the expression text before a postfix ' into the part it leaves
# alone and the operand it inverts, which is the last group or pin.
proc ::abmis::arcs::postfix_operand {name} {
    upvar 1 $name text
    set depth 0
    for {set index [expr {[string length $text] - 1}]} {$index >= 0} {incr index -1} {
        set character [string index $text $index]
        if {$character eq ")"} {
            incr depth
        } elseif {$character eq "("} {
            incr depth -1
        }
        if {$depth == 0} {
            break
        }
    }
    set operand [string range $text $index end]
    set text [string range $text 0 [expr {$index - 1}]]
    return $operand
}

proc ::abmis::arcs::states {pins} {
    set result {{}}
    foreach pin $pins {
        set next {}
        foreach state $result {
            lappend next [dict merge $state [list $pin 0]] [dict merge $state [list $pin 1]]
        }
        set result $next
    }
    return $result
}

# ARCS FROM FUNCTIONS

# One arc for every output and related pin and timing type. Each arc lists,
# for each output edge, the side-input states in which the related pin
# makes that edge, with the input edge that does it.
proc ::abmis::arcs::derive {spec} {
    set inputs [dict get $spec inputs]
    set arcs {}
    dict for {output pin} [dict get $spec outputs] {
        set function [dict get $pin function]
        set disabled [expr {[dict exists $pin three_state] ? [dict get $pin three_state] : 0}]
        foreach related $inputs {
            set sides [lsearch -all -inline -not -exact $inputs $related]
            set combinational {}
            set enable {}
            set disable {}
            foreach state [states $sides] {
                set low [dict merge $state [list $related 0]]
                set high [dict merge $state [list $related 1]]
                set off_low [evaluate $disabled $low]
                set off_high [evaluate $disabled $high]
                set out_low [evaluate $function $low]
                set out_high [evaluate $function $high]

                if {!$off_low && !$off_high && $out_low != $out_high} {
                    set sense [expr {$out_high ? "positive" : "negative"}]
                    lappend combinational [dict create state $state input rise \
                        output [expr {$out_high ? "rise" : "fall"}] sense $sense]
                    lappend combinational [dict create state $state input fall \
                        output [expr {$out_low ? "rise" : "fall"}] sense $sense]
                }

                if {$off_low != $off_high} {
                    set on_input [expr {$off_low ? "rise" : "fall"}]
                    set off_input [expr {$off_low ? "fall" : "rise"}]
                    set on_value [expr {$off_low ? $out_high : $out_low}]
                    set sense [expr {$off_low ? "positive" : "negative"}]
                    lappend enable [dict create state $state input $on_input \
                        output [expr {$on_value ? "rise" : "fall"}] sense $sense]
                    lappend disable [dict create state $state input $off_input \
                        output [expr {$on_value ? "fall" : "rise"}] \
                        sense [expr {$sense eq "positive" ? "negative" : "positive"}]]
                }
            }
            foreach {type cases} [list combinational $combinational three_state_enable $enable three_state_disable $disable] {
                if {[llength $cases]} {
                    lappend arcs [dict create output $output related $related timing_type $type \
                        timing_sense [unate $cases] cases $cases]
                }
            }
        }
    }
    return $arcs
}

proc ::abmis::arcs::unate {cases} {
    set senses [lsort -unique [lmap case $cases {dict get $case sense}]]
    if {[llength $senses] > 1} {
        return non_unate
    }
    return [lindex $senses 0]_unate
}

# SLOWEST SIDE STATE

# values: one number per state. Returns the index of the largest; on a tie
# the first state stands.
proc ::abmis::arcs::slowest {values} {
    ::abmis::finite $values slowest
    set best 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# tables: one matrix (list of rows) per state, all the same shape. Returns
# the entry-wise worst matrix and the matrix of state indices that gave it.
proc ::abmis::arcs::worst_table {tables} {
    if {![llength $tables]} {
        return -code error "abmis: worst_table: no tables"
    }
    set shape [lmap row [lindex $tables 0] {llength $row}]
    foreach table $tables {
        if {[lmap row $table {llength $row}] ne $shape} {
            return -code error "abmis: worst_table: tables of different shapes"
        }
    }
    set worst {}
    set chosen {}
    for {set row 0} {$row < [llength $shape]} {incr row} {
        set worst_row {}
        set chosen_row {}
        for {set column 0} {$column < [lindex $shape $row]} {incr column} {
            set values [lmap table $tables {lindex $table $row $column}]
            set index [slowest $values]
            lappend worst_row [lindex $values $index]
            lappend chosen_row $index
        }
        lappend worst $worst_row
        lappend chosen $chosen_row
    }
    return [list $worst $chosen]
}
