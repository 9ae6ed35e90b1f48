source [file join [file dirname [file normalize [info script]]] setup.tcl]

testConstraint ngspice [expr {![catch {exec sh -c {command -v ngspice}}]}]

# DEVICE SET

test sizes-set {the device set's five devices and 17 sizes and method B's partner size, each with its own job} -body {
    set sizes [::abmis::truth::sizes 1]
    list [llength [lsort -unique [lmap size $sizes {lindex $size 0}]]] [llength $sizes] \
        [llength [lsort -unique [lmap size $sizes {lindex $size 5}]]]
} -result {6 18 18}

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

# SESSIONS

proc truth_settings {study cell session} {
    return [dict create study_instances $study cell_instances $cell session_instances $session interval_level 0.68]
}

test plan-counts {cell sizes take cell_instances and study sizes study_instances, in sessions of at most session_instances} -body {
    set plan [::abmis::truth::plan [truth_settings 400 4000 400]]
    set counts [dict create]
    set parts [dict create]
    foreach session $plan {
        dict incr counts [dict get $session job] [dict get $session count]
        dict incr parts [dict get $session job]
    }
    list [llength $plan] [dict get $counts nfet_01v8_0.65_0.15] [dict get $parts nfet_01v8_0.65_0.15] \
        [dict get $counts pfet_01v8_hvt_1.0_0.15] [dict get $counts nfet_01v8_1.3_0.3] [dict get $parts nfet_01v8_1.3_0.3] \
        [lsort -unique [lmap session $plan {dict get $session count}]]
} -result {54 4000 10 4000 400 1 400}

test plan-split {a count that does not divide splits into sessions that differ by at most one} -body {
    set plan [::abmis::truth::plan [truth_settings 401 1001 400]]
    list [lmap session [lsearch -all -inline -index 1 $plan nfet_01v8_0.42_0.15] {dict get $session count}] \
        [lmap session [lsearch -all -inline -index 1 $plan nfet_01v8_1.3_0.3] {dict get $session count}]
} -result {{334 334 333} {201 200}}

test plan-seeds {seeds run on by one from the truth offset, each session its own} -body {
    set seeds [lmap session [::abmis::truth::plan [truth_settings 400 4000 400]] {dict get $session seed}]
    set first [::abmis::session::seed truth 0]
    list [expr {$seeds eq [lmap index [::abmis::range 54] {expr {$first + $index}}]}] \
        [llength [lsort -unique [lmap session [::abmis::truth::plan [truth_settings 400 4000 400]] {dict get $session name}]]]
} -result {1 54}

# Sessions of one instance make 13 x 4 + 4 x 237 = 1000 sessions, every seed
# index of the stride, and 13 x 5 + 4 x 234 = 1001, one past it.
# Fourteen study sizes and four cell sizes make every count of sessions a
# session even, so 1002 is the least count past the stride.
test plan-stride {a plan of the least count past the seed stride fails naming the settings, one at the stride passes} -body {
    list [llength [::abmis::truth::plan [truth_settings 2 243 1]]] \
        [catch {::abmis::truth::plan [truth_settings 1 247 1]} message] $message
} -result {1000 1 {abmis: config/truth.tcl asks for 1002 truth sessions, more than the 1000 seed indices a stage has in config/seeds.tcl; raise session_instances or lower study_instances or cell_instances}}

# POOLING

proc delvto_file {folder values} {
    set lines [list " sample          delvto"]
    foreach value $values index [::abmis::range [llength $values]] {
        lappend lines [format " %.8e %.8e" $index $value]
    }
    makeFile [join $lines \n] delvto.txt [makeDirectory $folder]
    return [file join [temporaryDirectory] $folder]
}

# Sessions whose means differ pool about the common mean, so the pooled
# sigma of {10 30} and {-20 -40 0} mV is that of all five values, 27.02 mV,
# and not a mean of the two session sigmas.
test pool-sessions {a size split over sessions pools every value, in either order} -body {
    set first [delvto_file first {0.010 0.030}]
    set second [delvto_file second {-0.020 -0.040 0.0}]
    set forward [::abmis::truth::pool unit [list $first $second] {2 3}]
    set backward [::abmis::truth::pool unit [list $second $first] {3 2}]
    list [lmap value $forward {format %.3f $value}] [format %.6f [::abmis::stats::sigma $forward]] \
        [format %.6f [::abmis::stats::sigma $backward]]
} -cleanup {
    removeDirectory first
    removeDirectory second
} -result {{0.010 0.030 -0.020 -0.040 0.000} 0.027019 0.027019}

test pool-short {a session with fewer rows than its count fails} -body {
    set first [delvto_file first {0.010 0.030}]
    ::abmis::truth::pool unit [list $first] 3
} -cleanup {
    removeDirectory first
} -returnCodes error -match glob -result {abmis: job truth/unit: *delvto.txt has 2 rows, expected 3}

test pool-missing {a session without its data file fails} -body {
    ::abmis::truth::pool unit [list [file join [temporaryDirectory] none]] 2
} -returnCodes error -match glob -result {abmis: job truth/unit: no data file *none/delvto.txt}

test pool-garbled {a garbled value fails with its line} -body {
    set first [delvto_file first {0.010 0.030}]
    makeFile " sample delvto\n 0 0.01\n 1 nan\n" delvto.txt $first
    ::abmis::truth::pool unit [list $first] 2
} -cleanup {
    removeDirectory first
} -returnCodes error -match glob -result {*delvto.txt line 3: non-numeric field 'nan'}

# STAGE START

test stage-stride {a plan past the seed stride stops the stage before it deletes the old sigmas} -constraints kit -setup {
    set saved $::abmis::root
    set ::abmis::root [makeDirectory project]
    foreach folder {config decks} {
        file copy [file join $saved $folder] $::abmis::root
    }
    set file [file join $::abmis::root config truth.tcl]
    ::abmis::write_file $file [string map {"session_instances 400" "session_instances 1"} [::abmis::read_file $file]]
    ::abmis::write_file [::abmis::truth::result_file] "set results {}\n"
} -body {
    list [catch {::abmis::truth::stage [::abmis::kit::locate]} message] [string match "abmis: config/truth.tcl asks for * truth sessions*" $message] \
        [file exists [::abmis::truth::result_file]] [file exists [file join $::abmis::root build run]]
} -cleanup {
    ::abmis::session::release
    set ::abmis::root $saved
    removeDirectory project
} -result {1 1 1 0}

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
