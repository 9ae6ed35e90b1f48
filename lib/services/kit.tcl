namespace eval ::abmis::kit {
    namespace export locate section model_lines bins check_sizes header thresholds cell_netlist
    variable known {sky130A}
    variable netlists [dict create]

    # Copied header attributes in order
    variable header_attributes {
        time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    }
}

# KIT LAYER

# Find and check the kit files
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

# Model cards of a section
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

    # Parameters and kept includes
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

# Bin ranges in metres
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

# Sizes are W/L in um and must fall in a bin as ngspice selects them, with
# lmin <= L < lmax and wmin <= W < wmax. Widen them by a part in a billion,
# because the smallest sit exactly on a bin edge (0.42 um on wmin 4.2e-7).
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

# KIT VIEWS

# Library header attributes
proc ::abmis::kit::header {kit} {
    variable header_attributes
    set file [dict get $kit header]
    set channel [open $file]
    set header [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }
        if {[regexp {^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)} $line -> value unit]} {
            dict set header capacitive_load_unit [list $value $unit]
        } elseif {[regexp {^\s*(\w+)\s*:\s*"?([^";]*?)"?\s*;} $line -> name value]} {
            dict set header $name [string trim $value]
        }
    }
    close $channel
    foreach name [concat $header_attributes capacitive_load_unit] {
        if {![dict exists $header $name]} {
            return -code error "abmis: kit header $file has no $name"
        }
    }
    return $header
}

# Thresholds as supply shares
proc ::abmis::kit::thresholds {kit} {
    set header [header $kit]
    set result {}
    foreach {name attribute} {
        input_rise input_threshold_pct_rise input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise slew_lower_fall slew_lower_threshold_pct_fall
        slew_upper_rise slew_upper_threshold_pct_rise slew_upper_fall slew_upper_threshold_pct_fall
    } {
        dict set result $name [expr {[dict get $header $attribute] / 100.0}]
    }
    dict set result derate [dict get $header slew_derate_from_library]
    return $result
}

# Cell ports and transistors, each transistor with its nets and its size in
# um as the netlist gives it under the kit's scale of 1e-6
proc ::abmis::kit::cell_netlist {kit cell} {
    variable netlists
    if {![dict exists $netlists $cell]} {
        set file [dict get $kit cells]
        set channel [open $file]
        set inside 0
        set ports {}
        set devices {}
        set number 0
        while {[gets $channel line] >= 0} {
            incr number
            set words [split [string trim $line]]
            if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            } elseif {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
                break
            } elseif {$inside && [regexp -nocase {^[xm]} [lindex $words 0]] && [string match *sky130_fd_pr__*fet* $line]} {
                lappend devices [transistor $line "$file line $number"]
            }
        }
        close $channel
        if {![llength $ports]} {
            return -code error "abmis: cell $cell is not in [dict get $kit cells]"
        }
        dict set netlists $cell [dict create ports $ports transistors [llength $devices] devices $devices]
    }
    return [dict get $netlists $cell]
}

# One transistor line: name, drain, gate, source, body, device, w and l
proc ::abmis::kit::transistor {line where} {
    set words [regexp -all -inline {\S+} $line]
    lassign $words name drain gate source body model
    if {![regexp {^sky130_fd_pr__(\w+)$} $model -> device] || [llength $words] < 6} {
        return -code error "abmis: $where: '$line' is no transistor of the form NAME DRAIN GATE SOURCE BODY sky130_fd_pr__DEVICE w=W l=L"
    }
    set entry [dict create name $name drain $drain gate $gate source $source body $body device $device]
    foreach word [lrange $words 6 end] {
        if {[regexp -nocase {^([wl])=(.+)$} $word -> key value]} {
            dict set entry [string tolower $key] [spice_number $value $where]
        }
    }
    foreach key {w l} {
        if {![dict exists $entry $key] || !([dict get $entry $key] > 0)} {
            return -code error "abmis: $where: transistor $name gives no positive $key"
        }
    }
    return $entry
}

# SPICE number with its scale suffix, to nine digits
proc ::abmis::kit::spice_number {text where} {
    set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        return -code error "abmis: $where: '$text' is no SPICE number"
    }
    set scale [expr {$suffix eq {} ? 1.0 : [dict get $suffixes [string tolower $suffix]]}]
    return [expr {double([format %.9g [expr {$mantissa * $scale}]])}]
}
