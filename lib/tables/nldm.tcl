namespace eval ::abmis::nldm {
    namespace path ::abmis
    namespace export characterise interpolate axes load_result settings
}

# SETTINGS

proc ::abmis::nldm::settings {} {
    return [::abmis::config::load nldm]
}

# Transient steps an edge at a corner
proc ::abmis::nldm::step_count {settings corner_name} {
    if {![dict exists $settings steps $corner_name]} {
        return -code error "abmis: config/nldm.tcl sets no steps of $corner_name"
    }
    return [dict get $settings steps $corner_name]
}

# Steps an edge of a cell's own table runs
proc ::abmis::nldm::table_steps {settings corner_name cell} {
    if {[dict exists $settings cell_steps $corner_name $cell]} {
        return [dict get $settings cell_steps $corner_name $cell]
    }
    return [step_count $settings $corner_name]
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
        stage $stage prefix [dict get $axes corner]/[dict get $axes cell] cell [dict get $axes cell]]
}

# OPENING AND CLOSING SLEWS

# The closing slew is the largest output transition of any cell at its own
# largest load, driven by that same slew, and the opening slew the fastest
# at its lightest load. Both start at the ends of the slew axes and move
# round by round until they change by less than closing_tolerance. Disable
# arcs give no transition and stay out of these runs.
proc ::abmis::nldm::closing {kit corner_name cells} {
    ::abmis::session::ready ngspice
    set corner [::abmis::config::corner $corner_name]
    set settings [settings]
    set thresholds [::abmis::kit::thresholds $kit]
    set all [lmap cell $cells {load_axes $corner_name $cell}]
    set limits [design_limits $corner_name $settings]
    set here [::abmis::session::claim closing $corner_name]
    file delete [closing_file $corner_name]

    # Start at the axis ends
    set tolerance [dict get $settings closing_tolerance]
    set ends [dict create \
        opening [dict create slew [tcl::mathfunc::min {*}[lmap axes $all {lindex [dict get $axes axes slews] 0}]] rounds {}] \
        closing [dict create slew [tcl::mathfunc::max {*}[lmap axes $all {lindex [dict get $axes axes slews] end}]] rounds {}]]
    set active {opening closing}
    for {set round 0} {$round < [dict get $settings closing_rounds] && [llength $active]} {incr round} {
        set transitions [dict create]
        foreach cell $cells axes $all {
            set transistors [dict get [::abmis::kit::cell_netlist $kit $cell] transistors]
            lassign [split_disable [groups_of [::abmis::arcs::derive [::abmis::config::cell $cell]]]] driven
            set jobs {}
            foreach end $active {
                set load [lindex [dict get $axes axes loads] [expr {$end eq "opening" ? 0 : "end"}]]
                foreach batch [batches $driven [list $load] $transistors] {
                    lappend jobs [dict create batch $batch slews [list [dict get $ends $end slew]] loads [list $load] \
                        tag $end${round}_[llength $jobs] end $end]
                }
            }
            set results [grids $kit $cell $corner_name $corner $jobs [context $axes $settings $thresholds closing]]
            foreach end $active {
                set values {}
                foreach job $jobs job_results $results {
                    if {[dict get $job end] eq $end} {
                        lappend values {*}[transitions_of $job_results]
                    }
                }
                dict set transitions $end $cell [extreme $cell $values [sense $end]]
            }
        }

        # Move each end that has not settled
        set next {}
        foreach end $active {
            set entry [dict get $ends $end]
            set slew [dict get $entry slew]
            set reached [extreme $corner_name [dict values [dict get $transitions $end]] [sense $end]]
            dict lappend entry rounds [dict create slew $slew transitions [dict get $transitions $end]]
            dict set entry reached $reached
            if {![settled $end $slew $reached $tolerance]} {
                dict set entry slew $reached
                lappend next $end
            }
            dict set ends $end $entry
        }
        set active $next
    }
    if {[llength $active]} {
        set end [lindex $active 0]
        return -code error [format "abmis: %s slew of %s still moved to %.4g ns after %d rounds" $end $corner_name \
            [expr {1e9 * [dict get $ends $end reached]}] [dict get $settings closing_rounds]]
    }
    set headroom [expr {1.0 + [dict get $settings closing_headroom]}]
    set opening [dict get $ends opening]
    dict set opening axis_start [expr {[dict get $opening reached] / $headroom}]
    set closing [dict get $ends closing]
    set result [dict create corner $corner_name vdd [dict get $corner vdd] slew [dict get $closing slew] \
        reached [dict get $closing reached] rounds [dict get $closing rounds] axis_end [expr {[dict get $closing slew] * $headroom}] \
        opening $opening limits $limits]
    ::abmis::publish [closing_file $corner_name] "[list set result $result]\n"
    ::abmis::session::print_minutes $here "closing $corner_name"
    ::abmis::session::complete $here
    return $result
}

# An end has settled when its transition moves outward by less than the
# tolerance. The opening slew is the transition reached, which is never
# above the slew that drove it by more than the tolerance.
proc ::abmis::nldm::settled {end slew reached tolerance} {
    if {$end eq "opening"} {
        return [expr {$reached >= $slew * (1.0 - $tolerance)}]
    }
    return [expr {$reached <= $slew * (1.0 + $tolerance)}]
}

