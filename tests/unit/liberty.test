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
        pins [dict create A1 $pin A2 $pin B1 $pin] arcs $arcs misses $misses limits {slew 1e-10 max_transition 1.5e-9}]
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

# The transitions stay at 0.5 ns, below max_transition, so max_capacitance
# is the end of the load axis.
test cell-lines-groups {every state is a group with when and sdf_cond, and every pin carries the corner's limits} -constraints kit -body {
    set lines [::abmis::liberty::cell_lines [::abmis::kit::locate] [a21oi_result {}]]
    set text [join $lines \n]
    list [groups_of_text $lines] [regexp -all {when : "!A1&A2";} $text] [regexp -all {sdf_cond : "A1 == 1'b0 && A2 == 1'b1";} $text] \
        [regexp -all {max_transition : 1.5000000000;} $text] [regexp -all {max_capacitance : 0.2000000000;} $text] \
        [regexp -all {max_transition : 2.0000000000;} $text]
} -result {{A1 A2 B1 B1 B1} 1 1 4 1 0}

# At the limit slew of 0.1 ns the rise transition runs 0.5 ns to 2.5 ns
# over the load axis and reaches 1.5 ns halfway along it.
test cell-lines-max-capacitance {max_capacitance is the load where the output's transition reaches max_transition} -constraints kit -body {
    set result [a21oi_result {}]
    dict set result arcs [lmap arc [dict get $result arcs] {
        dict set arc tables rise_transition {values {{5e-10 2.5e-9} {5e-10 2.5e-9}}}
    }]
    lsearch -inline -all -regexp [::abmis::liberty::cell_lines [::abmis::kit::locate] $result] max_capacitance
} -result {{            max_capacitance : 0.1002500000;}}

test cell-lines-missing-state {a miss in one state of B1 leaves every B1 group out, the others stay} -constraints kit -body {
    set miss {arc {B1->Y combinational when A1&!A2} pair B1->Y table cell_fall error 0.07}
    groups_of_text [::abmis::liberty::cell_lines [::abmis::kit::locate] [a21oi_result [list $miss]]]
} -result {A1 A2}

test header-default-max-transition {the header's default_max_transition is the corner's max_transition, not a slew axis end} -constraints kit -body {
    set short [dict replace [a21oi_result {}] slews {1e-11 1.2e-9}]
    set lines [::abmis::liberty::header_lines [::abmis::kit::locate] small tt_025C_1v80 [list [a21oi_result {}] $short]]
    lsearch -inline -regexp $lines default_max_transition
} -result {    default_max_transition : 1.5000000000;}

test max-transition-disagree {results that give two max_transition values fail, in either order} -body {
    set other [dict replace [a21oi_result {}] cell other limits {slew 1e-10 max_transition 1.6e-9}]
    list [catch {::abmis::liberty::max_transition [list [a21oi_result {}] $other]} first] $first \
        [catch {::abmis::liberty::max_transition [list $other [a21oi_result {}]]} second] $second
} -result {1 {abmis: liberty: the tables of sky130_fd_sc_hd__a21oi_2, other give max_transition 1.5e-9, 1.6e-9 s, where a corner has one} 1 {abmis: liberty: the tables of other, sky130_fd_sc_hd__a21oi_2 give max_transition 1.5e-9, 1.6e-9 s, where a corner has one}}

test max-transition-missing {tables without max_transition, or with a garbled one, fail} -body {
    list [catch {::abmis::liberty::max_transition [list [dict remove [a21oi_result {}] limits]]} missing] $missing \
        [catch {::abmis::liberty::max_transition [list [dict replace [a21oi_result {}] limits {max_transition NaN}]]} garbled] $garbled \
        [catch {::abmis::liberty::max_transition [list [dict replace [a21oi_result {}] limits {max_transition 0}]]} zero] $zero
} -result {1 {abmis: liberty: the tables of sky130_fd_sc_hd__a21oi_2 hold no max_transition; run abmis nldm again} 1 {abmis: sky130_fd_sc_hd__a21oi_2 max_transition: 'NaN' is not a finite number} 1 {abmis: liberty: max_transition 0 s is not above 0}}

# OPENING SLEW

