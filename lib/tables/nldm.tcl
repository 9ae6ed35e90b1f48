namespace eval ::abmis::nldm {
    namespace path ::abmis
    namespace export characterise interpolate axes load_result settings
}

# SETTINGS

proc ::abmis::nldm::settings {} {
    return [::abmis::config::load nldm]
}

# AXES OF ONE CELL

# Axes of a cell
proc ::abmis::nldm::characterise_axes {kit cell corner_name} {
    ::abmis::session::ready ngspice
    set corner [::abmis::config::corner $corner_name]
    set spec [::abmis::config::cell $cell]
    set settings [settings]
    set thresholds [::abmis::kit::thresholds $kit]
    set arcs [::abmis::arcs::derive $spec]
    set here [::abmis::session::claim axes $corner_name/$cell]
    file delete [axes_file $corner_name $cell]

    # Chains and pins
    set fo4 [fanout_of_four $kit $cell $corner_name $corner $spec $arcs $thresholds $settings]
    set pins [capacitance $kit $cell $corner_name $corner $spec $arcs [fo4_transition $fo4] $thresholds $settings]
    set input_capacitance [dict get $pins [dict get [lindex $arcs 0] related] capacitance]
    set axes [axes $fo4 $input_capacitance $settings]
    set output_capacitance 0.0
    dict for {output pin} [dict get $spec outputs] {
        if {[dict exists $pins $output]} {
            set output_capacitance [expr {max($output_capacitance, [dict get $pins $output capacitance])}]
        }
    }
    # Store
    set result [dict create cell $cell corner $corner_name vdd [dict get $corner vdd] fo4 $fo4 pins $pins axes $axes \
        pull [pull_resistors $fo4 $input_capacitance $settings] output_capacitance $output_capacitance]
    ::abmis::publish [axes_file $corner_name $cell] "[list set result $result]\n"
    ::abmis::session::print_minutes $here "axes $cell $corner_name"
    ::abmis::session::complete $here
    return $result
}

# Table run context
proc ::abmis::nldm::context {axes settings thresholds stage} {
    return [dict create settings $settings thresholds $thresholds transition [dict get $axes axes transition] \
        slope [dict get $axes axes slope] pull [dict get $axes pull] output_capacitance [dict get $axes output_capacitance] \
        stage $stage prefix [dict get $axes corner]/[dict get $axes cell]]
}

# CLOSING SLEW

# The largest output transition of any cell at its own largest load, driven
# by that same slew. It is raised round by round from the longest slew axis
# until it moves by less than closing_tolerance.
proc ::abmis::nldm::closing {kit corner_name cells} {
    ::abmis::session::ready ngspice
    set corner [::abmis::config::corner $corner_name]
    set settings [settings]
    set thresholds [::abmis::kit::thresholds $kit]
    set here [::abmis::session::claim closing $corner_name]
    file delete [closing_file $corner_name]

    # Start at the longest axis
    set all [lmap cell $cells {load_axes $corner_name $cell}]
    set slew [tcl::mathfunc::max {*}[lmap axes $all {lindex [dict get $axes axes slews] end}]]
    set rounds {}
    for {set round 0} {$round < [dict get $settings closing_rounds]} {incr round} {
        set transitions [dict create]
        foreach cell $cells axes $all {
            set arcs [::abmis::arcs::derive [::abmis::config::cell $cell]]
            set tables [cell_tables $kit $cell $corner_name $corner $arcs [list $slew] \
                [list [dict get $axes axes largest_load]] [context $axes $settings $thresholds closing] round$round]
            dict set transitions $cell [largest_entry $cell $tables]
        }
        set reached [tcl::mathfunc::max {*}[dict values $transitions]]
        lappend rounds [dict create slew $slew transitions $transitions]
        if {$reached <= $slew * (1.0 + [dict get $settings closing_tolerance])} {
            break
        }
        set slew $reached
    }
    # Still rising after every round
    if {$reached > $slew * (1.0 + [dict get $settings closing_tolerance])} {
        return -code error [format "abmis: closing slew of %s still rose to %.4g ns after %d rounds" \
            $corner_name [expr {1e9 * $reached}] [dict get $settings closing_rounds]]
    }
    set result [dict create corner $corner_name vdd [dict get $corner vdd] slew $slew reached $reached rounds $rounds \
        axis_end [expr {$slew * (1.0 + [dict get $settings closing_headroom])}]]
    ::abmis::publish [closing_file $corner_name] "[list set result $result]\n"
    ::abmis::session::print_minutes $here "closing $corner_name"
    ::abmis::session::complete $here
    return $result
}

# Largest first entry of the transition tables of a cell, which the closing
# rounds run on one slew and one load
proc ::abmis::nldm::largest_entry {cell tables} {
    set largest {}
    foreach table $tables {
        foreach name {rise_transition fall_transition} {
            if {![dict exists $table $name]} {
                continue
            }
            set value [lindex [dict get $table $name values] 0 0]
            ::abmis::finite [list $value] "closing slew of $cell $name"
            if {$largest eq {} || $value > $largest} {
                set largest $value
            }
        }
    }
    if {$largest eq {}} {
        return -code error "abmis: closing slew: $cell gives no transition table at its largest load"
    }
    return $largest
}

# TABLES OF ONE CELL

