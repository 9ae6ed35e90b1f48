namespace eval ::abmis::nldm {
    namespace path ::abmis
    namespace export characterise interpolate axes load_result
    variable netlists [dict create]
}

# SETTINGS

# A low-voltage corner takes its supply from the threshold stage, which has
# already held config/corners.tcl to the rule.
proc ::abmis::nldm::corner {name} {
    set corners [::abmis::config::value corners corners]
    if {![dict exists $corners $name]} {
        return -code error "abmis: unknown corner $name (config/corners.tcl has [dict keys $corners])"
    }
    set corner [dict get $corners $name]
    set role [dict get $corner role]
    if {$role in {near_threshold sub_threshold}} {
        set measured [::abmis::threshold::load_supplies]
        set supply [dict get $measured [expr {$role eq "near_threshold" ? "near" : "sub"}]]
        if {abs($supply - [dict get $corner vdd]) > 1e-6} {
            return -code error "abmis: corner $name has vdd [dict get $corner vdd], the threshold stage measured $supply"
        }
        dict set corner vdd $supply
    }
    return $corner
}

proc ::abmis::nldm::cell_spec {name} {
    set cells [::abmis::config::value cells cells]
    if {![dict exists $cells $name]} {
        return -code error "abmis: unknown cell $name (config/cells.tcl has [dict keys $cells])"
    }
    return [dict get $cells $name]
}

# Port order and transistor count of a cell, from the kit's netlist as it is
proc ::abmis::nldm::netlist {kit cell} {
    variable netlists
    if {![dict exists $netlists $cell]} {
        set channel [open [dict get $kit cells]]
        set inside 0
        set ports {}
        set transistors 0
        while {[gets $channel line] >= 0} {
            set words [split [string trim $line]]
            if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            } elseif {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
                break
            } elseif {$inside && [regexp -nocase {^[xm]} [lindex $words 0]] && [string match *sky130_fd_pr__*fet* $line]} {
                incr transistors
            }
        }
        close $channel
        if {![llength $ports]} {
            return -code error "abmis: cell $cell is not in [dict get $kit cells]"
        }
        dict set netlists $cell [dict create ports $ports transistors $transistors]
    }
    return [dict get $netlists $cell]
}

proc ::abmis::nldm::settings {} {
    return [::abmis::config::load nldm]
}

# Thresholds of the kit's header, as shares of the supply
proc ::abmis::nldm::thresholds {kit} {
    set header [::abmis::liberty::kit_header $kit]
    set result {}
    foreach {name attribute} {
        input_rise input_threshold_pct_rise input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise slew_lower_fall slew_lower_threshold_pct_fall
        slew_upper_rise slew_upper_threshold_pct_rise slew_upper_fall slew_upper_threshold_pct_fall
    } {
        dict set result $name [expr {[dict get $header $attribute] / 100.0}]
    }
    dict set result derate [dict get $header slew_derate_from_library]
    return $result
}

# DECK PIECES

