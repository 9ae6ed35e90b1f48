namespace eval ::abmis::session {
    namespace export run run_many folder claim release complete read_table column seed jobs minutes at_once \
        write_lines read_sweep print_minutes
    variable limit 600
    variable chunk 100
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
    variable claims {}
    variable takeovers 3
    variable reads 50
    variable guarded 0
    variable running [dict create]
    variable statuses
    variable tokens {}
    variable event {}
    variable remedies {
        setpriv "it comes with util-linux and ends the stage's tools when the stage is killed"
        ngspice "install ngspice 45 or add its folder to PATH"
        yosys "install Yosys or add its folder to PATH"
        sta "install OpenSTA or add the folder of its sta command to PATH"
    }
}

# RUN FOLDERS

proc ::abmis::session::folder {stage job} {
    return [file join $::abmis::root build run $stage {*}[split $job /]]
}

# Claim a run folder
proc ::abmis::session::claim {stage {unit {}}} {
    return [lindex [claim_units $stage [list $unit]] 0]
}

# Take every lock before clearing any folder, so that a run refused at its
# last folder leaves the earlier ones as they were.
proc ::abmis::session::claim_units {stage units} {
    guard
    set folders [lmap unit $units {folder $stage $unit}]
    set record {}
    foreach here $folders {
        set record [take_lock $here.lock]
    }

    # Start the folders afresh
    foreach here $folders {
        file delete -force $here
        file mkdir $here
        ::abmis::write_file [file join $here claimed] "$record\n"
    }
    return $folders
}

# The lock appears under its own name only once it is whole, by a hard
# link to a file written beside it, so a run that loses the race to start
# always reads the winner's record.
proc ::abmis::session::take_lock {lock} {
    variable claims
    variable takeovers
    set here [string range $lock 0 end-5]
    set record [record]
    if {$lock in $claims} {
        return $record
    }
    file mkdir [file dirname $lock]
    for {set attempt 0} {$attempt < $takeovers} {incr attempt} {
        if {[place_lock $lock $record]} {
            lappend claims $lock
            return $record
        }
        set holder [holder $lock]
        if {$holder eq {}} {
            continue
        }
        if {[alive $holder]} {
            return -code error "abmis: $here is held by process [dict get $holder pid]\
                ([dict get $holder command], since [dict get $holder started]); a second run of this stage stops here"
        }
        if {[set_aside $lock $holder]} {
            puts "abmis: $here was held by process [dict get $holder pid], which has ended; taking it over"
        }
    }
    return -code error "abmis: $here changed hands $takeovers times while this run tried to claim it; other runs of this stage\
        are starting, so this one stops"
}

proc ::abmis::session::place_lock {lock record} {
    set partial $lock.[pid]
    ::abmis::write_file $partial "$record\n"
    try {
        file link -hard $lock $partial
    } trap {POSIX EEXIST} {} {
        return 0
    } finally {
        file delete $partial
    }
    return 1
}

# Set an ended holder's lock aside. Put it back when another run replaced
# it meanwhile, since that lock is then the other run's own.
proc ::abmis::session::set_aside {lock holder} {
    set aside $lock.ended.[pid]
    try {
        file rename $lock $aside
    } trap {POSIX ENOENT} {} {
        return 0
    }
    set moved [holder $aside]
    if {$moved ne $holder} {
        catch {file link -hard $lock $aside}
        file delete $aside
        return 0
    }
    file delete $aside
    return 1
}

# A process is named by its pid and its start in clock ticks since boot, so
# a pid that a later process took over no longer counts as the holder.
proc ::abmis::session::record {} {
    return [list pid [pid] ticks [start_ticks [pid]] boot [boot_id] command "bin/abmis [join $::argv]" \
        started [clock format [clock seconds] -gmt 1 -format %Y-%m-%dT%H:%M:%SZ]]
}

proc ::abmis::session::start_ticks {pid} {
    if {[catch {::abmis::read_file /proc/$pid/stat} text]} {
        return {}
    }
    set fields [split [string trim [string range $text [string last ")" $text]+1 end]]]
    return [lindex $fields 19]
}

proc ::abmis::session::boot_id {} {
    if {[catch {string trim [::abmis::read_file /proc/sys/kernel/random/boot_id]} id]} {
        return {}
    }
    return $id
}

