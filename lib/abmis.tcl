package require Tcl 8.6
package provide abmis 0.1

namespace eval ::abmis {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library [file dirname [file normalize [info script]]]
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
