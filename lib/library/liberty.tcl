namespace eval ::abmis::liberty {
    namespace path ::abmis
    namespace export cell_area write_cell merge library_text
}

# KIT VIEWS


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
    set copied $::abmis::kit::header_attributes
    set header [::abmis::kit::header $kit]
    set corner [::abmis::config::corner $corner_name]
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
    if {[llength $results]} {
        set time_scale [unit_scale [dict get $header time_unit]]
        lappend lines "    default_max_transition : [number [expr {[max_transition $results] / $time_scale}]];"
    }
    set templates {}
    foreach result $results {
        set loads [dict get $result loads]
        set axes [list [dict get $result slews]]
        foreach arc [dict get $result arcs] {
            dict for {name table} [dict get $arc tables] {
                if {![string match start_* $name]} {
                    lappend axes [::abmis::nldm::table_slews $result $table]
                }
            }
        }
        foreach slews $axes {
            dict set templates [template_name $slews $loads] [list [llength $slews] [llength $loads]]
        }
        if {[dict exists $result ocv]} {
            set sigma [dict get $result ocv template]
            dict set templates [sigma_template_name [dict get $sigma slews] [dict get $sigma loads]] \
                [list [llength [dict get $sigma slews]] [llength [dict get $sigma loads]]]
        }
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
    set header [::abmis::kit::header $kit]
    set time_scale [unit_scale [dict get $header time_unit]]
    lassign [dict get $header capacitive_load_unit] value unit
    set load_scale [expr {$value * [unit_scale 1$unit]}]

    set cell [dict get $result cell]
    set spec [::abmis::config::cell $cell]
    set loads [dict get $result loads]

    # Cell and supply pins
    set lines [list "    cell (\"$cell\") \{" "        area : [number [cell_area $kit $cell]];"]
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$pin\";"
        if {$type in {pwell nwell}} {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "        \}"
    }

    # Inputs
    set max_transition [max_transition [list $result]]
    set pins [dict get $result pins]
    foreach pin [dict get $spec inputs] {
        lappend lines "        pin (\"$pin\") \{" "            direction : \"input\";"
        lappend lines {*}[capacitance_lines [dict get $pins $pin] $load_scale]
        lappend lines "            max_transition : [number [expr {$max_transition / $time_scale}]];"
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" "        \}"
    }

    # Outputs and their groups
    set excluded [excluded_pairs $result]
    dict for {output pin} [dict get $spec outputs] {
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\";"
        if {[dict exists $pins $output]} {
            lappend lines {*}[capacitance_lines [dict get $pins $output] $load_scale]
        }
        lappend lines "            max_capacitance : [number [expr {[::abmis::nldm::max_capacitance $result $output] / $load_scale}]];" \
            "            max_transition : [number [expr {$max_transition / $time_scale}]];"
        lappend lines "            function : \"([dict get $pin function])\";"
        if {[dict exists $pin three_state]} {
            lappend lines "            three_state : \"([dict get $pin three_state])\";"
        }
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        foreach arc [written_groups [dict get $result arcs]] {
            if {[dict get $arc output] ne $output || [::abmis::nldm::pair $arc] in $excluded} {
                continue
            }
            lappend lines "            timing () \{" "                related_pin : \"[dict get $arc related]\";"
            if {[dict get $arc when] ne {}} {
                lappend lines "                sdf_cond : \"[dict get $arc sdf_cond]\";"
            }
            lappend lines "                timing_sense : \"[dict get $arc timing_sense]\";" \
                "                timing_type : \"[dict get $arc timing_type]\";"
            if {[dict get $arc when] ne {}} {
                lappend lines "                when : \"[dict get $arc when]\";"
            }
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
                set slews [::abmis::nldm::table_slews $result [dict get $arc tables $name]]
                lappend lines "                $name (\"[template_name $slews $loads]\") \{" \
                    "                    index_1 ([quoted_list $slews $time_scale]);" \
                    "                    index_2 ([quoted_list $loads $load_scale]);"
                set rows [lmap row [dict get $arc tables $name values] {quoted_list $row $time_scale}]
                lappend lines "                    values ([join $rows ", \\\n                        "]);" "                \}"
                if {[dict exists $result ocv]} {
                    lappend lines {*}[ocv_lines [dict get $result ocv] [dict get $arc names $name] $name $time_scale $load_scale]
                }
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# The corner's max_transition, which every result of a library must give
proc ::abmis::liberty::max_transition {results} {
    set values [lsort -unique -real [lmap result $results {
        if {[catch {dict get $result limits max_transition} value]} {
            return -code error "abmis: liberty: the tables of [dict get $result cell] hold no max_transition; run abmis nldm again"
        }
        lindex [::abmis::finite [list $value] "[dict get $result cell] max_transition"] 0
    }]]
    if {[llength $values] != 1} {
        return -code error "abmis: liberty: the tables of [join [lmap result $results {dict get $result cell}] {, }] give\
            max_transition [join $values {, }] s, where a corner has one"
    }
    if {!([lindex $values 0] > 0)} {
        return -code error "abmis: liberty: max_transition [lindex $values 0] s is not above 0"
    }
    return [lindex $values 0]
}

# The disable arcs of a pin pair are written as one group without when, as
# the kit writes them, because OpenSTA warns on a disable group that lacks
# cell_rise or cell_fall. Each output edge of a disable arc comes from one
# side-input state, so no table is merged. Every other arc keeps its own
# group. Each group names the arc that gave each of its tables, which the
# sigma tables are keyed by.
proc ::abmis::liberty::written_groups {arcs} {
    set order {}
    set groups [dict create]
    foreach arc $arcs {
        if {[dict get $arc timing_type] ne "three_state_disable"} {
            set key [list [llength $order]]
            lappend order $key
            if {[dict exists $arc tables]} {
                dict set arc names [dict map {name table} [dict get $arc tables] {::abmis::nldm::arc_name $arc}]
            }
            dict set groups $key $arc
            continue
        }
        set key [list [dict get $arc output] [dict get $arc related] three_state_disable]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict merge $arc {state {} when {} sdf_cond {} tables {} names {}}]
        }
        dict for {name table} [dict get $arc tables] {
            if {[dict exists $groups $key tables $name]} {
                return -code error "abmis: liberty: [dict get $arc related] to [dict get $arc output] three_state_disable\
                    $name comes from more than one side-input state"
            }
            dict set groups $key tables $name $table
            dict set groups $key names $name [::abmis::nldm::arc_name $arc]
        }
    }
    return [lmap key $order {dict get $groups $key}]
}

