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
set skipped {}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    variable skippedBecause
    set ::totals [list $numTests(Passed) $numTests(Failed)]
    set ::skipped [array get skippedBecause]
}

# RUN

tcltest::configure -testdir [file join $here unit] -tmpdir $scratch -singleproc 1 {*}$argv
set troubled [tcltest::runAllTests]
file delete -force $scratch

# A test that cannot run for want of a tool or the kit fails the run. Only
# the listed misses may stay skipped.
lassign $totals passed failed
set unable [dict remove $skipped knownMiss]
puts "$passed passed, $failed failed"
dict for {constraint count} $unable {
    puts "$count skipped for want of $constraint, which fails the run"
}
exit [expr {$troubled || $failed > 0 || $passed == 0 || [dict size $unable] > 0}]
