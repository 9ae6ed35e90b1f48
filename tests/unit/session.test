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

test read_table-header {a file of names alone fails} -setup {
    set file [makeFile $header header.txt]
} -body {
    ::abmis::session::read_table unit $file
} -cleanup {
    removeFile header.txt
} -returnCodes error -match glob -result "*header.txt has 0 rows, too few for a waveform"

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

# The fake ngspice writes the given log text into its run folder and exits
# with the given status, so a session runs without the simulator.
proc fake_ngspice {status text} {
    set folder [makeDirectory fake]
    set script [file join $folder ngspice]
    set channel [open $script w]
    puts $channel "#!/bin/sh"
    puts $channel "printf '%s\\n' '$text' > ngspice.log"
    puts $channel "exit $status"
    close $channel
    file attributes $script -permissions 0755
    set ::env(PATH) $folder:$::saved_path
}

proc clear_session {} {
    set ::env(PATH) $::saved_path
    removeDirectory fake
    file delete -force [file dirname [::abmis::session::folder unittest job]]
}

set saved_path $env(PATH)

test run-limit {601 transistors fail before a folder is written} -setup {
    clear_session
} -body {
    list [catch {::abmis::session::run unittest job "* deck\n.end\n" 601} message] $message \
        [file exists [file dirname [::abmis::session::folder unittest job]]]
} -cleanup {
    clear_session
} -match glob -result {1 {*601 transistor instances, more than 600 a session*} 0}

test run-status {an ngspice exit status fails} -setup {
    fake_ngspice 3 "Circuit: unittest"
} -body {
    ::abmis::session::run unittest job "* deck\n.end\n" 600
} -cleanup {
    clear_session
} -returnCodes error -match glob -result "*unittest/job: ngspice exited 3 *"

test run-log {an error in the log fails} -setup {
    fake_ngspice 0 "Error: no such vector v(out)"
} -body {
    ::abmis::session::run unittest job "* deck\n.end\n" 600
} -cleanup {
    clear_session
} -returnCodes error -match glob -result "*ngspice.log line 1: Error: no such vector v(out)"

test run-clean {a clean log returns the run folder with the deck} -setup {
    fake_ngspice 0 "Circuit: unittest"
} -body {
    set here [::abmis::session::run unittest job "* deck\n.end\n" 600]
    list [expr {$here eq [::abmis::session::folder unittest job]}] \
        [file exists [file join $here deck.sp]] [file exists [file join $here cost]]
} -cleanup {
    clear_session
} -result {1 1 1}

# SESSIONS SIDE BY SIDE

# This fake ngspice exits 5 in a folder whose deck names a failure, and
# writes a clean log elsewhere.
proc fake_ngspice_by_deck {} {
    set folder [makeDirectory fake]
    set script [file join $folder ngspice]
    set channel [open $script w]
    puts $channel "#!/bin/sh"
    puts $channel "printf 'Circuit: unittest\\n' > ngspice.log"
    puts $channel "if grep -q failure deck.sp; then exit 5; fi"
    puts $channel "exit 0"
    close $channel
    file attributes $script -permissions 0755
    set ::env(PATH) $folder:$::saved_path
}

test run-many-order {folders come back in the order given, two at a time} -setup {
    fake_ngspice_by_deck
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

test width-setting {ABMIS_SESSIONS sets the width, and a garbled value fails} -setup {
    set saved [expr {[info exists env(ABMIS_SESSIONS)] ? [list $env(ABMIS_SESSIONS)] : {}}]
} -body {
    set env(ABMIS_SESSIONS) 3
    set three [::abmis::session::width]
    unset env(ABMIS_SESSIONS)
    set default [::abmis::session::width]
    set env(ABMIS_SESSIONS) two
    list $three $default [catch {::abmis::session::width}]
} -cleanup {
    unset -nocomplain env(ABMIS_SESSIONS)
    if {[llength $saved]} {
        set env(ABMIS_SESSIONS) [lindex $saved 0]
    }
} -result {3 1 1}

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
