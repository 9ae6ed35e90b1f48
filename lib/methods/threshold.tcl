namespace eval ::abmis::threshold {
    namespace export stage measure readings supplies rule_check lookup slope
}

# THRESHOLD BENCH

# Put the pMOS source and body on the swept node with the gate at ground,
# so the same sweep gives VGS = -vgate and VDS = -vds. Callers that give
# runs of their own find device INDEX as xdevice_INDEX and its current as
# i(vdrain_INDEX).
proc ::abmis::threshold::deck {kit devices settings {runs {}}} {
    set vds [dict get $settings vds]
    set lines {}
    set currents {}
    set index 0
    dict for {device spec} $devices {
        foreach size [dict get $spec sizes] {
            lassign $size width length
            set source vdrain_$index
            if {[dict get $spec type] eq "n"} {
                lappend lines "$source drain_$index 0 $vds"
                lappend lines "xdevice_$index drain_$index gate 0 0 sky130_fd_pr__$device w=$width l=$length"
            } else {
                lappend lines "$source drain_$index gate -$vds"
                lappend lines "xdevice_$index drain_$index 0 gate gate sky130_fd_pr__$device w=$width l=$length"
            }
            lappend currents "i($source)"
            incr index
        }
    }
    if {![llength $runs]} {
        set runs [list "dc vgate 0 [dict get $settings sweep_stop] [dict get $settings sweep_step]" \
            "wrdata threshold.txt [join $currents]"]
    }
    set fields [::abmis::deck::header $kit nominal [::abmis::session::seed threshold 0] 25]
    dict set fields devices [join $lines \n]
    dict set fields runs [join $runs \n]
    return [list [::abmis::deck::fill threshold $fields] $index]
}

# Sweep interval where the current first reaches the target
proc ::abmis::threshold::passing {voltages currents target label} {
    set previous_voltage {}
    foreach voltage $voltages current $currents {
        set current [expr {abs($current)}]
        if {$previous_voltage ne {} && $previous_current < $target && $current >= $target} {
            if {$previous_current <= 0} {
                return -code error "abmis: $label: current $previous_current at $previous_voltage V has no logarithm"
            }
            return [list $previous_voltage $previous_current $voltage $current]
        }
        set previous_voltage $voltage
        set previous_current $current
    }
    return -code error "abmis: $label: the current never reaches [format %.3g $target] A in the sweep"
}

# Criterion crossing in log current
proc ::abmis::threshold::crossing {voltages currents target} {
    lassign [passing $voltages $currents $target threshold] low_voltage low_current high_voltage high_current
    set share [expr {log($target / $low_current) / log($high_current / $low_current)}]
    return [expr {$low_voltage + $share * ($high_voltage - $low_voltage)}]
}

# Subthreshold slope as n U_T
proc ::abmis::threshold::slope {voltages currents target} {
    lassign [passing $voltages $currents $target "subthreshold slope"] low_voltage low_current high_voltage high_current
    return [expr {($high_voltage - $low_voltage) / log($high_current / $low_current)}]
}

# Thresholds, and n U_T when asked. The slope is read a decade below the
# criterion current, in the weak inversion where the cells switch near
# threshold.
proc ::abmis::threshold::readings {kit devices stage job slopes} {
    set settings [::abmis::config::value devices threshold]
    lassign [deck $kit $devices $settings] text count

    # Run the sweep
    set here [::abmis::session::run $stage $job $text $count]
    set rows [expr {int(round([dict get $settings sweep_stop] / [dict get $settings sweep_step])) + 1}]
    set table [::abmis::session::read_table $stage/$job [file join $here threshold.txt] -columns $count -rows $rows]
    set voltages [::abmis::session::column $table v-sweep]

    # Threshold of each size
    set results {}
    set index 0
    dict for {device spec} $devices {
        foreach size [dict get $spec sizes] {
            lassign $size width length
            set currents [::abmis::session::column $table i(vdrain_$index)]
            set target [expr {[dict get $settings current_per_square] * $width / $length}]
            set entry [dict create device $device type [dict get $spec type] width $width length $length \
                threshold [crossing $voltages $currents $target]]
            if {$slopes} {
                dict set entry n_ut [slope $voltages $currents [expr {$target / 10.0}]]
            }
            lappend results $entry
            incr index
        }
    }
    return $results
}

