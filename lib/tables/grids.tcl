# TABLE SESSIONS

# Groups of one input edge
proc ::abmis::nldm::groups_of {arcs} {
    set groups {}
    foreach arc $arcs {
        foreach case [dict get $arc cases] {
            lappend groups [dict create arc $arc state [dict get $case state] case $case]
        }
    }
    return $groups
}

# Each timing type takes sessions of its own, since a disable settles on
# the pull resistor and an enable carries a history, and a shared window
# would give the other edges too coarse a step.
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
    return [expr {[settle_transitions $context] * ([dict get $context transition] + [dict get $context slope] * $largest)}]
}

# The steps of the table runs, or else the corner's
proc ::abmis::nldm::context_steps {context corner_name} {
    if {[dict exists $context steps]} {
        return [dict get $context steps]
    }
    return [step_count [dict get $context settings] $corner_name]
}

proc ::abmis::nldm::settle_transitions {context} {
    set cells [dict get $context settings settle_cells]
    if {[dict exists $context cell] && [dict exists $cells [dict get $context cell]]} {
        return [dict get $cells [dict get $context cell]]
    }
    return [dict get $context settings settle_transitions]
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
        lappend instances [instance $kit $cell [copy_name $index $load_index] [dict merge $connections [list [dict get $arc output] $out]]]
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

# Cell copy of a group and load, whose instance is x followed by this name
proc ::abmis::nldm::copy_name {index load_index} {
    return g${index}_$load_index
}

# An enable edge follows a real disable and a pull of Z to the other rail,
# because an initial condition on Z alone leaves the inner nodes at their
# leakage level.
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

# Related pin waveform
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

# Batch deck and run plan. Extras may name the library mode and seed of the
# session and control lines to run before the first transient, and may give
# shifts, for each copy of a group the delvto steps of its transistors as
# member, device and step, and window_loads, the loads that size the window
# in place of the copies' own.
proc ::abmis::nldm::grid_deck {kit cell corner_name corner batch slews loads context steps attempt {extras {}}} {
    set thresholds [dict get $context thresholds]
    set vdd [dict get $corner vdd]
    set shifts [expr {[dict exists $extras shifts] ? [dict get $extras shifts] : {}}]
    set window_loads [expr {[dict exists $extras window_loads] ? [dict get $extras window_loads] : $loads}]

    # Copies and loads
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
        set settle [expr {max($settle, [settle $group $window_loads $context])}]
    }
    # Sources
    set history [history $batch $window_loads $vdd $context]
    foreach group $batch index [range [llength $batch]] {
        lassign [input_points [dict get $group case] [lindex $slews 0] $vdd $history $thresholds] start full points
        lappend sources "vin_$index in_$index 0 pwl([pwl $points])"
    }
    lappend conditions {*}[dict get $history lines]
    if {[dict get [lindex $batch 0] arc timing_type] eq "three_state_disable"} {
        set settings [dict get $context settings]
        lappend conditions ".option reltol=[dict get $settings disable_reltol] abstol=[dict get $settings disable_abstol]"
    }
    set transistors [expr {[llength $batch] * [llength $loads] * [dict get [::abmis::kit::cell_netlist $kit $cell] transistors]}]

    # One transient a slew
    set runs {}
    set plan {}
    foreach slew $slews slew_index [range [llength $slews]] {
        set alters {}
        set window 0.0
        set active {}
        foreach group $batch index [range [llength $batch]] {
            set case [dict get $group case]
            lassign [input_points $case $slew $vdd $history $thresholds] start full points
            if {[dict exists $extras marks]} {
                set points [with_marks $points [dict get $extras marks]]
            }
            lappend alters vin_$index $points
            set window [expr {max($window, $start + 2.0 * $full + $settle * 2 ** $attempt)}]
            lappend active $index $case
        }
        set file run_$slew_index.txt
        set after [dict get $history length]
        lappend runs {*}[run_lines $alters $window [expr {($window - $after) / $steps}] $file $vectors]
        lappend plan [list $slew_index $file $window $after $active]
    }
    set extras [dict merge {mode nominal seed {} before {}} $extras]
    if {[dict get $extras seed] eq {} && [dict exists $context seed]} {
        dict set extras seed [dict get $context seed]
    }
    set fields [fields $kit arc $cell $corner_name $corner [dict get $extras mode] [dict get $extras seed]]
    set runs [concat [dict get $extras before] [shift_lines [llength $batch] $shifts] $runs]
    dict set fields sources [join $sources \n]
    dict set fields instances [join $instances \n]
    dict set fields loads [join $load_lines \n]
    dict set fields conditions [join $conditions \n]
    dict set fields runs [join $runs \n]
    return [list [::abmis::deck::fill cell_transient $fields] $transistors $plan]
}