# Read a lock, or nothing once it is gone. A lock that another run has
# just created may still be empty when it was written by an older abmis,
# so an unreadable one is read again a few times before it fails.
proc ::abmis::session::holder {lock} {
    variable reads
    for {set read 0} {$read < $reads} {incr read} {
        if {[catch {::abmis::read_file $lock} text options]} {
            if {[lindex [dict get $options -errorcode] 1] eq "ENOENT"} {
                return {}
            }
            return -code error -options $options $text
        }
        if {![catch {dict get [string trim $text] pid}]} {
            return [dict merge {command unknown started unknown} [string trim $text]]
        }
        after 20
    }
    return -code error "abmis: lock $lock holds no process record; remove it once no abmis run is working in\
        [string range $lock 0 end-5]"
}

proc ::abmis::session::alive {holder} {
    set pid [dict get $holder pid]
    if {![string is integer -strict $pid] || ![file isdirectory /proc/$pid]} {
        return 0
    }
    foreach {key now} [list ticks [start_ticks $pid] boot [boot_id]] {
        if {[dict exists $holder $key] && [dict get $holder $key] ne {} && $now ne {} && [dict get $holder $key] ne $now} {
            return 0
        }
    }
    return 1
}

# Mark complete for the budget
proc ::abmis::session::complete {here} {
    ::abmis::write_file [file join $here complete] "[clock format [clock seconds] -gmt 1 -format %Y-%m-%dT%H:%M:%SZ]\n"
}

proc ::abmis::session::release {} {
    variable claims
    foreach lock $claims {
        file delete $lock
    }
    set claims {}
}

proc ::abmis::session::claimed {here} {
    variable claims
    foreach lock $claims {
        set root [string range $lock 0 end-5]
        if {$here eq $root || [string first $root/ $here] == 0} {
            return 1
        }
    }
    return 0
}

# STAGE START

# Check every setting and tool before a stage claims its folder, so that a
# bad one stops the stage before it deletes or simulates anything.
proc ::abmis::session::ready {tools} {
    ::abmis::config::check_all
    foreach tool [list {*}$tools setpriv] {
        if {![on_path $tool]} {
            return -code error "abmis: $tool was not found on PATH; [dict get $::abmis::session::remedies $tool]"
        }
    }
    if {"ngspice" in $tools} {
        width
    }
    return
}

# INTERRUPTS

# Load Tclx into a child interpreter, because it would otherwise add
# read_file, max and a hundred more commands to the global namespace.
proc ::abmis::session::guard {} {
    variable guarded
    if {$guarded} {
        return
    }
    set signals [interp create]
    if {[catch {$signals eval {package require Tclx}} message]} {
        interp delete $signals
        return -code error "abmis: Tclx is missing ($message); a stage needs it to end its sessions when interrupted"
    }
    # Give the handler the same full name in both interpreters, since Tclx
    # may run the trap in whichever one is active when the signal lands.
    $signals eval {namespace eval ::abmis::session {}}
    interp alias $signals ::abmis::session::interrupted {} ::abmis::session::interrupted
    $signals eval {signal trap {SIGINT SIGTERM SIGHUP} {::abmis::session::interrupted %S}}
    set guarded 1
}

proc ::abmis::session::interrupted {name} {
    set ended [stop_sessions]
    return_tokens
    release
    set counts [list "[expr {[dict exists $ended ngspice] ? [dict get $ended ngspice] : 0}] ngspice sessions"]
    dict for {program count} [dict remove $ended ngspice] {
        lappend counts "$count $program runs"
    }
    puts stderr "abmis: interrupted by $name; ended [join $counts { and }]"
    exit [dict get {SIGHUP 129 SIGINT 130 SIGTERM 143} $name]
}

