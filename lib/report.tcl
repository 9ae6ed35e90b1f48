namespace eval ::abmis::report {
    namespace export threshold budget stage_minutes
}

# STAGE TIME

proc ::abmis::report::stage_minutes {stage pattern label} {
    lassign [::abmis::session::minutes $stage $pattern] count minutes
    puts [format "%s: %d sessions, %.2f core-minutes" $label $count $minutes]
}

# Core-minutes of the sessions under build/run, as a Markdown table
proc ::abmis::report::budget {stages} {
    puts "| stage | sessions | core-minutes |"
    puts "|---|---|---|"
    set total 0.0
    set sessions 0
    foreach stage $stages {
        lassign [::abmis::session::minutes $stage] count minutes
        puts [format "| %s | %d | %.2f |" $stage $count $minutes]
        set total [expr {$total + $minutes}]
        incr sessions $count
    }
    puts [format "| total | %d | %.2f |" $sessions $total]
}

# THRESHOLDS AND SUPPLIES

proc ::abmis::report::threshold {kit} {
    set results [::abmis::threshold::measure $kit]
    set criterion [::abmis::config::value devices threshold]
    puts [format "constant-current thresholds at VDS = %g V, %g A per square (section %s)" \
        [dict get $criterion vds] [dict get $criterion current_per_square] [::abmis::kit::section $kit nominal]]
    set values {}
    foreach result $results {
        puts [format "  %-14s %5.2f/%-5.2f  %.4f V" [dict get $result device] \
            [dict get $result width] [dict get $result length] [dict get $result threshold]]
        lappend values [dict get $result threshold]
    }

    set rule [::abmis::config::value devices supplies]
    lassign [::abmis::threshold::supplies $values $rule] near sub
    puts [format "largest threshold %.4f V: near-threshold supply %s V (rounded up to %g V)" \
        [tcl::mathfunc::max {*}$values] $near [dict get $rule near_round]]
    puts [format "sub-threshold supply %s V (%g of %s V, rounded down to %g V)" \
        $sub [dict get $rule sub_share] $near [dict get $rule sub_round]]

    ::abmis::write_file [::abmis::threshold::supplies_file] \
        "[list set thresholds $results]\n[list set near $near]\n[list set sub $sub]\n"

    stage_minutes threshold * "threshold stage"
    set problems [::abmis::threshold::rule_check $near $sub [::abmis::config::value corners corners]]
    if {[llength $problems]} {
        return -code error "abmis threshold: supplies do not follow the measured thresholds: [join $problems {; }]"
    }
    puts "corners follow the rule"
}
