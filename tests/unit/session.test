source [file join [file dirname [file normalize [info script]]] setup.tcl]

# DATA FILES

set header "time v(out) i(vdd)"

test read_table-good {a complete file gives names and rows} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 0.9 -1e-6\n2e-9 1.8 0" good.txt]
} -body {
    set table [::abmis::session::read_table unit $file -columns 2 -rows 3 -until 2e-9]
    list [dict get $table names] [::abmis::session::column $table v(out)]
} -cleanup {
    removeFile good.txt
} -result {{time v(out) i(vdd)} {0 0.9 1.8}}

test read_table-missing {a missing file fails} -body {
    ::abmis::session::read_table unit [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result "*no data file *absent.txt"

test read_table-columns {a short line fails with its line number} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 0.9\n2e-9 1.8 0" short.txt]
} -body {
    ::abmis::session::read_table unit $file
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result "*short.txt line 3: wrong column count, expected 3"

test read_table-text {a word among the numbers fails} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 high 0\n2e-9 1.8 0" text.txt]
} -body {
    ::abmis::session::read_table unit $file
} -cleanup {
    removeFile text.txt
} -returnCodes error -match glob -result "*text.txt line 3: non-numeric field 'high'"

test read_table-nan {a nan field fails} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 0.9 0\n2e-9 nan 0" nan.txt]
} -body {
    ::abmis::session::read_table unit $file
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result "*nan.txt line 4: non-numeric field 'nan'"

test read_table-rows {fewer rows than asked for fails} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 0.9 0\n2e-9 1.8 0" rows.txt]
} -body {
    ::abmis::session::read_table unit $file -rows 4
} -cleanup {
    removeFile rows.txt
} -returnCodes error -match glob -result "*rows.txt has 3 rows, expected 4"

test read_table-until {a file that stops early fails} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 0.9 0\n2e-9 1.8 0" early.txt]
} -body {
    ::abmis::session::read_table unit $file -until 3e-9
} -cleanup {
    removeFile early.txt
} -returnCodes error -match glob -result "*early.txt ends at 2e-9, before 3e-9: rows are missing"

test read_table-vectors {a file with another vector count than asked fails} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 0.9 0" vectors.txt]
} -body {
    ::abmis::session::read_table unit $file -columns 3
} -cleanup {
    removeFile vectors.txt
} -returnCodes error -match glob -result "*vectors.txt line 1: 2 vectors, expected 3"

test read_table-extra {more rows than asked for fails} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 0.9 0\n2e-9 1.8 0\n3e-9 1.8 0" extra.txt]
} -body {
    ::abmis::session::read_table unit $file -rows 3
} -cleanup {
    removeFile extra.txt
} -returnCodes error -match glob -result "*extra.txt has 4 rows, expected 3"

test read_table-single {a single row fails as a waveform and passes when one row is asked for} -setup {
    set file [makeFile "$header\n0 0.9 -1e-6" single.txt]
} -body {
    list [catch {::abmis::session::read_table unit $file} message] $message \
        [dict get [::abmis::session::read_table unit $file -rows 1] rows]
} -cleanup {
    removeFile single.txt
} -match glob -result {1 {*single.txt has 1 rows, too few for a waveform} {{0 0.9 -1e-6}}}

test read_table-inf {an inf field fails} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 -inf 0\n2e-9 1.8 0" inf.txt]
} -body {
    ::abmis::session::read_table unit $file
} -cleanup {
    removeFile inf.txt
} -returnCodes error -match glob -result "*inf.txt line 3: non-numeric field '-inf'"

test read_table-repeated-time {a time equal to the one before fails without a row count} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 0.9 0\n1e-9 1.8 0" repeated.txt]
} -body {
    ::abmis::session::read_table unit $file
} -cleanup {
    removeFile repeated.txt
} -returnCodes error -match glob -result "*repeated.txt line 4: time 1e-9 does not rise from 1e-9"

test read_table-falling-time {a time below the one before fails} -setup {
    set file [makeFile "$header\n0 0 0\n2e-9 0.9 0\n1e-9 1.8 0" falling.txt]
} -body {
    ::abmis::session::read_table unit $file -until 2e-9
} -cleanup {
    removeFile falling.txt
} -returnCodes error -match glob -result "*falling.txt line 4: time 1e-9 does not rise from 2e-9"

# The end may lie a printed part in a million from the window, no further.
test read_table-until-edge {an end just inside the printed precision passes, just outside fails on either side} -setup {
    set inside [makeFile "$header\n0 0 0\n0.9999991e-9 1.8 0" inside.txt]
    set short [makeFile "$header\n0 0 0\n0.9999989e-9 1.8 0" short_end.txt]
    set long [makeFile "$header\n0 0 0\n1.0000011e-9 1.8 0" long_end.txt]
} -body {
    list [llength [dict get [::abmis::session::read_table unit $inside -until 1e-9] rows]] \
        [catch {::abmis::session::read_table unit $short -until 1e-9} short_message] $short_message \
        [catch {::abmis::session::read_table unit $long -until 1e-9} long_message] $long_message
} -cleanup {
    removeFile inside.txt
    removeFile short_end.txt
    removeFile long_end.txt
} -match glob -result {2 1 {*short_end.txt ends at 0.9999989e-9, before 1e-9: rows are missing} 1 {*long_end.txt ends at 1.0000011e-9, past 1e-9}}

