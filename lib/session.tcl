namespace eval ::abmis::session {
    namespace export run folder read_table seed jobs transistors minutes
    variable limit 600
    variable errors {
        {^\s*(Error|ERROR|Fatal|FATAL)\y}
        {\merror:}
        {Timestep too small}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {no such command}
        {Unable to open}
        {Could not find}
        {[Uu]ndefined (parameter|subcircuit)}
        {unknown subckt}
        {is not a valid}
        {measure .* failed}
        {^\s*singular matrix}
    }
}

# RUN FOLDERS

proc ::abmis::session::folder {stage job} {
    return [file join $::abmis::root build run $stage $job]
}

# SEEDS

proc ::abmis::session::seed {stage index} {
    set seeds [::abmis::config::load seeds]
    set offsets [dict get $seeds offsets]
    if {![dict exists $offsets $stage]} {
        return -code error "abmis: config/seeds.tcl has no offset for stage $stage"
    }
    if {![string is integer -strict $index] || $index < 0 || $index >= [dict get $seeds stride]} {
        return -code error "abmis: job index $index of stage $stage lies outside 0 to [expr {[dict get $seeds stride] - 1}]"
    }
    return [expr {[dict get $seeds base] + [dict get $offsets $stage] + $index}]
}

# JOB COUNT

# One job a core, and no more jobs than gigabytes of free memory, since a
# full session of 600 instances takes about 0.6 GB and the library 0.4 GB.
proc ::abmis::session::jobs {{cores {}} {free_kb {}}} {
    if {$cores eq {}} {
        set cores [exec nproc]
    }
    if {$free_kb eq {}} {
        set free_kb [meminfo MemAvailable]
    }
    foreach {name value} [list cores $cores memory $free_kb] {
        if {![string is integer -strict $value] || $value < 0} {
            return -code error "abmis: job count: $name '$value' is not a whole number"
        }
    }
    set by_memory [expr {$free_kb / (1024 * 1024)}]
    return [expr {max(1, min($cores, $by_memory))}]
}

proc ::abmis::session::meminfo {field} {
    set text [::abmis::read_file /proc/meminfo]
    if {![regexp -line "^$field:\\s+(\\d+) kB" $text -> value]} {
        return -code error "abmis: /proc/meminfo has no $field line"
    }
    return $value
}

# SESSIONS

proc ::abmis::session::run {stage job deck transistors} {
    return [lindex [run_many [list [list $stage $job $deck $transistors]] 1] 0]
}

# Runs sessions, each {stage job deck transistors}, at most width at a time,
# and returns their run folders in order. Every session runs to its end; a
# failed one then fails the call, naming each failed job.
proc ::abmis::session::run_many {sessions width} {
    variable running 0
    variable statuses
    if {![string is integer -strict $width] || $width < 1} {
        return -code error "abmis: session width '$width' is not a positive whole number"
    }
    set folders [lmap session $sessions {prepare {*}$session}]

    array unset statuses
    foreach session $sessions folder $folders {
        while {$running >= $width} {
            vwait ::abmis::session::running
        }
        start $folder
    }
    while {$running > 0} {
        vwait ::abmis::session::running
    }

    set failures {}
    foreach session $sessions folder $folders {
        lassign $session stage job - transistors
        if {[catch {finish $stage/$job $folder $transistors} message]} {
            lappend failures $message
        }
    }
    if {[llength $failures]} {
        return -code error [join $failures \n]
    }
    return $folders
}

# Checks the count and writes the run folder, before any session starts
proc ::abmis::session::prepare {stage job deck transistors} {
    variable limit
    if {![string is integer -strict $transistors] || $transistors < 1} {
        return -code error "abmis: job $stage/$job: transistor count '$transistors' is not a positive whole number"
    }
    if {$transistors > $limit} {
        return -code error "abmis: job $stage/$job: $transistors transistor instances, more than $limit a session; split the bench"
    }
    set here [folder $stage $job]
    file delete -force $here
    file mkdir $here
    ::abmis::write_file [file join $here .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    ::abmis::write_file [file join $here deck.sp] $deck
    return $here
}

proc ::abmis::session::start {here} {
    variable running
    variable statuses
    set command [list sh -c {cd "$1" && exec ngspice -b -o ngspice.log deck.sp >/dev/null 2>&1} sh $here]
    if {[catch {open |$command r} channel]} {
        set statuses($here) [list "could not be started: $channel" 0]
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::abmis::session::ended $channel $here [clock milliseconds]]
    incr running
}

proc ::abmis::session::ended {channel here started} {
    variable running
    variable statuses
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status "exited [lindex $code 2]" }
            CHILDKILLED { set status "was killed by [lindex $code 2]" }
            default { set status $message }
        }
    }
    set statuses($here) [list $status [expr {([clock milliseconds] - $started) / 1000.0}]]
    incr running -1
}

