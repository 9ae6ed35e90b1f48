# STEP CHECK

# Every group at the smallest and the largest slew of the first load band.
# The smallest slew gives the fastest edges, and the largest the longest
# window for an output edge that an inner stage keeps fast. Disable groups
# run at the smallest load alone, as in their tables.
proc ::abmis::nldm::step_check {kit cell corner_name corner arcs slews loads context} {
    set settings [dict get $context settings]
    set band [lindex [bands $loads [dict get $settings load_band_ratio]] 0]
    set band_loads [lmap index $band {lindex $loads $index}]
    set transistors [dict get [::abmis::kit::cell_netlist $kit $cell] transistors]
    lassign [split_disable [groups_of $arcs]] driven disabled
    set sets {}
    foreach batch [batches $driven $band_loads $transistors] {
        lappend sets $batch $band_loads
    }
    foreach batch [batches $disabled [lrange $loads 0 0] $transistors] {
        lappend sets $batch [lrange $loads 0 0]
    }
    set ends [lsort -real -unique [list [lindex $slews 0] [lindex $slews end]]]
    set steps [context_steps $context $corner_name]
    set fine [expr {$steps * [dict get $settings step_check_factor]}]
    set jobs {}
    foreach {batch batch_loads} $sets {
        set index [expr {[llength $jobs] / 2}]
        foreach count [list $steps $fine] {
            lappend jobs [dict create batch $batch slews $ends loads $batch_loads tag steps_${count}_$index steps $count]
        }
    }
    set results [resolved_grids $kit $cell $corner_name $corner $jobs $context]

    set compared {}
    foreach {batch batch_loads} $sets {coarse finer} $results {
        foreach group $batch coarse_result $coarse fine_result $finer {
            set edge [dict get $group case output]
            foreach slew $ends slew_index [range [llength $ends]] {
                foreach quantity {delay transition} {
                    foreach load $batch_loads value [dict get $coarse_result $edge $quantity $slew_index] \
                        fine_value [dict get $fine_result $edge $quantity $slew_index] {
                        if {$value ne {}} {
                            lappend compared [dict create arc [arc_name [dict get $group arc]] edge $edge slew $slew load $load \
                                quantity $quantity value $value fine_value $fine_value]
                        }
                    }
                }
            }
        }
    }
    set check [dict merge [largest_difference $compared [step_floor $settings]] \
        [dict create slews $ends steps $steps fine_steps $fine]]
    step_verdict $check [dict get $settings step_check_limit] "$cell $corner_name"
    return $check
}

# The step check's absolute floor, the between-point floor in the
# proportion of the two relative limits. At the largest slew some delays
# lie within a picosecond of zero, where a relative difference says
# nothing. In the first try at mux2i_1 of run 'full build on 8 cores,
# 2026-12-22, commits 052c437 to 8e72651', at 1.80 V, one gave -0.011 ps
# against 0.0015 ps.
proc ::abmis::nldm::step_floor {settings} {
    return [expr {[dict get $settings between_limit_s] * [dict get $settings step_check_limit] / [dict get $settings between_limit]}]
}

# Furthest comparison. A difference within the absolute floor counts as
# none, since a delay near zero has no relative difference to speak of.
proc ::abmis::nldm::largest_difference {comparisons {floor 0.0}} {
    if {![llength $comparisons]} {
        return -code error "abmis: step check: nothing to compare"
    }
    set largest {}
    foreach comparison $comparisons {
        lassign [::abmis::finite [list [dict get $comparison value] [dict get $comparison fine_value]] "step check"] value fine_value
        set absolute [expr {abs($value - $fine_value)}]
        if {$absolute <= $floor} {
            set difference 0.0
        } elseif {$fine_value == 0} {
            return -code error "abmis: step check: the finer run gives 0 for [dict get $comparison value], no relative difference"
        } else {
            set difference [expr {$absolute / abs($fine_value)}]
        }
        if {$largest eq {} || $difference > [dict get $largest difference]} {
            set largest [dict merge $comparison [list difference $difference absolute $absolute]]
        }
    }
    return $largest
}

proc ::abmis::nldm::step_verdict {check limit label} {
    if {[dict get $check difference] > $limit} {
        return -code error [format "abmis: nldm %s: %d steps give a %s of %.4g s against %.4g s at %d steps, %.2f%% apart (limit %.2f%%), at a slew of %.4g s" \
            $label [dict get $check steps] [dict get $check quantity] [dict get $check value] [dict get $check fine_value] \
            [dict get $check fine_steps] [expr {100 * [dict get $check difference]}] [expr {100 * $limit}] [dict get $check slew]]
    }
}
