source [file join [file dirname [file normalize [info script]]] setup.tcl]

testConstraint ngspice [expr {![catch {exec sh -c {command -v ngspice}}]}]
testConstraint make [expr {![catch {exec sh -c {command -v make}}]}]

# SCRATCH PROJECT

# Each test points the package root at a scratch copy of config/ and
# decks/, so a stage writes its build/ there and the real one is untouched.
set project $::abmis::root

proc scratch_project {} {
    set root [makeDirectory project]
    foreach folder {config decks} {
        file copy [file join $::project $folder] $root
    }
    set ::abmis::root $root
    return $root
}

proc restore_project {} {
    ::abmis::session::release
    set ::abmis::root $::project
    removeDirectory project
}

proc set_corner_vdd {corner vdd} {
    set file [file join $::abmis::root config corners.tcl]
    set lines {}
    foreach line [split [::abmis::read_file $file] \n] {
        if {[lindex [split [string trim $line]] 0] eq $corner} {
            regsub {vdd [0-9.]+} $line "vdd $vdd" line
        }
        lappend lines $line
    }
    ::abmis::write_file $file [join $lines \n]
}

proc supplies {near sub} {
    set thresholds {{device nfet_01v8 type n width 0.65 length 0.15 threshold 0.6938}}
    ::abmis::write_file [::abmis::config::supplies_file] \
        "[list set thresholds $thresholds]\n[list set near $near]\n[list set sub $sub]\n"
}

# MEASURED SUPPLIES

test corner-measured {a low-voltage corner takes the measured supply} -setup {
    scratch_project
    supplies 0.900 0.600
} -body {
    list [dict get [::abmis::config::corner tt_025C_0v90] vdd] [dict get [::abmis::config::corner tt_025C_0v60] vdd] \
        [dict get [::abmis::config::corner tt_025C_1v80] vdd]
} -cleanup {
    restore_project
} -result {0.900 0.600 1.80}

test corner-hand-set {a hand-set supply that the thresholds do not give stops with both values} -setup {
    scratch_project
    supplies 0.900 0.600
    set_corner_vdd tt_025C_0v90 0.95
} -body {
    ::abmis::config::corner tt_025C_0v90
} -cleanup {
    restore_project
} -returnCodes error -result {abmis: corner tt_025C_0v90 has vdd 0.95, the threshold stage measured 0.900}

test corner-unmeasured {a low-voltage corner without measured supplies stops} -setup {
    scratch_project
} -body {
    ::abmis::config::corner tt_025C_0v90
} -cleanup {
    restore_project
} -returnCodes error -match glob -result "*no measured supplies (looked for *supplies.tcl); run abmis threshold"

test load-supplies-missing-key {a supplies file without the sub-threshold supply fails} -setup {
    scratch_project
    ::abmis::write_file [::abmis::config::supplies_file] "set thresholds {}\nset near 0.900\n"
} -body {
    ::abmis::config::supplies
} -cleanup {
    restore_project
} -returnCodes error -match glob -result "*supplies.tcl sets no sub"

test load-supplies-garbled {a garbled supplies file fails} -setup {
    scratch_project
    ::abmis::write_file [::abmis::config::supplies_file] "set near \{0.900\n"
} -body {
    ::abmis::config::supplies
} -cleanup {
    restore_project
} -returnCodes error -match glob -result "*supplies.tcl: *"

test disable-hand-set {the disable check stops on a hand-set supply before it reads any table} -setup {
    scratch_project
    supplies 0.900 0.600
    set_corner_vdd tt_025C_0v90 0.95
} -body {
    ::abmis::disable::hand_check {} tt_025C_0v90
} -cleanup {
    restore_project
} -returnCodes error -result {abmis: corner tt_025C_0v90 has vdd 0.95, the threshold stage measured 0.900}

# THRESHOLD STAGE

