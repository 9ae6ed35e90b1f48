source [file join [file dirname [file normalize [info script]]] setup.tcl]

# UNITS

test unit_scale-prefixes {a prefix before a one-letter unit scales the number} -body {
    lmap text {1ns 10ps 1pf 1ff 1uW} {::abmis::liberty::unit_scale $text}
} -match close -result {1e-9 1e-11 1e-12 1e-15 1e-6}

test unit_scale-bare {a one-letter unit has no prefix} -body {
    list [::abmis::liberty::unit_scale 1V] [::abmis::liberty::unit_scale 1.8V]
} -match close -result {1 1.8}

test unit_scale-prefix {an unknown prefix fails} -body {
    ::abmis::liberty::unit_scale 1xs
} -returnCodes error -match glob -result "*unit '1xs' has an unknown prefix"

test unit_scale-garbled {a unit without a number fails} -body {
    ::abmis::liberty::unit_scale fast
} -returnCodes error -match glob -result "*unit 'fast' cannot be read"

test unit_scale-number {a number with two points fails naming the unit} -body {
    ::abmis::liberty::unit_scale 1.2.3ns
} -returnCodes error -match glob -result "*unit '1.2.3ns' cannot be read"

# KIT HEADER

test kit_header-installed {the installed header gives its thresholds, derate and time unit} -constraints kit -body {
    set header [::abmis::liberty::kit_header [::abmis::kit::locate sky130A]]
    list [dict get $header slew_lower_threshold_pct_rise] [dict get $header slew_derate_from_library] \
        [dict get $header time_unit]
} -match glob -result {20.0* 1.0* 1ns}

set attributes {
    time_unit {"1ns"}
    voltage_unit {"1V"}
    current_unit {"1mA"}
    pulling_resistance_unit {"1kohm"}
    leakage_power_unit {"1nW"}
    input_threshold_pct_fall 50.0
    input_threshold_pct_rise 50.0
    output_threshold_pct_fall 50.0
    output_threshold_pct_rise 50.0
    slew_derate_from_library 1.0
    slew_lower_threshold_pct_fall 20.0
    slew_lower_threshold_pct_rise 20.0
    slew_upper_threshold_pct_fall 80.0
    slew_upper_threshold_pct_rise 80.0
}

# A header file with every copied attribute but the one named, and a cell
# after it whose attributes must not be read
proc small_header {left_out} {
    set lines [list {library ("small") \{}]
    dict for {name value} $::attributes {
        if {$name ne $left_out} {
            lappend lines "    $name : $value;"
        }
    }
    if {$left_out ne "capacitive_load_unit"} {
        lappend lines {    capacitive_load_unit (1.0000000000, "pf");}
    }
    lappend lines {    cell ("sky130_fd_sc_hd__buf_8") \{} {        time_unit : "1ps";} {    \}} {\}}
    return [dict create header [makeFile [join $lines \n] small.lib]]
}

test kit_header-small {a whole header gives every attribute before the first cell} -body {
    set header [::abmis::liberty::kit_header [small_header {}]]
    list [dict size $header] [dict get $header time_unit] [dict get $header capacitive_load_unit]
} -cleanup {
    removeFile small.lib
} -result {15 1ns {1.0000000000 pf}}

test kit_header-missing {a header without a copied attribute fails naming it} -body {
    ::abmis::liberty::kit_header [small_header slew_upper_threshold_pct_fall]
} -cleanup {
    removeFile small.lib
} -returnCodes error -match glob -result "*kit header *small.lib has no slew_upper_threshold_pct_fall"

# CELL AREA

# The kit's LEF gives einvp_1 a SIZE of 2.300 BY 2.720.
test cell_area-einvp {the area is the width times the height of the LEF macro} -constraints kit -body {
    ::abmis::liberty::cell_area [::abmis::kit::locate sky130A] sky130_fd_sc_hd__einvp_1
} -match close -result 6.256

test cell_area-unknown {a cell the LEF lacks fails} -constraints kit -body {
    ::abmis::liberty::cell_area [::abmis::kit::locate sky130A] sky130_fd_sc_hd__nothing_1
} -returnCodes error -match glob -result "*cell sky130_fd_sc_hd__nothing_1 has no SIZE in *sky130_fd_sc_hd.lef"

# WRITER PIECES

test template_name-size {a template is named by slew count, then load count} -body {
    ::abmis::liberty::template_name {1e-12 2e-12 4e-12} {1e-15 2e-15}
} -result del_1_3_2

test quoted_list-scale {values are scaled to the library unit and quoted} -body {
    ::abmis::liberty::quoted_list {1e-12 2.5e-12} 1e-9
} -result {"0.0010000000, 0.0025000000"}

cleanupTests
