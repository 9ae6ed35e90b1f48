package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
package require abmis

# SCRATCH FOLDER

# tcltest writes its files into the working folder unless told otherwise, so
# a test file run alone gets a scratch folder of its own under the system
# temporary folder and removes it when it ends.
if {[temporaryDirectory] eq [workingDirectory]} {
    close [file tempfile probe]
    file delete $probe
    set scratch [file join [file dirname $probe] abmis-unit-[pid]]
    file mkdir $scratch
    configure -tmpdir $scratch
    proc ::tcltest::cleanupTestsHook {} [list file delete -force $scratch]
    unset probe scratch
}

# JOB SERVER

# Under make the tests would take session slots from make's job server.
# They run beside make's jobs instead, and the job server tests make a
# server of their own.
unset -nocomplain env(MAKEFLAGS) env(MAKELEVEL) env(MFLAGS)

# CONSTRAINTS

testConstraint knownMiss [expr {"knownMiss" in [configure -constraints]}]
testConstraint kit [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]}]

# LOCK RECORDS

# A lock names its holder by pid, start in clock ticks since boot (field 22
# of /proc/PID/stat) and the machine's boot id.
proc process_start {pid} {
    set channel [open /proc/$pid/stat]
    set text [read $channel]
    close $channel
    return [lindex [split [string trim [string range $text [string last ")" $text]+1 end]]] 19]
}

proc boot_id {} {
    set channel [open /proc/sys/kernel/random/boot_id]
    set id [string trim [read $channel]]
    close $channel
    return $id
}

# NUMBER MATCH

# Lists of numbers agree when each pair lies within a part in a billion.
proc close_numbers {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have]} {
            return 0
        }
        if {abs($want - $have) > 1e-9 * max(abs($want), abs($have)) + 1e-18} {
            return 0
        }
    }
    return 1
}
customMatch close close_numbers

# LIBERTY TABLES

# Timing groups of one output of a cell in a library that bin/abmis wrote,
# each a dictionary of related, when and tables, the tables holding
# index_1, index_2 and values in library units
proc timing_groups {library cell output} {
    set groups {}
    set inside_cell 0
    set inside_pin 0
    set group {}
    set table {}
    foreach line [split [::abmis::read_file $library] \n] {
        if {[regexp {^    cell \("([^"]+)"\)} $line -> name]} {
            set inside_cell [expr {$name eq $cell}]
        }
        if {[regexp {^        pin \("([^"]+)"\)} $line -> name]} {
            set inside_pin [expr {$inside_cell && $name eq $output}]
        }
        if {!$inside_pin} {
            continue
        }
        if {[regexp {^            timing \(\)} $line]} {
            set group [dict create related {} when {} tables {}]
        } elseif {[regexp {^                related_pin : "(\w+)"} $line -> pin]} {
            dict set group related $pin
        } elseif {[regexp {^                when : "([^"]*)"} $line -> condition]} {
            dict set group when $condition
        } elseif {[regexp {^                (\w+) \("del_} $line -> name]} {
            set table $name
            set values {}
        } elseif {$table ne {} && [regexp {index_(1|2) \("([^"]*)"\)} $line -> axis numbers]} {
            dict set group tables $table index_$axis [split [string map {" " ""} $numbers] ,]
        } elseif {$table ne {} && [regexp {"([^"]*)"} $line -> numbers]} {
            lappend values [split [string map {" " ""} $numbers] ,]
            if {[string match {*);*} $line]} {
                dict set group tables $table values $values
                set table {}
            }
        } elseif {[regexp {^            \}} $line] && $group ne {}} {
            lappend groups $group
            set group {}
        }
    }
    if {![llength $groups]} {
        return -code error "$library holds no timing group of $cell $output"
    }
    return $groups
}

# One attribute of a pin of a cell
proc pin_attribute {library cell pin attribute} {
    set text [::abmis::read_file $library]
    set start [string first "cell (\"$cell\")" $text]
    set start [expr {$start < 0 ? -1 : [string first "pin (\"$pin\")" $text $start]}]
    if {$start < 0 || ![regexp -start $start "$attribute : (\[0-9.\]+);" $text -> value]} {
        return -code error "no $attribute of $cell/$pin in $library"
    }
    return $value
}