test read_table-header {a file of names alone fails} -setup {
    set file [makeFile $header header.txt]
} -body {
    ::abmis::session::read_table unit $file
} -cleanup {
    removeFile header.txt
} -returnCodes error -match glob -result "*header.txt has 0 rows, too few for a waveform"

# 1e308 lies just under the largest double, 1.8e308, and 1e309 just past
# it, where Tcl's parse gives infinity. The 1e999 sits on line 100 of a
# threshold sweep, as in a file edited after its run.
test read_table-overflow {1e308 is read, 1e309 of either sign fails with its line} -setup {
    set good [makeFile "$header\n0 0 0\n1e-9 1e308 -1e308\n2e-9 1.8 0" largest.txt]
    set over [makeFile "$header\n0 0 0\n1e-9 1e309 0\n2e-9 1.8 0" over.txt]
    set under [makeFile "$header\n0 0 0\n1e-9 0.9 -1e309\n2e-9 1.8 0" under.txt]
} -body {
    list [lindex [dict get [::abmis::session::read_table unit $good] rows] 1] \
        [catch {::abmis::session::read_table unit $over} message] $message \
        [catch {::abmis::session::read_table unit $under} message] $message
} -cleanup {
    removeFile largest.txt
    removeFile over.txt
    removeFile under.txt
} -match glob -result {{1e-9 1e308 -1e308} 1 {*over.txt line 3: field '1e309' is not a finite number} 1 {*under.txt line 3: field '-1e309' is not a finite number}}

test read_table-edited-sweep {a 1e999 current on line 100 of a sweep fails with that line} -setup {
    set rows [list "v-sweep i(vdrain_0)"]
    for {set index 0} {$index < 181} {incr index} {
        lappend rows "[expr {0.005 * $index}] [expr {-1e-12 * exp(0.05 * $index)}]"
    }
    lset rows 99 "[lindex [lindex $rows 99] 0] 1e999"
    set file [makeFile [join $rows \n] sweep.txt]
} -body {
    ::abmis::session::read_table threshold/nominal $file -columns 1 -rows 181
} -cleanup {
    removeFile sweep.txt
} -returnCodes error -match glob -result "abmis: job threshold/nominal: *sweep.txt line 100: field '1e999' is not a finite number"

# Tcl reads each of these as a number, the whole number with a leading zero
# as octal 15.
test read_table-not-decimal {hex, a leading zero, two numbers run together and a point too many fail} -setup {
    set names {}
    foreach field {0x10 017 1e5e5 1.2.3} {
        set name field_[llength $names].txt
        makeFile "$header\n0 0 0\n1e-9 $field 0\n2e-9 1.8 0" $name
        lappend names $name
    }
} -body {
    lmap name $names {
        catch {::abmis::session::read_table unit [file join [temporaryDirectory] $name]} message
        lindex [split $message :] end
    }
} -cleanup {
    foreach name $names {
        removeFile $name
    }
} -result {{ non-numeric field '0x10'} { non-numeric field '017'} { non-numeric field '1e5e5'} { non-numeric field '1.2.3'}}

test read_table-braces {a field in braces fails with its line} -setup {
    set file [makeFile "$header\n0 0 0\n1e-9 {0.9} 0\n2e-9 1.8 0" braces.txt]
} -body {
    ::abmis::session::read_table unit $file
} -cleanup {
    removeFile braces.txt
} -returnCodes error -match glob -result "*braces.txt line 3: quoting or braces among the fields"

# LOG CHECK

test check_log-error {an Error line fails with its line number} -setup {
    set log [makeFile "Circuit: inverter\nError: unknown model nfet\nDone" error.log]
} -body {
    ::abmis::session::check_log unit $log
} -cleanup {
    removeFile error.log
} -returnCodes error -match glob -result "*error.log line 2: Error: unknown model nfet"

test check_log-timestep {a timestep failure fails} -setup {
    set log [makeFile "Circuit: inverter\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09" timestep.log]
} -body {
    ::abmis::session::check_log unit $log
} -cleanup {
    removeFile timestep.log
} -returnCodes error -match glob -result "*timestep.log line 2: *Timestep too small*"

# One line for each pattern of the runner's list, in its order
set error_lines {
    "Error: unknown model nfet"
    "line 12: parse error: unknown token"
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09"
    "tran simulation(s) aborted"
    "tran interrupted due to error"
    "no such command wrdat"
    "Unable to open file deck.sp"
    "Could not find include file models.spice"
    "Undefined parameter mc_mm_switch"
    "unknown subckt: xdut a b sky130_fd_sc_hd__nothing"
    "v(out) is not a valid vector"
    "measure delay failed"
    "singular matrix:  check nodes out and in"
}

test check_log-patterns {each line matches its own pattern alone and fails a log} -body {
    set matched {}
    set caught {}
    foreach line $error_lines {
        lappend matched [lsearch -all [lmap pattern $::abmis::session::errors {regexp -- $pattern $line}] 1]
        set log [makeFile "Circuit: inverter\n$line" pattern.log]
        lappend caught [catch {::abmis::session::check_log unit $log}]
        removeFile pattern.log
    }
    list [expr {[llength $::abmis::session::errors] == [llength $error_lines]}] $matched $caught
} -result [list 1 [::abmis::range [llength $error_lines]] [lrepeat [llength $error_lines] 1]]

