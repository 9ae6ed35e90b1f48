namespace eval ::abmis::kit {
    namespace export locate section model_lines bins check_sizes
    variable known {sky130A}
}

# KIT LAYER

# Every file of the kit is checked before anything is written, so a wrong
# kit name or a partial install stops the tool with the path it looked for.
proc ::abmis::kit::locate {{name {}}} {
    variable known
    set settings [::abmis::config::load kit]
    if {$name eq {}} {
        set name [dict get $settings kit]
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        return -code error "abmis: kit $name: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $name]

    set kit [dict create name $name root $root sections [dict get $settings sections]]
    foreach part {models cells lef header} {
        set file [file join $root [dict get $settings $part]]
        if {$name ni $known} {
            return -code error "abmis: unknown kit $name (looked for $file)"
        }
        if {![file readable $file]} {
            return -code error "abmis: kit $name has no $part file (looked for $file)"
        }
        dict set kit $part $file
    }
    return $kit
}

proc ::abmis::kit::section {kit mode} {
    set sections [dict get $kit sections]
    if {![dict exists $sections $mode]} {
        return -code error "abmis: kit [dict get $kit name] has no $mode library section"
    }
    return [dict get $sections $mode]
}

# The cards of a library section of the model file: its parameters as they
# are and the includes that model_includes keeps, with whole paths
proc ::abmis::kit::model_lines {kit mode} {
    set section [section $kit $mode]
    set file [dict get $kit models]
    set text [::abmis::read_file $file]
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside && [string tolower [lindex $words 0]] eq ".lib" && [lindex $words 1] eq $section && [llength $words] == 2} {
            set inside 1
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".endl"} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        return -code error "abmis: kit [dict get $kit name] has no section $section in $file"
    }

    set kept [::abmis::config::value kit model_includes]
    set lines {}
    set matched {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .param {
                lappend lines $line
            }
            .include {
                set name [string trim [lindex $words 1] {"'}]
                foreach pattern $kept {
                    if {[string match $pattern $name]} {
                        lappend lines ".include \"[file join [file dirname $file] $name]\""
                        dict incr matched $pattern
                        break
                    }
                }
            }
            .lib {
                return -code error "abmis: section $section of $file calls another section, which the kit layer does not follow"
            }
        }
    }
    foreach pattern $kept {
        if {![dict exists $matched $pattern]} {
            return -code error "abmis: section $section of $file includes no $pattern"
        }
    }
    return [join $lines \n]
}

# MODEL BINS

# The length and width ranges, in metres, of every binned model inside a
# device's subcircuit in the FET model file
proc ::abmis::kit::bins {kit device} {
    set file [file join [file dirname [dict get $kit models]] continuous models_fet.spice]
    set channel [open $file]
    set inside 0
    set bins {}
    set bin {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "sky130_fd_pr__$device"}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {$first eq ".model"} {
            if {[dict size $bin]} {
                lappend bins $bin
            }
            set bin [dict create name [lindex $words 1]]
        }
        if {[dict size $bin]} {
            foreach match [regexp -all -inline {\m(?:lmin|lmax|wmin|wmax)\s*=\s*[0-9.eE+-]+} $line] {
                regexp {(\w+)\s*=\s*(\S+)} $match -> key value
                dict set bin $key $value
            }
        }
    }
    close $channel
    if {[dict size $bin]} {
        lappend bins $bin
    }
    set complete {}
    foreach bin $bins {
        if {[llength [dict keys $bin]] == 5} {
            lappend complete $bin
        }
    }
    if {![llength $complete]} {
        return -code error "abmis: kit [dict get $kit name] has no binned model of sky130_fd_pr__$device in $file"
    }
    return $complete
}

# Every size, W/L in um at the kit's scale of 1e-6, must fall in a bin,
# lmin <= L < lmax and wmin <= W < wmax, as ngspice selects them. The
# smallest sizes sit on a bin edge (0.42 um on wmin = 4.2E-7), so the
# comparison allows a part in a billion.
proc ::abmis::kit::check_sizes {kit devices} {
    set missing {}
    dict for {device spec} $devices {
        set bins [bins $kit $device]
        foreach size [dict get $spec sizes] {
            lassign $size width length
            set found 0
            foreach bin $bins {
                set w [expr {$width * 1e-6 * (1 + 1e-9)}]
                set l [expr {$length * 1e-6 * (1 + 1e-9)}]
                if {$l >= [dict get $bin lmin] && $l < [dict get $bin lmax] && $w >= [dict get $bin wmin] && $w < [dict get $bin wmax]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                lappend missing "$device $width/$length"
            }
        }
    }
    if {[llength $missing]} {
        return -code error "abmis: kit [dict get $kit name] has no model bin for [join $missing {, }]"
    }
}
