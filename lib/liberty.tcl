namespace eval ::abmis::liberty {
    namespace path ::abmis
    namespace export kit_header cell_area write_cell merge library_text
    variable copied {
        time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    }
}

# KIT VIEWS

# Simple attributes of the library group, up to the first cell. Every
# attribute that the writer copies must be there.
proc ::abmis::liberty::kit_header {kit} {
    variable copied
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
    foreach name [concat $copied capacitive_load_unit] {
        if {![dict exists $header $name]} {
            return -code error "abmis: kit header $file has no $name"
        }
    }
    return $header
}

proc ::abmis::liberty::unit_scale {text} {
    if {![regexp {^\s*([0-9.]+)\s*([a-zA-Z]*)\s*$} $text -> value unit] || ![string is double -strict $value]} {
        return -code error "abmis: unit '$text' cannot be read"
    }
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0 k 1e3}
    set prefix [string tolower [string range $unit 0 end-1]]
    if {[string length $unit] == 1} {
        set prefix {}
    }
    if {![dict exists $prefixes $prefix]} {
        return -code error "abmis: unit '$text' has an unknown prefix"
    }
    return [expr {$value * [dict get $prefixes $prefix]}]
}

proc ::abmis::liberty::cell_area {kit cell} {
    set channel [open [dict get $kit lef]]
    set inside 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {$inside && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> width height]} {
            close $channel
            return [expr {$width * $height}]
        }
    }
    close $channel
    return -code error "abmis: cell $cell has no SIZE in [dict get $kit lef]"
}

# WRITER

proc ::abmis::liberty::number {value} {
    return [format %.10f $value]
}

proc ::abmis::liberty::quoted_list {values scale} {
    return "\"[join [lmap value $values {number [expr {$value / $scale}]}] {, }]\""
}

proc ::abmis::liberty::template_name {slews loads} {
    return del_1_[llength $slews]_[llength $loads]
}

proc ::abmis::liberty::header_lines {kit name corner_name results} {
    variable copied
    set header [kit_header $kit]
    set corner [::abmis::nldm::corner $corner_name]
    set vdd [dict get $corner vdd]
    set temperature [dict get $corner temperature]
    set lines [list "library (\"$name\") \{"]
    lappend lines "    technology (\"cmos\");" "    delay_model : \"table_lookup\";"
    foreach attribute [lrange $copied 0 4] {
        lappend lines "    $attribute : \"[dict get $header $attribute]\";"
    }
    lassign [dict get $header capacitive_load_unit] value unit
    lappend lines "    capacitive_load_unit ([number $value], \"$unit\");"
    lappend lines "    nom_process : 1.0000000000;" "    nom_temperature : [number $temperature];" "    nom_voltage : [number $vdd];"
    lappend lines "    default_operating_conditions : \"$corner_name\";"
    lappend lines "    operating_conditions (\"$corner_name\") \{" "        process : 1.0000000000;" \
        "        temperature : [number $temperature];" "        voltage : [number $vdd];" \
        "        tree_type : \"balanced_tree\";" "    \}"
    foreach {pin level} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        lappend lines "    voltage_map (\"$pin\", [number $level]);"
    }
    foreach attribute [lrange $copied 5 end] {
        lappend lines "    $attribute : [dict get $header $attribute];"
    }
    set templates {}
    foreach result $results {
        dict set templates [template_name [dict get $result slews] [dict get $result loads]] \
            [list [llength [dict get $result slews]] [llength [dict get $result loads]]]
    }
    dict for {template size} $templates {
        lassign $size rows columns
        lappend lines "    lu_table_template (\"$template\") \{" \
            "        variable_1 : \"input_net_transition\";" \
            "        variable_2 : \"total_output_net_capacitance\";" \
            "        index_1 (\"[join [lmap index [range $rows] {expr {$index + 1}}] {, }]\");" \
            "        index_2 (\"[join [lmap index [range $columns] {expr {$index + 1}}] {, }]\");" "    \}"
    }
    return $lines
}

