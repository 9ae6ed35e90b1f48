namespace eval ::abmis::truth {
    namespace export stage load_result sizes plan pool
}

# DEVICE SET

# Sizes of the device set in seed order, and with method B's partners after
# them, so that adding a partner moves no earlier seed. Method A runs the
# device set alone.
proc ::abmis::truth::sizes {{partners 0}} {
    set sets [list [::abmis::config::value devices device_set]]
    if {$partners} {
        lappend sets [::abmis::config::value truth partners]
    }
    set sizes {}
    foreach devices $sets {
        dict for {device spec} $devices {
            foreach size [dict get $spec sizes] {
                lassign $size width length
                lappend sizes [list $device [dict get $spec type] [dict get $spec rating] $width $length ${device}_${width}_$length]
            }
        }
    }
    return $sizes
}

# TRUTH BENCH

# Ground every terminal, since only the delvto that each instance drew
# while the deck was parsed is read back.
proc ::abmis::truth::deck {kit device width length count seed} {
    set devices {}
    set readback {}
    for {set index 0} {$index < $count} {incr index} {
        lappend devices "xdevice_$index drain 0 0 0 sky130_fd_pr__$device w=$width l=$length"
        lappend readback "let delvto\[$index\] = [::abmis::deck::inner xdevice_$index $device]\[delvto\]"
    }
    set fields [::abmis::deck::header $kit statistical $seed 25]
    dict set fields device $device
    dict set fields width $width
    dict set fields length $length
    dict set fields count $count
    dict set fields devices [join $devices \n]
    dict set fields readback [join $readback \n]
    dict set fields data delvto.txt
    return [::abmis::deck::fill truth $fields]
}

proc ::abmis::truth::result_file {} {
    return [file join $::abmis::root build truth sigmas.tcl]
}

# SESSIONS

proc ::abmis::truth::cell_sizes {} {
    set cells {}
    dict for {device spec} [::abmis::config::value devices cell_devices] {
        foreach size [dict get $spec sizes] {
            lappend cells [list $device {*}$size]
        }
    }
    return $cells
}

# Split each size into sessions of nearly equal counts, none above
# session_instances. Seed indices run on through every session of every
# size, so each session draws its own devices.
proc ::abmis::truth::plan {settings} {
    set per [dict get $settings session_instances]
    set cells [cell_sizes]
    set sizes {}
    set needed 0
    foreach size [sizes 1] {
        lassign $size device type rating width length job
        set kind [expr {[list $device $width $length] in $cells ? "cell" : "study"}]
        set total [dict get $settings ${kind}_instances]
        set parts [expr {($total + $per - 1) / $per}]
        lappend sizes [list $size $total $parts]
        incr needed $parts
    }

    # Seed indices
    set stride [::abmis::config::value seeds stride]
    if {$needed > $stride} {
        return -code error "abmis: config/truth.tcl asks for $needed truth sessions, more than the $stride seed indices\
            a stage has in config/seeds.tcl; raise session_instances or lower study_instances or cell_instances"
    }

    # Sessions in seed order
    set sessions {}
    set index 0
    foreach entry $sizes {
        lassign $entry size total parts
        lassign $size device type rating width length job
        for {set part 0} {$part < $parts} {incr part} {
            set count [expr {$total / $parts + ($part < $total % $parts ? 1 : 0)}]
            lappend sessions [dict create job $job name ${job}_$part device $device width $width length $length \
                count $count seed [::abmis::session::seed truth $index]]
            incr index
        }
    }
    return $sessions
}

# Pool a size's sessions
proc ::abmis::truth::pool {job folders counts} {
    set values {}
    foreach folder $folders count $counts {
        set table [::abmis::session::read_table truth/$job [file join $folder delvto.txt] -columns 1 -rows $count]
        lappend values {*}[::abmis::finite [::abmis::session::column $table delvto] "truth $job delvto"]
    }
    return $values
}

# TRUTH STAGE

proc ::abmis::truth::stage {kit} {
    ::abmis::session::ready ngspice
    set settings [::abmis::config::load truth]
    set plan [plan $settings]
    set here [::abmis::session::claim truth]
    file delete [result_file]
    ::abmis::kit::check_sizes $kit [::abmis::config::value devices device_set]
    ::abmis::kit::check_sizes $kit [dict get $settings partners]

    # Sessions
    set sessions [lmap session $plan {
        list truth [dict get $session name] [deck $kit [dict get $session device] [dict get $session width] \
            [dict get $session length] [dict get $session count] [dict get $session seed]] [dict get $session count]
    }]
    set folders [::abmis::session::run_many $sessions [::abmis::session::width]]

    # Sigma of each size
    set results {}
    foreach size [sizes 1] {
        lassign $size device type rating width length job
        set parts {}
        set counts {}
        set seeds {}
        foreach session $plan folder $folders {
            if {[dict get $session job] eq $job} {
                lappend parts $folder
                lappend counts [dict get $session count]
                lappend seeds [dict get $session seed]
            }
        }
        set values [pool $job $parts $counts]
        dict set results $job [dict merge [summary $device $width $length $values [dict get $settings interval_level]] \
            [dict create sessions [llength $parts] seeds $seeds]]
    }
    ::abmis::session::print_minutes $here "truth stage"
    ::abmis::publish [result_file] "[list set results $results]\n"
    ::abmis::session::complete $here
    return $results
}

proc ::abmis::truth::summary {device width length values level} {
    set count [llength $values]
    set sigma [::abmis::stats::sigma $values]
    lassign [::abmis::stats::sigma_interval $sigma $count $level] low high
    return [dict create device $device width $width length $length count $count \
        mean [::math::statistics::mean $values] sigma $sigma low $low high $high level $level]
}

proc ::abmis::truth::load_result {} {
    return [::abmis::config::read_result [result_file] results "truth sigmas" truth]
}
