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

# BUILD FOLDER

# A test works in scratch folders, and only the session runner's own tests
# use a folder of the project, build/run/unittest. Any other file the tests
# create or change under the project's build/ fails the run, since make
# would take it as built and the budget would count it.
proc build_files {root} {
    set files {}
    set folders [list [file join $root build]]
    while {[llength $folders]} {
        set folder [lindex $folders 0]
        set folders [lrange $folders 1 end]
        foreach path [glob -nocomplain -directory $folder *] {
            if {$path in [list [file join $root build run unittest] [file join $root build run unittest.lock]]} {
                continue
            }
            if {[file isdirectory $path]} {
                lappend folders $path
            } else {
                dict set files $path [file mtime $path]
            }
        }
    }
    return $files
}
set project_root [file normalize [file dirname $here]]
set build_before [build_files $project_root]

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
set touched {}
dict for {path mtime} [build_files $project_root] {
    if {![dict exists $build_before $path] || [dict get $build_before $path] != $mtime} {
        lappend touched $path
    }
}
foreach path $touched {
    puts "the tests wrote $path in the project's build folder, which fails the run"
}
exit [expr {$troubled || $failed > 0 || $passed == 0 || [dict size $unable] > 0 || [llength $touched] > 0}]