proc ::abmis::liberty::cell_lines {kit result} {
    set header [kit_header $kit]
    set time_scale [unit_scale [dict get $header time_unit]]
    lassign [dict get $header capacitive_load_unit] value unit
    set load_scale [expr {$value * [unit_scale 1$unit]}]

    set cell [dict get $result cell]
    set spec [::abmis::nldm::cell_spec $cell]
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set template [template_name $slews $loads]

    set lines [list "    cell (\"$cell\") \{" "        area : [number [cell_area $kit $cell]];"]
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$pin\";"
        if {$type in {pwell nwell}} {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "        \}"
    }

    set pins [dict get $result pins]
    foreach pin [dict get $spec inputs] {
        lappend lines "        pin (\"$pin\") \{" "            direction : \"input\";"
        lappend lines {*}[capacitance_lines [dict get $pins $pin] $load_scale]
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" "        \}"
    }

    dict for {output pin} [dict get $spec outputs] {
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\";"
        if {[dict exists $pins $output]} {
            lappend lines {*}[capacitance_lines [dict get $pins $output] $load_scale]
        }
        lappend lines "            function : \"([dict get $pin function])\";"
        if {[dict exists $pin three_state]} {
            lappend lines "            three_state : \"([dict get $pin three_state])\";"
        }
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        foreach arc [dict get $result arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            lappend lines "            timing () \{" \
                "                related_pin : \"[dict get $arc related]\";" \
                "                timing_sense : \"[dict get $arc timing_sense]\";" \
                "                timing_type : \"[dict get $arc timing_type]\";"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                if {![dict exists $arc tables $name]} {
                    # OpenSTA warns on a timing group without transitions. An
                    # output going to Z has none, so a disable group carries
                    # the scalar zero of the kit's own libraries.
                    if {[dict get $arc timing_type] eq "three_state_disable" && [string match *_transition $name]} {
                        lappend lines "                $name (\"scalar\") \{" "                    values (\"[number 0]\");" "                \}"
                    }
                    continue
                }
                lappend lines "                $name (\"$template\") \{" \
                    "                    index_1 ([quoted_list $slews $time_scale]);" \
                    "                    index_2 ([quoted_list $loads $load_scale]);"
                set rows [lmap row [dict get $arc tables $name values] {quoted_list $row $time_scale}]
                lappend lines "                    values ([join $rows ", \\\n                        "]);" "                \}"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

proc ::abmis::liberty::capacitance_lines {values scale} {
    return [list \
        "            capacitance : [number [expr {[dict get $values capacitance] / $scale}]];" \
        "            rise_capacitance : [number [expr {[dict get $values rise] / $scale}]];" \
        "            fall_capacitance : [number [expr {[dict get $values fall] / $scale}]];"]
}

proc ::abmis::liberty::library_text {kit name corner results source} {
    set lines [list "/* $name: generated by bin/abmis from $source, run [run_name]. */"]
    lappend lines {*}[header_lines $kit $name $corner $results]
    foreach result $results {
        lappend lines {} {*}[cell_lines $kit $result]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# The run is named by the ABMIS_RUN setting of the make target that wrote
# the file, or else by the command line.
proc ::abmis::liberty::run_name {} {
    if {[info exists ::env(ABMIS_RUN)] && $::env(ABMIS_RUN) ne {}} {
        return $::env(ABMIS_RUN)
    }
    return "bin/abmis [join $::argv]"
}

# ONE CELL, ONE CORNER

proc ::abmis::liberty::write_cell {kit cell corner} {
    set file [file join $::abmis::root build liberty $corner $cell.lib]
    file delete $file
    set result [::abmis::nldm::load_result $corner $cell]
    set source [file join build nldm $corner $cell.tcl]
    ::abmis::publish $file [library_text $kit abmis_${corner}_$cell $corner [list $result] $source]
    puts "wrote $file, no simulation"
    return $file
}

# MERGED LIBRARY

# The merged library is written under build/ first. Only then are the
# committed copies under liberty/ refreshed from build/. Cells whose tables
# missed the between-point check stay out, and are named.
proc ::abmis::liberty::merge {kit corner cells} {
    set name abmis_$corner
    set file [file join $::abmis::root build liberty $corner $name.lib]
    file delete $file
    set results {}
    set kept {}
    foreach cell $cells {
        set result [::abmis::nldm::load_result $corner $cell]
        if {[llength [dict get $result misses]]} {
            puts "left out $cell at $corner: [llength [dict get $result misses]] cell middles miss the between-point check"
            file delete [file join $::abmis::root liberty $corner cells $cell.lib]
            continue
        }
        set built [file join $::abmis::root build liberty $corner $cell.lib]
        if {![file readable $built]} {
            return -code error "abmis merge: $built is missing; run abmis liberty $cell $corner"
        }
        lappend results $result
        lappend kept $cell
    }
    set text [library_text $kit $name $corner $results "build/nldm/$corner"]

    foreach cell $kept {
        set copy [file join $::abmis::root liberty $corner cells $cell.lib]
        ::abmis::publish $copy [::abmis::read_file [file join $::abmis::root build liberty $corner $cell.lib]]
    }
    ::abmis::publish [file join $::abmis::root liberty $corner $name.lib] $text
    ::abmis::publish $file $text
    puts "wrote $file and refreshed liberty/$corner/ with [llength $kept] cells, no simulation: [join $kept {, }]"
    return $file
}
