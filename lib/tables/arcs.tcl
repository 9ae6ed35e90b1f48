namespace eval ::abmis::arcs {
    namespace export evaluate derive when sdf_cond
}

# BOOLEAN FUNCTIONS

# Liberty function syntax, evaluated by expr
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

# Operand of a postfix not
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

# One arc a sensitizing side-input state
proc ::abmis::arcs::derive {spec} {
    set inputs [dict get $spec inputs]
    set arcs {}
    dict for {output pin} [dict get $spec outputs] {
        set function [dict get $pin function]
        set disabled [expr {[dict exists $pin three_state] ? [dict get $pin three_state] : 0}]
        foreach related $inputs {
            set sides [lsearch -all -inline -not -exact $inputs $related]
            foreach state [states $sides] {
                set low [dict merge $state [list $related 0]]
                set high [dict merge $state [list $related 1]]
                set off_low [evaluate $disabled $low]
                set off_high [evaluate $disabled $high]
                set out_low [evaluate $function $low]
                set out_high [evaluate $function $high]

                if {!$off_low && !$off_high && $out_low != $out_high} {
                    set sense [expr {$out_high ? "positive" : "negative"}]
                    set cases [list \
                        [dict create state $state input rise output [expr {$out_high ? "rise" : "fall"}] sense $sense] \
                        [dict create state $state input fall output [expr {$out_low ? "rise" : "fall"}] sense $sense]]
                    lappend arcs [arc $output $related combinational $state $cases]
                }

                if {$off_low != $off_high} {
                    set on_input [expr {$off_low ? "rise" : "fall"}]
                    set off_input [expr {$off_low ? "fall" : "rise"}]
                    set on_value [expr {$off_low ? $out_high : $out_low}]
                    set sense [expr {$off_low ? "positive" : "negative"}]
                    lappend arcs [arc $output $related three_state_enable $state [list [dict create state $state input $on_input \
                        output [expr {$on_value ? "rise" : "fall"}] sense $sense]]]
                    lappend arcs [arc $output $related three_state_disable $state [list [dict create state $state input $off_input \
                        output [expr {$on_value ? "fall" : "rise"}] sense [expr {$sense eq "positive" ? "negative" : "positive"}]]]]
                }
            }
        }
    }
    return $arcs
}

proc ::abmis::arcs::arc {output related type state cases} {
    return [dict create output $output related $related timing_type $type state $state \
        timing_sense [dict get [lindex $cases 0] sense]_unate when [when $state] sdf_cond [sdf_cond $state] cases $cases]
}

# When and sdf_cond
proc ::abmis::arcs::when {state} {
    return [join [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}] &]
}

proc ::abmis::arcs::sdf_cond {state} {
    return [join [lmap {pin value} $state {string cat $pin " == 1'b" $value}] { && }]
}