# Measure device thresholds
proc ::abmis::threshold::measure {kit {devices {}} {stage threshold} {job nominal}} {
    if {$devices eq {}} {
        set devices [::abmis::config::value devices cell_devices]
    }
    return [readings $kit $devices $stage $job 0]
}

# Threshold of one device size among measured entries, or nothing
proc ::abmis::threshold::lookup {measured device width length} {
    foreach entry $measured {
        if {[dict get $entry device] eq $device && abs([dict get $entry width] - $width) < 1e-9
                && abs([dict get $entry length] - $length) < 1e-9} {
            return [dict get $entry threshold]
        }
    }
    return {}
}

# SUPPLY RULE

# Round the near supply up and the sub supply down, each with a 1e-9 V
# guard so that a value sitting on a step does not move by floating-point
# noise.
proc ::abmis::threshold::supplies {thresholds rule} {
    if {[llength $thresholds] == 0} {
        return -code error "abmis: supply rule: no thresholds"
    }
    foreach value $thresholds {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "abmis: supply rule: threshold '$value' is not a positive number"
        }
    }
    set largest [tcl::mathfunc::max {*}$thresholds]
    set near_step [dict get $rule near_round]
    set sub_step [dict get $rule sub_round]
    set near [expr {$near_step * ceil($largest / $near_step - 1e-9)}]
    set sub [expr {$sub_step * floor([dict get $rule sub_share] * $near / $sub_step + 1e-9)}]
    return [list [format %.3f $near] [format %.3f $sub]]
}

# Corners against the rule
proc ::abmis::threshold::rule_check {near sub corners} {
    set problems {}
    dict for {name corner} $corners {
        set role [dict get $corner role]
        if {$role eq "near_threshold" && abs([dict get $corner vdd] - $near) > 1e-6} {
            lappend problems "corner $name has vdd [dict get $corner vdd], the rule gives $near"
        }
        if {$role eq "sub_threshold" && abs([dict get $corner vdd] - $sub) > 1e-6} {
            lappend problems "corner $name has vdd [dict get $corner vdd], the rule gives $sub"
        }
    }
    return $problems
}

# STAGE

# Delete the old supplies as soon as the folder is claimed, so a failed run
# leaves no file that make could take as built.
proc ::abmis::threshold::stage {kit} {
    ::abmis::session::ready ngspice
    set here [::abmis::session::claim threshold]
    set file [::abmis::config::supplies_file]
    file delete $file

    # Measure and apply the rule
    set readings [readings $kit [::abmis::config::value devices cell_devices] threshold nominal 1]
    set results [lmap entry $readings {dict remove $entry n_ut}]
    set slopes [lmap entry $readings {dict filter $entry key device width length n_ut}]
    set rule [::abmis::config::value devices supplies]
    lassign [supplies [lmap result $results {dict get $result threshold}] $rule] near sub
    ::abmis::session::print_minutes $here "threshold stage"

    # Check corners and publish
    set problems [rule_check $near $sub [::abmis::config::value corners corners]]
    set result [dict create section [::abmis::kit::section $kit nominal] thresholds $results slopes $slopes near $near sub $sub \
        rule $rule problems $problems]
    if {[llength $problems]} {
        return -code error -errorcode [list ABMIS CHECKS $result] \
            "abmis threshold: the configured supplies do not follow the measured thresholds: [join $problems {; }]"
    }
    ::abmis::publish $file "[list set thresholds $results]\n[list set slopes $slopes]\n[list set near $near]\n[list set sub $sub]\n"
    ::abmis::session::complete $here
    return $result
}