proc ::abmis::session::finish {job here transistors} {
    variable statuses
    lassign $statuses($here) status seconds
    ::abmis::write_file [file join $here cost] "$seconds $transistors\n"
    set log [file join $here ngspice.log]
    if {$status ne 0} {
        return -code error "abmis: job $job: ngspice $status (log $log)"
    }
    check_log $job $log
}

proc ::abmis::session::check_log {job log} {
    variable errors
    if {![file readable $log]} {
        return -code error "abmis: job $job: ngspice left no log $log"
    }
    set channel [open $log]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        foreach pattern $errors {
            if {[regexp -- $pattern $line]} {
                close $channel
                return -code error "abmis: job $job: ngspice error at $log line $number: [string trim $line]"
            }
        }
    }
    close $channel
}

# Sessions a stage may run at once, from ABMIS_SESSIONS; one by default
proc ::abmis::session::width {} {
    if {![info exists ::env(ABMIS_SESSIONS)] || $::env(ABMIS_SESSIONS) eq {}} {
        return 1
    }
    set width $::env(ABMIS_SESSIONS)
    if {![string is integer -strict $width] || $width < 1} {
        return -code error "abmis: ABMIS_SESSIONS '$width' is not a positive whole number"
    }
    return $width
}

# DATA FILES

# A wrdata file written with wr_singlescale and wr_vecnames: one line of
# vector names, then rows of numbers. Options: -columns N (without the scale),
# -rows N (exact count) and -until T (the scale reaches T).
proc ::abmis::session::read_table {job file args} {
    set options [dict merge {-columns {} -rows {} -until {}} $args]
    if {![file readable $file]} {
        return -code error "abmis: job $job: no data file $file"
    }
    set lines [split [string trimright [::abmis::read_file $file] \n] \n]

    set names [lindex $lines 0]
    if {[llength $names] < 2} {
        return -code error "abmis: job $job: $file line 1: no vector names"
    }
    set expected [dict get $options -columns]
    if {$expected ne {} && [llength $names] != $expected + 1} {
        return -code error "abmis: job $job: $file line 1: [expr {[llength $names] - 1}] vectors, expected $expected"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $names]} {
            return -code error "abmis: job $job: $file line $number: wrong column count, expected [llength $names]"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                return -code error "abmis: job $job: $file line $number: non-numeric field '$field'"
            }
        }
        lappend rows $line
    }

    set count [llength $rows]
    set wanted [dict get $options -rows]
    if {$wanted ne {} && $count != $wanted} {
        return -code error "abmis: job $job: $file has $count rows, expected $wanted"
    }
    if {$count < 2} {
        return -code error "abmis: job $job: $file has $count rows, too few for a waveform"
    }
    set until [dict get $options -until]
    if {$until ne {}} {
        set last [lindex $rows end 0]
        if {$last < $until * (1.0 - $::abmis::printed)} {
            return -code error "abmis: job $job: $file ends at $last, before $until: rows are missing"
        }
    }
    return [dict create names $names rows $rows]
}

proc ::abmis::session::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        return -code error "abmis: no vector $name among [dict get $table names]"
    }
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

# CORE TIME

# Sessions run on one thread each, so a session's wall time is its core
# time as long as sessions do not share cores. A build that runs more
# sessions than cores reports more core-minutes than it used.
proc ::abmis::session::minutes {stage {pattern *}} {
    set total 0.0
    set count 0
    foreach file [cost_files [file join $::abmis::root build run $stage] $pattern] {
        set seconds [lindex [::abmis::read_file $file] 0]
        set total [expr {$total + $seconds}]
        incr count
    }
    return [list $count [expr {$total / 60.0}]]
}

# Cost files of the job folders under a stage whose path from the stage
# folder matches pattern
proc ::abmis::session::cost_files {root pattern {folder {}}} {
    if {$folder eq {}} {
        set folder $root
    }
    set files {}
    foreach job [glob -nocomplain -types d -directory $folder *] {
        set name [file join $job cost]
        if {[file exists $name]} {
            if {[string match $pattern [string range $job [string length $root]+1 end]]} {
                lappend files $name
            }
        } else {
            lappend files {*}[cost_files $root $pattern $job]
        }
    }
    return $files
}
