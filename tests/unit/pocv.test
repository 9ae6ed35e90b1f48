source [file join [file dirname [info script]] setup.tcl]

testConstraint sta [expr {![catch {exec sh -c {command -v sta}}]}]

set project $::abmis::root
set corner tt_025C_0v90
set einvp sky130_fd_sc_hd__einvp_1
set nand3 sky130_fd_sc_hd__nand3_1
set cases [::abmis::config::read_values [file join $project tests cases pocv_tt_025C_0v90.tcl] "pocv case"]

# SCRATCH PROJECT

# A scratch root with the project's configuration, the measured supplies,
# the given cells listed for sigma tables, and the sigma results of the
# case
proc scratch_project {sigma_cells {sigma {}}} {
    set root [makeDirectory project]
    foreach folder {config decks} {
        file copy [file join $::project $folder] $root
    }
    set ::abmis::root $root
    ::abmis::write_file [::abmis::config::supplies_file] "[list set thresholds {}]\nset near 0.900\nset sub 0.600\n"
    set file [::abmis::config::path sigma]
    set kept [expr {[file exists $file] ? [::abmis::read_file $file] : {}}]
    ::abmis::write_file $file "$kept\n[list set cells $sigma_cells]\n"
    if {$sigma eq {}} {
        set sigma [dict get $::cases sigma]
    }
    dict for {cell result} $sigma {
        ::abmis::write_file [::abmis::liberty::sigma_file $::corner $cell] "[list set result $result]\n"
    }
    return $root
}

proc restore_project {} {
    ::abmis::session::release
    set ::abmis::root $::project
    removeDirectory project
}

proc nldm {cell} {
    dict get $::cases nldm $cell
}

proc library {cells} {
    ::abmis::liberty::library_text [::abmis::kit::locate] abmis_pocv $::corner [lmap cell $cells {nldm $cell}] tests/cases
}

# Table group names inside the timing groups, in file order
proc table_names {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^ {16}(\w+) \(} $line -> name]} {
            lappend names $name
        } elseif {[regexp {^ {12}timing \(\)} $line]} {
            lappend names |
        }
    }
    return $names
}

