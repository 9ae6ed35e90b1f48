source [file join [file dirname [file normalize [info script]]] setup.tcl]

testConstraint ngspice [expr {![catch {exec sh -c {command -v ngspice}}]}]
testConstraint sta [expr {![catch {exec sh -c {command -v sta}}]}]

# SCRATCH PROJECT

# A stage runs in a child tclsh on a scratch copy of config/, decks/ and
# liberty/, so its build/ stays out of the real one.
set project $::abmis::root
set cases [file join $project tests cases]
set corner tt_025C_1v80
set cell sky130_fd_sc_hd__nand3_1

proc scratch_project {} {
    set root [makeDirectory project]
    foreach folder {config decks liberty synth} {
        file copy [file join $::project $folder] $root
    }
    return $root
}

# Fifty times the transient steps keep a table session running for
# seconds, where a closing session of nand3_1 would end in a few tenths,
# so the signal lands while it runs.
proc slow_sessions {root} {
    set file [file join $root config nldm.tcl]
    set text [::abmis::read_file $file]
    if {[string first "tt_025C_1v80 1000 " $text] < 0} {
        return -code error "config/nldm.tcl holds no 'tt_025C_1v80 1000 '"
    }
    ::abmis::write_file $file [string map {"tt_025C_1v80 1000 " "tt_025C_1v80 50000 "} $text]
}

proc place_case {root name target} {
    file mkdir [file dirname [file join $root $target]]
    file copy [file join $::cases $name] [file join $root $target]
}

# Start a stage in a child tclsh with two sessions at once
proc start_stage {root body} {
    set script [makeFile [join [list \
        [list lappend auto_path [file join $::project lib]] \
        {package require abmis} \
        [list set ::abmis::root $root] \
        {set env(ABMIS_SESSIONS) 2} \
        $body] \n] stage.tcl]
    return [open |[list [info nameofexecutable] $script 2>@1] r]
}