# With the near-threshold corner set to 0.95 V the stage measures, prints,
# fails its rule check, and leaves no supplies file, not even an older one.
test threshold-stage-failed {a threshold stage that fails its check leaves no supplies} -constraints {kit ngspice} -setup {
    scratch_project
    supplies 0.900 0.600
    set_corner_vdd tt_025C_0v90 0.95
} -body {
    list [catch {::abmis::threshold::stage [::abmis::kit::locate]} message] $message \
        [file exists [::abmis::config::supplies_file]] \
        [file exists [file join $::abmis::root build run threshold complete]]
} -cleanup {
    restore_project
} -match glob -output * \
    -result {1 {abmis threshold: the configured supplies do not follow the measured thresholds: corner tt_025C_0v90 has vdd 0.95, the rule gives 0.900} 0 0}

# FANOUT CHAIN RETRIES

# The fake ngspice counts its runs and writes a garbled rise file, which
# must fail the stage at once with its file and line.
test chain-garbled {a garbled fanout file fails without a retry} -constraints kit -setup {
    scratch_project
    set saved_path $env(PATH)
    set fake [makeDirectory fake]
    ::abmis::write_file [file join $fake ngspice] [join {
        "#!/bin/sh"
        "echo run >> ../runs"
        "printf 'Circuit: chain\\n'"
        "printf ' time v(stage2)\\n 0 0\\n 5e-10 0.x9\\n 1e-9 1.8\\n' > fo4_rise.txt"
        "printf ' time v(stage2)\\n 0 1.8\\n 5e-10 0.9\\n 1e-9 0\\n' > fo4_fall.txt"
    } \n]\n
    file attributes [file join $fake ngspice] -permissions 0755
    set env(PATH) $fake:$saved_path
    ::abmis::session::claim axes tt_025C_1v80/sky130_fd_sc_hd__nand3_1
} -body {
    set kit [::abmis::kit::locate]
    set cell sky130_fd_sc_hd__nand3_1
    set arcs [::abmis::arcs::derive [::abmis::config::cell $cell]]
    set instances [::abmis::nldm::chain_instances $kit $cell [lindex $arcs 0] {4 4 4 1}]
    set thresholds [::abmis::kit::thresholds $kit]
    set settings [::abmis::nldm::settings]
    dict set settings chain_window tt_025C_1v80 1e-9
    list [catch {::abmis::nldm::chain_transitions $kit $cell tt_025C_1v80 {vdd 1.8 temperature 25} \
        $instances four $thresholds $settings} message] $message \
        [llength [split [string trim [::abmis::read_file [file join $::abmis::root build run axes tt_025C_1v80 $cell runs]]] \n]]
} -cleanup {
    set env(PATH) $saved_path
    removeDirectory fake
    restore_project
} -match glob -result {1 {*fanout_of_four*fo4_rise.txt line 3: non-numeric field '0.x9'} 1}

# FRESH CLONE

# Committed liberty/ files come out of a checkout newer than every source,
# and the build folder is missing, so make must still plan the whole chain.
test make-fresh-clone {make on a fresh copy characterises and then refreshes liberty/} -constraints make -setup {
    set copy [makeDirectory clone]
    foreach item {Makefile bin lib config decks liberty} {
        file copy [file join $project $item] $copy
    }
    after 1100
    foreach file [glob [file join $copy liberty * *.lib] [file join $copy liberty * cells *.lib]] {
        file mtime $file [clock seconds]
    }
} -body {
    set plan [exec make -n -C $copy library 2>@1]
    list [regexp {bin/abmis threshold} $plan] [regexp {bin/abmis nldm sky130_fd_sc_hd__einvp_1 tt_025C_0v90} $plan] \
        [regexp {bin/abmis merge tt_025C_1v80} $plan]
} -cleanup {
    removeDirectory clone
} -result {1 1 1}

# SETTINGS BEFORE ANY DELETE

# Each stage below has an old result in place. A bad setting or a missing
# ngspice must stop the stage with the setting named, before it deletes
# that result or writes a deck.
proc old_result {file} {
    ::abmis::write_file $file "set result {vdd 1.80}\n"
    return $file
}

proc change_setting {name from to} {
    set file [file join $::abmis::root config $name.tcl]
    set text [::abmis::read_file $file]
    if {[string first $from $text] < 0} {
        return -code error "config/$name.tcl holds no '$from'"
    }
    ::abmis::write_file $file [string map [list $from $to] $text]
}