# End every running session and tool, and count them by program
proc ::abmis::session::stop_sessions {} {
    variable running
    set pids {}
    set ended [dict create]
    foreach entry [dict values $running] {
        lassign $entry pid program
        lappend pids $pid
        dict incr ended $program
    }
    if {[llength $pids]} {
        catch {exec kill -TERM {*}$pids 2>/dev/null}
    }
    set running [dict create]
    return $ended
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

# Allow one job a core and one a gigabyte of free memory, since a full
# session of 600 instances takes about 0.6 GB and the library 0.4 GB.
proc ::abmis::session::jobs {{cores {}} {free_kb {}}} {
    if {$cores eq {}} {
        set cores [cores]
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

proc ::abmis::session::cores {} {
    return [exec nproc]
}

proc ::abmis::session::meminfo {field} {
    set text [::abmis::read_file /proc/meminfo]
    if {![regexp -line "^$field:\\s+(\\d+) kB" $text -> value]} {
        return -code error "abmis: /proc/meminfo has no $field line"
    }
    return $value
}

# SESSION SLOTS

# Sessions at once
proc ::abmis::session::width {} {
    if {![info exists ::env(ABMIS_SESSIONS)] || $::env(ABMIS_SESSIONS) eq {}} {
        return [cores]
    }
    set width $::env(ABMIS_SESSIONS)
    if {![string is integer -strict $width] || $width < 1} {
        return -code error "abmis: the environment variable ABMIS_SESSIONS is '$width', not a whole number of at least 1;\
            set it to the sessions a stage may run at once, or unset it for one a core"
    }
    return [expr {min($width, [cores])}]
}

# Make may pass its job server as inherited pipe descriptors, which a stage
# cannot read, and make -j1 passes none at all. Under make the stage then
# runs one session at a time, since make counts it as one job. Outside make
# there is no server and the width alone rules.
proc ::abmis::session::job_server {} {
    variable server
    if {[info exists server]} {
        return $server
    }
    set server {}
    if {![info exists ::env(MAKEFLAGS)] || ![regexp -- {--jobserver-auth=(\S+)} $::env(MAKEFLAGS) -> auth]} {
        if {[info exists ::env(MAKELEVEL)] || [info exists ::env(MAKEFLAGS)]} {
            set server none
        }
        return $server
    }
    if {![regexp {^fifo:(.+)$} $auth -> path]} {
        set server none
        return $server
    }
    if {[catch {open $path {RDWR NONBLOCK}} channel]} {
        return -code error "abmis: make's job server $path cannot be opened: $channel"
    }
    # A token read into Tcl's buffer and not taken would be lost to make
    # when the stage exits, so the channel reads one byte at a time.
    fconfigure $channel -blocking 0 -translation binary -buffering none -buffersize 1
    set server $channel
    return $server
}

# Take a job server token for every session past the first, so the
# sessions of all make jobs together never outnumber make's jobs.
proc ::abmis::session::take_slot {width} {
    variable running
    variable tokens
    set count [dict size $running]
    if {$count >= $width} {
        return 0
    }
    if {$count < 1 + [llength $tokens]} {
        return 1
    }
    set server [job_server]
    if {$server eq "none"} {
        return 0
    }
    if {$server eq {}} {
        return 1
    }
    set token [read $server 1]
    if {$token ne {}} {
        lappend tokens $token
        return 1
    }
    fileevent $server readable [list ::abmis::session::token_ready $server]
    return 0
}

proc ::abmis::session::token_ready {server} {
    fileevent $server readable {}
    set ::abmis::session::event token
}

proc ::abmis::session::return_tokens {{keep 0}} {
    variable tokens
    set server [job_server]
    while {[llength $tokens] > $keep} {
        puts -nonewline $server [lindex $tokens end]
        set tokens [lrange $tokens 0 end-1]
    }
}

# SESSIONS

proc ::abmis::session::run {stage job deck transistors} {
    return [lindex [run_many [list [list $stage $job $deck $transistors]] 1] 0]
}

# Run a batch of sessions
proc ::abmis::session::run_many {sessions width} {
    variable running
    variable statuses
    if {![string is integer -strict $width] || $width < 1} {
        return -code error "abmis: session width '$width' is not a positive whole number"
    }
    if {[llength $sessions] && ![on_path ngspice]} {
        return -code error "abmis: ngspice was not found on PATH"
    }
    set folders [lmap session $sessions {prepare {*}$session}]

    # Start sessions as slots free
    array unset statuses
    set waiting $folders
    try {
        while {[llength $waiting] || [dict size $running]} {
            while {[llength $waiting] && [take_slot $width]} {
                set here [lindex $waiting 0]
                start $here $here {ngspice -b deck.sp} [file join $here ngspice.log] ngspice
                set waiting [lrange $waiting 1 end]
            }
            if {[dict size $running]} {
                vwait ::abmis::session::event
            }
        }
    } finally {
        if {[job_server] ni {{} none}} {
            fileevent [job_server] readable {}
        }
        return_tokens
    }

    # Collect every failure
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

# Search PATH by hand, because auto_execok keeps an answer from before
# PATH changed.
proc ::abmis::session::on_path {program} {
    if {![info exists ::env(PATH)]} {
        return 0
    }
    foreach folder [split $::env(PATH) :] {
        if {$folder ne {} && [file executable [file join $folder $program]] && [file isfile [file join $folder $program]]} {
            return 1
        }
    }
    return 0
}

# Prepare a run folder
proc ::abmis::session::prepare {stage job deck transistors} {
    variable limit
    if {![string is integer -strict $transistors] || $transistors < 1} {
        return -code error "abmis: job $stage/$job: transistor count '$transistors' is not a positive whole number"
    }
    if {$transistors > $limit} {
        return -code error "abmis: job $stage/$job: $transistors transistor instances, more than $limit a session; split the bench"
    }
    set here [folder $stage $job]
    if {![claimed $here]} {
        return -code error "abmis: job $stage/$job: its run folder $here lies outside every folder this stage claimed"
    }
    # A job run again after an uncrossed output keeps the cost of its
    # earlier attempts, so that the budget counts every session it ran.
    set earlier [job_records $here]
    file delete -force $here
    file mkdir $here
    if {[llength $earlier]} {
        ::abmis::write_file [file join $here earlier] "[join $earlier \n]\n"
    }
    ::abmis::write_file [file join $here .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    ::abmis::write_file [file join $here deck.sp] $deck
    return $here
}

# Copy a program's output from the pipe into its log instead of passing
# ngspice -o. With -o ngspice closes the pipe at once and runs on, so the
# pipe's end no longer marks its exit and close waits with no interrupt
# handled. setpriv has the kernel end the program should abmis itself be
# killed, which no handler can catch.
proc ::abmis::session::start {key here command log program} {
    variable running
    variable statuses
    set launch [list sh -c {cd "$1" && shift && exec setpriv --pdeathsig KILL "$@" 2>&1 </dev/null} sh $here {*}$command]
    set started [clock milliseconds]
    set output [open $log w]
    if {[catch {open |$launch r} channel]} {
        close $output
        set statuses($key) [list "could not be started: $channel" $started $started]
        return
    }
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $output -translation binary
    fileevent $channel readable [list ::abmis::session::ended $channel $output $key $started]
    dict set running $key [list [pid $channel] $program]
}

proc ::abmis::session::ended {channel log key started} {
    variable running
    variable statuses
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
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
    set statuses($key) [list $status $started [clock milliseconds]]
    dict unset running $key
    return_tokens [expr {max(0, [dict size $running] - 1)}]
    set ::abmis::session::event ended
}

# OTHER TOOLS

# Run Yosys or OpenSTA in a folder as a session runs, so that an interrupt
# ends it too, and record its cost under the folder's name.
proc ::abmis::session::run_tool {here name program command} {
    variable statuses
    set key [file join $here $name]
    unset -nocomplain statuses($key)
    start $key $here $command $key.log $program
    while {![info exists statuses($key)]} {
        vwait ::abmis::session::event
    }
    lassign $statuses($key) status started ended
    unset statuses($key)
    record_cost $key $started $ended
    return [list $status $key.log]
}

# The cost file holds seconds, transistors, and start and end in epoch
# milliseconds. Runs of other tools record theirs with no transistors.
proc ::abmis::session::record_cost {folder started ended {transistors 0}} {
    file mkdir $folder
    set seconds [expr {($ended - $started) / 1000.0}]
    ::abmis::write_file [file join $folder cost] "$seconds $transistors $started $ended\n"
}

proc ::abmis::session::finish {job here transistors} {
    variable statuses
    lassign $statuses($here) status started ended
    record_cost $here $started $ended $transistors
    set log [file join $here ngspice.log]
    if {$status eq "exited 127"} {
        return -code error "abmis: job $job: ngspice was not found on PATH"
    }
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

# DATA FILES

# Read a wrdata table
proc ::abmis::session::read_table {job file args} {
    set options [dict merge {-columns {} -rows {} -until {}} $args]
    if {![file readable $file]} {
        return -code error "abmis: job $job: no data file $file"
    }

    # Scan the whole body once for plain numerals, with at most 20 digits
    # before the point and two in the exponent, which stay finite. Only a
    # body that holds another form goes through the check of every field.
    #
    # The file is read as ISO 8859-1 first, which gives the text of an ASCII
    # file several times faster than decoding UTF-8. A header outside ASCII
    # or a body that fails the scan is read again as abmis reads every file,
    # so that messages quote its fields as before.
    set plain {[-+]?(?:(?:[0-9]{1,20}\.[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9][0-9]?)?|[0-9]{1,20}[eE][-+]?[0-9][0-9]?|0|[1-9][0-9]{0,19})}
    set text [string trimright [latin_text $file] \n]
    set lines [split $text \n]
    set body [string range $text [string length [lindex $lines 0]]+1 end]
    set checked [regexp [string map [list NUMBER $plain] {^[ \n]*(?:NUMBER(?:[ \n]+|$))*$}] $body]
    if {!$checked || ![string is ascii [lindex $lines 0]]} {
        set lines [split [string trimright [::abmis::read_file $file] \n] \n]
    }

    # Vector names
    set names [lindex $lines 0]
    if {[llength $names] < 2} {
        return -code error "abmis: job $job: $file line 1: no vector names"
    }
    set expected [dict get $options -columns]
    if {$expected ne {} && [llength $names] != $expected + 1} {
        return -code error "abmis: job $job: $file line 1: [expr {[llength $names] - 1}] vectors, expected $expected"
    }

    # Rows of finite decimal numbers with a rising scale. Tcl takes inf, hex
    # and decimals past 1.8e308 as numbers and a whole number with a leading
    # zero as octal, so every field must be a decimal numeral of that form
    # and stay finite once parsed.
    set numeral {^[-+]?(?:(?:[0-9]+\.[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[0-9]+[eE][-+]?[0-9]+|0|[1-9][0-9]*)$}
    set numerals [string map [list NUMBER [string range $numeral 1 end-1]] {^\s*NUMBER(?:\s+NUMBER)*\s*$}]
    set rows {}
    set number 1
    set previous {}
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $names]} {
            return -code error "abmis: job $job: $file line $number: wrong column count, expected [llength $names]"
        }
        if {!$checked} {
            if {![regexp $numerals $line]} {
                foreach field $line {
                    if {![regexp $numeral $field]} {
                        return -code error "abmis: job $job: $file line $number: non-numeric field '$field'"
                    }
                }
                return -code error "abmis: job $job: $file line $number: quoting or braces among the fields"
            }
            foreach field $line {
                if {!(abs(double($field)) < Inf)} {
                    return -code error "abmis: job $job: $file line $number: field '$field' is not a finite number"
                }
            }
        }
        set scale [lindex $line 0]
        if {$previous ne {} && $scale <= $previous} {
            return -code error "abmis: job $job: $file line $number: [lindex $names 0] $scale does not rise from $previous"
        }
        set previous $scale
        lappend rows $line
    }

    # Row count and end
    set count [llength $rows]
    set wanted [dict get $options -rows]
    if {$wanted ne {} && $count != $wanted} {
        return -code error "abmis: job $job: $file has $count rows, expected $wanted"
    }
    if {$wanted eq {} && $count < 2} {
        return -code error "abmis: job $job: $file has $count rows, too few for a waveform"
    }
    set until [dict get $options -until]
    if {$until ne {}} {
        set last [lindex $rows end 0]
        if {$last < $until * (1.0 - $::abmis::printed)} {
            return -code error "abmis: job $job: $file ends at $last, before $until: rows are missing"
        }
        if {$last > $until * (1.0 + $::abmis::printed)} {
            return -code error "abmis: job $job: $file ends at $last, past $until"
        }
    }
    return [dict create names $names rows $rows]
}

# File text as ISO 8859-1
proc ::abmis::session::latin_text {file} {
    set channel [open $file]
    try {
        fconfigure $channel -encoding iso8859-1
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::abmis::session::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        return -code error "abmis: no vector $name among [dict get $table names]"
    }
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

# CORE TIME

# Count wall time as core time, since sessions run one thread each and
# never outnumber the cores. Runs not marked complete are left out and named.
proc ::abmis::session::minutes {stage} {
    set root [file join $::abmis::root build run $stage]
    set total 0.0
    set count 0
    set events {}
    set incomplete {}
    foreach unit [units $root] {
        set name [string range $unit [string length $root]+1 end]
        if {![file exists [file join $unit complete]]} {
            lappend incomplete [file join build run $stage $name]
            continue
        }
        foreach record [cost_records $unit] {
            lassign $record seconds transistors started ended
            set total [expr {$total + $seconds}]
            incr count
            lappend events [list $started 1] [list $ended -1]
        }
    }
    return [dict create sessions $count minutes [expr {$total / 60.0}] events $events incomplete $incomplete]
}

# Sort ends before starts in the same millisecond, so that they do not
# count as overlapping.
proc ::abmis::session::at_once {events} {
    set most 0
    set now 0
    foreach event [lsort -index 0 -integer [lsort -index 1 -integer $events]] {
        incr now [lindex $event 1]
        set most [expr {max($most, $now)}]
    }
    return $most
}

# Claimed folders under a stage
proc ::abmis::session::units {folder} {
    if {[file exists [file join $folder claimed]]} {
        return [list $folder]
    }
    set found {}
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        lappend found {*}[units $child]
    }
    return $found
}

proc ::abmis::session::print_minutes {here label} {
    lassign [folder_cost $here] count minutes
    puts [format "%s: %d sessions, %.2f core-minutes" $label $count $minutes]
}

# Sessions and core-minutes under a folder, complete or not
proc ::abmis::session::folder_cost {folder} {
    set count 0
    set seconds 0.0
    foreach record [cost_records $folder] {
        set seconds [expr {$seconds + [lindex $record 0]}]
        incr count
    }
    return [list $count [expr {$seconds / 60.0}]]
}

# Minutes from the earliest start to the latest end of the jobs under a
# folder, earlier attempts included
proc ::abmis::session::folder_span {folder} {
    set records [cost_records $folder]
    if {![llength $records]} {
        return -code error "abmis: $folder holds no cost record"
    }
    set starts [lmap record $records {lindex $record 2}]
    set ends [lmap record $records {lindex $record 3}]
    return [expr {([tcl::mathfunc::max {*}$ends] - [tcl::mathfunc::min {*}$starts]) / 60000.0}]
}

# Cost records of every job under a folder, earlier attempts included
proc ::abmis::session::cost_records {folder} {
    set records {}
    foreach file [cost_files $folder] {
        lappend records {*}[job_records [file dirname $file]]
    }
    return $records
}

# One job folder's records, one a line of its cost and earlier files
proc ::abmis::session::job_records {here} {
    set records {}
    foreach name {earlier cost} {
        set file [file join $here $name]
        if {![file exists $file]} {
            continue
        }
        foreach line [split [string trim [::abmis::read_file $file]] \n] {
            if {[llength $line] != 4 || [catch {::abmis::finite $line "cost record"}]} {
                return -code error "abmis: $file holds a cost line that is not seconds, transistors, start and end: $line"
            }
            lappend records $line
        }
    }
    return $records
}

proc ::abmis::session::cost_files {folder} {
    set files {}
    foreach job [glob -nocomplain -types d -directory $folder *] {
        set name [file join $job cost]
        if {[file exists $name]} {
            lappend files $name
        } else {
            lappend files {*}[cost_files $job]
        }
    }
    return $files
}

# CHUNKED SWEEPS

# Split wrdata into lines of at most chunk vectors, since a very long
# command line is a risk in ngspice's control language.
proc ::abmis::session::write_lines {prefix vectors} {
    variable chunk
    set lines {}
    for {set first 0} {$first < [llength $vectors]} {incr first $chunk} {
        lappend lines "wrdata ${prefix}_[expr {$first / $chunk}].txt [join [lrange $vectors $first [expr {$first + $chunk - 1}]]]"
    }
    return $lines
}

# Read the chunks back; every chunk must share the first one's sweep
proc ::abmis::session::read_sweep {job here prefix vectors rows} {
    variable chunk
    set columns [dict create]
    set scale {}
    for {set first 0} {$first < [llength $vectors]} {incr first $chunk} {
        set names [lrange $vectors $first [expr {$first + $chunk - 1}]]
        set file [file join $here ${prefix}_[expr {$first / $chunk}].txt]
        set table [read_table $job $file -columns [llength $names] -rows $rows]
        set voltages [column $table v-sweep]
        if {$scale eq {}} {
            set scale $voltages
        } elseif {$voltages ne $scale} {
            return -code error "abmis: job $job: $file has another sweep scale than its first chunk"
        }
        foreach name $names {
            dict set columns $name [column $table $name]
        }
    }
    dict set columns v-sweep $scale
    return $columns
}