# An instance line, with supplies on their rails and every other port on
# the node that connections gives, or on a node of its own.
proc ::abmis::nldm::instance {kit cell name connections} {
    set supplies [::abmis::config::value cells supplies]
    set nodes {}
    foreach port [dict get [netlist $kit $cell] ports] {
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

# A straight ramp whose slew-threshold crossings are slew apart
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

proc ::abmis::nldm::fields {kit bench cell corner_name corner} {
    set fields [::abmis::deck::header $kit nominal [::abmis::session::seed nldm 0] [dict get $corner temperature]]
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
    return [expr {($second - $first) / [dict get $thresholds derate]}]
}

# The output's transition, failing with ABMIS UNCROSSED and the file and
# vector named when the output has not crossed a slew threshold
proc ::abmis::nldm::output_transition {file vector times values edge vdd thresholds {after -inf}} {
    try {
        return [transition $times $values $edge $vdd $thresholds $after]
    } trap {ABMIS UNCROSSED} message {
        return -code error -errorcode {ABMIS UNCROSSED} "$file: $vector: $message"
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

# FANOUT OF FOUR

# Two chains of the cell on its first arc, each in a session of its own. In
# both, stages 0 and 1 drive four cell inputs each. Stage 2 of the first
# chain drives four and stage 2 of the second drives far_fanout, so both
# stage-2 cells see the same input slew.
proc ::abmis::nldm::fanout_of_four {kit cell corner_name corner spec arcs thresholds settings} {
    set result [dict create far_fanout [dict get $settings far_fanout]]
    foreach {name fanouts} [list four {4 4 4 1} far [list 4 4 [dict get $settings far_fanout]]] {
        set instances [chain_instances $kit $cell [lindex $arcs 0] $fanouts]
        dict set result $name [chain_transitions $kit $cell $corner_name $corner $instances $name $thresholds $settings]
    }
    return $result
}

proc ::abmis::nldm::chain_instances {kit cell arc fanouts} {
    set related [dict get $arc related]
    set output [dict get $arc output]
    set sides [side_nodes [dict get [lindex [dict get $arc cases] 0] state]]
    set instances {}
    set node in
    set stage 0
    foreach fanout $fanouts {
        set out stage$stage
        lappend instances [instance $kit $cell stage$stage [dict merge $sides [list $related $node $output $out]]]
        if {$stage == [llength $fanouts] - 1} {
            break
        }
        for {set load 1} {$load < $fanout} {incr load} {
            lappend instances [instance $kit $cell load${stage}_$load [dict merge $sides [list $related $out]]]
        }
        set node $out
        incr stage
    }
    for {set load 0} {$load < [lindex $fanouts end]} {incr load} {
        lappend instances [instance $kit $cell load${stage}_$load [dict merge $sides [list $related $out]]]
    }
    return $instances
}

# Rise and fall transitions at stage 2, in a window doubled until the
# chain settles
proc ::abmis::nldm::chain_transitions {kit cell corner_name corner instances name thresholds settings} {
    set vdd [dict get $corner vdd]
    set transistors [expr {[llength $instances] * [dict get [netlist $kit $cell] transistors]}]
    set window [expr {[dict get $settings chain_window] * (1.8 / $vdd) ** 4}]
    for {set attempt 0} {$attempt <= [dict get $settings chain_retries]} {incr attempt} {
        set fields [fields $kit fanout_of_four $cell $corner_name $corner]
        lassign [ramp rise [expr {$window / 100.0}] $vdd [expr {$window / 100.0}] $thresholds] full points
        dict set fields sources "vinput in 0 pwl([pwl $points])"
        dict set fields instances [join $instances \n]
        set runs {}
        foreach edge {rise fall} {
            lassign [ramp $edge [expr {$window / 100.0}] $vdd [expr {$window / 100.0}] $thresholds] full points
            lappend runs {*}[run_lines [list vinput $points] $window [expr {$window / [dict get $settings steps]}] fo4_$edge.txt {v(stage2)}]
        }
        dict set fields runs [join $runs \n]
        set job fanout_of_$name
        set here [::abmis::session::run nldm $corner_name/$cell/$job [::abmis::deck::fill cell_transient $fields] $transistors]

        set result {}
        try {
            foreach edge {rise fall} {
                set file [file join $here fo4_$edge.txt]
                set table [::abmis::session::read_table nldm/$job $file -columns 1 -until $window]
                set values [::abmis::session::column $table v(stage2)]
                set out_edge [edge_of $values]
                dict set result $out_edge [output_transition $file v(stage2) [::abmis::session::column $table time] $values \
                    $out_edge $vdd $thresholds]
            }
            return $result
        } trap {ABMIS UNCROSSED} message {
            report_retry nldm/$job $message window
        }
        set window [expr {$window * 2}]
    }
    return -code error "abmis: nldm $cell $corner_name: the $name fanout chain never settled: $message"
}

# PIN CAPACITANCE

# Each input is ramped in its own copy of the cell, in the first state that
# lets it switch an output, with the outputs open. A three-state output is
# driven in a copy whose driver is off. Charge over swing, less the
# steady current of the last sample, gives rise and fall capacitance.
proc ::abmis::nldm::capacitance {kit cell corner_name corner spec arcs slew thresholds settings} {
    set vdd [dict get $corner vdd]
    set copies {}
    foreach pin [dict get $spec inputs] {
        set state {}
        foreach arc $arcs {
            if {[dict get $arc related] eq $pin && [dict get $arc timing_type] ne "three_state_disable"} {
                set state [dict get [lindex [dict get $arc cases] 0] state]
                break
            }
        }
        lappend copies $pin $state
    }
    dict for {output pin} [dict get $spec outputs] {
        if {[dict exists $pin three_state]} {
            foreach arc $arcs {
                if {[dict get $arc output] eq $output && [dict get $arc timing_type] eq "three_state_disable"} {
                    set case [lindex [dict get $arc cases] 0]
                    set off [expr {[dict get $case input] eq "rise" ? 1 : 0}]
                    lappend copies $output [dict merge [dict get $case state] [list [dict get $arc related] $off]]
                    break
                }
            }
        }
    }

    lassign [ramp rise $slew $vdd 0 $thresholds] full
    set half [expr {$full + 20 * $slew}]
    set window [expr {2 * $half}]
    set start [expr {0.1 * $half}]
    set middle [expr {$half + $start}]
    set points [list 0 0 $start 0 [expr {$start + $full}] $vdd $middle $vdd [expr {$middle + $full}] 0]

    set sources {}
    set instances {}
    set vectors {}
    set index 0
    foreach {pin state} $copies {
        lappend sources "vpin_$index pin_$index 0 pwl([pwl $points])"
        lappend instances [instance $kit $cell cap_$index [dict merge [side_nodes $state] [list $pin pin_$index]]]
        lappend vectors i(vpin_$index)
        incr index
    }
    set fields [fields $kit capacitance $cell $corner_name $corner]
    dict set fields sources [join $sources \n]
    dict set fields instances [join $instances \n]
    dict set fields runs [join [run_lines {} $window [expr {$window / [dict get $settings steps]}] capacitance.txt $vectors] \n]
    set transistors [expr {$index * [dict get [netlist $kit $cell] transistors]}]
    set here [::abmis::session::run nldm $corner_name/$cell/capacitance [::abmis::deck::fill cell_transient $fields] $transistors]

    set table [::abmis::session::read_table nldm/capacitance [file join $here capacitance.txt] -columns $index -until $window]
    set times [::abmis::session::column $table time]
    set result {}
    set index 0
    foreach {pin state} $copies {
        set currents [::abmis::session::column $table i(vpin_$index)]
        set steady [lindex $currents [lsearch -bisect -real $times [expr {$middle * 0.999}]]]
        set rise [expr {-([::abmis::wave::integral $times $currents 0 $middle] - $steady * $middle) / $vdd}]
        set steady [lindex $currents end]
        set fall [expr {([::abmis::wave::integral $times $currents $middle $window] - $steady * ($window - $middle)) / $vdd}]
        dict set result $pin [dict create rise $rise fall $fall capacitance [expr {($rise + $fall) / 2.0}]]
        incr index
    }
    return $result
}

# AXES

proc ::abmis::nldm::geometric {low high count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low * ($high / $low) ** ($index / double($count - 1))}]
    }
    return $values
}

# The fanout-of-four transition: the mean of its rise and fall
proc ::abmis::nldm::fo4_transition {fo4} {
    return [expr {([dict get $fo4 four rise] + [dict get $fo4 four fall]) / 2.0}]
}

# Loads reach the largest useful load, where the output transition at the
# fanout-of-four input slew reaches load_transition times the fanout-of-four
# transition, by a straight line through the four and far fanout points.
proc ::abmis::nldm::axes {fo4 input_capacitance settings} {
    set four [fo4_transition $fo4]
    set far [expr {([dict get $fo4 far rise] + [dict get $fo4 far fall]) / 2.0}]
    set fanout [dict get $fo4 far_fanout]
    if {$far <= $four} {
        return -code error "abmis: fanout of $fanout gives [format %.3g $far] s, no slower than fanout of four [format %.3g $four] s"
    }
    set slope [expr {($far - $four) / (($fanout - 4.0) * $input_capacitance)}]
    set largest [expr {4.0 * $input_capacitance + ([dict get $settings load_transition] - 1.0) * $four / $slope}]
    set points [dict get $settings points]
    set slews [geometric [expr {[dict get $settings slew_low] * $four}] [expr {[dict get $settings slew_high] * $four}] $points]
    set loads [geometric [dict get $settings load_low] $largest $points]
    return [dict create transition $four slope $slope largest_load $largest slews $slews loads $loads]
}

# Three-state disable: the pull resistor of each direction carries a
# drive_ratio share of the driver's current, from the fanout-of-four drive
proc ::abmis::nldm::pull_resistors {fo4 input_capacitance settings} {
    set load [expr {4.0 * $input_capacitance}]
    set ratio [dict get $settings disable_drive_ratio]
    return [dict create \
        up [expr {$ratio * [dict get $fo4 four fall] / (log(4.0) * $load)}] \
        down [expr {$ratio * [dict get $fo4 four rise] / (log(4.0) * $load)}]]
}

# TABLE SESSIONS

# A group is one arc in one side state with one input edge: a copy of the
# cell per load on the group's own input source. A session holds as many
# groups as its transistor limit allows and runs one transient per slew.
proc ::abmis::nldm::groups_of {arcs} {
    set groups {}
    foreach arc $arcs {
        foreach case [dict get $arc cases] {
            lappend groups [dict create arc $arc state [dict get $case state] case $case]
        }
    }
    return $groups
}

# Each timing type takes sessions of its own. Disable groups settle on the
# pull resistor's time constant and enable groups carry a history before
# their edge, and a shared window would give the other edges too coarse a
# step.
proc ::abmis::nldm::batches {groups loads transistors} {
    set limit $::abmis::session::limit
    set size [expr {[llength $loads] * $transistors}]
    if {$size > $limit} {
        return -code error "abmis: one group of [llength $loads] loads needs $size transistors, more than $limit a session"
    }
    set per [expr {$limit / $size}]
    set result {}
    foreach type {combinational three_state_enable three_state_disable} {
        set kind [lmap group $groups {
            if {[dict get $group arc timing_type] ne $type} continue
            set group
        }]
        for {set first 0} {$first < [llength $kind]} {incr first $per} {
            lappend result [lrange $kind $first [expr {$first + $per - 1}]]
        }
    }
    return $result
}

proc ::abmis::nldm::settle {group loads context} {
    set largest [tcl::mathfunc::max {*}$loads]
    if {[dict get $group arc timing_type] eq "three_state_disable"} {
        set resistance [tcl::mathfunc::max {*}[dict values [dict get $context pull]]]
        return [expr {[dict get $context settings disable_settle] * $resistance * ($largest + [dict get $context output_capacitance])}]
    }
    return [expr {[dict get $context settings settle_transitions] * ([dict get $context transition] + [dict get $context slope] * $largest)}]
}

proc ::abmis::nldm::group_lines {kit cell group index loads vdd context} {
    set arc [dict get $group arc]
    set type [dict get $arc timing_type]
    set connections [side_nodes [dict get $group state]]
    dict set connections [dict get $arc related] in_$index
    set instances {}
    set loads_lines {}
    set conditions {}
    set vectors [list v(in_$index)]
    foreach load $loads load_index [range [llength $loads]] {
        set out out_${index}_$load_index
        lappend instances [instance $kit $cell g${index}_$load_index [dict merge $connections [list [dict get $arc output] $out]]]
        lappend loads_lines "cload_${index}_$load_index $out 0 [::abmis::deck::number $load]"
        lappend vectors v($out)
        set case [dict get $group case]
        if {$type eq "three_state_enable"} {
            set rail [expr {[dict get $case output] eq "fall" ? "vpwr" : 0}]
            lappend conditions "spull_${index}_$load_index $out $rail pull 0 pullswitch"
        }
        if {$type eq "three_state_disable"} {
            set direction [expr {[dict get $case output] eq "rise" ? "up" : "down"}]
            set rail [expr {$direction eq "up" ? "vpwr" : 0}]
            lappend loads_lines "rpull_${index}_$load_index $out $rail [::abmis::deck::number [dict get $context pull $direction]]"
        }
    }
    return [list $instances $loads_lines $conditions $vectors]
}

# An enable edge follows the history of a shared bus: the cell drives Z,
# is disabled, and Z is pulled to the other rail through a switch that lets
# go before the edge. The cell's inner nodes then hold the charge of a real
# disable, which an initial condition on Z alone does not give them.
proc ::abmis::nldm::history {batch loads vdd context} {
    set type [dict get [lindex $batch 0] arc timing_type]
    if {$type ne "three_state_enable"} {
        return [dict create length 0.0 lines {}]
    }
    set transition [dict get $context transition]
    set disable [expr {0.5 * $transition}]
    set edge [expr {0.1 * $transition}]
    set on [expr {$disable + $edge + $transition}]
    set off [expr {$on + [dict get $context settings enable_pull_transitions] * $transition}]
    set resistance [expr {0.5 * $transition / ([tcl::mathfunc::max {*}$loads] + [dict get $context output_capacitance])}]
    set lines [list \
        "vpull pull 0 pwl([pwl [list 0 0 $on 0 [expr {$on + $edge}] $vdd $off $vdd [expr {$off + $edge}] 0]])" \
        ".model pullswitch sw vt=[expr {0.5 * $vdd}] vh=[expr {0.1 * $vdd}] ron=[::abmis::deck::number $resistance] roff=1e15"]
    return [dict create length [expr {$off + $edge + $transition}] disable $disable edge $edge lines $lines]
}

# The related pin's points: the history's enabled level and disable edge,
# then the table's ramp
proc ::abmis::nldm::input_points {case slew vdd history thresholds} {
    lassign [ramp [dict get $case input] $slew $vdd 0 $thresholds] full
    set start [expr {[dict get $history length] + 0.05 * $full + 1e-12}]
    lassign [ramp [dict get $case input] $slew $vdd $start $thresholds] full points
    if {[dict get $history length] > 0} {
        set enabled [lindex $points end]
        set disabled [lindex $points 1]
        set disable [dict get $history disable]
        set points [concat [list 0 $enabled $disable $enabled [expr {$disable + [dict get $history edge]}] $disabled] [lrange $points 2 end]]
    }
    return [list $start $full $points]
}

# The deck of one batch of groups over the slews and loads, with its
# transistor count and the plan of its runs. Each retry doubles the settle
# time.
proc ::abmis::nldm::grid_deck {kit cell corner_name corner batch slews loads context steps attempt} {
    set thresholds [dict get $context thresholds]
    set vdd [dict get $corner vdd]

    set sources {}
    set instances {}
    set load_lines {}
    set conditions {}
    set vectors {}
    set settle 0.0
    foreach group $batch index [range [llength $batch]] {
        lassign [group_lines $kit $cell $group $index $loads $vdd $context] group_instances group_loads group_conditions group_vectors
        lappend instances {*}$group_instances
        lappend load_lines {*}$group_loads
        lappend conditions {*}$group_conditions
        lappend vectors {*}$group_vectors
        set settle [expr {max($settle, [settle $group $loads $context])}]
    }
    set history [history $batch $loads $vdd $context]
    foreach group $batch index [range [llength $batch]] {
        lassign [input_points [dict get $group case] [lindex $slews 0] $vdd $history $thresholds] start full points
        lappend sources "vin_$index in_$index 0 pwl([pwl $points])"
    }
    lappend conditions {*}[dict get $history lines]
    set transistors [expr {[llength $batch] * [llength $loads] * [dict get [netlist $kit $cell] transistors]}]

    set runs {}
    set plan {}
    foreach slew $slews slew_index [range [llength $slews]] {
        set alters {}
        set window 0.0
        set active {}
        foreach group $batch index [range [llength $batch]] {
            set case [dict get $group case]
            lassign [input_points $case $slew $vdd $history $thresholds] start full points
            lappend alters vin_$index $points
            set window [expr {max($window, $start + 2.0 * $full + $settle * 2 ** $attempt)}]
            lappend active $index $case
        }
        set file run_$slew_index.txt
        set after [dict get $history length]
        lappend runs {*}[run_lines $alters $window [expr {($window - $after) / $steps}] $file $vectors]
        lappend plan [list $slew_index $file $window $after $active]
    }
    set fields [fields $kit arc $cell $corner_name $corner]
    dict set fields sources [join $sources \n]
    dict set fields instances [join $instances \n]
    dict set fields loads [join $load_lines \n]
    dict set fields conditions [join $conditions \n]
    dict set fields runs [join $runs \n]
    return [list [::abmis::deck::fill cell_transient $fields] $transistors $plan]
}

# Runs grid jobs, each {batch slews loads tag steps}, side by side, and
# returns for each job and group the delays and transitions by output edge
# and slew index. A job with an output that has not crossed its threshold
# in the window is run again with a longer window, up to window_retries
# times. Any other measurement error fails the stage.
proc ::abmis::nldm::grids {kit cell corner_name corner jobs context} {
    set settings [dict get $context settings]
    set vdd [dict get $corner vdd]
    set results [lrepeat [llength $jobs] {}]
    set waiting [range [llength $jobs]]
    for {set attempt 0} {$attempt <= [dict get $settings window_retries]} {incr attempt} {
        set sessions {}
        set plans {}
        foreach index $waiting {
            set job [lindex $jobs $index]
            set steps [expr {[dict exists $job steps] ? [dict get $job steps] : [dict get $settings steps]}]
            lassign [grid_deck $kit $cell $corner_name $corner [dict get $job batch] [dict get $job slews] \
                [dict get $job loads] $context $steps $attempt] deck transistors plan
            lappend sessions [list nldm $corner_name/$cell/[dict get $job tag] $deck $transistors]
            lappend plans $plan
        }
        set folders [::abmis::session::run_many $sessions [::abmis::session::width]]

        set next {}
        set failures {}
        foreach index $waiting folder $folders plan $plans {
            set job [lindex $jobs $index]
            set name nldm/$corner_name/$cell/[dict get $job tag]
            try {
                lset results $index [measure_runs $name $folder $plan [dict get $job batch] \
                    [dict get $job loads] $vdd [dict get $context thresholds] $settings]
            } trap {ABMIS UNCROSSED} message {
                report_retry $name $message "settle time"
                lappend next $index
                lappend failures $message
            }
        }
        if {![llength $next]} {
            return $results
        }
        set waiting $next
    }
    return -code error "abmis: nldm $cell $corner_name: [join $failures {; }] after [expr {[dict get $settings window_retries] + 1}] windows"
}

# Delay and transition of every load of every active group in every run
proc ::abmis::nldm::measure_runs {job here plan batch loads vdd thresholds settings} {
    set results [lrepeat [llength $batch] {}]
    foreach item $plan {
        lassign $item slew_index file window after active
        set path [file join $here $file]
        set table [::abmis::session::read_table $job $path -columns [expr {[llength $batch] * ([llength $loads] + 1)}] -until $window]
        set times [::abmis::session::column $table time]
        foreach {index case} $active {
            set type [dict get [lindex $batch $index] arc timing_type]
            set input_edge [dict get $case input]
            set out_edge [dict get $case output]
            set level [level $thresholds input $input_edge $vdd]
            if {[catch {::abmis::wave::crossing $times [::abmis::session::column $table v(in_$index)] $level $input_edge $after} input_time]} {
                return -code error "abmis: job $job: $path: the input v(in_$index) never passes $level V: $input_time"
            }
            set delays {}
            set transitions {}
            foreach load_index [range [llength $loads]] {
                set vector v(out_${index}_$load_index)
                set values [::abmis::session::column $table $vector]
                if {$type eq "three_state_disable"} {
                    set swing [dict get $settings disable_swing]
                    set target [expr {$out_edge eq "rise" ? $swing * $vdd : (1.0 - $swing) * $vdd}]
                    lappend delays [expr {[output_crossing $path $vector $times $values $target $out_edge $after] - $input_time}]
                    lappend transitions {}
                } else {
                    set output_time [output_crossing $path $vector $times $values [level $thresholds output $out_edge $vdd] $out_edge $after]
                    lappend delays [expr {$output_time - $input_time}]
                    lappend transitions [output_transition $path $vector $times $values $out_edge $vdd $thresholds $after]
                }
                if {$load_index == 0} {
                    set start [lindex $values 0]
                }
            }
            set result [lindex $results $index]
            dict set result $out_edge delay $slew_index $delays
            dict set result $out_edge transition $slew_index $transitions
            dict set result $out_edge start $start
            lset results $index $result
        }
    }
    return $results
}

# INTERPOLATION

# Bilinear interpolation in a table of rows by first index and columns by
# second index, as an STA tool reads Liberty. A point outside the axes is
# an error, since the checks here only look inside the table.
proc ::abmis::nldm::interpolate {first second table x y} {
    lassign [bracket $first $x] i0 i1 u
    lassign [bracket $second $y] j0 j1 v
    set f00 [lindex $table $i0 $j0]
    set f01 [lindex $table $i0 $j1]
    set f10 [lindex $table $i1 $j0]
    set f11 [lindex $table $i1 $j1]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

proc ::abmis::nldm::bracket {axis value} {
    set count [llength $axis]
    if {$count < 2} {
        return -code error "abmis: interpolate: an axis needs two points, it has $count"
    }
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        if {$high <= $low} {
            return -code error "abmis: interpolate: axis is not increasing at $low, $high"
        }
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        return -code error "abmis: interpolate: $value lies outside [lindex $axis 0] to [lindex $axis end]"
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$value <= [lindex $axis $index+1]} {
            break
        }
    }
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    return [list $index [expr {$index + 1}] [expr {($value - $low) / double($high - $low)}]]
}

