namespace eval ::abmis::mapping {
    namespace export stage prove check_log check_netlist read_stat library_cells
    variable top adder
    variable alarms {
        {(?i)\mwarning}
        {\mERROR\M}
    }
    variable readings {float_low float_high}
}

# FILES

proc ::abmis::mapping::synth_file {name} {
    return [file join $::abmis::root synth $name]
}

proc ::abmis::mapping::netlist_file {corner} {
    return [file join $::abmis::root build mapping $corner adder_mapped.v]
}

proc ::abmis::mapping::result_file {corner} {
    return [file join $::abmis::root build mapping $corner.tcl]
}

proc ::abmis::mapping::shown {file} {
    set root $::abmis::root/
    if {[string first $root $file] == 0} {
        return [string range $file [string length $root] end]
    }
    return $file
}

# LIBRARY

proc ::abmis::mapping::library_cells {library} {
    if {![file readable $library]} {
        return -code error "abmis mapping: no library [shown $library]"
    }
    set found {}
    foreach {- cell} [regexp -all -inline {\mcell\s*\(\s*"?([^\s")]+)"?\s*\)} [::abmis::read_file $library]] {
        lappend found $cell
    }
    return $found
}

# Cells of the configuration that the library lacks. Each must stand on
# signoff/pending as left out of the corner, and the corner is then not
# mapped.
proc ::abmis::mapping::check_library {library cells corner} {
    set found [library_cells $library]
    set missing {}
    foreach cell $cells {
        if {$cell ni $found} {
            lappend missing $cell
        }
    }
    if {![llength $missing]} {
        return {}
    }
    set left_out [::abmis::liberty::left_out $corner]
    set unlisted [lmap cell $missing {
        if {$cell in $left_out} continue
        set cell
    }]
    if {[llength $unlisted]} {
        return -code error "abmis mapping: [shown $library] lacks [join $unlisted {, }], which signoff/pending does not list as\
            left out of $corner; corner $corner is mapped only once its library holds all [llength $cells] cells"
    }
    return $missing
}

# YOSYS

# Yosys runs in the run folder with TMPDIR set to the relative path tmp,
# since its abc hangs where TMPDIR is long. The flow calls no abc, and the
# setting keeps a pass that does from hanging.
proc ::abmis::mapping::run_yosys {here script} {
    if {![::abmis::session::on_path yosys]} {
        return -code error "abmis mapping: yosys was not found on PATH"
    }
    file mkdir [file join $here tmp]
    return [::abmis::session::run_tool $here [file rootname $script] yosys [list env TMPDIR=tmp yosys -s $script]]
}

proc ::abmis::mapping::finished {status log} {
    if {$status ne "0"} {
        return -code error "abmis mapping: yosys $status (log $log)"
    }
}

proc ::abmis::mapping::check_log {log} {
    variable alarms
    if {![file readable $log]} {
        return -code error "abmis mapping: yosys left no log $log"
    }
    set number 0
    foreach line [split [::abmis::read_file $log] \n] {
        incr number
        foreach pattern $alarms {
            if {[regexp -- $pattern $line]} {
                return -code error "abmis mapping: yosys log $log line $number: [string trim $line]"
            }
        }
    }
}

proc ::abmis::mapping::quoted {file} {
    return "\"$file\""
}

# MAPPING SCRIPT

# lower.v rewrites the generic gates into inverters, NAND2, NOR2, AOI3,
# inverting multiplexers and einvp_1, opt then removes back-to-back
# inverters, and map.v turns what is left into cells. In one pass the
# inverter pairs would reach the netlist as pairs of nand3_1.
proc ::abmis::mapping::map_script {library} {
    variable top
    set library [quoted $library]
    return [join [list \
        "read_liberty -lib $library" \
        "read_verilog [quoted [synth_file adder.v]]" \
        "hierarchy -check -top $top" \
        proc \
        flatten \
        tribuf \
        "synth -top $top -flatten -noabc" \
        "extract_fa -fa" \
        opt_clean \
        "techmap -map [quoted [synth_file lower.v]]" \
        opt \
        "techmap -map [quoted [synth_file map.v]]" \
        opt_clean \
        "insbuf -buf sky130_fd_sc_hd__buf_8 A X" \
        opt_clean \
        "hierarchy -check -top $top" \
        "tee -q -o stat.txt stat -liberty $library" \
        "write_verilog -noattr -noexpr adder_mapped.v"] \n]\n
}

# NETLIST