# SIGMA TABLES

proc ::abmis::liberty::sigma_template_name {slews loads} {
    return sigma_1_[llength $slews]_[llength $loads]
}

proc ::abmis::liberty::sigma_file {corner cell} {
    return [file join $::abmis::root build sigma $corner $cell.tcl]
}

# Cells that carry sigma tables at a corner: none where config/corners.tcl
# gives sigma 0, else the cells of config/sigma.tcl
proc ::abmis::liberty::sigma_cells {corner} {
    if {![dict get [::abmis::config::corner_entry $corner] sigma] || $corner ni [::abmis::config::value sigma corners]} {
        return {}
    }
    set cells [::abmis::config::value sigma cells]
    foreach cell $cells {
        ::abmis::config::cell $cell
    }
    return $cells
}

# A result gains the sigma template, tables and missed arcs of its cell
# when the cell carries sigma tables at its corner.
proc ::abmis::liberty::with_sigma {corner result} {
    set cell [dict get $result cell]
    if {$cell ni [sigma_cells $corner]} {
        return $result
    }
    set file [sigma_file $corner $cell]
    set sigma [::abmis::config::read_result $file result "sigma tables of $cell at $corner" "sigma $cell $corner"]
    foreach key {cell corner template tables missed} {
        if {![dict exists $sigma $key]} {
            return -code error "abmis: liberty: $file holds no $key"
        }
    }
    if {[dict get $sigma cell] ne $cell || [dict get $sigma corner] ne $corner} {
        return -code error "abmis: liberty: $file holds [dict get $sigma cell] at [dict get $sigma corner], not $cell at $corner"
    }
    foreach axis {slews loads} {
        if {![dict exists $sigma template $axis] || [llength [dict get $sigma template $axis]] < 2} {
            return -code error "abmis: liberty: $file: the sigma template has no $axis axis of two points or more"
        }
        set values [::abmis::finite [dict get $sigma template $axis] "$file template $axis"]
        foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
            if {!($high > $low && $low > 0)} {
                return -code error "abmis: liberty: $file: the sigma template's $axis [join $values {, }] do not rise from above 0"
            }
        }
    }
    set missed {}
    foreach entry [dict get $sigma missed] {
        if {[catch {dict get $entry arc} arc] || [catch {dict get $entry edge} edge] || $edge ni {rise fall}} {
            return -code error "abmis: liberty: $file: missed arc '$entry' names no arc and edge"
        }
        lappend missed [list $arc $edge]
    }
    dict set result ocv [dict create file $file template [dict get $sigma template] tables [dict get $sigma tables] missed $missed]
    return $result
}