# TABLES OF A CELL

# Runs every group of the cell's arcs and keeps, entry by entry, the
# slowest state of each arc. A transition entry keeps the state of its
# delay entry.
proc ::abmis::nldm::cell_tables {kit cell corner_name corner arcs slews loads context tag} {
    set groups [groups_of $arcs]
    set measured [lrepeat [llength $groups] {}]
    set jobs {}
    foreach band [bands $loads [dict get $context settings load_band_ratio]] {
        set band_loads [lmap index $band {lindex $loads $index}]
        foreach batch [batches $groups $band_loads [dict get [netlist $kit $cell] transistors]] {
            lappend jobs [dict create batch $batch slews $slews loads $band_loads tag ${tag}_[llength $jobs]]
        }
    }
    foreach job $jobs results [grids $kit $cell $corner_name $corner $jobs $context] {
        foreach group [dict get $job batch] result $results {
            set index [lsearch -exact $groups $group]
            lset measured $index [join_band [lindex $measured $index] $result]
        }
    }

    set all_tables {}
    foreach arc $arcs {
        set tables {}
        foreach edge {rise fall} {
            set delays {}
            set transitions {}
            set states {}
            foreach group $groups result $measured {
                if {[dict get $group arc] ne $arc || ![dict exists $result $edge]} {
                    continue
                }
                lappend states [dict get $group state]
                lappend delays [by_index [dict get $result $edge delay]]
                lappend transitions [by_index [dict get $result $edge transition]]
                dict set tables start_$edge [dict get $result $edge start]
            }
            if {![llength $states]} {
                continue
            }
            lassign [::abmis::arcs::worst_table $delays] values chosen
            set chosen_states [lmap row $chosen {lmap index $row {lindex $states $index}}]
            dict set tables cell_$edge [dict create values $values states $chosen_states]
            if {[dict get $arc timing_type] ne "three_state_disable"} {
                set picked [lmap row $chosen row_index [range [llength $chosen]] {
                    lmap index $row column_index [range [llength $row]] {
                        lindex $transitions $index $row_index $column_index
                    }
                }]
                dict set tables ${edge}_transition [dict create values $picked states $chosen_states]
            }
        }
        lappend all_tables $tables
    }
    return $all_tables
}

