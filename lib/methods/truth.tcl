namespace eval ::abmis::truth {
    namespace export stage load_result sizes
}

# DEVICE SET

# Sizes in seed order
proc ::abmis::truth::sizes {} {
    set sizes {}
    dict for {device spec} [::abmis::config::value devices device_set] {
        foreach size [dict get $spec sizes] {
            lassign $size width length
            lappend sizes [list $device [dict get $spec type] [dict get $spec rating] $width $length ${device}_${width}_$length]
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

proc ::abmis::truth::stage {kit} {
    ::abmis::session::ready ngspice
    set here [::abmis::session::claim truth]
    file delete [result_file]
    set devices [::abmis::config::value devices device_set]
    ::abmis::kit::check_sizes $kit $devices
    set settings [::abmis::config::load truth]
    set count [dict get $settings devices_per_size]

    # One session a size
    set sessions {}
    set index 0
    foreach size [sizes] {
        lassign $size device type rating width length job
        lappend sessions [list truth $job [deck $kit $device $width $length $count [::abmis::session::seed truth $index]] $count]
        incr index
    }
    set folders [::abmis::session::run_many $sessions [::abmis::session::width]]

    # Sigma of each size
    set results {}
    foreach size [sizes] folder $folders {
        lassign $size device type rating width length job
        set table [::abmis::session::read_table truth/$job [file join $folder delvto.txt] -columns 1 -rows $count]
        set values [::abmis::finite [::abmis::session::column $table delvto] "truth $job delvto"]
        dict set results $job [summary $device $width $length $values [dict get $settings interval_level]]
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