test opening-starts {a slew axis that starts above the opening slew fails, in either order, and one at it passes} -body {
    set early [dict create cell early slews {1e-11 2e-9}]
    set late [dict create cell late slews {3e-11 2e-9}]
    list [catch {::abmis::liberty::opening tt_025C_1v80 [list $early $late] 2.9e-11} first] $first \
        [catch {::abmis::liberty::opening tt_025C_1v80 [list $late $early] 2.9e-11} second] $second \
        [catch {::abmis::liberty::opening tt_025C_1v80 [list $late $early] 3e-11}]
} -match glob -output * -result {1 {abmis merge: tt_025C_1v80 does not open: the slew axis of late starts at 0.03 ns, above the opening slew 0.029 ns} 1 {abmis merge: tt_025C_1v80 does not open: the slew axis of late starts at 0.03 ns, above the opening slew 0.029 ns} 0}

test opening-garbled {a garbled first slew fails} -body {
    ::abmis::liberty::opening tt_025C_1v80 [list [dict create cell late slews {x 2e-9}]] 3e-11
} -returnCodes error -result {abmis: late slews: 'x' is not a finite number}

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

# An einvp_1 result whose disable tables hold three slews against the two
# of the other tables
proc einvp_result {} {
    set driven {values {{1e-9 1e-9} {1e-9 1e-9}}}
    set transition {values {{5e-10 5e-10} {5e-10 5e-10}}}
    set disable {values {{2e-10 2e-10} {-1e-11 -1e-11} {-3e-10 -3e-10}} slews {1e-11 1e-9 2e-9}}
    set arcs [lmap arc [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__einvp_1]] {
        set tables {}
        foreach case [dict get $arc cases] {
            set edge [dict get $case output]
            if {[dict get $arc timing_type] eq "three_state_disable"} {
                dict set tables cell_$edge $disable
            } else {
                dict set tables cell_$edge $driven
                dict set tables ${edge}_transition $transition
            }
        }
        dict merge [dict remove $arc cases] [dict create tables $tables]
    }]
    set pin {capacitance 2e-15 rise 2e-15 fall 2e-15}
    return [dict create cell sky130_fd_sc_hd__einvp_1 slews {1e-11 2e-9} loads {5e-16 2e-13} \
        pins [dict create A $pin TE $pin Z $pin] arcs $arcs misses {} limits {slew 1e-10 max_transition 1.5e-9}]
}