# Loads in bands whose largest is at most ratio times the smallest. Each
# band runs in its own window, so a small load's fast edge is not sampled
# on the step of a large load's slow one.
proc ::abmis::nldm::bands {loads ratio} {
    set bands {}
    set band {}
    foreach load $loads index [range [llength $loads]] {
        if {[llength $band] && $load > $ratio * [lindex $loads [lindex $band 0]]} {
            lappend bands $band
            set band {}
        }
        lappend band $index
    }
    lappend bands $band
    return $bands
}

# Appends a band's loads to each row of a group's earlier results
proc ::abmis::nldm::join_band {earlier result} {
    if {$earlier eq {}} {
        return $result
    }
    dict for {edge values} $result {
        foreach quantity {delay transition} {
            dict for {slew_index row} [dict get $values $quantity] {
                dict set earlier $edge $quantity $slew_index [concat [dict get $earlier $edge $quantity $slew_index] $row]
            }
        }
    }
    return $earlier
}

proc ::abmis::nldm::by_index {rows} {
    return [lmap index [lsort -integer [dict keys $rows]] {dict get $rows $index}]
}

# CHARACTERISATION

proc ::abmis::nldm::characterise {kit cell corner_name} {
    set corner [corner $corner_name]
    set spec [cell_spec $cell]
    set settings [settings]
    set thresholds [thresholds $kit]
    set arcs [::abmis::arcs::derive $spec]
    set here [::abmis::session::claim nldm $corner_name/$cell]
    file delete [result_file $corner_name $cell]

    set fo4 [fanout_of_four $kit $cell $corner_name $corner $spec $arcs $thresholds $settings]
    set pins [capacitance $kit $cell $corner_name $corner $spec $arcs [fo4_transition $fo4] $thresholds $settings]
    set related [dict get [lindex $arcs 0] related]
    set input_capacitance [dict get $pins $related capacitance]
    set axes [axes $fo4 $input_capacitance $settings]
    set slews [dict get $axes slews]
    set loads [dict get $axes loads]

    set output_capacitance 0.0
    dict for {output pin} [dict get $spec outputs] {
        if {[dict exists $pins $output]} {
            set output_capacitance [expr {max($output_capacitance, [dict get $pins $output capacitance])}]
        }
    }
    set context [dict create settings $settings thresholds $thresholds transition [dict get $axes transition] \
        slope [dict get $axes slope] pull [pull_resistors $fo4 $input_capacitance $settings] \
        output_capacitance $output_capacitance]

    # Between-point rounds
    set rounds {}
    for {set round 0} {$round <= [dict get $settings between_rounds]} {incr round} {
        set tables [cell_tables $kit $cell $corner_name $corner $arcs $slews $loads $context grid$round]
        lassign [between_check $kit $cell $corner_name $corner $arcs $tables $slews $loads $context $round] misses worst
        lappend rounds [dict create slews $slews loads $loads misses $misses worst $worst]
        report_round [lindex $rounds end]
        if {![llength $misses]} {
            break
        }
        lassign [refine $slews $loads $misses] slews loads
    }

    set step_check [step_check $kit $cell $corner_name $corner $arcs $slews $loads $context]

    set result [dict create cell $cell corner $corner_name vdd [dict get $corner vdd] \
        temperature [dict get $corner temperature] fo4 $fo4 axes $axes slews $slews loads $loads \
        pins $pins pull [dict get $context pull] rounds $rounds steps $step_check misses $misses]
    set arc_results {}
    foreach arc $arcs table $tables {
        lappend arc_results [dict create output [dict get $arc output] related [dict get $arc related] \
            timing_type [dict get $arc timing_type] timing_sense [dict get $arc timing_sense] tables $table]
    }
    dict set result arcs $arc_results
    report $result $here
    save_result $result
    ::abmis::session::complete $here
    return $result
}