test check_log-missing {a missing log fails} -body {
    ::abmis::session::check_log unit [file join [temporaryDirectory] absent.log]
} -returnCodes error -match glob -result "*ngspice left no log *absent.log"

test check_log-warnings {warnings alone pass} -setup {
    set lines {
        "Note: No compatibility mode selected!"
        "Circuit: inverter"
        "Warning: vdd: no DC value, transient time 0 value used"
        "Warning: can't find the initialization file spinit."
    }
    set log [makeFile [join $lines \n] clean.log]
} -body {
    ::abmis::session::check_log unit $log
} -cleanup {
    removeFile clean.log
} -result {}

# SESSIONS

# A fake ngspice is a shell script placed first on PATH. It runs in the job
# folder, so it can write a log, record its pid, or read its deck.
proc fake_ngspice {body} {
    set folder [makeDirectory fake]
    set script [file join $folder ngspice]
    set channel [open $script w]
    puts $channel "#!/bin/sh"
    puts $channel $body
    close $channel
    file attributes $script -permissions 0755
    set ::env(PATH) $folder:$::saved_path
}

proc clear_session {} {
    set ::env(PATH) $::saved_path
    removeDirectory fake
    ::abmis::session::release
    file delete -force [::abmis::session::folder unittest {}] [::abmis::session::folder unittest {}].lock
}

set saved_path $env(PATH)

test run-limit {601 transistors fail before a folder is written} -setup {
    clear_session
    ::abmis::session::claim unittest
} -body {
    list [catch {::abmis::session::run unittest job "* deck\n.end\n" 601} message] $message \
        [file exists [::abmis::session::folder unittest job]]
} -cleanup {
    clear_session
} -match glob -result {1 {*601 transistor instances, more than 600 a session*} 0}

test run-status {an ngspice exit status fails} -setup {
    fake_ngspice "printf 'Circuit: unittest\\n'; exit 3"
    ::abmis::session::claim unittest
} -body {
    ::abmis::session::run unittest job "* deck\n.end\n" 600
} -cleanup {
    clear_session
} -returnCodes error -match glob -result "*unittest/job: ngspice exited 3 (log *ngspice.log)"

test run-status-silent {an exit status with no output fails naming the empty log} -setup {
    fake_ngspice "exit 4"
    ::abmis::session::claim unittest
} -body {
    list [catch {::abmis::session::run unittest job "* deck\n.end\n" 600} message] $message \
        [file size [file join [::abmis::session::folder unittest job] ngspice.log]]
} -cleanup {
    clear_session
} -match glob -result "1 {*unittest/job: ngspice exited 4 (log *ngspice.log)} 0"

test run-killed {a session killed by a signal fails naming it} -setup {
    fake_ngspice {kill -KILL $$}
    ::abmis::session::claim unittest
} -body {
    ::abmis::session::run unittest job "* deck\n.end\n" 600
} -cleanup {
    clear_session
} -returnCodes error -match glob -result "*unittest/job: ngspice was killed by SIGKILL (log *ngspice.log)"

# ngspice run with -o closes its output at once and runs on. The runner
# must take a session's end from its exit, so a short session that starts
# beside a long one ends first, and its cost is its own.
testConstraint ngspice [expr {![catch {exec sh -c {command -v ngspice}}]}]

test run-many-ends {each real session ends at its own exit, not at the longest one's} -constraints ngspice -setup {
    ::abmis::session::claim unittest
} -body {
    set long "* long\nv1 a 0 1\nr1 a 0 1k\nc1 a 0 1n\n.control\ntran 1n 2m\nquit\n.endc\n.end\n"
    set short "* short\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    set folders [::abmis::session::run_many [list [list unittest long $long 1] [list unittest short $short 1] \
        [list unittest other $short 1]] 3]
    lassign [lmap folder $folders {lindex [::abmis::read_file [file join $folder cost]] 0}] long_seconds short_seconds other_seconds
    list [expr {$long_seconds > 1.0}] [expr {$short_seconds < 0.5 * $long_seconds}] [expr {$other_seconds < 0.5 * $long_seconds}]
} -cleanup {
    clear_session
} -result {1 1 1}

test run-log {an error in the log fails} -setup {
    fake_ngspice "printf 'Error: no such vector v(out)\\n'"
    ::abmis::session::claim unittest
} -body {
    ::abmis::session::run unittest job "* deck\n.end\n" 600
} -cleanup {
    clear_session
} -returnCodes error -match glob -result "*ngspice.log line 1: Error: no such vector v(out)"

test run-clean {a clean log returns the run folder with the deck} -setup {
    fake_ngspice "printf 'Circuit: unittest\\n'"
    ::abmis::session::claim unittest
} -body {
    set here [::abmis::session::run unittest job "* deck\n.end\n" 600]
    list [expr {$here eq [::abmis::session::folder unittest job]}] \
        [file exists [file join $here deck.sp]] [llength [::abmis::read_file [file join $here cost]]]
} -cleanup {
    clear_session
} -result {1 1 4}

test run-no-ngspice {without ngspice on PATH the session says so and writes no folder} -setup {
    set empty [makeDirectory empty]
    set env(PATH) $empty
    ::abmis::session::claim unittest
} -body {
    list [catch {::abmis::session::run unittest job "* deck\n.end\n" 600} message] $message \
        [file exists [::abmis::session::folder unittest job]]
} -cleanup {
    removeDirectory empty
    clear_session
} -result {1 {abmis: ngspice was not found on PATH} 0}

