namespace eval ::abmis::report {
    namespace export threshold budget stage_minutes
}

# STAGE TIME

# The sessions of one claimed run folder, complete or not
proc ::abmis::report::stage_minutes {here label} {
    set count 0
    set seconds 0.0
    foreach file [::abmis::session::cost_files $here] {
        set seconds [expr {$seconds + [lindex [::abmis::read_file $file] 0]}]
        incr count
    }
    puts [format "%s: %d sessions, %.2f core-minutes" $label $count [expr {$seconds / 60.0}]]
}

# Core-minutes of the complete runs under build/run, as a Markdown table,
# with the most sessions that ran at once over all of them
proc ::abmis::report::budget {stages} {
    puts "| stage | sessions | core-minutes |"
    puts "|---|---|---|"
    set total 0.0
    set sessions 0
    set events {}
    set incomplete {}
    foreach stage $stages {
        set tally [::abmis::session::minutes $stage]
        puts [format "| %s | %d | %.2f |" $stage [dict get $tally sessions] [dict get $tally minutes]]
        set total [expr {$total + [dict get $tally minutes]}]
        incr sessions [dict get $tally sessions]
        lappend events {*}[dict get $tally events]
        lappend incomplete {*}[dict get $tally incomplete]
    }
    puts [format "| total | %d | %.2f |" $sessions $total]
    puts ""
    puts "At most [::abmis::session::at_once $events] sessions ran at once, on [::abmis::session::cores] cores."
    foreach folder $incomplete {
        puts "Not counted: $folder holds no complete run."
    }
}

# THRESHOLDS AND SUPPLIES

proc ::abmis::report::thresholds {kit results near sub rule} {
    set criterion [::abmis::config::value devices threshold]
    puts [format "constant-current thresholds at VDS = %g V, %g A per square (section %s)" \
        [dict get $criterion vds] [dict get $criterion current_per_square] [::abmis::kit::section $kit nominal]]
    set values {}
    foreach result $results {
        puts [format "  %-14s %5.2f/%-5.2f  %.4f V" [dict get $result device] \
            [dict get $result width] [dict get $result length] [dict get $result threshold]]
        lappend values [dict get $result threshold]
    }
    puts [format "largest threshold %.4f V: near-threshold supply %s V (rounded up to %g V)" \
        [tcl::mathfunc::max {*}$values] $near [dict get $rule near_round]]
    puts [format "sub-threshold supply %s V (%g of %s V, rounded down to %g V)" \
        $sub [dict get $rule sub_share] $near [dict get $rule sub_round]]
}