# Simulates the middle of every grid cell and compares each table's
# bilinear value with it. A miss exceeds both the relative and the absolute
# limit, as an arc check judges, and names the intervals it lies in.
proc ::abmis::nldm::between_check {kit cell corner_name corner arcs tables slews loads context round} {
    set settings [dict get $context settings]
    set middle_slews [middles $slews]
    set middle_loads [middles $loads]
    set misses {}
    set worst {}
    set all_points [cell_tables $kit $cell $corner_name $corner $arcs $middle_slews $middle_loads $context between$round]
    foreach arc $arcs table $tables points $all_points {
        dict for {name entry} $table {
            if {[string match start_* $name]} {
                continue
            }
            set largest 0.0
            set largest_s 0.0
            foreach slew $middle_slews row [dict get $points $name values] slew_index [range [llength $middle_slews]] {
                foreach load $middle_loads simulated $row load_index [range [llength $middle_loads]] {
                    set read [interpolate $slews $loads [dict get $entry values] $slew $load]
                    set floor [dict get $settings between_limit_s]
                    if {[dict get $arc timing_type] eq "three_state_disable"} {
                        set floor [expr {max($floor, [dict get $settings disable_floor] * [dict get $context transition])}]
                    }
                    lassign [between_miss $read $simulated [dict get $settings between_limit] $floor] missed error difference
                    set largest_s [expr {max($largest_s, $difference)}]
                    if {$difference > $floor} {
                        set largest [expr {max($largest, $error)}]
                    }
                    if {$missed} {
                        lappend misses [dict create arc [arc_name $arc] table $name slew_interval $slew_index \
                            load_interval $load_index slew $slew load $load table_value $read simulated $simulated error $error]
                    }
                }
            }
            lappend worst [dict create arc [arc_name $arc] table $name error $largest difference $largest_s]
        }
    }
    return [list $misses $worst]
}