# Wait for the stage's exit and return its status and output
proc end_of_stage {stage} {
    set output [read $stage]
    set status 0
    if {[catch {close $stage} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    removeFile stage.tcl
    return [list $status [string trim $output]]
}

# PROCESSES

# A zombie counts as ended, since a container's first process may never
# reap the orphans it adopts.
proc running {pid} {
    if {[catch {open /proc/$pid/stat} channel]} {
        return 0
    }
    set text [read $channel]
    close $channel
    return [expr {[lindex [string range $text [string last ")" $text]+2 end] 0] ne "Z"}]
}

proc children {parent program} {
    set found {}
    foreach folder [glob -nocomplain -directory /proc -types d {[0-9]*}] {
        if {[catch {open [file join $folder stat]} channel]} {
            continue
        }
        set text [read $channel]
        close $channel
        set name [string range $text [string first ( $text]+1 [string last ) $text]-1]
        set fields [string range $text [string last ")" $text]+2 end]
        if {[lindex $fields 1] == $parent && $name eq $program && [lindex $fields 0] ne "Z"} {
            lappend found [file tail $folder]
        }
    }
    return $found
}

# Polls of 20 ms. Every wait below is bounded by a count of them.
proc poll {} {
    after 20
}

proc wait_for_children {parent program limit} {
    for {set count 0} {$count < $limit} {incr count} {
        set found [children $parent $program]
        if {[llength $found]} {
            return $found
        }
        poll
    }
    return -code error "no $program under process $parent after $limit polls"
}

proc wait_for_file {file limit} {
    for {set count 0} {$count < $limit} {incr count} {
        if {[file exists $file] && [string trim [::abmis::read_file $file]] ne {}} {
            return [string trim [::abmis::read_file $file]]
        }
        poll
    }
    return -code error "no $file after $limit polls"
}

proc polls_to_end {pids limit} {
    for {set count 0} {$count < $limit} {incr count} {
        if {![llength [lmap pid $pids {if {![running $pid]} continue; set pid}]]} {
            return $count
        }
        poll
    }
    return $limit
}

# A fake tool placed first on PATH records its pid in its folder and sleeps
proc fake_tool {name} {
    set folder [makeDirectory fake]
    ::abmis::write_file [file join $folder $name] "#!/bin/sh\necho \$\$ > $name.pid\nexec sleep 30\n"
    file attributes [file join $folder $name] -permissions 0755
    set ::env(PATH) $folder:$::saved_path
}

set saved_path $env(PATH)

# KILLED STAGE

# A threshold bench on a sweep fine enough to run a few seconds. The stage
# is killed once its session has started. The session must end within the
# polls that a run of the same deck takes from start to end, counted right
# after on the same machine.
test kill-session-ends {a session of a killed stage ends within the polls of a whole run of its deck} -constraints {kit ngspice} -setup {
    set root [scratch_project]
    set file [file join $root config devices.tcl]
    set text [::abmis::read_file $file]
    if {[string first {sweep_step 0.001} $text] < 0} {
        return -code error "config/devices.tcl holds no 'sweep_step 0.001'"
    }
    ::abmis::write_file $file [string map {{sweep_step 0.001} {sweep_step 0.00002}} $text]
} -body {
    set stage [start_stage $root {::abmis::threshold::stage [::abmis::kit::locate]}]
    set sessions [wait_for_children [pid $stage] ngspice 1500]
    exec kill -KILL [pid $stage]
    lassign [end_of_stage $stage] status
    set after_kill [polls_to_end $sessions 3000]

    # Reference run of the same deck
    set folder [makeDirectory reference]
    file copy [file join $root build run threshold nominal deck.sp] [file join $root build run threshold nominal .spiceinit] $folder
    set reference [open |[list sh -c {cd "$1" && exec ngspice -b deck.sp >/dev/null 2>&1} sh $folder] r]
    set whole_run [polls_to_end [pid $reference] 3000]
    close $reference
    list $status [expr {$whole_run >= 10}] [expr {$after_kill <= $whole_run}]
} -cleanup {
    catch {removeDirectory reference}
    removeDirectory project
} -result {SIGKILL 1 1}

# INTERRUPTED STAGES

# Each stage is interrupted once a child it runs has started. Within 250
# polls it must exit with the signal's status, and its child must end, and
# it must leave no lock.
proc interrupted {root body program signal lock} {
    set stage [start_stage $root $body]
    set pids [wait_for_children [pid $stage] $program 1500]
    exec kill -$signal [pid $stage]
    set prompt [expr {[polls_to_end [pid $stage] 250] < 250}]
    lassign [end_of_stage $stage] status output
    return [list $status [lindex [split $output \n] end] $prompt [expr {[polls_to_end $pids 250] < 250}] \
        [file exists [file join $root build run $lock]]]
}

test interrupt-nldm {a terminated nldm stage ends its ngspice sessions and frees its folder} -constraints {kit ngspice} -setup {
    set root [scratch_project]
    slow_sessions $root
    place_case $root axes_nand3_1_tt_025C_1v80.tcl build/axes/$corner/$cell.tcl
    place_case $root closing_tt_025C_1v80.tcl build/closing/$corner.tcl
} -body {
    interrupted $root "::abmis::nldm::characterise \[::abmis::kit::locate\] $cell $corner" ngspice TERM nldm/$corner/$cell.lock
} -cleanup {
    removeDirectory project
} -match glob -result {143 {abmis: interrupted by SIGTERM; ended * ngspice sessions} 1 1 0}

test interrupt-closing {an interrupted closing stage ends its ngspice sessions and frees its folder} -constraints {kit ngspice} -setup {
    set root [scratch_project]
    slow_sessions $root
    place_case $root axes_nand3_1_tt_025C_1v80.tcl build/axes/$corner/$cell.tcl
} -body {
    interrupted $root "::abmis::nldm::closing \[::abmis::kit::locate\] $corner $cell" ngspice INT closing/$corner.lock
} -cleanup {
    removeDirectory project
} -match glob -result {130 {abmis: interrupted by SIGINT; ended * ngspice sessions} 1 1 0}

test interrupt-paths-ngspice {an interrupted paths stage ends its ngspice sessions and frees its folder} -constraints {kit ngspice sta} -setup {
    set root [scratch_project]
} -body {
    interrupted $root "::abmis::paths::stage \[::abmis::kit::locate\] $corner" ngspice INT paths/$corner.lock
} -cleanup {
    removeDirectory project
} -match glob -result {130 {abmis: interrupted by SIGINT; ended * ngspice sessions} 1 1 0}

# OpenSTA and Yosys run for a tenth of a second on these designs, so a
# fake of each that sleeps stands in for a long run.
test interrupt-paths-sta {a terminated paths stage ends its OpenSTA run and frees its folder} -constraints kit -setup {
    set root [scratch_project]
    fake_tool sta
} -body {
    set stage [start_stage $root "::abmis::paths::stage \[::abmis::kit::locate\] $corner"]
    set tool [wait_for_file [file join $root build run paths $corner sta.pid] 1500]
    exec kill -TERM [pid $stage]
    set prompt [expr {[polls_to_end [pid $stage] 250] < 250}]
    lassign [end_of_stage $stage] status output
    list $status $output $prompt [expr {[polls_to_end $tool 250] < 250}] [file exists [file join $root build run paths $corner.lock]]
} -cleanup {
    set env(PATH) $saved_path
    removeDirectory fake
    removeDirectory project
} -result {143 {abmis: interrupted by SIGTERM; ended 0 ngspice sessions and 1 sta runs} 1 1 0}

test interrupt-mapping {an interrupted mapping stage ends its Yosys run and frees its folder} -setup {
    set root [scratch_project]
    fake_tool yosys
} -body {
    set stage [start_stage $root "::abmis::mapping::stage $corner"]
    set tool [wait_for_file [file join $root build run mapping $corner yosys.pid] 1500]
    exec kill -INT [pid $stage]
    set prompt [expr {[polls_to_end [pid $stage] 250] < 250}]
    lassign [end_of_stage $stage] status output
    list $status $output $prompt [expr {[polls_to_end $tool 250] < 250}] [file exists [file join $root build run mapping $corner.lock]]
} -cleanup {
    set env(PATH) $saved_path
    removeDirectory fake
    removeDirectory project
} -result {130 {abmis: interrupted by SIGINT; ended 0 ngspice sessions and 1 yosys runs} 1 1 0}

cleanupTests