# The ocv table that follows an NLDM table, left out for an edge that
# missed the arc gate
proc ::abmis::liberty::ocv_lines {ocv arc name time_scale load_scale} {
    set edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
    if {[list $arc $edge] in [dict get $ocv missed]} {
        return {}
    }
    set file [dict get $ocv file]
    if {![dict exists $ocv tables $arc $name values]} {
        return -code error "abmis: liberty: $file has no $name table of $arc"
    }
    set slews [dict get $ocv template slews]
    set loads [dict get $ocv template loads]
    set values [dict get $ocv tables $arc $name values]
    if {[catch {lmap row $values {llength $row}} widths] || [llength $widths] != [llength $slews]
            || [lsort -unique $widths] ne [llength $loads]} {
        return -code error "abmis: liberty: $file: the $name table of $arc is not [llength $slews] rows of [llength $loads] values"
    }
    foreach value [::abmis::finite [concat {*}$values] "$file $arc $name"] {
        if {$value <= 0} {
            return -code error "abmis: liberty: $file: the $name table of $arc holds a sigma of $value s"
        }
    }
    set rows [lmap row $values {quoted_list $row $time_scale}]
    return [list "                ocv_sigma_$name (\"[sigma_template_name $slews $loads]\") \{" \
        "                    sigma_type : \"early_and_late\";" \
        "                    index_1 ([quoted_list $slews $time_scale]);" \
        "                    index_2 ([quoted_list $loads $load_scale]);" \
        "                    values ([join $rows ", \\\n                        "]);" "                \}"]
}

# Every group of a pair with a missed state stays out, since keeping only
# the states that passed would time the pair optimistically.
proc ::abmis::liberty::excluded_pairs {result} {
    return [lsort -unique [lmap miss [dict get $result misses] {dict get $miss pair}]]
}

proc ::abmis::liberty::capacitance_lines {values scale} {
    return [list \
        "            capacitance : [number [expr {[dict get $values capacitance] / $scale}]];" \
        "            rise_capacitance : [number [expr {[dict get $values rise] / $scale}]];" \
        "            fall_capacitance : [number [expr {[dict get $values fall] / $scale}]];"]
}