test run-unclaimed {a job outside every claimed folder fails} -setup {
    clear_session
} -body {
    ::abmis::session::run unittest job "* deck\n.end\n" 600
} -cleanup {
    clear_session
} -returnCodes error -match glob -result "*job unittest/job: its run folder * lies outside every folder this stage claimed"

# SESSIONS SIDE BY SIDE

# This fake ngspice exits 5 in a folder whose deck names a failure, and
# writes a clean log elsewhere.
proc fake_ngspice_by_deck {} {
    fake_ngspice "printf 'Circuit: unittest\\n'\nif grep -q failure deck.sp; then exit 5; fi\nexit 0"
}

test run-many-order {folders come back in the order given, two at a time} -setup {
    fake_ngspice_by_deck
    ::abmis::session::claim unittest
} -body {
    set sessions {}
    foreach job {first second third} {
        lappend sessions [list unittest $job "* $job\n.end\n" 10]
    }
    set folders [::abmis::session::run_many $sessions 2]
    list [lmap folder $folders {file tail $folder}] [lmap folder $folders {file exists [file join $folder cost]}]
} -cleanup {
    clear_session
} -result {{first second third} {1 1 1}}

test run-many-failures {every failed job is named, after all have run} -setup {
    fake_ngspice_by_deck
    ::abmis::session::claim unittest
} -body {
    set sessions [list [list unittest good "* good\n.end\n" 10] [list unittest bad "* failure\n.end\n" 10] \
        [list unittest worse "* failure\n.end\n" 10]]
    list [catch {::abmis::session::run_many $sessions 3} message] \
        [regexp {unittest/bad: ngspice exited 5} $message] [regexp {unittest/worse: ngspice exited 5} $message] \
        [file exists [file join [::abmis::session::folder unittest good] cost]]
} -cleanup {
    clear_session
} -result {1 1 1 1}

test run-many-width {a width below one fails} -body {
    ::abmis::session::run_many {} 0
} -returnCodes error -result {abmis: session width '0' is not a positive whole number}

test width-setting {ABMIS_SESSIONS sets the width up to the cores, one a core by default, and a garbled value fails} -setup {
    set saved [expr {[info exists env(ABMIS_SESSIONS)] ? [list $env(ABMIS_SESSIONS)] : {}}]
} -body {
    set env(ABMIS_SESSIONS) 1
    set one [::abmis::session::width]
    set env(ABMIS_SESSIONS) 100000
    set many [::abmis::session::width]
    unset env(ABMIS_SESSIONS)
    set default [::abmis::session::width]
    set env(ABMIS_SESSIONS) two
    list $one [expr {$many == [::abmis::session::cores]}] [expr {$default == [::abmis::session::cores]}] \
        [catch {::abmis::session::width}]
} -cleanup {
    unset -nocomplain env(ABMIS_SESSIONS)
    if {[llength $saved]} {
        set env(ABMIS_SESSIONS) [lindex $saved 0]
    }
} -result {1 1 1 1}

# JOB SERVER

# make's job server is a fifo of tokens named in MAKEFLAGS. With one token
# in it, a stage runs its own session and one more, whatever its width,
# and puts the token back when it is done. With three tokens and a width
# of two, the stage takes only one and leaves the others to make.
proc job_server {tokens} {
    set fifo [file join [temporaryDirectory] jobserver]
    file delete $fifo
    exec mkfifo $fifo
    set channel [open $fifo {RDWR NONBLOCK}]
    fconfigure $channel -translation binary -buffering none
    puts -nonewline $channel $tokens
    set ::env(MAKEFLAGS) " -j4 --jobserver-auth=fifo:$fifo"
    unset -nocomplain ::abmis::session::server
    return $channel
}

proc close_job_server {channel} {
    close $channel
    file delete [file join [temporaryDirectory] jobserver]
    unset -nocomplain ::env(MAKEFLAGS) ::abmis::session::server
    set ::abmis::session::server {}
}

proc sessions_at_once {folders} {
    set events {}
    foreach folder $folders {
        lassign [::abmis::read_file [file join $folder cost]] seconds transistors started ended
        lappend events [list $started 1] [list $ended -1]
    }
    return [::abmis::session::at_once $events]
}

test job-server-tokens {one token lets two sessions run at once, and goes back} -setup {
    fake_ngspice "printf 'Circuit: unittest\\n'\nsleep 0.3"
    set server [job_server +]
    ::abmis::session::claim unittest
} -body {
    set sessions [lmap job {a b c d} {list unittest $job "* $job\n.end\n" 10}]
    set folders [::abmis::session::run_many $sessions 8]
    fconfigure $server -blocking 0
    list [sessions_at_once $folders] [read $server] $::abmis::session::tokens
} -cleanup {
    close_job_server $server
    clear_session
} -result {2 + {}}

test job-server-width {a stage takes no more tokens than its width needs, and all go back} -setup {
    fake_ngspice "printf 'Circuit: unittest\\n'\nsleep 0.3"
    set server [job_server +++]
    ::abmis::session::claim unittest
} -body {
    set sessions [lmap job {a b c d} {list unittest $job "* $job\n.end\n" 10}]
    set folders [::abmis::session::run_many $sessions 2]
    fconfigure $server -blocking 0
    list [sessions_at_once $folders] [read $server]
} -cleanup {
    close_job_server $server
    clear_session
} -result {2 +++}