# A table value misses its simulation when it lies past both the relative
# limit and the absolute floor. Returns the verdict, the relative error and
# the difference.
proc ::abmis::nldm::between_miss {read simulated limit floor} {
    lassign [::abmis::finite [list $read $simulated] "between-point check"] read simulated
    set difference [expr {abs($read - $simulated)}]
    set error [expr {$simulated == 0 ? Inf : $difference / abs($simulated)}]
    return [list [expr {$error > $limit && $difference > $floor}] $error $difference]
}

proc ::abmis::nldm::middles {axis} {
    return [lmap low [lrange $axis 0 end-1] high [lrange $axis 1 end] {expr {($low + $high) / 2.0}}]
}

# Adds the middle of every slew interval and every load interval that
# holds a miss
proc ::abmis::nldm::refine {slews loads misses} {
    set middle_slews [middles $slews]
    set middle_loads [middles $loads]
    foreach miss $misses {
        lappend slews [lindex $middle_slews [dict get $miss slew_interval]]
        lappend loads [lindex $middle_loads [dict get $miss load_interval]]
    }
    return [list [lsort -real -unique $slews] [lsort -real -unique $loads]]
}

# The first table session at its smallest slew and smallest load band,
# where edges are fastest, with the stated step count and with
# step_check_factor times as many. Every delay and transition of the
# session is compared and the largest difference kept.
proc ::abmis::nldm::step_check {kit cell corner_name corner arcs slews loads context} {
    set settings [dict get $context settings]
    set band [lindex [bands $loads [dict get $settings load_band_ratio]] 0]
    set band_loads [lmap index $band {lindex $loads $index}]
    set batch [lindex [batches [groups_of $arcs] $band_loads [dict get [netlist $kit $cell] transistors]] 0]
    set slew [lindex $slews 0]
    set steps [dict get $settings steps]
    set fine [expr {$steps * [dict get $settings step_check_factor]}]
    lassign [grids $kit $cell $corner_name $corner [list \
        [dict create batch $batch slews [list $slew] loads $band_loads tag steps_$steps steps $steps] \
        [dict create batch $batch slews [list $slew] loads $band_loads tag steps_$fine steps $fine]] $context] coarse finer

    set compared {}
    foreach group $batch coarse_result $coarse fine_result $finer {
        set edge [dict get $group case output]
        foreach quantity {delay transition} {
            foreach load $band_loads value [dict get $coarse_result $edge $quantity 0] fine_value [dict get $fine_result $edge $quantity 0] {
                if {$value ne {}} {
                    lappend compared [dict create arc [arc_name [dict get $group arc]] edge $edge load $load \
                        quantity $quantity value $value fine_value $fine_value]
                }
            }
        }
    }
    set check [dict merge [largest_difference $compared] [dict create slew $slew steps $steps fine_steps $fine]]
    step_verdict $check [dict get $settings step_check_limit] "$cell $corner_name"
    return $check
}