proc ::abmis::nldm::characterise {kit cell corner_name} {
    ::abmis::session::ready ngspice
    set corner [::abmis::config::corner $corner_name]
    set spec [::abmis::config::cell $cell]
    set settings [settings]
    set thresholds [::abmis::kit::thresholds $kit]
    set arcs [::abmis::arcs::derive $spec]
    set axes [load_axes $corner_name $cell]
    set closing [load_closing $corner_name]
    set here [::abmis::session::claim nldm $corner_name/$cell]
    file delete [result_file $corner_name $cell]

    # Axes to the closing slew
    set loads [dict get $axes axes loads]
    set slews [dict get $axes axes slews]
    if {[lindex $slews end] < [dict get $closing axis_end]} {
        set slews [geometric [lindex $slews 0] [dict get $closing axis_end] [llength $slews] "slew axis to the closing slew"]
    }
    set context [context $axes $settings $thresholds nldm]

    # BETWEEN-POINT ROUNDS
    set rounds {}
    for {set round 0} {$round <= [dict get $settings between_rounds]} {incr round} {
        set tables [cell_tables $kit $cell $corner_name $corner $arcs $slews $loads $context grid$round]
        lassign [between_check $kit $cell $corner_name $corner $arcs $tables $slews $loads $context $round] misses worst
        lappend rounds [dict create slews $slews loads $loads misses $misses worst $worst]
        print_round [lindex $rounds end]
        if {![llength $misses]} {
            break
        }
        lassign [refine $slews $loads $misses] slews loads
    }

    # Step check
    set step_check [step_check $kit $cell $corner_name $corner $arcs $slews $loads $context]

    # Store
    set result [dict create cell $cell corner $corner_name vdd [dict get $corner vdd] \
        temperature [dict get $corner temperature] fo4 [dict get $axes fo4] axes [dict get $axes axes] \
        closing [dict get $closing slew] slews $slews loads $loads pins [dict get $axes pins] pull [dict get $axes pull] \
        rounds $rounds steps $step_check misses $misses]
    set arc_results {}
    foreach arc $arcs table $tables {
        lappend arc_results [dict merge [dict remove $arc cases] [dict create tables $table]]
    }
    dict set result arcs $arc_results
    save_result $result
    ::abmis::session::print_minutes $here "nldm $cell $corner_name"
    ::abmis::session::complete $here
    return $result
}

# Progress of one between-point round
proc ::abmis::nldm::print_round {round} {
    set largest [tcl::mathfunc::max {*}[lmap entry [dict get $round worst] {dict get $entry error}]]
    set largest_s [tcl::mathfunc::max {*}[lmap entry [dict get $round worst] {dict get $entry difference}]]
    puts [format "  between-point check on a %d by %d grid: %d cell middles miss; largest error past the absolute floor %.2f%%, largest difference %.3f ps" \
        [llength [dict get $round slews]] [llength [dict get $round loads]] [llength [dict get $round misses]] \
        [expr {100 * $largest}] [expr {1e12 * $largest_s}]]
    foreach miss [dict get $round misses] {
        puts [format "    %s %s at %.4g ns, %.4g fF: table %.4g ns, ngspice %.4g ns, %.1f%%" [dict get $miss arc] [dict get $miss table] \
            [expr {1e9 * [dict get $miss slew]}] [expr {1e15 * [dict get $miss load]}] [expr {1e9 * [dict get $miss table_value]}] \
            [expr {1e9 * [dict get $miss simulated]}] [expr {100 * [dict get $miss error]}]]
    }
    flush stdout
}

proc ::abmis::nldm::arc_name {arc} {
    set name "[pair $arc] [dict get $arc timing_type]"
    if {[dict get $arc when] ne {}} {
        append name " when [dict get $arc when]"
    }
    return $name
}

proc ::abmis::nldm::pair {arc} {
    return "[dict get $arc related]->[dict get $arc output]"
}

# RESULTS

proc ::abmis::nldm::result_file {corner cell} {
    return [file join $::abmis::root build nldm $corner $cell.tcl]
}

proc ::abmis::nldm::axes_file {corner cell} {
    return [file join $::abmis::root build axes $corner $cell.tcl]
}

proc ::abmis::nldm::closing_file {corner} {
    return [file join $::abmis::root build closing $corner.tcl]
}

# Stored result at the corner's supply
proc ::abmis::nldm::load_stored {file corner what command} {
    set result [::abmis::config::read_result $file result $what $command]
    set vdd [dict get [::abmis::config::corner $corner] vdd]
    if {![dict exists $result vdd] || abs([dict get $result vdd] - $vdd) > 1e-6} {
        return -code error "abmis: $file holds a result at [expr {[dict exists $result vdd] ? "[dict get $result vdd] V" : "no supply"}],\
            corner $corner is at $vdd V; run abmis $command"
    }
    return $result
}

proc ::abmis::nldm::load_axes {corner cell} {
    return [load_stored [axes_file $corner $cell] $corner "axes of $cell at $corner" "axes $cell $corner"]
}

proc ::abmis::nldm::load_closing {corner} {
    return [load_stored [closing_file $corner] $corner "closing slew of $corner" "closing $corner CELL ..."]
}

proc ::abmis::nldm::save_result {result} {
    ::abmis::publish [result_file [dict get $result corner] [dict get $result cell]] "[list set result $result]\n"
}

proc ::abmis::nldm::load_result {corner cell} {
    return [load_stored [result_file $corner $cell] $corner "tables of $cell at $corner" "nldm $cell $corner"]
}
