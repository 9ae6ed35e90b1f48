package require tcltest 2

set here [file dirname [file normalize [info script]]]

# SCRATCH FOLDER

close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] abmis-unit-[pid]]
file mkdir $scratch

# TOTALS

# tcltest clears its counters once it has printed them, so the hook keeps
# the running totals at each cleanup, the last one covering every file.
set totals {0 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}

# RUN

tcltest::configure -testdir [file join $here unit] -tmpdir $scratch -singleproc 1 {*}$argv
set troubled [tcltest::runAllTests]
file delete -force $scratch

lassign $totals passed failed
puts "$passed passed, $failed failed"
exit [expr {$troubled || $failed > 0 || $passed == 0}]