# Every statement of the written netlist is a declaration, an assignment
# of nets or constants, or an instance of a library cell. write_verilog
# runs with -noexpr, so a generic gate left over appears as an instance.
proc ::abmis::mapping::check_netlist {file cells} {
    variable top
    if {![file readable $file]} {
        return -code error "abmis mapping: no netlist $file"
    }
    set text [regsub -all {/\*.*?\*/} [::abmis::read_file $file] { }]
    set counts [dict create]
    set modules {}
    set statement {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {//.*$} $line {} line
        regsub -all {\mendmodule\M} $line { } line
        if {[string trim $statement] eq {}} {
            set start $number
        }
        append statement " " $line
        while {[set end [string first ";" $statement]] >= 0} {
            set body [string trim [string range $statement 0 $end-1]]
            set statement [string range $statement $end+1 end]
            lassign [statement $body $cells $file $start] kind name
            switch -- $kind {
                module { lappend modules $name }
                cell { dict incr counts $name }
            }
            set start $number
        }
    }
    if {[string trim $statement] ne {}} {
        return -code error "abmis mapping: $file line $start: statement without an end: [string trim $statement]"
    }
    if {$modules ne [list $top]} {
        return -code error "abmis mapping: $file holds modules {$modules}, expected $top alone"
    }
    return $counts
}

proc ::abmis::mapping::statement {body cells file number} {
    set identifier {(?:\\\S+|[A-Za-z_][\w$]*)}
    if {[regexp "^module\\s+($identifier)" $body -> name]} {
        return [list module $name]
    }
    if {[regexp {^(input|output|inout|wire)\M} $body]} {
        return {}
    }
    if {[regexp {^assign\s+(.*?)\s*=\s*(.*)$} $body -> target source]} {
        set plain [regsub -all {\\\S+\s} "$source " {}]
        if {![regexp {^[\w$\[\]:{},'\s]*$} $plain]} {
            return -code error "abmis mapping: $file line $number: logic outside the library cells: $body"
        }
        return {}
    }
    if {[regexp "^($identifier)\\s+($identifier)\\s*\\(" $body -> type instance]} {
        if {$type ni $cells} {
            return -code error "abmis mapping: $file line $number: cell $type ($instance) is not a library cell"
        }
        return [list cell $type]
    }
    return -code error "abmis mapping: $file line $number: statement not understood: $body"
}

# STAT

# The text of stat -liberty for one flat module, read line by line. A line
# of any other shape fails, since a changed layout could otherwise drop a
# cell unseen.
proc ::abmis::mapping::read_stat {file} {
    if {![file readable $file]} {
        return -code error "abmis mapping: no stat output $file"
    }
    set labels {wires {wire bits} {public wires} {public wire bits} ports {port bits}
        memories {memory bits} processes submodules}
    set cells [dict create]
    set total {}
    set area {}
    set unknown {}
    set number 0
    foreach line [split [::abmis::read_file $file] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [regexp {^\d+\. Printing statistics\.$} $line] || [regexp {^=== \S+ ===$} $line]
                || [regexp {^[|+]} $line] || [regexp {^of which used for sequential elements:} $line]} {
            continue
        }
        if {[regexp {^(\d+)\s+(?:-|[\d.]+)\s+(.+)$} $line -> count label] && $label in $labels} {
            continue
        }
        if {[regexp {^(\d+)\s+(?:-|[\d.]+)\s+cells$} $line -> count]} {
            set total $count
            continue
        }
        if {[regexp {^(\d+)\s+(-|[\d.]+)\s+\\?(\S+)$} $line -> count cell_area cell]} {
            if {$cell_area eq "-"} {
                lappend unknown $cell
            }
            dict set cells $cell $count
            continue
        }
        if {[regexp {^Area for cell type \\?(\S+) is unknown!$} $line -> cell]} {
            lappend unknown $cell
            continue
        }
        if {[regexp {^Chip area for module '\\?\S+': ([\d.]+)$} $line -> area]} {
            continue
        }
        return -code error "abmis mapping: $file line $number not understood: $line"
    }
    if {[llength $unknown]} {
        return -code error "abmis mapping: stat -liberty found no area for [join [lsort -unique $unknown] {, }] ($file)"
    }
    if {$total eq {} || $area eq {} || ![dict size $cells]} {
        return -code error "abmis mapping: $file lacks the cell count, the cell rows or the chip area"
    }
    if {[::tcl::mathop::+ {*}[dict values $cells]] != $total} {
        return -code error "abmis mapping: $file: the cell rows do not add up to $total cells"
    }
    ::abmis::finite $area "chip area in $file"
    return [dict create cells $cells area $area]
}

# EQUIVALENCE

# Gold is the RTL, gate the netlist with the cells' behaviour from the
# Liberty's function and three_state. float.v turns every three-state
# buffer into logic that drives Z as 0 in one reading and as 1 in the
# other, and each reading is a miter proved by sat.
proc ::abmis::mapping::prove_script {netlist library} {
    variable top
    variable readings
    set lines [list \
        "read_verilog [quoted [synth_file adder.v]]" \
        "hierarchy -check -top $top" \
        proc \
        flatten \
        tribuf \
        opt_clean \
        "rename $top gold" \
        "design -stash gold" \
        "read_liberty [quoted $library]" \
        "read_verilog [quoted $netlist]" \
        "hierarchy -check -top $top" \
        flatten \
        "hierarchy -top $top" \
        "rename $top gate" \
        "design -stash gate" \
        "design -copy-from gold -as gold gold" \
        "design -copy-from gate -as gate gate" \
        "design -save pair"]
    foreach reading $readings {
        set define [expr {$reading eq "float_high" ? "-D FLOAT_HIGH " : ""}]
        lappend lines \
            "design -load pair" \
            "log abmis reading $reading" \
            "techmap ${define}-map [quoted [synth_file float.v]]" \
            "miter -equiv -flatten -make_assert gold gate miter" \
            "sat -verify -prove-asserts -show-ports miter"
    }
    return [join $lines \n]\n
}

# A reading is proved only by its own success line; a failed, undecided
# or missing proof fails.
proc ::abmis::mapping::verdict {log} {
    variable readings
    if {![file readable $log]} {
        return -code error "abmis mapping: yosys left no log $log"
    }
    set reading {}
    set proved {}
    set number 0
    foreach line [split [::abmis::read_file $log] \n] {
        incr number
        if {[regexp {^abmis reading (\S+)$} [string trim $line] -> reading]} {
            continue
        }
        if {[string match "*SAT proof finished - no model found: SUCCESS!*" $line] && $reading ne {}} {
            lappend proved $reading
        } elseif {[string match "*model found: FAIL!*" $line]} {
            return -code error "abmis mapping: the netlist differs from synth/adder.v with Z read as [reading_level $reading] (log $log line $number)"
        }
    }
    foreach wanted $readings {
        if {$wanted ni $proved} {
            return -code error "abmis mapping: the proof with Z read as [reading_level $wanted] did not finish (log $log)"
        }
    }
}

proc ::abmis::mapping::reading_level {reading} {
    return [dict get {float_low 0 float_high 1 {} unknown} $reading]
}

proc ::abmis::mapping::prove {netlist library here} {
    ::abmis::write_file [file join $here prove.ys] [prove_script $netlist $library]
    lassign [run_yosys $here prove.ys] status log
    verdict $log
    check_log $log
    finished $status $log
}

# STAGE

proc ::abmis::mapping::stage {corner} {
    ::abmis::session::ready yosys
    ::abmis::config::corner_entry $corner
    set cells [dict keys [::abmis::config::value cells cells]]
    set here [::abmis::session::claim mapping $corner]
    set netlist [netlist_file $corner]
    set result_file [result_file $corner]
    file delete $result_file $netlist

    set library [::abmis::liberty::committed_file $corner]
    set missing [check_library $library $cells $corner]
    if {[llength $missing]} {
        set result [dict create corner $corner library [shown $library] left_out $missing]
        ::abmis::publish $result_file "[list set result $result]\n"
        ::abmis::session::complete $here
        puts "mapping $corner: not mapped, since [shown $library] leaves out [join $missing {, }], as signoff/pending lists"
        return $result
    }

    # MAPPING
    ::abmis::write_file [file join $here map.ys] [map_script $library]
    lassign [run_yosys $here map.ys] status log
    check_log $log
    finished $status $log
    set mapped [file join $here adder_mapped.v]
    set counts [check_netlist $mapped $cells]
    set stat [read_stat [file join $here stat.txt]]
    if {[lsort -stride 2 $counts] ne [lsort -stride 2 [dict get $stat cells]]} {
        return -code error "abmis mapping: the netlist counts {$counts} and stat counts {[dict get $stat cells]} differ"
    }

    # EQUIVALENCE
    prove $mapped $library $here

    # RESULT
    set result [dict create corner $corner library [shown $library] netlist [shown $netlist] cells {} \
        area [dict get $stat area] equivalence proven]
    foreach cell $cells {
        dict set result cells $cell [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
    }
    ::abmis::publish $netlist [::abmis::read_file $mapped]
    ::abmis::publish $result_file "[list set result $result]\n"
    ::abmis::session::complete $here

    puts "mapping $corner onto [shown $library]"
    dict for {cell count} [dict get $result cells] {
        puts [format "  %-26s %3d" $cell $count]
    }
    puts [format "  %-26s %3d cells, area %.4f" total [::tcl::mathop::+ {*}[dict values $counts]] [dict get $stat area]]
    puts "  equivalent to synth/adder.v with Z read as 0 and as 1"
    return $result
}