proc ::abmis::nldm::sense {end} {
    return [expr {$end eq "opening" ? "min" : "max"}]
}

# Output transitions of a job of one slew and one load
proc ::abmis::nldm::transitions_of {results} {
    set values {}
    foreach result $results {
        dict for {edge measured} $result {
            lappend values {*}[dict get $measured transition 0]
        }
    }
    return $values
}

proc ::abmis::nldm::extreme {cell values sense} {
    if {![llength $values]} {
        return -code error "abmis: opening and closing slews: $cell gives no output transition"
    }
    ::abmis::finite $values "opening and closing slews of $cell"
    return [tcl::mathfunc::$sense {*}$values]
}

# DESIGN-RULE LIMITS

# The kit's max_transition over the reference cell's fanout-of-four
# transition at the kit's corner, times that transition at this corner
proc ::abmis::nldm::design_limits {corner_name settings} {
    set limits [dict get $settings limits]
    foreach key {cell corner} {
        if {![dict exists $limits $key]} {
            return -code error "abmis: config/nldm.tcl sets no limits $key"
        }
    }
    set cell [dict get $limits cell]
    set reference [dict get $limits corner]
    ::abmis::config::cell $cell
    ::abmis::config::corner_entry $reference
    set kit_transition [fo4_transition [dict get [load_axes $reference $cell] fo4]]
    set transition [fo4_transition [dict get [load_axes $corner_name $cell] fo4]]
    set multiple [expr {[dict get $limits max_transition] / $kit_transition}]
    return [dict create cell $cell multiple $multiple slew $transition max_transition [expr {$multiple * $transition}]]
}

# The load at which an output's transition reaches max_transition at the
# limit slew, in the worst state and edge of the output, and at most the
# end of the load axis. Bilinear reading is linear in load between grid
# loads, so the crossing is found on the row that an STA tool reads.
proc ::abmis::nldm::max_capacitance {result output} {
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set limit [dict get $result limits max_transition]
    set slew [dict get $result limits slew]
    set least {}
    foreach arc [dict get $result arcs] {
        if {[dict get $arc output] ne $output} {
            continue
        }
        foreach name {rise_transition fall_transition} {
            if {![dict exists $arc tables $name]} {
                continue
            }
            set row [lmap load $loads {interpolate $slews $loads [dict get $arc tables $name values] $slew $load}]
            set reach [load_reaching $loads $row $limit "[dict get $result cell] [arc_name $arc] $name"]
            if {$least eq {} || $reach < $least} {
                set least $reach
            }
        }
    }
    if {$least eq {}} {
        return -code error "abmis: max_capacitance: [dict get $result cell] has no transition table of $output"
    }
    return $least
}

# First load where a row of transitions reaches the limit, or the last load
proc ::abmis::nldm::load_reaching {loads row limit label} {
    ::abmis::finite $row "max_capacitance of $label"
    if {[lindex $row 0] >= $limit} {
        return -code error [format "abmis: max_capacitance: %s gives %.4g ns at the smallest load, not below max_transition %.4g ns" \
            $label [expr {1e9 * [lindex $row 0]}] [expr {1e9 * $limit}]]
    }
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] below [lrange $row 0 end-1] above [lrange $row 1 end] {
        if {$above >= $limit} {
            return [expr {$low + ($high - $low) * ($limit - $below) / ($above - $below)}]
        }
    }
    return [lindex $loads end]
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

    # Axes from the opening to the closing slew
    set loads [dict get $axes axes loads]
    set slews [dict get $axes axes slews]
    set low [expr {min([lindex $slews 0], [dict get $closing opening axis_start])}]
    set high [expr {max([lindex $slews end], [dict get $closing axis_end])}]
    if {$low < [lindex $slews 0] || $high > [lindex $slews end]} {
        set slews [geometric $low $high [llength $slews] "slew axis from the opening to the closing slew"]
    }
    set context [context $axes $settings $thresholds nldm]
    dict set context steps [table_steps $settings $corner_name $cell]

    # BETWEEN-POINT ROUNDS
    lassign [split_disable $arcs {}] driven disabled
    lassign [refinement_rounds $kit $cell $corner_name $corner $driven $slews $loads $context \
        [dict get $settings between_rounds] {} {}] tables slews loads rounds misses

    # DISABLE ROUNDS
    set disable_slews $slews
    set disable_rounds {}
    set disable_tables {}
    if {[llength $disabled]} {
        lassign [refinement_rounds $kit $cell $corner_name $corner $disabled $slews $loads $context \
            [dict get $settings disable_rounds] disable_ " of the disable tables"] disable_tables disable_slews - disable_rounds disable_misses
        lappend misses {*}$disable_misses
    }

    # Step check and disable run
    set step_check [step_check $kit $cell $corner_name $corner $arcs $slews $loads $context]
    set disable_point [disable_point $kit $cell $corner_name $corner $arcs $slews $loads $context]

    # Store
    set result [dict create cell $cell corner $corner_name vdd [dict get $corner vdd] \
        temperature [dict get $corner temperature] fo4 [dict get $axes fo4] axes [dict get $axes axes] \
        opening [dict get $closing opening reached] closing [dict get $closing slew] slews $slews loads $loads \
        pins [dict get $axes pins] pull [dict get $axes pull] limits [dict filter [dict get $closing limits] key slew max_transition] \
        rounds $rounds disable_rounds $disable_rounds steps $step_check disable_point $disable_point misses $misses]
    set arc_results {}
    foreach arc $driven table $tables {
        lappend arc_results [dict merge [dict remove $arc cases] [dict create tables $table]]
    }
    foreach arc $disabled table $disable_tables {
        dict for {name entry} $table {
            if {![string match start_* $name]} {
                dict set table $name slews $disable_slews
            }
        }
        lappend arc_results [dict merge [dict remove $arc cases] [dict create tables $table]]
    }
    set arc_results [lmap arc $arcs {
        lindex $arc_results [lsearch -exact [concat $driven $disabled] $arc]
    }]
    dict set result arcs $arc_results
    save_result $result
    ::abmis::session::print_minutes $here "nldm $cell $corner_name"
    ::abmis::session::complete $here
    return $result
}

