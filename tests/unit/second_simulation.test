source [file join [file dirname [file normalize [info script]]] setup.tcl]

# THRESHOLDS AGAINST A SECOND SIMULATION

# The threshold stage reads its sweep in Tcl from the kit layer's cards.
# tests/cases/threshold_meas.sp loads the kit's whole tt section and lets
# ngspice's measure find the same criterion. Both must agree to a millivolt.
testConstraint ngspice [expr {![catch {exec sh -c {command -v ngspice}}]}]

proc measured_by_ngspice {} {
    set folder [makeDirectory second]
    set deck [file join [file dirname [file normalize [info script]]] .. cases threshold_meas.sp]
    makeFile "set num_threads=1\nset ngbehavior=hsa\n" .spiceinit $folder
    set output [exec sh -c {cd "$1" && ngspice -b "$2" 2>&1} sh $folder $deck]
    removeDirectory second
    set values {}
    foreach name {threshold_n threshold_p} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
            return -code error "ngspice printed no $name"
        }
        lappend values $value
    }
    return $values
}

# The measurement runs in a scratch copy of config/ and decks/, so its
# claimed threshold folder is never the project's own.
test threshold-second-simulation {the stage's thresholds match ngspice's measure} -constraints {kit ngspice} -setup {
    set project $::abmis::root
    set ::abmis::root [makeDirectory project]
    foreach folder {config decks} {
        file copy [file join $project $folder] $::abmis::root
    }
    ::abmis::session::claim threshold
} -body {
    set results [::abmis::threshold::measure [::abmis::kit::locate]]
    set stage {}
    foreach result $results {
        if {[dict get $result device] eq "nfet_01v8" && [dict get $result width] == 0.65} {
            lappend stage [dict get $result threshold]
        }
    }
    foreach result $results {
        if {[dict get $result device] eq "pfet_01v8_hvt" && [dict get $result width] == 1.0} {
            lappend stage [dict get $result threshold]
        }
    }
    lassign [measured_by_ngspice] nmos pmos
    list [expr {abs([lindex $stage 0] - $nmos) < 1e-3}] [expr {abs([lindex $stage 1] - $pmos) < 1e-3}]
} -cleanup {
    ::abmis::session::release
    set ::abmis::root $project
    removeDirectory project
} -result {1 1}

cleanupTests
