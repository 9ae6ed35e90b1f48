package require Tcl 8.6
package provide abmis 0.1

namespace eval ::abmis {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library [file dirname [file normalize [info script]]]
}

# Data files print numbers to nine digits, so a time within this share of
# another is taken as equal to it.
namespace eval ::abmis {
    variable printed 1e-6
}

# FILES

proc ::abmis::read_file {file} {
    set channel [open $file]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Writes text to a file, making its folder
proc ::abmis::write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Indices 0 to count - 1
proc ::abmis::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

foreach part {config kit deck session wave threshold arcs nldm disable liberty report} {
    source [file join $::abmis::library $part.tcl]
}
unset part