# Disable groups at the smallest slew and the largest load, where the pull
# resistor's charge time dominates, for the disable hand check. The tables
# stay at the smallest load.
proc ::abmis::nldm::disable_point {kit cell corner_name corner arcs slews loads context} {
    set disabled [lmap arc $arcs {
        if {[dict get $arc timing_type] ne "three_state_disable"} continue
        set arc
    }]
    if {![llength $disabled]} {
        return {}
    }
    set slew [lindex $slews 0]
    set load [lindex $loads end]
    set tables [cell_tables $kit $cell $corner_name $corner $disabled [list $slew] [list $load] $context disable_point]
    set arc_tables [dict create]
    foreach arc $disabled table $tables {
        dict set arc_tables [arc_name $arc] $table
    }
    return [dict create slew $slew load $load arcs $arc_tables]
}

# Tables on a grid refined where its middles miss, for at most the
# given rounds after the first. A disable miss refines the slews alone.
# The last round's misses leave the grid of its tables as it is.
proc ::abmis::nldm::refinement_rounds {kit cell corner_name corner arcs slews loads context count prefix label} {
    set rounds {}
    for {set round 0} {$round <= $count} {incr round} {
        set tables [cell_tables $kit $cell $corner_name $corner $arcs $slews $loads $context ${prefix}grid$round]
        lassign [between_check $kit $cell $corner_name $corner $arcs $tables $slews $loads $context ${prefix}between$round] misses worst
        lappend rounds [dict create slews $slews loads $loads misses $misses worst $worst]
        print_round [lindex $rounds end] $label
        if {![llength $misses] || $round == $count} {
            break
        }
        lassign [refine $slews $loads $misses] slews loads
    }
    return [list $tables $slews $loads $rounds $misses]
}

# A disable table has a slew axis of its own.
proc ::abmis::nldm::table_slews {result table} {
    if {[dict exists $table slews]} {
        return [dict get $table slews]
    }
    return [dict get $result slews]
}

# Progress of one between-point round
proc ::abmis::nldm::print_round {round {label {}}} {
    set largest [tcl::mathfunc::max {*}[lmap entry [dict get $round worst] {dict get $entry error}]]
    set largest_s [tcl::mathfunc::max {*}[lmap entry [dict get $round worst] {dict get $entry difference}]]
    puts [format "  between-point check%s on a %d by %d grid: %d cell middles miss; largest error past the absolute floor %.2f%%, largest difference %.3f ps" \
        $label [llength [dict get $round slews]] [llength [dict get $round loads]] [llength [dict get $round misses]] \
        [expr {100 * $largest}] [expr {1e12 * $largest_s}]]
    foreach miss [dict get $round misses] {
        puts [format "    %s %s, %s at %.4g ns, %.4g fF: table %.4g ns, ngspice %.4g ns, %.1f%%" [dict get $miss arc] [dict get $miss table] \
            [dict get {middle middle crossing {zero crossing} ramp_end {ramp end}} [dict get $miss point]] \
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
    set result [load_stored [closing_file $corner] $corner "closing slew of $corner" "closing $corner CELL ..."]
    foreach path {{opening reached} {opening axis_start} {limits slew} {limits max_transition}} {
        if {[catch {dict get $result {*}$path} value] || [catch {::abmis::finite [list $value] x}] || $value <= 0} {
            return -code error "abmis: [closing_file $corner] holds no [join $path] above 0; run abmis closing $corner CELL ..."
        }
    }
    return $result
}

proc ::abmis::nldm::save_result {result} {
    ::abmis::publish [result_file [dict get $result corner] [dict get $result cell]] "[list set result $result]\n"
}

proc ::abmis::nldm::load_result {corner cell} {
    return [load_stored [result_file $corner $cell] $corner "tables of $cell at $corner" "nldm $cell $corner"]
}