# Only an output that has not crossed inside its window lengthens the
# window. Any other measurement error fails the stage.
proc ::abmis::nldm::grids {kit cell corner_name corner jobs context} {
    return [lindex [window_grids $kit $cell $corner_name $corner $jobs $context] 0]
}

# Results, and the run plan and window attempt that gave each. A job may
# name the attempt it starts from.
proc ::abmis::nldm::window_grids {kit cell corner_name corner jobs context} {
    set settings [dict get $context settings]
    set vdd [dict get $corner vdd]
    set results [lrepeat [llength $jobs] {}]
    set kept_plans [lrepeat [llength $jobs] {}]
    set kept_attempts [lrepeat [llength $jobs] {}]
    set waiting [range [llength $jobs]]
    for {set attempt 0} {$attempt <= [dict get $settings window_retries]} {incr attempt} {
        set sessions {}
        set plans {}
        foreach index $waiting {
            set job [lindex $jobs $index]
            set extras [dict merge [expr {[dict exists $job session] ? [dict get $job session] : {}}] \
                [dict filter $job key shifts window_loads marks]]
            lassign [grid_deck $kit $cell $corner_name $corner [dict get $job batch] [dict get $job slews] \
                [dict get $job loads] $context [job_steps $job $context $corner_name] [job_attempt $job $attempt] $extras] deck transistors plan
            lappend sessions [list [dict get $context stage] [dict get $context prefix]/[dict get $job tag] $deck $transistors]
            lappend plans $plan
        }
        # Run
        set folders [::abmis::session::run_many $sessions [::abmis::session::width]]

        # Measure or retry
        set next {}
        set failures {}
        foreach index $waiting folder $folders plan $plans {
            set job [lindex $jobs $index]
            set name [dict get $context stage]/[dict get $context prefix]/[dict get $job tag]
            try {
                lset results $index [measure_runs $name $folder $plan [dict get $job batch] \
                    [dict get $job loads] $vdd [dict get $context thresholds] $settings]
                lset kept_plans $index $plan
                lset kept_attempts $index [job_attempt $job $attempt]
            } trap {ABMIS UNCROSSED} message {
                report_retry $name $message "settle time"
                lappend next $index
                lappend failures $message
            }
        }
        if {![llength $next]} {
            return [list $results $kept_plans $kept_attempts]
        }
        set waiting $next
    }
    return -code error "abmis: [dict get $context stage] $cell $corner_name: [join $failures {; }] after [expr {[dict get $settings window_retries] + 1}] windows"
}

proc ::abmis::nldm::job_steps {job context corner_name} {
    if {[dict exists $job steps]} {
        return [dict get $job steps]
    }
    return [context_steps $context $corner_name]
}

proc ::abmis::nldm::job_attempt {job attempt} {
    return [expr {$attempt + ([dict exists $job attempt] ? [dict get $job attempt] : 0)}]
}

# EDGE RESOLUTION