test job-server-pipes {a job server of inherited pipes runs one session at a time} -setup {
    fake_ngspice "printf 'Circuit: unittest\\n'\nsleep 0.2"
    set env(MAKEFLAGS) " -j4 --jobserver-auth=3,4"
    unset -nocomplain ::abmis::session::server
    ::abmis::session::claim unittest
} -body {
    set sessions [lmap job {a b c} {list unittest $job "* $job\n.end\n" 10}]
    sessions_at_once [::abmis::session::run_many $sessions 8]
} -cleanup {
    unset -nocomplain env(MAKEFLAGS) ::abmis::session::server
    clear_session
} -result 1

# make -j1 starts no job server, and a recipe sees MAKELEVEL with a
# MAKEFLAGS of " -j1" or none at all. The stage is then one of make's jobs
# and runs one session at a time, while outside make its width rules.
proc sessions_under {variables width} {
    unset -nocomplain ::env(MAKEFLAGS) ::env(MAKELEVEL) ::abmis::session::server
    array set ::env $variables
    ::abmis::session::claim unittest
    set sessions [lmap job {a b c} {list unittest $job "* $job\n.end\n" 10}]
    return [sessions_at_once [::abmis::session::run_many $sessions $width]]
}

test job-server-make-one-job {under make without a job server a stage runs one session at a time} -setup {
    fake_ngspice "printf 'Circuit: unittest\\n'\nsleep 0.2"
} -body {
    set counts [list [sessions_under {MAKELEVEL 1 MAKEFLAGS " -j1"} 8]]
    clear_session
    fake_ngspice "printf 'Circuit: unittest\\n'\nsleep 0.2"
    lappend counts [sessions_under {MAKELEVEL 1} 8]
    clear_session
    fake_ngspice "printf 'Circuit: unittest\\n'\nsleep 0.2"
    lappend counts [sessions_under {MAKEFLAGS {}} 8]
} -cleanup {
    unset -nocomplain env(MAKEFLAGS) env(MAKELEVEL) ::abmis::session::server
    clear_session
} -result {1 1 1}

test job-server-outside-make {outside make a stage runs as many sessions as its width} -setup {
    fake_ngspice "printf 'Circuit: unittest\\n'\nsleep 0.2"
} -body {
    sessions_under {} 2
} -cleanup {
    unset -nocomplain ::abmis::session::server
    clear_session
} -result 2

test at-once-events {overlaps are counted in either order, and an end and a start at one time do not overlap} -body {
    set events {{0 1} {10 -1} {10 1} {20 -1} {5 1} {15 -1}}
    list [::abmis::session::at_once $events] [::abmis::session::at_once [lreverse $events]] [::abmis::session::at_once {}]
} -result {2 2 0}

# STAGE START

test ready-no-tool {a tool missing from PATH stops the stage by name before it claims anything} -setup {
    clear_session
    set empty [makeDirectory empty]
    set env(PATH) $empty
} -body {
    list [catch {::abmis::session::ready {ngspice sta}} message] $message [file exists [::abmis::session::folder unittest {}]]
} -cleanup {
    removeDirectory empty
    clear_session
} -result {1 {abmis: ngspice was not found on PATH; install ngspice 45 or add its folder to PATH} 0}

test ready-sessions {ABMIS_SESSIONS of 0 or a word stops a stage naming the variable, and 1 passes} -setup {
    set saved [expr {[info exists env(ABMIS_SESSIONS)] ? [list $env(ABMIS_SESSIONS)] : {}}]
} -body {
    set results {}
    foreach value {0 two 1} {
        set env(ABMIS_SESSIONS) $value
        lappend results [catch {::abmis::session::ready ngspice} message] $message
    }
    set results
} -cleanup {
    unset -nocomplain env(ABMIS_SESSIONS)
    if {[llength $saved]} {
        set env(ABMIS_SESSIONS) [lindex $saved 0]
    }
} -match glob -result {1 {abmis: the environment variable ABMIS_SESSIONS is '0', not a whole number of at least 1;*} 1 {abmis: the environment variable ABMIS_SESSIONS is 'two', *} 0 {}}

test ready-settings {a bad setting stops the stage naming the setting and its file} -setup {
    set saved_root $::abmis::root
    set ::abmis::root [makeDirectory settings]
    file copy [file join $saved_root config] $::abmis::root
    set file [file join $::abmis::root config devices.tcl]
    ::abmis::write_file $file [string map {{near_round 0.05} {near_round 0}} [::abmis::read_file $file]]
} -body {
    ::abmis::session::ready {}
} -cleanup {
    set ::abmis::root $saved_root
    removeDirectory settings
} -returnCodes error -result {abmis: config/devices.tcl sets supplies near_round to '0'; it must be a number above 0}

# OTHER TOOLS

test run-tool-status {a tool's exit status and output come back with its log and cost} -setup {
    clear_session
    set here [::abmis::session::claim unittest]
    set folder [makeDirectory tool]
    ::abmis::write_file [file join $folder tool] "#!/bin/sh\necho \"ran in \$(basename \$(pwd))\"\nexit 3\n"
    file attributes [file join $folder tool] -permissions 0755
    set env(PATH) $folder:$saved_path
} -body {
    lassign [::abmis::session::run_tool $here check tool {tool}] status log
    list $status [string trim [::abmis::read_file $log]] [llength [::abmis::read_file [file join $here check cost]]]
} -cleanup {
    set env(PATH) $saved_path
    removeDirectory tool
    clear_session
} -result {{exited 3} {ran in unittest} 4}