# The comparison whose value lies relatively furthest from its fine_value,
# with that difference added; the first stands on a tie
proc ::abmis::nldm::largest_difference {comparisons} {
    if {![llength $comparisons]} {
        return -code error "abmis: step check: nothing to compare"
    }
    set largest {}
    foreach comparison $comparisons {
        lassign [::abmis::finite [list [dict get $comparison value] [dict get $comparison fine_value]] "step check"] value fine_value
        if {$fine_value == 0} {
            return -code error "abmis: step check: the finer run gives 0 for [dict get $comparison value], no relative difference"
        }
        set difference [expr {abs($value - $fine_value) / abs($fine_value)}]
        if {$largest eq {} || $difference > [dict get $largest difference]} {
            set largest [dict merge $comparison [list difference $difference]]
        }
    }
    return $largest
}

proc ::abmis::nldm::step_verdict {check limit label} {
    if {[dict get $check difference] > $limit} {
        return -code error [format "abmis: nldm %s: %d steps give a %s of %.4g s against %.4g s at %d steps, %.2f%% apart (limit %.2f%%)" \
            $label [dict get $check steps] [dict get $check quantity] [dict get $check value] [dict get $check fine_value] \
            [dict get $check fine_steps] [expr {100 * [dict get $check difference]}] [expr {100 * $limit}]]
    }
}

