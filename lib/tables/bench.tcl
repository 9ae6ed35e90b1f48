# DECK PIECES

# Instance line
proc ::abmis::nldm::instance {kit cell name connections} {
    set supplies [::abmis::config::value cells supplies]
    set nodes {}
    foreach port [dict get [::abmis::kit::cell_netlist $kit $cell] ports] {
        if {[dict exists $connections $port]} {
            lappend nodes [dict get $connections $port]
        } elseif {[dict exists $supplies $port]} {
            lappend nodes [expr {[dict get $supplies $port] eq "vdd" ? "vpwr" : 0}]
        } else {
            lappend nodes ${name}_[string tolower $port]
        }
    }
    return "x$name [join $nodes] $cell"
}

proc ::abmis::nldm::side_nodes {state} {
    set connections {}
    dict for {pin value} $state {
        dict set connections $pin [expr {$value ? "vpwr" : 0}]
    }
    return $connections
}

# Input ramp
proc ::abmis::nldm::ramp {edge slew vdd start thresholds} {
    set share [expr {[dict get $thresholds slew_upper_$edge] - [dict get $thresholds slew_lower_$edge]}]
    set full [expr {$slew * [dict get $thresholds derate] / $share}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    return [list $full [list 0 $from $start $from [expr {$start + $full}] $to]]
}

proc ::abmis::nldm::pwl {points} {
    return [join [lmap value $points {::abmis::deck::number $value}]]
}

proc ::abmis::nldm::run_lines {alters window step file vectors} {
    set lines {}
    foreach {source points} $alters {
        lappend lines "alter @$source\[pwl\] = \[ [pwl $points] \]"
    }
    set step [::abmis::deck::number $step]
    lappend lines "tran $step [::abmis::deck::number $window] 0 $step"
    lappend lines "wrdata $file [join $vectors]"
    lappend lines "destroy all"
    return $lines
}

# Delvto steps of copies' transistors, set after the netlist is read. Each
# stepped value is kept in the const plot, the one plot that destroy all
# leaves, and every value before and after its step is written to
# delvto.txt, in the order of groups, copies and members.
proc ::abmis::nldm::shift_lines {groups shifts} {
    set parameters {}
    set steps {}
    foreach index [range $groups] {
        foreach copy_shifts $shifts copy [range [llength $shifts]] {
            foreach {member device step} $copy_shifts {
                lappend parameters "[::abmis::deck::inner xg${index}_$copy.[string tolower $member] $device]\[delvto\]"
                lappend steps $step
            }
        }
    }
    set count [llength $parameters]
    if {!$count} {
        return {}
    }
    set lines [list "setplot const" "let entry = vector($count)" "let nominal = vector($count)" "let shifted = vector($count)"]
    foreach parameter $parameters step $steps entry [range $count] {
        lappend lines "let nominal\[$entry\] = $parameter" "let step_$entry = $parameter + [::abmis::deck::number $step]" \
            "alter $parameter = step_$entry" "let shifted\[$entry\] = $parameter"
    }
    lappend lines "setscale entry" "wrdata delvto.txt nominal shifted"
    return $lines
}

# A statistical session names its own seed; a nominal one draws nothing.
proc ::abmis::nldm::fields {kit bench cell corner_name corner {mode nominal} {seed {}}} {
    if {$seed eq {}} {
        set seed [::abmis::session::seed nldm 0]
    }
    set fields [::abmis::deck::header $kit $mode $seed [dict get $corner temperature]]
    dict set fields bench $bench
    dict set fields cell $cell
    dict set fields corner $corner_name
    dict set fields vdd [dict get $corner vdd]
    foreach key {sources instances loads conditions runs} {
        dict set fields $key {}
    }
    return $fields
}

# MEASUREMENT

proc ::abmis::nldm::level {thresholds kind edge vdd} {
    return [expr {[dict get $thresholds ${kind}_$edge] * $vdd}]
}

proc ::abmis::nldm::transition {times values edge vdd thresholds {after -inf}} {
    set lower [level $thresholds slew_lower $edge $vdd]
    set upper [level $thresholds slew_upper $edge $vdd]
    if {$edge eq "rise"} {
        set first [::abmis::wave::crossing $times $values $lower rise $after]
        set second [::abmis::wave::crossing $times $values $upper rise $first]
    } else {
        set first [::abmis::wave::crossing $times $values $upper fall $after]
        set second [::abmis::wave::crossing $times $values $lower fall $first]
    }
    set transition [expr {($second - $first) / [dict get $thresholds derate]}]
    if {!($transition > 0)} {
        return -code error [format "abmis: transition: the %s passes its slew levels at %.9g s and %.9g s, a transition of %.6g s" \
            $edge $first $second $transition]
    }
    return $transition
}

# Output transition
proc ::abmis::nldm::output_transition {file vector times values edge vdd thresholds {after -inf}} {
    try {
        return [transition $times $values $edge $vdd $thresholds $after]
    } trap {ABMIS UNCROSSED} message {
        return -code error -errorcode {ABMIS UNCROSSED} "$file: $vector: $message"
    } on error message {
        return -code error "$file: $vector: $message"
    }
}

proc ::abmis::nldm::output_crossing {file vector times values level sense after} {
    try {
        return [::abmis::wave::crossing $times $values $level $sense $after]
    } trap {ABMIS UNCROSSED} message {
        return -code error -errorcode {ABMIS UNCROSSED} "$file: $vector: $message"
    }
}

proc ::abmis::nldm::report_retry {job message doubled} {
    puts "  retry: job $job: $message; the job runs again with its $doubled doubled"
    flush stdout
}

proc ::abmis::nldm::edge_of {values} {
    return [expr {[lindex $values end] > [lindex $values 0] ? "rise" : "fall"}]
}