# CLAIMS

test claim-held {a second claim of a folder held by a live process names the holder} -setup {
    clear_session
    set holder [open "|sleep 30" r]
    set lock [::abmis::session::folder unittest {}].lock
    file mkdir [file dirname $lock]
    ::abmis::write_file $lock "pid [pid $holder] command {bin/abmis nldm x y} started 2026-12-20T10:00:00Z\n"
} -body {
    ::abmis::session::claim unittest
} -cleanup {
    exec kill [pid $holder]
    catch {close $holder}
    file delete $lock
    clear_session
} -returnCodes error -match glob -result "*unittest is held by process * (bin/abmis nldm x y, since 2026-12-20T10:00:00Z); a second run of this stage stops here"

test claim-ended {the lock of an ended process is taken over and the old folder cleared} -setup {
    clear_session
    set ended [exec sh -c {sh -c 'echo $$' }]
    set lock [::abmis::session::folder unittest {}].lock
    file mkdir [file join [::abmis::session::folder unittest {}] old]
    ::abmis::write_file $lock "pid $ended command {bin/abmis nldm x y} started 2026-12-20T10:00:00Z\n"
} -body {
    set here [::abmis::session::claim unittest]
    list [file exists [file join $here old]] [dict get [::abmis::read_file $lock] pid]
} -cleanup {
    clear_session
} -result [list 0 [pid]]

test claim-garbled {a lock that never holds a record fails and says to remove it} -setup {
    clear_session
    set lock [::abmis::session::folder unittest {}].lock
    file mkdir [file dirname $lock]
    ::abmis::write_file $lock "held\n"
} -body {
    ::abmis::session::claim unittest
} -cleanup {
    file delete $lock
    clear_session
} -returnCodes error -match glob -result "abmis: lock *unittest.lock holds no process record; remove it once no abmis run is working in *unittest"

# A sleeping process stands in for another run, and its lock names it by
# its pid, its start and the machine's boot.
proc live_holder {} {
    return [open "|sleep 60" r]
}

proc holder_record {pid ticks boot} {
    return "pid $pid ticks $ticks boot $boot command {bin/abmis nldm x y} started 2026-12-20T10:00:00Z"
}

proc end_holder {holder} {
    catch {exec kill [pid $holder]}
    catch {close $holder}
}

test claim-reused-pid {a lock whose pid a later process now holds is taken over, with its start one tick either way} -setup {
    clear_session
    set holder [live_holder]
    set lock [::abmis::session::folder unittest {}].lock
    file mkdir [file dirname $lock]
    set ticks [process_start [pid $holder]]
} -body {
    set owners {}
    foreach start [list [expr {$ticks - 1}] [expr {$ticks + 1}]] {
        ::abmis::write_file $lock "[holder_record [pid $holder] $start [boot_id]]\n"
        ::abmis::session::claim unittest
        lappend owners [expr {[dict get [::abmis::read_file $lock] pid] == [pid]}]
        ::abmis::session::release
    }
    set owners
} -cleanup {
    end_holder $holder
    clear_session
} -match glob -output "*which has ended; taking it over*" -result {1 1}

test claim-other-boot {a lock written before the machine last started is taken over} -setup {
    clear_session
    set holder [live_holder]
    set lock [::abmis::session::folder unittest {}].lock
    file mkdir [file dirname $lock]
    ::abmis::write_file $lock "[holder_record [pid $holder] [process_start [pid $holder]] 00000000-0000-0000-0000-000000000000]\n"
} -body {
    ::abmis::session::claim unittest
    expr {[dict get [::abmis::read_file $lock] pid] == [pid]}
} -cleanup {
    end_holder $holder
    clear_session
} -match glob -output "*which has ended; taking it over*" -result 1

test claim-same-start {a lock whose pid, start and boot match a live process is held} -setup {
    clear_session
    set holder [live_holder]
    set lock [::abmis::session::folder unittest {}].lock
    file mkdir [file dirname $lock]
    ::abmis::write_file $lock "[holder_record [pid $holder] [process_start [pid $holder]] [boot_id]]\n"
} -body {
    ::abmis::session::claim unittest
} -cleanup {
    end_holder $holder
    file delete $lock
    clear_session
} -returnCodes error -match glob -result "*unittest is held by process * (bin/abmis nldm x y, since 2026-12-20T10:00:00Z); a second run of this stage stops here"

# The winner of a start race may still be writing its record when the loser
# reads the lock. The loser reads again and names the holder.
test claim-race-empty {a lock read while still empty names its holder once written} -setup {
    clear_session
    set holder [live_holder]
    set lock [::abmis::session::folder unittest {}].lock
    file mkdir [file dirname $lock]
    ::abmis::write_file $lock ""
    set record [holder_record [pid $holder] [process_start [pid $holder]] [boot_id]]
    set writer [open [list |sh -c {sleep 0.2; printf '%s\n' "$1" > "$2"} sh $record $lock] r]
} -body {
    ::abmis::session::claim unittest
} -cleanup {
    catch {close $writer}
    end_holder $holder
    file delete $lock
    clear_session
} -returnCodes error -match glob -result "*unittest is held by process * (bin/abmis nldm x y, *); a second run of this stage stops here"