proc ::abmis::nldm::arc_name {arc} {
    return "[dict get $arc related]->[dict get $arc output] [dict get $arc timing_type]"
}

# RESULTS

proc ::abmis::nldm::result_file {corner cell} {
    return [file join $::abmis::root build nldm $corner $cell.tcl]
}

proc ::abmis::nldm::save_result {result} {
    ::abmis::publish [result_file [dict get $result corner] [dict get $result cell]] "[list set result $result]\n"
}

proc ::abmis::nldm::load_result {corner cell} {
    set file [result_file $corner $cell]
    if {![file readable $file]} {
        return -code error "abmis: no tables for $cell at $corner (looked for $file); run abmis nldm $cell $corner"
    }
    set values [::abmis::config::read_values $file $file]
    if {![dict exists $values result]} {
        return -code error "abmis: $file sets no result"
    }
    set result [dict get $values result]
    set vdd [dict get [corner $corner] vdd]
    if {![dict exists $result vdd] || abs([dict get $result vdd] - $vdd) > 1e-6} {
        return -code error "abmis: $file holds tables at [expr {[dict exists $result vdd] ? "[dict get $result vdd] V" : "no supply"}],\
            corner $corner is at $vdd V; run abmis nldm $cell $corner"
    }
    return $result
}

proc ::abmis::nldm::report_round {round} {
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

proc ::abmis::nldm::report {result here} {
    set cell [dict get $result cell]
    set corner [dict get $result corner]
    puts "$cell at $corner ([dict get $result vdd] V)"
    puts [format "  fanout-of-four transition %.4g ns, largest useful load %.4g fF" \
        [expr {1e9 * [dict get $result axes transition]}] [expr {1e15 * [dict get $result axes largest_load]}]]
    dict for {pin value} [dict get $result pins] {
        puts [format "  pin %-4s capacitance %.4f fF (rise %.4f, fall %.4f)" $pin \
            [expr {1e15 * [dict get $value capacitance]}] [expr {1e15 * [dict get $value rise]}] [expr {1e15 * [dict get $value fall]}]]
    }
    set steps [dict get $result steps]
    puts [format "  step check at %.4g ns: %d steps against %d, at most %.3f%% apart (%s of %s %s at %.4g fF)" \
        [expr {1e9 * [dict get $steps slew]}] [dict get $steps steps] [dict get $steps fine_steps] \
        [expr {100 * [dict get $steps difference]}] [dict get $steps quantity] [dict get $steps arc] [dict get $steps edge] \
        [expr {1e15 * [dict get $steps load]}]]
    ::abmis::report::stage_minutes $here "nldm $cell $corner"
}