# Table runs. Where an output edge spans fewer than edge_steps steps of its
# run, the copies of that slew run again in the same window and step, with
# collinear points added to every input ramp around their edges, edge_steps
# of them over each coarse edge's transition. ngspice takes a time point at
# each ramp point and shortens its step after it, so the edges are resolved
# without refining the whole window. A slow input ramp fills the window,
# and a cell whose output stage follows an inner stage still switches in a
# fraction of it. Sigma runs stay out, since their copies share draws and
# read-backs within one session.
proc ::abmis::nldm::resolved_grids {kit cell corner_name corner jobs context} {
    lassign [window_grids $kit $cell $corner_name $corner $jobs $context] results plans attempts
    set edge_steps [dict get $context settings edge_steps]
    set finer {}
    set targets {}
    foreach job $jobs measured $results plan $plans attempt $attempts index [range [llength $jobs]] {
        set steps [job_steps $job $context $corner_name]
        foreach item $plan {
            lassign $item slew_index file window after
            set step [expr {($window - $after) / $steps}]
            lassign [coarse_edges $measured $slew_index $step $edge_steps] group_indices load_indices fastest edges
            if {![llength $group_indices]} {
                continue
            }
            set marks [edge_marks $edges $edge_steps $after $window]
            set window_loads [expr {[dict exists $job window_loads] ? [dict get $job window_loads] : [dict get $job loads]}]
            lappend finer [dict create batch [lmap group_index $group_indices {lindex [dict get $job batch] $group_index}] \
                slews [list [lindex [dict get $job slews] $slew_index]] loads [lmap load_index $load_indices {lindex [dict get $job loads] $load_index}] \
                window_loads $window_loads steps $steps attempt $attempt marks $marks tag [dict get $job tag]_edge$slew_index]
            lappend targets [list $index $slew_index $group_indices $load_indices]
            puts [format "  edge run: job %s at %.4g ns: the fastest edge spans %.2f steps; %d groups at %d loads run again with %d ramp points around their edges" \
                [dict get $context stage]/[dict get $context prefix]/[dict get $job tag] [expr {1e9 * [lindex [dict get $job slews] $slew_index]}] \
                [expr {$fastest / $step}] [llength $group_indices] [llength $load_indices] [llength $marks]]
            flush stdout
        }
    }
    if {![llength $finer]} {
        return $results
    }
    set fine_results [window_grids $kit $cell $corner_name $corner $finer $context]
    foreach target $targets fine [lindex $fine_results 0] job $finer {
        lassign $target index slew_index group_indices load_indices
        shrunk_edges [lindex $results $index] $fine $slew_index $group_indices $load_indices \
            [dict get $context stage]/[dict get $context prefix]/[dict get $job tag]
        lset results $index [replace_entries [lindex $results $index] $fine $slew_index $group_indices $load_indices]
    }
    return $results
}

# Groups and loads of one slew whose output edge spans fewer than
# edge_steps steps, the fastest such edge, and each such edge as its 50%
# crossing and transition
proc ::abmis::nldm::coarse_edges {measured slew_index step edge_steps} {
    set group_indices {}
    set load_indices {}
    set fastest {}
    set edges {}
    foreach result $measured group_index [range [llength $measured]] {
        dict for {edge values} $result {
            set row [dict get $values transition $slew_index]
            foreach transition $row delay [dict get $values delay $slew_index] load_index [range [llength $row]] {
                if {$transition eq {} || $transition >= $edge_steps * $step} {
                    continue
                }
                lappend group_indices $group_index
                lappend load_indices $load_index
                lappend edges [list [expr {[dict get $values input $slew_index] + $delay}] $transition]
                if {$fastest eq {} || $transition < $fastest} {
                    set fastest $transition
                }
            }
        }
    }
    return [list [lsort -integer -unique $group_indices] [lsort -integer -unique $load_indices] $fastest $edges]
}

# Times around each coarse edge, from two transitions before its 50%
# crossing to two after, edge_steps to a transition, inside the run
proc ::abmis::nldm::edge_marks {edges edge_steps after window} {
    set marks {}
    set closest {}
    foreach edge $edges {
        lassign $edge middle transition
        set spacing [expr {$transition / $edge_steps}]
        if {$closest eq {} || $spacing < $closest} {
            set closest $spacing
        }
        for {set index [expr {-2 * $edge_steps}]} {$index <= 2 * $edge_steps} {incr index} {
            set mark [expr {$middle + $index * $spacing}]
            if {$mark > $after && $mark < $window} {
                lappend marks $mark
            }
        }
    }
    return [thinned [lsort -real $marks] [expr {0.5 * $closest}]]
}

# Marks at least the gap apart, the first of each cluster kept
proc ::abmis::nldm::thinned {marks gap} {
    set kept {}
    foreach mark $marks {
        if {![llength $kept] || $mark - [lindex $kept end] >= $gap} {
            lappend kept $mark
        }
    }
    return $kept
}

# A finer run whose edge comes out under half its coarse transition was
# marked for an edge it did not have, and fails.
proc ::abmis::nldm::shrunk_edges {measured fine slew_index group_indices load_indices job} {
    foreach group_index $group_indices values $fine {
        dict for {edge finer} $values {
            foreach load_index $load_indices transition [dict get $finer transition 0] {
                set coarse [lindex [dict get [lindex $measured $group_index] $edge transition $slew_index] $load_index]
                if {$transition ne {} && $transition < 0.5 * $coarse} {
                    return -code error [format "abmis: job %s: an output edge of %.4g s in the coarse run gives %.4g s with ramp points around it" \
                        $job $coarse $transition]
                }
            }
        }
    }
}