# Six processes claim one folder at once. The one that wins holds it until
# its input closes, and every other must name a holder.
test claim-race-starts {of runs started together one claims the folder and each other names its holder} -setup {
    clear_session
    set script [makeFile [join [list \
        [list lappend auto_path [file join $::abmis::root lib]] \
        {package require abmis} \
        {if {[catch {::abmis::session::claim unittest} message]} {puts $message; exit}} \
        {puts claimed} \
        {flush stdout} \
        {gets stdin} \
        {::abmis::session::release}] \n] race.tcl]
} -body {
    set runs [lmap index {0 1 2 3 4 5} {open |[list [info nameofexecutable] $script 2>@1] r+}]
    set lines [lmap run $runs {gets $run}]
    foreach run $runs {
        close $run
    }
    list [llength [lsearch -all $lines claimed]] [llength [lsearch -all $lines "*is held by process*"]]
} -cleanup {
    removeFile race.tcl
    clear_session
} -result {1 5}

test claim-units-all-first {a run refused at its last folder leaves the earlier ones as they were} -setup {
    clear_session
    set holder [live_holder]
    ::abmis::write_file [file join [::abmis::session::folder unittest first] kept] "earlier run\n"
    set lock [::abmis::session::folder unittest second].lock
    ::abmis::write_file $lock "[holder_record [pid $holder] [process_start [pid $holder]] [boot_id]]\n"
} -body {
    list [catch {::abmis::session::claim_units unittest {first second}} message] \
        [string match "*second is held by process*" $message] \
        [file exists [file join [::abmis::session::folder unittest first] kept]]
} -cleanup {
    end_holder $holder
    file delete $lock
    clear_session
} -result {1 1 1}

test claim-release {a released folder can be claimed again} -setup {
    clear_session
} -body {
    ::abmis::session::claim unittest
    ::abmis::session::release
    file tail [::abmis::session::claim unittest]
} -cleanup {
    clear_session
} -result unittest

# INTERRUPTS

