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
    dict set settings chain_window 1e-9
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

cleanupTests