test cell-lines-disable-axis {a disable table carries its own slews and template, every other table the cell's} -constraints kit -body {
    set kit [::abmis::kit::locate]
    set text [join [::abmis::liberty::cell_lines $kit [einvp_result]] \n]
    set header [join [::abmis::liberty::header_lines $kit small tt_025C_1v80 [list [einvp_result]]] \n]
    list [regexp -all {cell_rise \("del_1_3_2"\) \{\s+index_1 \("0.0100000000, 1.0000000000, 2.0000000000"\);} $text] \
        [regexp -all {cell_fall \("del_1_2_2"\)} $text] [regexp -all {lu_table_template \("del_1_(\d)_2"\)} $header] \
        [lsort [regexp -all -inline {del_1_\d_2} $header]]
} -result {1 2 2 {del_1_2_2 del_1_3_2}}

test written-groups-same-edge {two disable states giving the same table fail} -body {
    set arcs [lmap arc [einvp_arcs] {
        if {[dict get $arc timing_type] eq "three_state_disable"} {
            dict set arc tables {cell_rise {values {{1e-9}}}}
        }
        set arc
    }]
    ::abmis::liberty::written_groups $arcs
} -returnCodes error -result {abmis: liberty: TE to Z three_state_disable cell_rise comes from more than one side-input state}

# MERGE

# Merge works in a scratch root holding config/, a pending list, and a
# committed library and cell file that a refused merge must leave alone.
set project $::abmis::root
set corner tt_025C_1v80
set cells [dict keys [::abmis::config::value cells cells]]
set committed_files [list [file join liberty $corner abmis_$corner.lib] [file join liberty $corner cells sky130_fd_sc_hd__einvp_1.lib]]

proc scratch_merge {pending} {
    set ::outer_run [array get ::env ABMIS_RUN]
    set root [makeDirectory project]
    file copy [file join $::project config] $root
    set ::abmis::root $root
    ::abmis::write_file [file join $root signoff pending] $pending
    foreach file $::committed_files {
        ::abmis::write_file [file join $root $file] "committed before the merge\n"
    }
    closing_slews 1e-11
}

# The corner's opening and closing slews, which the merge holds the slew
# axes to
proc closing_slews {opening} {
    ::abmis::write_file [::abmis::nldm::closing_file $::corner] "[list set result [dict create corner $::corner vdd 1.80 \
        slew 1.9e-9 reached 1.9e-9 rounds {} axis_end 2e-9 opening [dict create reached $opening axis_start [expr {$opening / 1.05}] rounds {}] \
        limits {cell sky130_fd_sc_hd__nand3_1 multiple 12.5 slew 1e-10 max_transition 1.5e-9}]]\n"
}

proc restore_merge {} {
    unset -nocomplain ::env(ABMIS_RUN)
    array set ::env $::outer_run
    set ::abmis::root $::project
    removeDirectory project
}

proc committed {} {
    lmap file $::committed_files {::abmis::read_file [file join $::abmis::root $file]}
}

# Every group of a cell with the same small tables, and every input and
# three-state output with a pin capacitance
proc cell_result {cell} {
    set spec [::abmis::config::cell $cell]
    set arcs {}
    foreach arc [::abmis::arcs::derive $spec] {
        set tables {}
        foreach case [dict get $arc cases] {
            set edge [dict get $case output]
            dict set tables cell_$edge {values {{1e-9 1.2e-9} {1.1e-9 1.4e-9}}}
            if {[dict get $arc timing_type] ne "three_state_disable"} {
                dict set tables ${edge}_transition {values {{1e-10 3e-10} {2e-10 4e-10}}}
            }
        }
        lappend arcs [dict merge [dict remove $arc cases] [dict create tables $tables]]
    }
    set pins {}
    foreach input [dict get $spec inputs] {
        dict set pins $input {capacitance 2e-15 rise 1.9e-15 fall 2.1e-15}
    }
    dict for {output entry} [dict get $spec outputs] {
        if {[dict exists $entry three_state]} {
            dict set pins $output {capacitance 3e-15 rise 2.9e-15 fall 3.1e-15}
        }
    }
    return [dict create cell $cell corner $::corner vdd 1.80 slews {1e-11 2e-9} loads {5e-16 2e-13} pins $pins \
        arcs $arcs misses {} limits {slew 1e-10 max_transition 1.5e-9}]
}

# Results and built cell files, written in a run of another name than the
# merge's
proc build_cells {cells} {
    set ::env(ABMIS_RUN) "abmis liberty of each cell"
    foreach cell $cells {
        ::abmis::nldm::save_result [cell_result $cell]
        ::abmis::liberty::write_cell [::abmis::kit::locate] $cell $::corner
    }
    set ::env(ABMIS_RUN) "abmis merge"
}

proc merge_cells {cells} {
    ::abmis::liberty::merge [::abmis::kit::locate] $::corner $cells
}

proc built_file {cell} {
    file join $::abmis::root build liberty $::corner $cell.lib
}

test merge-every-cell {every configured cell merges, and each committed cell file is its built file} -constraints kit -setup {
    scratch_merge {}
    build_cells $cells
} -body {
    merge_cells $cells
    set library [::abmis::read_file [::abmis::liberty::committed_file $corner]]
    list [regexp -all {\n    cell \(} $library] [regexp {run abmis merge\. \*/} $library] \
        [expr {[::abmis::read_file [file join $::abmis::root [lindex $committed_files 1]]] eq [::abmis::read_file [built_file sky130_fd_sc_hd__einvp_1]]}]
} -cleanup {
    restore_merge
} -match glob -output * -result {6 1 1}

test merge-one-cell {a merge of einvp_1 alone fails naming the five cells left unlisted, and the committed files stay} -constraints kit -setup {
    scratch_merge "# Unmet figures\nplan:sensitivity    not built yet: central delvto steps\n"
    build_cells sky130_fd_sc_hd__einvp_1
} -body {
    list [catch {merge_cells sky130_fd_sc_hd__einvp_1} message] $message [committed]
} -cleanup {
    restore_merge
} -match glob -output * -result {1 {abmis merge: the tt_025C_1v80 library would lack sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__buf_8, which signoff/pending does not list as left out*} {{committed before the merge
} {committed before the merge
}}}

# Four cells are listed at the corner and fa_1 at every corner. Listed at
# the other corner only, fa_1 keeps the merge from passing.
test merge-listed {cells listed as left out at the corner or at every corner may be missing, one listed elsewhere may not} -constraints kit -setup {
    set rows {}
    foreach cell {sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__buf_8} {
        lappend rows "abmis:liberty:$cell/$corner/present  left out: no tables in this case"
    }
    scratch_merge [join [linsert $rows end "abmis:liberty:sky130_fd_sc_hd__fa_1/*/present  not built yet: no tables"] \n]\n
    build_cells sky130_fd_sc_hd__einvp_1
} -body {
    merge_cells sky130_fd_sc_hd__einvp_1
    set library [::abmis::read_file [::abmis::liberty::committed_file $corner]]
    set passed [list [regexp -all {\n    cell \(} $library] \
        [string match "/\\* abmis_${corner}_sky130_fd_sc_hd__einvp_1: *" [lindex [committed] 1]]]
    ::abmis::write_file [file join $::abmis::root [lindex $committed_files 0]] "committed before the merge\n"
    ::abmis::write_file [file join $::abmis::root signoff pending] \
        [join [linsert $rows end "abmis:liberty:sky130_fd_sc_hd__fa_1/tt_025C_0v90/present  left out: no tables"] \n]\n
    list $passed [catch {merge_cells sky130_fd_sc_hd__einvp_1} message] $message [lindex [committed] 0]
} -cleanup {
    restore_merge
} -match glob -output * -result {{1 1} 1 {abmis merge: the tt_025C_1v80 library would lack sky130_fd_sc_hd__fa_1, which signoff/pending does not list*} {committed before the merge
}}

test merge-edited-cell {a built cell file edited after its run fails with its line, and the committed files stay} -constraints kit -setup {
    scratch_merge {}
    build_cells $cells
    set file [built_file sky130_fd_sc_hd__einvp_1]
    set text [::abmis::read_file $file]
    set at [string first 1.1000000000 $text]
    ::abmis::write_file $file [string replace $text $at [expr {$at + 11}] 1.1000000001]
    set line [llength [split [string range $text 0 $at] \n]]
} -body {
    list [catch {merge_cells $cells} message] [string match "*einvp_1.lib line $line differs from the text that build/nldm/$corner/sky130_fd_sc_hd__einvp_1.tcl gives*" $message] \
        [committed]
} -cleanup {
    restore_merge
} -match glob -output * -result {1 1 {{committed before the merge
} {committed before the merge
}}}

test merge-opening {a merge whose slew axes start above the opening slew fails, and the committed files stay} -constraints kit -setup {
    scratch_merge {}
    build_cells $cells
    closing_slews 0.99e-11
} -body {
    list [catch {merge_cells $cells} message] $message [committed]
} -cleanup {
    restore_merge
} -match glob -output * -result {1 {abmis merge: tt_025C_1v80 does not open: the slew axis of sky130_fd_sc_hd__einvp_1 starts at 0.01 ns, above the opening slew 0.0099 ns} {{committed before the merge
} {committed before the merge
}}}

test merge-missing-built {a cell whose built file is missing fails} -constraints kit -setup {
    scratch_merge {}
    build_cells $cells
    file delete [built_file sky130_fd_sc_hd__buf_8]
} -body {
    merge_cells $cells
} -cleanup {
    restore_merge
} -returnCodes error -match glob -output * -result {abmis merge: *sky130_fd_sc_hd__buf_8.lib is missing; run abmis liberty sky130_fd_sc_hd__buf_8 tt_025C_1v80}

test merge-garbled-pending {a pending row without a reason fails with its line} -constraints kit -setup {
    scratch_merge "# Unmet figures\n\nabmis:liberty:sky130_fd_sc_hd__fa_1/*/present\n"
    build_cells sky130_fd_sc_hd__einvp_1
} -body {
    merge_cells sky130_fd_sc_hd__einvp_1
} -cleanup {
    restore_merge
} -returnCodes error -match glob -output * -result {abmis merge: *pending line 3 is not a key and a reason: abmis:liberty:sky130_fd_sc_hd__fa_1/\*/present}

test merge-named-twice {a cell named twice fails before anything is read} -body {
    ::abmis::liberty::configured_cells $corner [linsert $cells end sky130_fd_sc_hd__buf_8]
} -returnCodes error -result {abmis merge: sky130_fd_sc_hd__buf_8 is named more than once}

test merge-unknown-cell {a cell outside config/cells.tcl fails} -body {
    ::abmis::liberty::configured_cells $corner [linsert $cells end sky130_fd_sc_hd__nocell_1]
} -returnCodes error -result {abmis merge: sky130_fd_sc_hd__nocell_1 is not a cell of config/cells.tcl}

cleanupTests