# A stage process that runs a session of a fake ngspice which records its
# pid and sleeps. The stage is sent a signal once the pid is written.
proc interrupted_stage {signal} {
    fake_ngspice "echo \$\$ > ngspice.pid\nexec sleep 30"
    set script [makeFile [join [list \
        [list lappend auto_path [file join $::abmis::root lib]] \
        {package require abmis} \
        {::abmis::session::claim unittest} \
        {::abmis::session::run unittest job "* deck\n.end\n" 10}] \n] stage.tcl]
    set stage [open |[list [info nameofexecutable] $script 2>@1] r]
    set pidfile [file join [::abmis::session::folder unittest job] ngspice.pid]
    for {set poll 0} {$poll < 100 && ![file exists $pidfile]} {incr poll} {
        after 50
    }
    after 100
    set session [string trim [::abmis::read_file $pidfile]]
    exec kill -$signal [pid $stage]
    set output [read $stage]
    set status 0
    if {[catch {close $stage} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    for {set poll 0} {$poll < 100 && [file isdirectory /proc/$session]} {incr poll} {
        after 50
    }
    removeFile stage.tcl
    return [list $status [string trim $output] [file isdirectory /proc/$session] \
        [file exists [::abmis::session::folder unittest {}].lock]]
}

test interrupt-term {a terminated stage ends its session, frees its folder and exits non-zero} -setup {
    clear_session
} -body {
    interrupted_stage TERM
} -cleanup {
    clear_session
} -result {143 {abmis: interrupted by SIGTERM; ended 1 ngspice sessions} 0 0}

test interrupt-int-hup {an interrupt and a hangup do the same} -setup {
    clear_session
} -body {
    set int [interrupted_stage INT]
    clear_session
    list $int [interrupted_stage HUP]
} -cleanup {
    clear_session
} -result {{130 {abmis: interrupted by SIGINT; ended 1 ngspice sessions} 0 0} {129 {abmis: interrupted by SIGHUP; ended 1 ngspice sessions} 0 0}}

# CORE TIME

proc cost_file {folder seconds started ended} {
    ::abmis::write_file [file join $folder cost] "$seconds 10 $started $ended\n"
}

test minutes-complete {only complete runs count, and an incomplete one is named} -setup {
    set saved_root $::abmis::root
    set ::abmis::root [makeDirectory budget]
    set stage [file join $::abmis::root build run nldm]
    foreach unit {corner/done corner/broken} {
        file mkdir [file join $stage $unit job]
        ::abmis::write_file [file join $stage $unit claimed] "pid 1\n"
    }
    ::abmis::write_file [file join $stage corner/done complete] "done\n"
    cost_file [file join $stage corner/done job] 60.0 0 60000
    cost_file [file join $stage corner/broken job] 9.0 0 9000
} -body {
    set tally [::abmis::session::minutes nldm]
    list [dict get $tally sessions] [dict get $tally minutes] [dict get $tally incomplete]
} -cleanup {
    set ::abmis::root $saved_root
    removeDirectory budget
} -result {1 1.0 build/run/nldm/corner/broken}

test minutes-retried {a job prepared again after a retry keeps its earlier attempt's cost, so both sessions count} -setup {
    set saved_root $::abmis::root
    set ::abmis::root [makeDirectory budget]
    set here [::abmis::session::claim nldm corner]
    set job [::abmis::session::prepare nldm corner/job "* deck\n.end\n" 10]
    cost_file $job 30.0 0 30000
    ::abmis::session::prepare nldm corner/job "* deck\n.end\n" 10
    cost_file $job 90.0 40000 130000
    ::abmis::session::complete $here
} -body {
    set tally [::abmis::session::minutes nldm]
    list [dict get $tally sessions] [dict get $tally minutes] [::abmis::session::folder_cost $here] \
        [::abmis::session::at_once [dict get $tally events]]
} -cleanup {
    ::abmis::session::release
    set ::abmis::root $saved_root
    removeDirectory budget
} -result {2 2.0 {2 2.0} 1}

test minutes-garbled {a cost line that is not four numbers fails naming its file} -setup {
    set saved_root $::abmis::root
    set ::abmis::root [makeDirectory budget]
    set stage [file join $::abmis::root build run nldm]
    file mkdir [file join $stage corner job]
    ::abmis::write_file [file join $stage corner claimed] "pid 1\n"
    ::abmis::write_file [file join $stage corner complete] "done\n"
    ::abmis::write_file [file join $stage corner job cost] "60.0 10 0\n"
} -body {
    ::abmis::session::minutes nldm
} -cleanup {
    set ::abmis::root $saved_root
    removeDirectory budget
} -returnCodes error -match glob -result {*corner/job/cost holds a cost line that is not seconds, transistors, start and end: 60.0 10 0}

test span-orders {the span runs from one job's earliest start to another's latest end, in both orders} -setup {
    set saved_root $::abmis::root
    set ::abmis::root [makeDirectory budget]
    set stage [file join $::abmis::root build run nldm]
    foreach unit {first/a first/b second/a second/b} {
        file mkdir [file join $stage $unit]
    }
    cost_file [file join $stage first/a] 90.0 0 90000
    cost_file [file join $stage first/b] 140.0 60000 200000
    cost_file [file join $stage second/a] 140.0 60000 200000
    cost_file [file join $stage second/b] 90.0 0 90000
} -body {
    list [::abmis::session::folder_span [file join $stage first]] [::abmis::session::folder_span [file join $stage second]]
} -cleanup {
    set ::abmis::root $saved_root
    removeDirectory budget
} -result {3.3333333333333335 3.3333333333333335}

test span-apart {jobs that do not overlap span the gap between them} -setup {
    set saved_root $::abmis::root
    set ::abmis::root [makeDirectory budget]
    set stage [file join $::abmis::root build run nldm]
    file mkdir [file join $stage unit a] [file join $stage unit b]
    cost_file [file join $stage unit b] 60.0 0 60000
    cost_file [file join $stage unit a] 60.0 540000 600000
} -body {
    ::abmis::session::folder_span [file join $stage unit]
} -cleanup {
    set ::abmis::root $saved_root
    removeDirectory budget
} -result 10.0

test span-empty {a folder without cost records has no span} -setup {
    set saved_root $::abmis::root
    set ::abmis::root [makeDirectory budget]
    set stage [file join $::abmis::root build run nldm]
    file mkdir [file join $stage unit a]
} -body {
    ::abmis::session::folder_span [file join $stage unit]
} -cleanup {
    set ::abmis::root $saved_root
    removeDirectory budget
} -returnCodes error -match glob -result {*unit holds no cost record}

test span-garbled {a garbled cost line fails the span} -setup {
    set saved_root $::abmis::root
    set ::abmis::root [makeDirectory budget]
    set stage [file join $::abmis::root build run nldm]
    file mkdir [file join $stage unit a]
    ::abmis::write_file [file join $stage unit a cost] "60.0 10 0 nan\n"
} -body {
    ::abmis::session::folder_span [file join $stage unit]
} -cleanup {
    set ::abmis::root $saved_root
    removeDirectory budget
} -returnCodes error -match glob -result {*unit/a/cost holds a cost line*}

# SEEDS

test seed-sum {a seed is base, stage offset and index} -body {
    list [::abmis::session::seed threshold 0] [::abmis::session::seed nldm 7] [::abmis::session::seed paths 999]
} -result {1000 2007 8999}

test seed-stage {an unknown stage fails} -body {
    ::abmis::session::seed nostage 0
} -returnCodes error -match glob -result "*no offset for stage nostage"

test seed-below {an index below 0 fails} -body {
    ::abmis::session::seed nldm -1
} -returnCodes error -match glob -result "*job index -1 of stage nldm lies outside 0 to 999"

test seed-above {an index of one stride fails} -body {
    ::abmis::session::seed nldm 1000
} -returnCodes error -match glob -result "*job index 1000 of stage nldm lies outside 0 to 999"

# JOB COUNT

set gigabyte [expr {1024 * 1024}]

test jobs-memory {memory bounds the count} -body {
    ::abmis::session::jobs 8 [expr {4 * $gigabyte}]
} -result 4

test jobs-cores {cores bound the count} -body {
    ::abmis::session::jobs 2 [expr {24 * $gigabyte}]
} -result 2

test jobs-floor {under a gigabyte still gives one job} -body {
    ::abmis::session::jobs 8 [expr {$gigabyte - 1}]
} -result 1

test jobs-garbled {garbled input fails} -body {
    ::abmis::session::jobs 8 4GB
} -returnCodes error -match glob -result "*memory '4GB' is not a whole number"

cleanupTests