proc ::abmis::liberty::library_text {kit name corner results source} {
    set results [lmap result $results {with_sigma $corner $result}]
    set lines [list "/* $name: generated by bin/abmis from $source, run [run_name]. */"]
    lappend lines {*}[header_lines $kit $name $corner $results]
    foreach result $results {
        lappend lines {} {*}[cell_lines $kit $result]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Run name
proc ::abmis::liberty::run_name {} {
    if {[info exists ::env(ABMIS_RUN)] && $::env(ABMIS_RUN) ne {}} {
        return $::env(ABMIS_RUN)
    }
    return "bin/abmis [join $::argv]"
}

# The largest transition in any table of the results, and where it lies
proc ::abmis::liberty::largest_transition {results} {
    set reached {}
    set worst {}
    foreach result $results {
        foreach arc [dict get $result arcs] {
            foreach name {rise_transition fall_transition} {
                if {![dict exists $arc tables $name]} {
                    continue
                }
                foreach row [dict get $arc tables $name values] {
                    set value [lindex $row end]
                    ::abmis::finite [list $value] "[dict get $result cell] $name"
                    if {$reached eq {} || $value > $reached} {
                        set reached $value
                        set worst "[dict get $result cell] [::abmis::nldm::arc_name $arc] $name"
                    }
                }
            }
        }
    }
    if {$reached eq {}} {
        return -code error "abmis merge: no transition table in [join [lmap result $results {dict get $result cell}] {, }]"
    }
    return [list $reached $worst]
}

proc ::abmis::liberty::closure {corner results} {
    lassign [largest_transition $results] reached worst
    set shortest [tcl::mathfunc::min {*}[lmap result $results {lindex [dict get $result slews] end}]]
    puts [format "closing slew of %s: the largest transition at a largest load is %.4g ns (%s), the shortest slew axis ends at %.4g ns" \
        $corner [expr {1e9 * $reached}] $worst [expr {1e9 * $shortest}]]
    if {$reached > $shortest} {
        return -code error [format "abmis merge: %s does not close: %s reaches %.4g ns past the shortest slew axis end %.4g ns" \
            $corner $worst [expr {1e9 * $reached}] [expr {1e9 * $shortest}]]
    }
}

# Every slew axis must start at or below the corner's opening slew.
proc ::abmis::liberty::opening {corner results opening} {
    set latest {}
    foreach result $results {
        set start [lindex [::abmis::finite [lrange [dict get $result slews] 0 0] "[dict get $result cell] slews"] 0]
        if {$latest eq {} || $start > [lindex $latest 0]} {
            set latest [list $start [dict get $result cell]]
        }
    }
    lassign $latest start cell
    puts [format "opening slew of %s: %.4g ns, the latest slew axis start is %.4g ns (%s)" $corner [expr {1e9 * $opening}] \
        [expr {1e9 * $start}] $cell]
    if {$start > $opening} {
        return -code error [format "abmis merge: %s does not open: the slew axis of %s starts at %.4g ns, above the opening slew %.4g ns" \
            $corner $cell [expr {1e9 * $start}] [expr {1e9 * $opening}]]
    }
}

# ONE CELL, ONE CORNER

# Results a cell's file is written from
proc ::abmis::liberty::cell_sources {cell corner} {
    set source [file join build nldm $corner $cell.tcl]
    if {$cell in [sigma_cells $corner]} {
        append source " and [file join build sigma $corner $cell.tcl]"
    }
    return $source
}

proc ::abmis::liberty::cell_text {kit cell corner result} {
    return [library_text $kit abmis_${corner}_$cell $corner [list $result] [cell_sources $cell $corner]]
}

proc ::abmis::liberty::write_cell {kit cell corner} {
    ::abmis::session::ready {}
    set here [::abmis::session::claim liberty $corner/$cell]
    set file [file join $::abmis::root build liberty $corner $cell.lib]
    file delete $file
    set result [::abmis::nldm::load_result $corner $cell]
    ::abmis::publish $file [cell_text $kit $cell $corner $result]
    ::abmis::session::complete $here
    puts "wrote $file, no simulation"
    return $file
}

# MERGED LIBRARY

# The committed merged library of a corner, which mapping, the path gate
# and signoff read
proc ::abmis::liberty::committed_file {corner} {
    return [file join $::abmis::root liberty $corner abmis_$corner.lib]
}

# Committed copies under liberty/ are refreshed only from a merged library
# already written under build/, and only once every check has passed, so a
# refused merge leaves them as they were.
proc ::abmis::liberty::merge {kit corner cells} {
    ::abmis::session::ready {}
    set here [::abmis::session::claim merge $corner]
    set name abmis_$corner
    set file [file join $::abmis::root build liberty $corner $name.lib]
    file delete $file
    configured_cells $corner $cells

    # Cells and their built files
    set results {}
    set built [dict create]
    foreach cell $cells {
        set result [::abmis::nldm::load_result $corner $cell]
        foreach pair [excluded_pairs $result] {
            set worst [lindex [lsort -real -decreasing -index 1 [lmap miss [dict get $result misses] {
                if {[dict get $miss pair] ne $pair} continue
                list $miss [dict get $miss error]
            }]] 0 0]
            puts [format "left out %s %s at %s: %s %s misses the between-point check by %.1f%% at %.4g ns, %.4g fF" \
                $cell $pair $corner [dict get $worst arc] [dict get $worst table] [expr {100 * [dict get $worst error]}] \
                [expr {1e9 * [dict get $worst slew]}] [expr {1e15 * [dict get $worst load]}]]
        }
        dict set built $cell [built_text $kit $cell $corner $result]
        lappend results $result
    }

    # Sigma misses listed
    listed_misses $corner $cells

    # Opening and closing slews
    opening $corner $results [dict get [::abmis::nldm::load_closing $corner] opening reached]
    closure $corner $results
    set source build/nldm/$corner
    if {[llength [sigma_cells $corner]]} {
        append source " and build/sigma/$corner"
    }
    set text [library_text $kit $name $corner $results $source]

    # Publish
    dict for {cell copy} $built {
        ::abmis::publish [file join $::abmis::root liberty $corner cells $cell.lib] $copy
    }
    ::abmis::publish [committed_file $corner] $text
    ::abmis::publish $file $text
    ::abmis::session::complete $here
    puts "wrote $file and refreshed liberty/$corner/ with [llength $cells] cells, no simulation: [join $cells {, }]"
    return $file
}

# A library holds every cell of config/cells.tcl once, except a cell that
# signoff/pending lists as left out at the corner.
proc ::abmis::liberty::configured_cells {corner cells} {
    set configured [dict keys [::abmis::config::value cells cells]]
    foreach cell $cells {
        if {$cell ni $configured} {
            return -code error "abmis merge: $cell is not a cell of config/cells.tcl"
        }
        if {[llength [lsearch -all -exact $cells $cell]] > 1} {
            return -code error "abmis merge: $cell is named more than once"
        }
    }
    set missing [lmap cell $configured {
        if {$cell in $cells} continue
        set cell
    }]
    if {![llength $missing]} {
        return
    }
    set listed [left_out $corner]
    set unlisted [lmap cell $missing {
        if {$cell in $listed} continue
        set cell
    }]
    if {[llength $unlisted]} {
        return -code error "abmis merge: the $corner library would lack [join $unlisted {, }], which signoff/pending does not list\
            as left out (row abmis:liberty:CELL/$corner/present); the committed library stays as it was"
    }
    puts "left out of $corner, as signoff/pending lists: [join $missing {, }]"
}

# Keys of signoff/pending, each row a key and a reason
proc ::abmis::liberty::pending_keys {} {
    set file [file join $::abmis::root signoff pending]
    if {![file readable $file]} {
        return -code error "abmis merge: no pending list $file"
    }
    set keys {}
    set number 0
    foreach line [split [::abmis::read_file $file] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z0-9_]+:\S+)\s+\S} $line -> key]} {
            return -code error "abmis merge: $file line $number is not a key and a reason: $line"
        }
        lappend keys $key
    }
    return $keys
}