# The block of one table group of the first timing group whose related pin
# and when match
proc table_block {text related when name} {
    set inside 0
    set lines {}
    set group {}
    foreach line [split $text \n] {
        if {[regexp {^ {12}timing \(\)} $line]} {
            set group {}
        }
        if {[regexp {^ {16}related_pin : "(\w+)"} $line -> pin]} {
            dict set group related $pin
        }
        if {[regexp {^ {16}when : "([^"]*)"} $line -> condition]} {
            dict set group when $condition
        }
        set matches [expr {[dict exists $group related] && [dict get $group related] eq $related
            && ([dict exists $group when] ? [dict get $group when] : {}) eq $when}]
        if {$matches && [regexp "^ {16}$name \\(" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines [string trim $line]
            if {[string trim $line] eq "\}"} {
                return $lines
            }
        }
    }
    return $lines
}

# WRITTEN TABLES

test ocv-follow {every NLDM table of every einvp_1 group is followed by its ocv table, and the disable group has its two cell tables} -constraints kit -setup {
    scratch_project [list $einvp $nand3]
} -body {
    table_names [library $einvp]
} -cleanup {
    restore_project
} -result {| cell_rise ocv_sigma_cell_rise rise_transition ocv_sigma_rise_transition cell_fall ocv_sigma_cell_fall fall_transition ocv_sigma_fall_transition | cell_rise ocv_sigma_cell_rise rise_transition ocv_sigma_rise_transition | cell_rise ocv_sigma_cell_rise rise_transition cell_fall ocv_sigma_cell_fall fall_transition | cell_fall ocv_sigma_cell_fall fall_transition ocv_sigma_fall_transition}

# The template of a table block, its other lines before the values, and
# its values as numbers
proc table_parts {lines} {
    regexp {\("(\w+)"\)} [lindex $lines 0] -> template
    set values {}
    set head {}
    set inside 0
    foreach line [lrange $lines 1 end-1] {
        if {[string match "values (*" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend values {*}[regexp -all -inline {[0-9.]+} $line]
        } else {
            lappend head $line
        }
    }
    return [list $template $head $values]
}

test ocv-table-text {an ocv table has sigma_type early_and_late, the sigma template, and index and values in library units} -constraints kit -setup {
    scratch_project [list $einvp $nand3]
} -body {
    table_parts [table_block [library $einvp] A TE ocv_sigma_cell_rise]
} -cleanup {
    restore_project
} -result {sigma_1_4_4 {{sigma_type : "early_and_late";} {index_1 ("0.1000000000, 0.4000000000, 1.6000000000, 6.4000000000");} {index_2 ("0.0010000000, 0.0030000000, 0.0090000000, 0.0270000000");}} {0.0210000000 0.0252000000 0.0294000000 0.0336000000 0.0315000000 0.0378000000 0.0441000000 0.0504000000 0.0420000000 0.0504000000 0.0588000000 0.0672000000 0.0525000000 0.0630000000 0.0735000000 0.0840000000}}

test ocv-disable-states {the disable group takes ocv_sigma_cell_fall from the state of A low and ocv_sigma_cell_rise from A high} -constraints kit -setup {
    scratch_project [list $einvp $nand3]
} -body {
    set text [library $einvp]
    list [lrange [lindex [table_parts [table_block $text TE {} ocv_sigma_cell_rise]] 2] 0 3] \
        [lrange [lindex [table_parts [table_block $text TE {} ocv_sigma_cell_fall]] 2] 0 3]
} -cleanup {
    restore_project
} -result {{0.0270000000 0.0324000000 0.0378000000 0.0432000000} {0.0300000000 0.0360000000 0.0420000000 0.0480000000}}

test ocv-template-header {the sigma template is declared once among the library templates, before the first cell} -constraints kit -setup {
    scratch_project [list $einvp $nand3]
} -body {
    set text [library [list $einvp $nand3]]
    set template [string first {lu_table_template ("sigma_1_4_4")} $text]
    list [regexp -all {lu_table_template \("sigma_1_4_4"\)} $text] [expr {$template > 0 && $template < [string first "cell (" $text]}] \
        [regexp -all {ocv_sigma_} $text] \
        [regexp {lu_table_template \("sigma_1_4_4"\) \{\s+variable_1 : "input_net_transition";\s+variable_2 : "total_output_net_capacitance";\s+index_1 \("1, 2, 3, 4"\);\s+index_2 \("1, 2, 3, 4"\);\s+\}} $text]
} -cleanup {
    restore_project
} -result {1 1 22 1}

test ocv-missed {an edge that missed the arc gate loses both its ocv tables and keeps its NLDM tables; the other edge keeps all} -constraints kit -setup {
    set sigma [dict get $cases sigma]
    dict set sigma $einvp missed {{arc {A->Z combinational when TE} edge fall quantity delay ratio 1.12}}
    scratch_project [list $einvp $nand3] $sigma
} -body {
    lrange [table_names [library $einvp]] 0 7
} -cleanup {
    restore_project
} -result {| cell_rise ocv_sigma_cell_rise rise_transition ocv_sigma_rise_transition cell_fall fall_transition |}

test ocv-missed-rise {a missed rise edge leaves the fall edge its ocv tables} -constraints kit -setup {
    set sigma [dict get $cases sigma]
    dict set sigma $einvp missed {{arc {A->Z combinational when TE} edge rise quantity transition ratio 0.88}}
    scratch_project [list $einvp $nand3] $sigma
} -body {
    lrange [table_names [library $einvp]] 0 7
} -cleanup {
    restore_project
} -result {| cell_rise rise_transition cell_fall ocv_sigma_cell_fall fall_transition ocv_sigma_fall_transition |}

test ocv-unlisted-cell {a cell that config/sigma.tcl does not list gets no ocv tables and no sigma template} -constraints kit -setup {
    scratch_project [list $einvp]
} -body {
    set text [library [list $nand3]]
    list [regexp -all {ocv_sigma_} $text] [regexp -all {sigma_1_4_4} $text] [llength [table_names $text]]
} -cleanup {
    restore_project
} -result {0 0 15}

test ocv-unknown-cell {a cell in config/sigma.tcl that config/cells.tcl lacks fails} -constraints kit -setup {
    scratch_project [list $einvp sky130_fd_sc_hd__nand4_1]
} -body {
    library [list $einvp]
} -cleanup {
    restore_project
} -returnCodes error -match glob -result {abmis: unknown cell sky130_fd_sc_hd__nand4_1 (config/cells.tcl has *)}

test ocv-kit-corner {a corner with sigma 0 writes no ocv tables and reads no sigma setting} -constraints kit -setup {
    scratch_project [list $einvp $nand3]
    file delete [::abmis::config::path sigma]
} -body {
    set result [dict replace [nldm $einvp] corner tt_025C_1v80 vdd 1.80]
    set text [::abmis::liberty::library_text [::abmis::kit::locate] abmis_pocv tt_025C_1v80 [list $result] tests/cases]
    regexp -all {ocv_sigma_|sigma_1_} $text
} -cleanup {
    restore_project
} -result 0

test ocv-missing-file {a listed cell without a sigma result fails naming the file and the stage to run} -constraints kit -setup {
    scratch_project [list $einvp $nand3]
    file delete [::abmis::liberty::sigma_file $corner $nand3]
} -body {
    library [list $nand3]
} -cleanup {
    restore_project
} -returnCodes error -match glob -result {abmis: no sigma tables of sky130_fd_sc_hd__nand3_1 at tt_025C_0v90 (looked for *build/sigma/tt_025C_0v90/sky130_fd_sc_hd__nand3_1.tcl); run abmis sigma sky130_fd_sc_hd__nand3_1 tt_025C_0v90}

# Garbled sigma results, each written over the case's einvp_1 result
proc garbled {change} {
    set sigma [dict get $::cases sigma]
    set result [dict get $sigma $::einvp]
    set arc {A->Z combinational when TE}
    switch -- $change {
        rows { dict set result tables $arc cell_rise values [lrange [dict get $result tables $arc cell_rise values] 0 2] }
        columns { dict set result tables $arc cell_fall values [lmap row [dict get $result tables $arc cell_fall values] {lrange $row 0 2}] }
        ragged { dict set result tables $arc cell_fall values [lreplace [dict get $result tables $arc cell_fall values] 1 1 {1e-11 2e-11 3e-11}] }
        nan { dict set result tables $arc rise_transition values [lreplace [dict get $result tables $arc rise_transition values] 2 2 {1e-11 NaN 3e-11 4e-11}] }
        zero { dict set result tables $arc fall_transition values [lreplace [dict get $result tables $arc fall_transition values] 3 3 {1e-11 2e-11 3e-11 0}] }
        negative { dict set result tables $arc cell_rise values [lreplace [dict get $result tables $arc cell_rise values] 0 0 {-1e-11 2e-11 3e-11 4e-11}] }
        absent { dict unset result tables $arc fall_transition }
        template { dict set result template loads {1e-15 9e-15 3e-15 27e-15} }
        cell { dict set result cell $::nand3 }
        missed { dict set result missed {{arc {A->Z combinational when TE} ratio 1.2}} }
        keys { dict unset result missed }
    }
    dict set sigma $::einvp $result
    return $sigma
}

test ocv-garbled {a sigma result with a short, narrow, ragged, NaN, zero, negative or absent table, a template that does not rise, another cell, a missed arc without edge or no missed list fails} -constraints kit -body {
    lmap change {rows columns ragged nan zero negative absent template cell missed keys} {
        scratch_project [list $einvp $nand3] [garbled $change]
        catch {library [list $einvp]} message
        restore_project
        regsub {^abmis: liberty: \S+sky130_fd_sc_hd__einvp_1.tcl:? } $message {} message
        regsub {^abmis: \S+sky130_fd_sc_hd__einvp_1.tcl } $message {} message
        set message
    }
} -result {{the cell_rise table of A->Z combinational when TE is not 4 rows of 4 values} {the cell_fall table of A->Z combinational when TE is not 4 rows of 4 values} {the cell_fall table of A->Z combinational when TE is not 4 rows of 4 values} {A->Z combinational when TE rise_transition: 'NaN' is not a finite number} {the fall_transition table of A->Z combinational when TE holds a sigma of 0 s} {the cell_rise table of A->Z combinational when TE holds a sigma of -1e-11 s} {has no fall_transition table of A->Z combinational when TE} {the sigma template's loads 1e-15, 9e-15, 3e-15, 27e-15 do not rise from above 0} {holds sky130_fd_sc_hd__nand3_1 at tt_025C_0v90, not sky130_fd_sc_hd__einvp_1 at tt_025C_0v90} {missed arc 'arc {A->Z combinational when TE} ratio 1.2' names no arc and edge} {holds no missed}}

# WRITE AND MERGE

test ocv-write-cell {abmis liberty at the near-threshold corner writes the ocv tables and names the sigma result on its first line} -constraints kit -setup {
    scratch_project [list $einvp $nand3]
    ::abmis::nldm::save_result [nldm $einvp]
} -body {
    set file [::abmis::liberty::write_cell [::abmis::kit::locate] $einvp $corner]
    set text [::abmis::read_file $file]
    list [regexp {^/\* \S+: generated by bin/abmis from build/nldm/tt_025C_0v90/sky130_fd_sc_hd__einvp_1.tcl and build/sigma/tt_025C_0v90/sky130_fd_sc_hd__einvp_1.tcl, run } $text] \
        [regexp -all {ocv_sigma_} $text]
} -cleanup {
    restore_project
} -match glob -output * -result {1 10}

test ocv-merge {the merge writes both cells' ocv tables with the writer of abmis liberty and accepts their built files} -constraints kit -setup {
    scratch_project [list $einvp $nand3]
    set rows [lmap cell {a21oi_2 mux2i_1 fa_1 buf_8} {string cat "abmis:liberty:sky130_fd_sc_hd__$cell/$corner/present" "  left out: no sigma case"}]
    ::abmis::write_file [file join $::abmis::root signoff pending] [join $rows \n]\n
    ::abmis::write_file [::abmis::nldm::closing_file $corner] "[list set result {corner tt_025C_0v90 vdd 0.900 slew 6e-9\
        reached 6e-9 rounds {} axis_end 6.3e-9 opening {reached 1.05e-10 axis_start 1e-10 rounds {}}\
        limits {cell sky130_fd_sc_hd__nand3_1 multiple 2.5 slew 1.6e-9 max_transition 4e-9}}]\n"
} -body {
    foreach cell [list $einvp $nand3] {
        ::abmis::nldm::save_result [nldm $cell]
        ::abmis::liberty::write_cell [::abmis::kit::locate] $cell $corner
    }
    set text [::abmis::read_file [::abmis::liberty::merge [::abmis::kit::locate] $corner [list $einvp $nand3]]]
    list [regexp -all {ocv_sigma_} $text] [regexp -all {lu_table_template \("sigma_1_4_4"\)} $text] \
        [regexp {generated by bin/abmis from build/nldm/tt_025C_0v90 and build/sigma/tt_025C_0v90, run } $text]
} -cleanup {
    restore_project
} -match glob -output * -result {22 1 1}

# An arc edge that lost its ocv tables must stand on signoff/pending. The
# merge fails without its row and passes with it.
test ocv-merge-miss {a merge with an unlisted arc-gate miss fails naming its key, and passes once signoff/pending lists it} -constraints kit -setup {
    set sigma [dict get $cases sigma]
    dict set sigma $einvp missed {{arc {A->Z combinational when TE} edge fall quantity delay ratio 1.12}}
    scratch_project [list $einvp $nand3] $sigma
    set rows [lmap cell {a21oi_2 mux2i_1 fa_1 buf_8} {string cat "abmis:liberty:sky130_fd_sc_hd__$cell/$corner/present" "  left out: no sigma case"}]
    ::abmis::write_file [file join $::abmis::root signoff pending] [join $rows \n]\n
    ::abmis::write_file [::abmis::nldm::closing_file $corner] "[list set result {corner tt_025C_0v90 vdd 0.900 slew 6e-9\
        reached 6e-9 rounds {} axis_end 6.3e-9 opening {reached 1.05e-10 axis_start 1e-10 rounds {}}\
        limits {cell sky130_fd_sc_hd__nand3_1 multiple 2.5 slew 1.6e-9 max_transition 4e-9}}]\n"
    foreach cell [list $einvp $nand3] {
        ::abmis::nldm::save_result [nldm $cell]
        ::abmis::liberty::write_cell [::abmis::kit::locate] $cell $corner
    }
} -body {
    set failed [catch {::abmis::liberty::merge [::abmis::kit::locate] $corner [list $einvp $nand3]} message]
    set committed [file exists [file join $::abmis::root liberty $corner abmis_$corner.lib]]
    lappend rows "sigma:$einvp/$corner/A->Z_combinational_when_TE/fall  miss: arc gate delay 1.12"
    ::abmis::write_file [file join $::abmis::root signoff pending] [join $rows \n]\n
    set text [::abmis::read_file [::abmis::liberty::merge [::abmis::kit::locate] $corner [list $einvp $nand3]]]
    list $failed $message $committed [regexp -all {ocv_sigma_} $text]
} -cleanup {
    restore_project
} -match glob -output * -result {1 {abmis merge: the tt_025C_0v90 library leaves out the ocv tables of arcs that signoff/pending does not list: sigma:sky130_fd_sc_hd__einvp_1/tt_025C_0v90/A->Z_combinational_when_TE/fall;*} 0 20}

# OPENSTA

# Run OpenSTA on a script in the scratch folder and return its log. A
# warning or an error fails.
proc run_sta {name lines} {
    set script [file join $::abmis::root $name.sta]
    ::abmis::write_file $script [join [concat $lines exit] \n]\n
    set log [exec sta -no_init -no_splash -exit $script 2>@1]
    foreach line [split $log \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            return -code error "OpenSTA: $line"
        }
    }
    return $log
}

proc write_library {cells} {
    set file [file join $::abmis::root abmis_pocv.lib]
    ::abmis::write_file $file [library $cells]
    return $file
}

test sta-reads-ocv {OpenSTA reads a library with all four ocv tables, and the disable group's two, with no warning} -constraints {kit sta} -setup {
    scratch_project [list $einvp $nand3]
} -body {
    set file [write_library [list $einvp $nand3]]
    list [regexp -all {ocv_sigma_(cell_rise|cell_fall|rise_transition|fall_transition) } [::abmis::read_file $file]] \
        [run_sta read [list [list read_liberty $file] "puts \[get_name \[get_lib_cells */$einvp\]\]"]]
} -cleanup {
    restore_project
} -result {22 sky130_fd_sc_hd__einvp_1}

test sta-template-after-cells {a sigma template declared after the cells draws OpenSTA's warning, which fails the read} -constraints {kit sta} -setup {
    scratch_project [list $einvp $nand3]
} -body {
    set file [write_library [list $einvp]]
    set text [::abmis::read_file $file]
    set start [string first {    lu_table_template ("sigma_1_4_4")} $text]
    set end [expr {[string first "    \}\n" $text $start] + 6}]
    set template [string range $text $start [expr {$end - 1}]]
    set text [string replace $text $start [expr {$end - 1}]]
    set close [string last "\}" $text]
    ::abmis::write_file $file "[string range $text 0 [expr {$close - 1}]]$template\}\n"
    run_sta read [list [list read_liberty $file]]
} -cleanup {
    restore_project
} -returnCodes error -match glob -result {OpenSTA: Warning *table template sigma_1_4_4 not found.}

# PATH SIGMA

# Chains: each stage names its cell, the pin the chain enters, its output,
# its tied side inputs, the extra load on its output net in farads, and the
# arc that each output edge takes. A chain through TE is timed on the edge
# that enables Z, since OpenSTA finds no path through a disable arc.
set chains {
    combinational {
        edges {rise fall}
        stages {
            {cell sky130_fd_sc_hd__nand3_1 pin A output Y ties {B 1 C 1} load 2e-15 arcs {rise {A->Y combinational when B&C} fall {A->Y combinational when B&C}}}
            {cell sky130_fd_sc_hd__einvp_1 pin A output Z ties {TE 1} load 4e-15 arcs {rise {A->Z combinational when TE} fall {A->Z combinational when TE}}}
            {cell sky130_fd_sc_hd__nand3_1 pin B output Y ties {A 1 C 1} load 6e-15 arcs {rise {B->Y combinational when A&C} fall {B->Y combinational when A&C}}}
        }
    }
    enable {
        edges {fall}
        stages {
            {cell sky130_fd_sc_hd__nand3_1 pin C output Y ties {A 1 B 1} load 3e-15 arcs {rise {C->Y combinational when A&B} fall {C->Y combinational when A&B}}}
            {cell sky130_fd_sc_hd__einvp_1 pin TE output Z ties {A 0} load 2e-15 arcs {rise {TE->Z three_state_enable when !A}}}
            {cell sky130_fd_sc_hd__nand3_1 pin A output Y ties {B 1 C 1} load 5e-15 arcs {rise {A->Y combinational when B&C} fall {A->Y combinational when B&C}}}
        }
    }
}

proc chain_verilog {stages} {
    set lines [list "module chain (in, out);" "  input in;" "  output out;" "  wire n1, n2;"]
    set nets {in n1 n2 out}
    foreach stage $stages index {0 1 2} {
        set pins [list ".[dict get $stage pin]([lindex $nets $index])" ".[dict get $stage output]([lindex $nets $index+1])"]
        foreach {pin value} [dict get $stage ties] {
            lappend pins ".${pin}(1'b$value)"
        }
        lappend lines "  [dict get $stage cell] stage$index ([join $pins {, }]);"
    }
    lappend lines endmodule
    return [join $lines \n]\n
}

# pocv_mode is set before anything is timed, since a later switch crashed
# OpenSTA 3.1. The quantile 0 puts the mean arrival and the mean slew in
# the path reports, and report_arrival gives each edge's path sigma.
proc time_chain {library stages edges} {
    set netlist [file join $::abmis::root chain.v]
    ::abmis::write_file $netlist [chain_verilog $stages]
    set lines [list "sta::set_pocv_mode normal" "sta::set_pocv_quantile 0" [list read_liberty $library] [list read_verilog $netlist] \
        "link_design chain" "create_clock -name virtual -period 1000" "set_input_delay 0 -clock virtual \[get_ports in\]" \
        "set_output_delay 0 -clock virtual \[get_ports out\]" "set_input_transition 0.8 \[get_ports in\]"]
    foreach stage $stages net {n1 n2 out} index {0 1 2} {
        set kind [expr {$net eq "out" ? "ports" : "nets"}]
        lappend lines [format "set_load %.9g \[get_%s %s\]" [expr {[dict get $stage load] / 1e-12}] $kind $net]
        foreach {pin value} [dict get $stage ties] {
            lappend lines "set_case_analysis $value \[get_pins stage$index/$pin\]"
        }
    }
    foreach edge $edges {
        foreach delay {max min} {
            lappend lines "puts \"path $edge $delay\"" \
                "report_checks -${edge}_from \[get_ports in\] -to \[get_ports out\] -path_delay $delay -digits 9 -fields {slew capacitance}"
        }
    }
    lappend lines "puts arrival" "report_arrival -report_variance -digits 9 \[get_ports out\]"
    return [run_sta chain $lines]
}

# Input slew, load and output edge of each stage, in seconds and farads,
# from the path report of each input edge and each of max and min
proc stage_points {log} {
    set points {}
    set path {}
    foreach line [split $log \n] {
        if {[regexp {^path (rise|fall) (max|min)$} $line -> edge delay]} {
            set path [list $edge $delay]
            set rows {}
            continue
        }
        if {$path ne {} && [regexp {^\s*(\S+)\s+(\S+)\s+\S+\s+\S+\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$} $line -> cap slew mark pin cell]} {
            lappend rows [list $cap $slew [expr {$mark eq "^" ? "rise" : "fall"}]]
        }
        if {$path ne {} && [regexp {data arrival time} $line]} {
            set stages {}
            foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
                lappend stages [list [expr {[lindex $previous 1] * 1e-9}] [expr {[lindex $row 0] * 1e-12}] [lindex $row 2]]
            }
            dict set points {*}$path $stages
            set path {}
        }
    }
    return $points
}

# Path sigma at the output for each output edge, early then late, in
# seconds; an edge that no path reaches has none
proc path_sigmas {log} {
    if {![regexp -line {^\(virtual \^\) r (\S+) f (\S+)$} $log -> rise fall]} {
        return -code error "no arrival with variance in the OpenSTA log:\n$log"
    }
    set sigmas {}
    foreach edge {rise fall} text [list $rise $fall] {
        if {[regexp {^-?[0-9.]+\[([0-9.]+)\]:-?[0-9.]+\[([0-9.]+)\]$} $text -> early late]} {
            dict set sigmas $edge [list [expr {$early * 1e-9}] [expr {$late * 1e-9}]]
        }
    }
    return $sigmas
}

# Bilinear interpolation in the index values, extended linearly past the
# last point, as OpenSTA reads a table
proc bilinear {slews loads values slew load} {
    foreach name {slew load} axis [list $slews $loads] {
        set value [set $name]
        set low [expr {[llength $axis] - 2}]
        for {set index 0} {$index < [llength $axis] - 2} {incr index} {
            if {$value < [lindex $axis $index+1]} {
                set low $index
                break
            }
        }
        set ${name}_index $low
        set ${name}_share [expr {($value - [lindex $axis $low]) / ([lindex $axis $low+1] - [lindex $axis $low])}]
    }
    set i $slew_index
    set j $load_index
    set a [lindex $values $i $j]
    set b [lindex $values $i [expr {$j + 1}]]
    set c [lindex $values [expr {$i + 1}] $j]
    set d [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $slew_share) * ((1 - $load_share) * $a + $load_share * $b) + $slew_share * ((1 - $load_share) * $c + $load_share * $d)}]
}