# Ramp points with collinear points added at the marks
proc ::abmis::nldm::with_marks {points marks} {
    set result {}
    foreach {time value} $points {next_time next_value} [lrange $points 2 end] {
        lappend result $time $value
        if {$next_time eq {}} {
            break
        }
        foreach mark $marks {
            if {$mark - $time > [apart $time] && $next_time - $mark > [apart $next_time]} {
                lappend result $mark [expr {$value + ($next_value - $value) * ($mark - $time) / ($next_time - $time)}]
            }
        }
    }
    set last [lindex $points end-1]
    foreach mark $marks {
        if {$mark - $last > [apart $last]} {
            lappend result $mark [lindex $points end]
        }
    }
    return $result
}

# Closer than this to a ramp point, a mark would print as the same time.
proc ::abmis::nldm::apart {time} {
    return [expr {1e-7 * max(abs($time), 1e-12)}]
}

# Finer entries in place of a slew's coarse ones
proc ::abmis::nldm::replace_entries {measured fine slew_index group_indices load_indices} {
    foreach group_index $group_indices values $fine {
        set result [lindex $measured $group_index]
        dict for {edge finer} $values {
            foreach quantity {delay transition} {
                set row [dict get $result $edge $quantity $slew_index]
                foreach load_index $load_indices value [dict get $finer $quantity 0] {
                    lset row $load_index $value
                }
                dict set result $edge $quantity $slew_index $row
            }
        }
        lset measured $group_index $result
    }
    return $measured
}

# Delays and transitions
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
            dict set result $out_edge input $slew_index $input_time
            dict set result $out_edge start $start
            lset results $index $result
        }
    }
    return $results
}

# TABLES OF A CELL

# Tables of every arc. A disable group runs at the disable load alone, the
# smallest load of the grid unless given, and its row repeats that value
# along the load axis, as the kit's tables do: once the driver is off, a
# larger load only adds the pull resistor's own RC.
proc ::abmis::nldm::cell_tables {kit cell corner_name corner arcs slews loads context tag {disable_load {}}} {
    set groups [groups_of $arcs]
    set measured [lrepeat [llength $groups] {}]
    set transistors [dict get [::abmis::kit::cell_netlist $kit $cell] transistors]
    if {$disable_load eq {}} {
        set disable_load [lindex $loads 0]
    }
    lassign [split_disable $groups] driven disabled
    set jobs {}
    foreach band [bands $loads [dict get $context settings load_band_ratio]] {
        set band_loads [lmap index $band {lindex $loads $index}]
        foreach batch [batches $driven $band_loads $transistors] {
            lappend jobs [dict create batch $batch slews $slews loads $band_loads tag ${tag}_[llength $jobs]]
        }
    }
    foreach batch [batches $disabled [list $disable_load] $transistors] {
        lappend jobs [dict create batch $batch slews $slews loads [list $disable_load] tag ${tag}_[llength $jobs]]
    }
    # Run every band
    foreach job $jobs results [resolved_grids $kit $cell $corner_name $corner $jobs $context] {
        foreach group [dict get $job batch] result $results {
            set index [lsearch -exact $groups $group]
            lset measured $index [join_band [lindex $measured $index] $result]
        }
    }

    # Tables by arc
    set all_tables {}
    foreach arc $arcs {
        set tables {}
        foreach group $groups result $measured {
            if {[dict get $group arc] ne $arc} {
                continue
            }
            dict for {edge values} $result {
                if {[dict get $arc timing_type] eq "three_state_disable"} {
                    dict set tables cell_$edge [dict create values [lmap row [by_index [dict get $values delay]] {
                        lrepeat [llength $loads] [lindex $row 0]
                    }]]
                } else {
                    dict set tables cell_$edge [dict create values [by_index [dict get $values delay]]]
                    dict set tables ${edge}_transition [dict create values [by_index [dict get $values transition]]]
                }
                dict set tables start_$edge [dict get $values start]
            }
        }
        lappend all_tables $tables
    }
    return $all_tables
}

# Groups that drive their output, and disable groups
proc ::abmis::nldm::split_disable {groups {path arc}} {
    set driven {}
    set disabled {}
    foreach group $groups {
        if {[dict get $group {*}$path timing_type] eq "three_state_disable"} {
            lappend disabled $group
        } else {
            lappend driven $group
        }
    }
    return [list $driven $disabled]
}

# Each band runs in its own window, so that a small load's fast edge is
# not sampled on the step of a large load's slow one.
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

# Join load bands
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