# Cells that signoff/pending lists as left out of a corner, in rows keyed
# abmis:liberty:CELL/CORNER/present, or CELL/*/present for every corner
proc ::abmis::liberty::left_out {corner} {
    set cells {}
    foreach key [pending_keys] {
        if {[regexp {^abmis:liberty:([^/]+)/([^/]+)/present$} $key -> cell row_corner] && $row_corner in [list $corner *]} {
            lappend cells $cell
        }
    }
    return $cells
}

# The pending key of an arc edge that missed the arc gate
proc ::abmis::liberty::sigma_miss_key {cell corner arc edge} {
    return "sigma:$cell/$corner/[string map {{ } _} $arc]/$edge"
}

# Every arc edge that lost its ocv tables must stand on signoff/pending,
# keyed by sigma_miss_key, so that no miss leaves the library unlisted.
proc ::abmis::liberty::listed_misses {corner cells} {
    set keys [pending_keys]
    set unlisted {}
    foreach cell $cells {
        if {$cell ni [sigma_cells $corner]} {
            continue
        }
        foreach miss [dict get [with_sigma $corner [dict create cell $cell]] ocv missed] {
            lassign $miss arc edge
            set key [sigma_miss_key $cell $corner $arc $edge]
            if {$key ni $keys} {
                lappend unlisted $key
            }
        }
    }
    if {[llength $unlisted]} {
        return -code error "abmis merge: the $corner library leaves out the ocv tables of arcs that signoff/pending does not list: [join $unlisted {, }];\
            the committed library stays as it was"
    }
}