# Root sum of squares of the stage sigmas read from the case's tables. A
# swap puts each stage that has a table of its other edge on that table,
# and a factor scales one stage's sigma.
proc hand_sigma {stages points {swap 0} {factor {0 1}}} {
    set sum 0.0
    foreach stage $stages point $points index {0 1 2} {
        lassign $point slew load edge
        set table_edge [expr {$swap ? ($edge eq "rise" ? "fall" : "rise") : $edge}]
        set arc [dict get $stage arcs $edge]
        set sigma [dict get $::cases sigma [dict get $stage cell]]
        set name cell_$table_edge
        if {![dict exists $sigma tables $arc $name] && [dict exists $stage arcs $table_edge]} {
            set arc [dict get $stage arcs $table_edge]
        }
        if {![dict exists $sigma tables $arc $name]} {
            set name cell_$edge
        }
        set value [bilinear [dict get $sigma template slews] [dict get $sigma template loads] [dict get $sigma tables $arc $name values] $slew $load]
        if {$index == [lindex $factor 0]} {
            set value [expr {$value * [lindex $factor 1]}]
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# OpenSTA keeps delays in single-precision floats, good to about 1e-7 of a
# value, and prints them to 1e-9 ns, against path sigmas of 0.02 ns and
# more. The hand value agrees with OpenSTA's to 1e-5 of the path sigma
# when both read the same tables; a swapped edge or one stage at twice its
# sigma moves it by 10% or more on these tables.
set tolerance 1e-5

# Each input edge of a chain gives the output edges of its stages, whether
# the early and the late path sigma lie within the tolerance of the hand
# values from the min and the max path, and whether a swapped edge and a
# doubled stage would lie outside it.
proc compare_chain {name} {
    set chain [dict get $::chains $name]
    set stages [dict get $chain stages]
    set log [time_chain [write_library [list $::einvp $::nand3]] $stages [dict get $chain edges]]
    set points [stage_points $log]
    set sigmas [path_sigmas $log]
    set report {}
    foreach input [dict get $chain edges] {
        set output [lindex [dict get $points $input max] end 2]
        set within {}
        foreach delay {min max} sigma [dict get $sigmas $output] {
            set hand [hand_sigma $stages [dict get $points $input $delay]]
            lappend within [expr {abs($sigma / $hand - 1) <= $::tolerance}]
        }
        set late [dict get $points $input max]
        set hand [hand_sigma $stages $late]
        set swapped [expr {abs([hand_sigma $stages $late 1] / $hand - 1)}]
        set doubled [tcl::mathfunc::min {*}[lmap stage {0 1 2} {expr {abs([hand_sigma $stages $late 0 [list $stage 2]] / $hand - 1)}}]]
        lappend report [list $input [lmap point $late {lindex $point 2}] $within [expr {$swapped > 0.1}] [expr {$doubled > 0.1}]]
    }
    return $report
}

test pocv-combinational {a chain through nand3_1 and einvp_1's A has the root sum of squares of its stage sigmas as its path sigma, both edges} -constraints {kit sta} -setup {
    scratch_project [list $einvp $nand3]
} -body {
    compare_chain combinational
} -cleanup {
    restore_project
} -result {{rise {fall rise fall} {1 1} 1 1} {fall {rise fall rise} {1 1} 1 1}}

test pocv-three-state {a chain through einvp_1's TE has the root sum of squares of its stage sigmas, on the enable and on the disable arc} -constraints {kit sta} -setup {
    scratch_project [list $einvp $nand3]
} -body {
    compare_chain enable
} -cleanup {
    restore_project
} -result {{fall {rise rise fall} {1 1} 1 1}}

cleanupTests