proc decks_under {stage} {
    return [llength [glob -nocomplain -directory [file join $::abmis::root build run $stage] -type f */deck.sp */*/deck.sp */*/*/deck.sp]]
}

set cell sky130_fd_sc_hd__nand3_1

test settings-no-ngspice {without ngspice on PATH the threshold stage keeps the old supplies} -constraints kit -setup {
    scratch_project
    set kit [::abmis::kit::locate]
    set old [old_result [::abmis::config::supplies_file]]
    set saved_path $env(PATH)
    set env(PATH) [makeDirectory empty]
} -body {
    list [catch {::abmis::threshold::stage $kit} message] $message [file exists $old] [file exists [file join $::abmis::root build run]]
} -cleanup {
    set env(PATH) $saved_path
    removeDirectory empty
    restore_project
} -result {1 {abmis: ngspice was not found on PATH; install ngspice 45 or add its folder to PATH} 1 0}

test settings-sessions {ABMIS_SESSIONS of 0 or a word stops the truth stage before it deletes the old sigmas} -constraints kit -setup {
    scratch_project
    set kit [::abmis::kit::locate]
    set old [old_result [::abmis::truth::result_file]]
    set saved [expr {[info exists env(ABMIS_SESSIONS)] ? [list $env(ABMIS_SESSIONS)] : {}}]
} -body {
    set results {}
    foreach value {0 many} {
        set env(ABMIS_SESSIONS) $value
        lappend results [catch {::abmis::truth::stage $kit} message] \
            [string match "abmis: the environment variable ABMIS_SESSIONS is '$value', *" $message] [file exists $old]
    }
    lappend results [file exists [file join $::abmis::root build run]]
} -cleanup {
    unset -nocomplain env(ABMIS_SESSIONS)
    if {[llength $saved]} {
        set env(ABMIS_SESSIONS) [lindex $saved 0]
    }
    restore_project
} -result {1 1 1 1 1 1 0}

test settings-near-round {a near_round of 0 stops the threshold stage before it simulates} -constraints kit -setup {
    scratch_project
    set kit [::abmis::kit::locate]
    set old [old_result [::abmis::config::supplies_file]]
    change_setting devices {near_round 0.05} {near_round 0}
} -body {
    list [catch {::abmis::threshold::stage $kit} message] $message [file exists $old] [decks_under threshold]
} -cleanup {
    restore_project
} -result {1 {abmis: config/devices.tcl sets supplies near_round to '0'; it must be a number above 0} 1 0}

test settings-load-low {a negative load_low stops the axes stage before it simulates} -constraints kit -setup {
    scratch_project
    set kit [::abmis::kit::locate]
    set old [old_result [::abmis::nldm::axes_file tt_025C_1v80 $cell]]
    change_setting nldm {set load_low 0.5e-15} {set load_low -0.5e-15}
} -body {
    list [catch {::abmis::nldm::characterise_axes $kit $cell tt_025C_1v80} message] $message [file exists $old] [decks_under axes]
} -cleanup {
    restore_project
} -result {1 {abmis: config/nldm.tcl sets load_low to '-0.5e-15'; it must be a number above 0} 1 0}

test settings-steps {a step count of 0 stops the axes stage before it simulates} -constraints kit -setup {
    scratch_project
    set kit [::abmis::kit::locate]
    set old [old_result [::abmis::nldm::axes_file tt_025C_1v80 $cell]]
    change_setting nldm {tt_025C_1v80 1000} {tt_025C_1v80 0}
} -body {
    list [catch {::abmis::nldm::characterise_axes $kit $cell tt_025C_1v80} message] $message [file exists $old] [decks_under axes]
} -cleanup {
    restore_project
} -result {1 {abmis: config/nldm.tcl sets steps tt_025C_1v80 to '0'; it must be a whole number of at least 1} 1 0}

# CLAIM BEFORE ANY DELETE

# A sleeping process holds each stage's folder as another run would. The
# stage must stop naming it, and the old result must still be there.
proc hold_folder {stage unit} {
    set holder [open "|sleep 60" r]
    set lock [::abmis::session::folder $stage $unit].lock
    ::abmis::write_file $lock "pid [pid $holder] ticks [process_start [pid $holder]]\
        boot [boot_id] command {bin/abmis other} started 2026-12-20T10:00:00Z\n"
    return $holder
}

proc end_holder {holder} {
    catch {exec kill [pid $holder]}
    catch {close $holder}
}

set corner tt_025C_1v80
set held [list \
    threshold {} {::abmis::threshold::stage $kit} [list build/threshold/supplies.tcl] \
    truth {} {::abmis::truth::stage $kit} [list build/truth/sigmas.tcl] \
    analysis methoda {::abmis::methoda::analyse} [list build/methoda/result.tcl] \
    methodb thresholds {::abmis::methodb::run_structures $kit {}} [list build/methodb/thresholds.tcl] \
    analysis methodb {::abmis::methodb::analyse} [list build/methodb/result.tcl build/methodb/findings.md] \
    axes $corner/$cell {::abmis::nldm::characterise_axes $kit $cell $corner} [list build/axes/$corner/$cell.tcl] \
    closing $corner {::abmis::nldm::closing $kit $corner [list $cell]} [list build/closing/$corner.tcl] \
    nldm $corner/$cell {::abmis::nldm::characterise $kit $cell $corner} [list build/nldm/$corner/$cell.tcl] \
    liberty $corner/$cell {::abmis::liberty::write_cell $kit $cell $corner} [list build/liberty/$corner/$cell.lib] \
    merge $corner {::abmis::liberty::merge $kit $corner [list $cell]} [list build/liberty/$corner/abmis_$corner.lib] \
    mapping $corner {::abmis::mapping::stage $corner} [list build/mapping/$corner.tcl] \
    paths $corner {::abmis::paths::stage $kit $corner} [list build/paths/$corner.tcl]]

foreach {stage unit call results} $held {
    test held-[string map {/ -} [string trim "$stage $unit"]] "a held $stage [file tail $unit] folder stops the stage and keeps its old result" -constraints kit -setup {
        scratch_project
        file copy [file join $::project liberty] $::abmis::root
        set kit [::abmis::kit::locate]
        set old [lmap file $results {old_result [file join $::abmis::root $file]}]
        foreach {name file} [list axes_nand3_1_tt_025C_1v80.tcl [::abmis::nldm::axes_file $corner $cell] \
                closing_tt_025C_1v80.tcl [::abmis::nldm::closing_file $corner]] {
            file mkdir [file dirname $file]
            file copy -force [file join $::project tests cases $name] $file
        }
        set holder [hold_folder $stage $unit]
    } -body {
        list [catch $call message] [string match "*[file join $stage $unit] is held by process *(bin/abmis other,*" $message] \
            {*}[lmap file $old {file exists $file}]
    } -cleanup {
        end_holder $holder
        restore_project
    } -result [list 1 1 {*}[lrepeat [llength $results] 1]]
}

# Stages of many folders claim them all before clearing any, so a run
# refused at its last job leaves an earlier job's complete run and method
# B's thresholds as they were.
foreach {stage command first} {
    methoda {::abmis::methoda::run_pairs $kit {}} kappa_nfet_01v8
    methodb {::abmis::methodb::run_structures $kit {}} nominal_B1
} {
    test held-last-$stage "a held last $stage job stops the stage and keeps its first job's run" -constraints kit -setup {
        scratch_project
        set kit [::abmis::kit::locate]
        set jobs [lmap job [::abmis::${stage}::jobs] {dict get $job name}]
        set kept [file join [::abmis::session::folder $stage $first] complete]
        ::abmis::write_file $kept "earlier run\n"
        set thresholds [old_result [::abmis::methodb::thresholds_file]]
        set holder [hold_folder $stage [lindex $jobs end]]
    } -body {
        list [catch $command message] [string match "*[lindex $jobs end] is held by process *" $message] \
            [file exists $kept] [::abmis::read_file $thresholds]
    } -cleanup {
        end_holder $holder
        restore_project
    } -result [list 1 1 1 "set result {vdd 1.80}\n"]
}

cleanupTests
