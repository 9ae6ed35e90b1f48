package require Tcl 8.6
package provide abmis 0.1
package require math::statistics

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

# Write a file
proc ::abmis::write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Write beside the file and rename over it, so a stage's result appears
# under its own name only once it is whole.
proc ::abmis::publish {file text} {
    set partial $file.partial
    write_file $partial $text
    file rename -force $partial $file
    return $file
}

# ERRORS

# Name the path of a permission error and what to do about it. An error
# that no check of ours raised is named with its procedure and trace.
proc ::abmis::explain {name message options} {
    set code [dict get $options -errorcode]
    set path [expr {[regexp {"([^"]+)"} $message -> quoted] ? $quoted : "a file it writes"}]
    switch -- [lindex $code 0]/[lindex $code 1] {
        POSIX/EACCES - POSIX/EPERM {
            return "abmis $name: permission denied on $path; give this user write access to it and to its folder\
                (chmod u+w), or run abmis from a clone this user owns"
        }
        POSIX/EROFS {
            return "abmis $name: $path lies on a read-only file system; run abmis from a clone on a writable one"
        }
    }
    if {[string match "abmis*" $message]} {
        return $message
    }
    set where [expr {[regexp {\(procedure "([^"]+)"} [dict get $options -errorinfo] -> procedure] ? $procedure : "bin/abmis"}]
    return "abmis $name: unexpected error in $where: $message\nNo check of abmis caught the value behind it; report it with this trace:\n[dict get $options -errorinfo]"
}

# NUMBERS

# Refuse NaN and infinity. A NaN compares false with everything, so a
# selection that met one would keep it silently.
proc ::abmis::finite {values label} {
    if {![llength $values]} {
        return -code error "abmis: $label: no values"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || abs(double($value)) == Inf} {
            return -code error "abmis: $label: '$value' is not a finite number"
        }
    }
    return $values
}

# Indices from zero
proc ::abmis::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# Load the parts
foreach {folder parts} {
    services {config kit deck session wave stats estimators}
    methods {threshold truth methoda methodb}
    tables {arcs nldm bench axes capacitance grids between steps disable points}
    sigma {response model direct gates}
    library {liberty report}
    paths {paths mapping}
} {
    foreach part $parts {
        source [file join $::abmis::library $folder $part.tcl]
    }
}
unset folder parts part