# A cell's built file must hold the text its result gives now. Only the
# run named on the first line may differ, since another command wrote it.
proc ::abmis::liberty::built_text {kit cell corner result} {
    set file [file join $::abmis::root build liberty $corner $cell.lib]
    if {![file readable $file]} {
        return -code error "abmis merge: $file is missing; run abmis liberty $cell $corner"
    }
    set text [::abmis::read_file $file]
    set found [split $text \n]
    set expected [split [cell_text $kit $cell $corner $result] \n]
    foreach name {found expected} {
        lset $name 0 [regsub {, run .*\. \*/$} [lindex [set $name] 0] {, run RUN. */}]
    }
    if {$found eq $expected} {
        return $text
    }
    set index 0
    while {$index < [llength $found] && $index < [llength $expected] && [lindex $found $index] eq [lindex $expected $index]} {
        incr index
    }
    return -code error "abmis merge: $file line [expr {$index + 1}] differs from the text that [cell_sources $cell $corner] gives;\
        run abmis liberty $cell $corner"
}

# READING A WRITTEN LIBRARY

# One table of one timing group, in seconds and farads. A disable group is
# written without a when, so an empty when matches it.
proc ::abmis::liberty::read_table {file cell output related timing_type when name} {
    if {![file readable $file]} {
        return -code error "abmis: no library $file"
    }
    set units [dict create]
    set stack {}
    set timing {}
    set table {}
    set found {}
    if {[catch {statements [::abmis::read_file $file]} statements]} {
        return -code error "abmis: $file $statements"
    }
    foreach {number line} $statements {
        if {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{$} $line -> type argument]} {
            lappend stack [list $type [string trim $argument { "}]]
            if {$type eq "timing"} {
                set timing [dict create]
            } elseif {[llength $stack] >= 2 && [lindex $stack end-1 0] eq "timing"} {
                set table [dict create group $type]
            }
            continue
        }
        if {$line eq "\}"} {
            if {![llength $stack]} {
                return -code error "abmis: $file line $number closes a group that was never opened"
            }
            set type [lindex $stack end 0]
            if {[llength $stack] >= 2 && [lindex $stack end-1 0] eq "timing"} {
                dict set timing tables $type $table
            }
            if {$type eq "timing" && [timing_matches $stack $timing $cell $output $related $timing_type $when]} {
                if {$found ne {}} {
                    return -code error "abmis: $file holds two $timing_type groups of $cell $related->$output when '$when'"
                }
                set found $timing
            }
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {[regexp {^(\w+)\s*:\s*"?([^";]*)"?\s*;$} $line -> attribute value]} {
            if {[llength $stack] == 1 && $attribute eq "time_unit"} {
                dict set units time [unit_scale $value]
            }
            if {[llength $stack] >= 1 && [lindex $stack end 0] eq "timing"} {
                dict set timing $attribute $value
            }
            continue
        }
        if {[regexp {^(\w+)\s*\((.*)\)\s*;$} $line -> attribute value]} {
            if {[llength $stack] == 1 && $attribute eq "capacitive_load_unit"} {
                if {![regexp {^\s*([0-9.eE+-]+)\s*,\s*"(\w+)"\s*$} $value -> scale unit]} {
                    return -code error "abmis: $file line $number: capacitive_load_unit cannot be read: $value"
                }
                dict set units load [expr {$scale * [unit_scale 1$unit]}]
            }
            if {$attribute in {index_1 index_2 values} && [llength $stack] >= 2 && [lindex $stack end-1 0] eq "timing"} {
                dict set table $attribute [numbers $value "$file line $number"]
            }
            continue
        }
        return -code error "abmis: $file line $number cannot be read: $line"
    }
    if {[llength $stack]} {
        return -code error "abmis: $file ends inside the group [lindex $stack end 0]"
    }
    foreach unit {time load} {
        if {![dict exists $units $unit]} {
            return -code error "abmis: $file gives no [expr {$unit eq "time" ? "time_unit" : "capacitive_load_unit"}]"
        }
    }
    if {$found eq {}} {
        return -code error "abmis: $file has no $timing_type group of $cell $related->$output when '$when'"
    }
    if {![dict exists $found tables $name]} {
        return -code error "abmis: $file has no $name table in the $timing_type group of $cell $related->$output when '$when'"
    }
    set entry [dict get $found tables $name]
    foreach part {index_1 index_2 values} {
        if {![dict exists $entry $part]} {
            return -code error "abmis: the $name table of $cell $related->$output in $file has no $part"
        }
    }
    set time [dict get $units time]
    set load [dict get $units load]
    set slews [lmap value [concat {*}[dict get $entry index_1]] {expr {$value * $time}}]
    set loads [lmap value [concat {*}[dict get $entry index_2]] {expr {$value * $load}}]
    set values [lmap row [dict get $entry values] {lmap value $row {expr {$value * $time}}}]
    if {[llength $values] != [llength $slews] || [llength [lsearch -all -not -exact [lmap row $values {llength $row}] [llength $loads]]]} {
        return -code error "abmis: the $name table of $cell $related->$output in $file is not [llength $slews] rows of [llength $loads] values"
    }
    return [dict create slews $slews loads $loads values $values]
}

# Statements without comments, continued lines joined, each with the
# number of the line it starts on
proc ::abmis::liberty::statements {text} {
    set statements {}
    set comment 0
    set pending {}
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set kept {}
        while {$line ne {}} {
            if {$comment} {
                set end [string first "*/" $line]
                if {$end < 0} {
                    set line {}
                } else {
                    set line [string range $line $end+2 end]
                    set comment 0
                }
            } else {
                set open [string first "/*" $line]
                if {$open < 0} {
                    append kept $line
                    set line {}
                } else {
                    append kept [string range $line 0 $open-1]
                    set line [string range $line $open+2 end]
                    set comment 1
                }
            }
        }
        if {$pending eq {}} {
            set start $number
        }
        set kept [string trim $kept]
        if {[string index $kept end] eq "\\"} {
            append pending [string range $kept 0 end-1] " "
            continue
        }
        append pending $kept
        if {$pending ne {}} {
            lappend statements $start $pending
        }
        set pending {}
    }
    if {$comment} {
        return -code error "ends inside a comment"
    }
    return $statements
}

proc ::abmis::liberty::timing_matches {stack timing cell output related timing_type when} {
    if {[llength $stack] < 3 || [lindex $stack end-2 0] ne "cell" || [lindex $stack end-2 1] ne $cell
        || [lindex $stack end-1 0] ne "pin" || [lindex $stack end-1 1] ne $output} {
        return 0
    }
    foreach {attribute wanted} [list related_pin $related timing_type $timing_type when $when] {
        set value [expr {[dict exists $timing $attribute] ? [dict get $timing $attribute] : {}}]
        if {$value ne $wanted} {
            return 0
        }
    }
    return 1
}

# Quoted lists of numbers, a list each
proc ::abmis::liberty::numbers {text label} {
    set rows {}
    foreach {-> row} [regexp -all -inline {"([^"]*)"} $text] {
        set values [lmap value [split $row ,] {string trim $value}]
        foreach value $values {
            if {![string is double -strict $value]} {
                return -code error "abmis: $label: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {![llength $rows]} {
        return -code error "abmis: $label holds no quoted values"
    }
    return $rows
}
