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
    set header [::abmis::kit::header [::abmis::kit::locate sky130A]]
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
    set header [::abmis::kit::header [small_header {}]]
    list [dict size $header] [dict get $header time_unit] [dict get $header capacitive_load_unit]
} -cleanup {
    removeFile small.lib
} -result {15 1ns {1.0000000000 pf}}

test kit_header-missing {a header without a copied attribute fails naming it} -body {
    ::abmis::kit::header [small_header slew_upper_threshold_pct_fall]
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

# CELL GROUPS

# An a21oi_2 result whose tables are all 1 ns and 0.5 ns, with a miss in one
# of the three states of B1
proc a21oi_result {misses} {
    set table {values {{1e-9 1e-9} {1e-9 1e-9}}}
    set tables [dict create cell_rise $table cell_fall $table rise_transition {values {{5e-10 5e-10} {5e-10 5e-10}}} \
        fall_transition {values {{5e-10 5e-10} {5e-10 5e-10}}}]
    set arcs [lmap arc [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__a21oi_2]] {
        dict merge [dict remove $arc cases] [dict create tables $tables]
    }]
    set pin {capacitance 4e-15 rise 4e-15 fall 4e-15}
    return [dict create cell sky130_fd_sc_hd__a21oi_2 slews {1e-11 2e-9} loads {5e-16 2e-13} \
        pins [dict create A1 $pin A2 $pin B1 $pin] arcs $arcs misses $misses]
}

proc groups_of_text {lines} {
    set related {}
    foreach line $lines {
        if {[regexp {related_pin : "(\w+)"} $line -> pin]} {
            lappend related $pin
        }
    }
    return $related
}

test cell-lines-groups {every state is a group with when and sdf_cond, and limits come from the axes} -constraints kit -body {
    set lines [::abmis::liberty::cell_lines [::abmis::kit::locate] [a21oi_result {}]]
    set text [join $lines \n]
    list [groups_of_text $lines] [regexp -all {when : "!A1&A2";} $text] [regexp -all {sdf_cond : "A1 == 1'b0 && A2 == 1'b1";} $text] \
        [regexp -all {max_transition : 2.0000000000;} $text] [regexp -all {max_capacitance : 0.2000000000;} $text]
} -result {{A1 A2 B1 B1 B1} 1 1 3 1}

test cell-lines-missing-state {a miss in one state of B1 leaves every B1 group out, the others stay} -constraints kit -body {
    set miss {arc {B1->Y combinational when A1&!A2} pair B1->Y table cell_fall error 0.07}
    groups_of_text [::abmis::liberty::cell_lines [::abmis::kit::locate] [a21oi_result [list $miss]]]
} -result {A1 A2}

test header-default-max-transition {the header's default_max_transition is the shortest slew axis end} -constraints kit -body {
    set short [dict replace [a21oi_result {}] slews {1e-11 1.5e-9}]
    set lines [::abmis::liberty::header_lines [::abmis::kit::locate] small tt_025C_1v80 [list [a21oi_result {}] $short]]
    lsearch -inline -regexp $lines default_max_transition
} -result {    default_max_transition : 1.5000000000;}

test closure-reached {a library whose largest transition passes the shortest slew axis end fails} -body {
    set result [a21oi_result {}]
    list [catch {::abmis::liberty::closure tt_025C_1v80 [list $result]}] \
        [catch {::abmis::liberty::closure tt_025C_1v80 [list [dict replace $result slews {1e-11 4e-10}]]} message] $message
} -match glob -output * -result {0 1 {*does not close: sky130_fd_sc_hd__a21oi_2 A1->Y combinational when A2&!B1 rise_transition reaches 0.5 ns past the shortest slew axis end 0.4 ns}}

# One a21oi_2 result gives 0.5 ns, the other 0.6 ns at the end of a row of
# some other transition table.
test largest-transition-orders {the larger transition and its cell are picked in either order} -body {
    set small [a21oi_result {}]
    set large [dict create cell larger arcs [list [dict create related A output Y timing_type combinational when {} \
        tables {fall_transition {values {{1e-10 6e-10}}}}]]]
    list [::abmis::liberty::largest_transition [list $small $large]] [::abmis::liberty::largest_transition [list $large $small]]
} -result {{6e-10 {larger A->Y combinational fall_transition}} {6e-10 {larger A->Y combinational fall_transition}}}

test largest-transition-none {results without a transition table fail} -body {
    ::abmis::liberty::largest_transition [list [dict create cell sky130_fd_sc_hd__einvp_1 arcs {}]]
} -returnCodes error -result {abmis merge: no transition table in sky130_fd_sc_hd__einvp_1}

# DISABLE GROUPS

# einvp_1's arcs, each disable state holding the one table it gives
proc einvp_arcs {} {
    set table {values {{1e-9 1e-9} {1e-9 1e-9}}}
    lmap arc [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__einvp_1]] {
        set names {}
        foreach case [dict get $arc cases] {
            lappend names cell_[dict get $case output]
        }
        dict set arc tables [dict create {*}[concat {*}[lmap name $names {list $name $table}]]]
        dict remove $arc cases
    }
}

test written-groups-disable {the two disable states of TE become one group without when, holding both tables} -body {
    set groups [::abmis::liberty::written_groups [einvp_arcs]]
    lmap group $groups {
        list [dict get $group related] [dict get $group timing_type] [dict get $group when] [lsort [dict keys [dict get $group tables]]]
    }
} -result {{A combinational TE {cell_fall cell_rise}} {TE three_state_enable !A cell_rise} {TE three_state_disable {} {cell_fall cell_rise}} {TE three_state_enable A cell_fall}}

test written-groups-same-edge {two disable states giving the same table fail} -body {
    set arcs [lmap arc [einvp_arcs] {
        if {[dict get $arc timing_type] eq "three_state_disable"} {
            dict set arc tables {cell_rise {values {{1e-9}}}}
        }
        set arc
    }]
    ::abmis::liberty::written_groups $arcs
} -returnCodes error -result {abmis: liberty: TE to Z three_state_disable cell_rise comes from more than one side-input state}

cleanupTests
