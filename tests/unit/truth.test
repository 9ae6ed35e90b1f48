source [file join [file dirname [file normalize [info script]]] setup.tcl]

testConstraint ngspice [expr {![catch {exec sh -c {command -v ngspice}}]}]

# DEVICE SET

test sizes-set {the device set has five devices and 17 sizes, each with its own job} -body {
    set sizes [::abmis::truth::sizes]
    list [llength [lsort -unique [lmap size $sizes {lindex $size 0}]]] [llength $sizes] \
        [llength [lsort -unique [lmap size $sizes {lindex $size 5}]]]
} -result {5 17 17}

test sizes-cells {every cell size is a member of the device set} -body {
    set members [lmap entry [::abmis::truth::sizes] {list [lindex $entry 0] [lindex $entry 3] [lindex $entry 4]}]
    set missing {}
    dict for {device spec} [::abmis::config::value devices cell_devices] {
        foreach size [dict get $spec sizes] {
            if {[list $device {*}$size] ni $members} {
                lappend missing "$device $size"
            }
        }
    }
    set missing
} -result {}

test check-sizes-kit {every size of the set falls in a model bin of the kit} -constraints kit -body {
    ::abmis::kit::check_sizes [::abmis::kit::locate] [::abmis::config::value devices device_set]
} -result {}

test check-sizes-missing {a size below every bin fails naming it} -constraints kit -body {
    ::abmis::kit::check_sizes [::abmis::kit::locate] {nfet_01v8 {sizes {{0.42 0.15} {0.30 0.15}}}}
} -returnCodes error -result {abmis: kit sky130A has no model bin for nfet_01v8 0.30/0.15}

test bins-unknown {a device the model file lacks fails} -constraints kit -body {
    ::abmis::kit::bins [::abmis::kit::locate] nfet_nothing
} -returnCodes error -match glob -result {*has no binned model of sky130_fd_pr__nfet_nothing in *models_fet.spice}

# DECK

test deck-instances {the deck holds one instance and one readback a device} -constraints kit -body {
    set text [::abmis::truth::deck [::abmis::kit::locate] pfet_01v8 1.0 0.15 3 5]
    list [regexp -all {\nxdevice_\d+ drain 0 0 0 sky130_fd_pr__pfet_01v8 w=1.0 l=0.15} $text] \
        [regexp -all {let delvto\[\d\] = @m.xdevice_\d.msky130_fd_pr__pfet_01v8\[delvto\]} $text] \
        [regexp {\.option seed=5} $text] [regexp {MC_MM_SWITCH=1} $text]
} -result {3 3 1 1}

# SUMMARY

test summary-hand {sigma, mean and interval of read-back values} -body {
    set entry [::abmis::truth::summary nfet_01v8 0.42 0.15 {0.01 -0.01 0.03 -0.03} 0.68]
    list [dict get $entry sigma] [dict get $entry mean] [expr {[dict get $entry low] < [dict get $entry sigma]}] \
        [expr {[dict get $entry high] > [dict get $entry sigma]}]
} -match glob -result {0.0258198889747161* 0.0 1 1}

test load-result-missing {a missing truth file fails naming it} -setup {
    set saved $::abmis::root
    set ::abmis::root [makeDirectory project]
} -body {
    ::abmis::truth::load_result
} -cleanup {
    set ::abmis::root $saved
    removeDirectory project
} -returnCodes error -match glob -result {*no truth sigmas (looked for *sigmas.tcl); run abmis truth}

# SECOND SIMULATION

# pfet_01v8 adds sw_mm_vth0 AGAUSS/sqrt(l w) to delvto outside every size
# factor, so at 1.0/0.15 its sigma is 5.856 mV/sqrt(0.15) = 15.12 mV. 400
# devices know their sigma to about 3.5%, and 12% apart catches a factor of
# sqrt(2) or 2.
test truth-second-simulation {a truth session matches the kit's own mismatch expression} -constraints {kit ngspice} -setup {
    set here [::abmis::session::claim unittest]
} -body {
    set text [::abmis::truth::deck [::abmis::kit::locate] pfet_01v8 1.0 0.15 400 7]
    set folder [::abmis::session::run unittest truth $text 400]
    set table [::abmis::session::read_table unittest [file join $folder delvto.txt] -columns 1 -rows 400]
    set sigma [::abmis::stats::sigma [::abmis::session::column $table delvto]]
    set expected [expr {5.856e-3 / sqrt(0.15 * 1.0)}]
    expr {abs($sigma / $expected - 1) < 0.12}
} -cleanup {
    ::abmis::session::release
    file delete -force $here
} -result 1

cleanupTests
