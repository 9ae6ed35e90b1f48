namespace eval ::abmis::paths {
    namespace path ::abmis
    namespace export stage chain_edges
}

# CHAINS

proc ::abmis::paths::settings {} {
    return [::abmis::config::load paths]
}

# The output edge of every stage for an input edge at the chain's input,
# from the arc of each stage's pin in its tied state
proc ::abmis::paths::chain_edges {stages edge} {
    set edges {}
    foreach stage $stages {
        set arc [stage_arc $stage]
        set found {}
        foreach case [dict get $arc cases] {
            if {[dict get $case input] eq $edge} {
                set found [dict get $case output]
            }
        }
        if {$found eq {}} {
            return -code error "abmis: paths: [dict get $stage cell] [dict get $stage pin] in state [dict get $stage ties] has no arc for an input $edge"
        }
        lappend edges [list $edge $found [dict get $arc timing_type]]
        set edge $found
    }
    return $edges
}

# The arc that a stage's tied state selects
proc ::abmis::paths::stage_arc {stage} {
    foreach arc [::abmis::arcs::derive [::abmis::config::cell [dict get $stage cell]]] {
        if {[dict get $arc related] eq [dict get $stage pin] && [dict get $arc output] eq [dict get $stage output]
                && [lsort -stride 2 [dict get $arc state]] eq [lsort -stride 2 [dict get $stage ties]]
                && [dict get $arc timing_type] ne "three_state_disable"} {
            return $arc
        }
    }
    return -code error "abmis: paths: [dict get $stage cell] has no arc from [dict get $stage pin] to [dict get $stage output]\
        with [dict get $stage ties] tied"
}

# Nets: in, then n1, n2 and so on, the last stage driving out
proc ::abmis::paths::net {index count} {
    if {$index == 0} {
        return in
    }
    if {$index == $count} {
        return out
    }
    return n$index
}

# OPENSTA

proc ::abmis::paths::verilog {name stages} {
    set lines [list "module $name (in, out);" "  input in;" "  output out;"]
    set count [llength $stages]
    for {set index 1} {$index < $count} {incr index} {
        lappend lines "  wire n$index;"
    }
    foreach stage $stages index [range $count] {
        set pins [list ".[dict get $stage pin]([net $index $count])" ".[dict get $stage output]([net [expr {$index + 1}] $count])"]
        foreach {pin value} [dict get $stage ties] {
            lappend pins ".${pin}(1'b$value)"
        }
        lappend lines "  [dict get $stage cell] stage$index ([join $pins {, }]);"
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# The script times the chain from its input to its output for each input
# edge against a virtual clock, so that the arrival time is the path delay.
# Loads on inner nets are net capacitance; the last is the output port's.
proc ::abmis::paths::sta_script {name library netlist stages edges transition time_scale load_scale} {
    set count [llength $stages]
    set lines [list [list read_liberty $library] [list read_verilog $netlist] [list link_design $name] \
        "create_clock -name virtual -period 1000" \
        "set_input_delay 0 -clock virtual \[get_ports in\]" "set_output_delay 0 -clock virtual \[get_ports out\]" \
        [format "set_input_transition %.9g \[get_ports in\]" [expr {$transition / $time_scale}]]]
    foreach stage $stages index [range $count] {
        set load [expr {[dict get $stage load] + [dict get $stage wire]}]
        set net [net [expr {$index + 1}] $count]
        if {$net eq "out"} {
            lappend lines [format "set_load %.9g \[get_ports out\]" [expr {$load / $load_scale}]]
        } elseif {$load > 0} {
            lappend lines [format "set_load %.9g \[get_nets %s\]" [expr {$load / $load_scale}] $net]
        }
        foreach {pin value} [dict get $stage ties] {
            lappend lines "set_case_analysis $value \[get_pins stage$index/$pin\]"
        }
    }
    foreach edge $edges {
        lappend lines "puts \"path $edge\"" "report_checks -${edge}_from \[get_ports in\] -to \[get_ports out\] -path_delay max -digits 6"
    }
    lappend lines exit
    return [join $lines \n]\n
}

proc ::abmis::paths::sta_delays {here name library stages edges transition header} {
    if {![::abmis::session::on_path sta]} {
        return -code error "abmis: paths: sta was not found on PATH"
    }
    set time_scale [::abmis::liberty::unit_scale [dict get $header time_unit]]
    lassign [dict get $header capacitive_load_unit] value unit
    set load_scale [expr {$value * [::abmis::liberty::unit_scale 1$unit]}]
    set netlist [file join $here $name.v]
    set script [file join $here $name.sta]
    ::abmis::write_file $netlist [verilog $name $stages]
    ::abmis::write_file $script [sta_script $name $library $netlist $stages $edges $transition $time_scale $load_scale]
    lassign [::abmis::session::run_tool $here sta_$name sta [list sta -no_init -exit $script]] status log
    if {$status ne "0"} {
        return -code error "abmis: paths: sta $status on $name; log $log"
    }
    return [parse_sta $log $edges $time_scale]
}

# Arrival times by input edge from an OpenSTA log: the first data arrival
# time after each path marker. Any warning or error fails.
proc ::abmis::paths::parse_sta {log edges time_scale} {
    if {![file readable $log]} {
        return -code error "abmis: paths: no OpenSTA log $log"
    }
    set delays [dict create]
    set edge {}
    set number 0
    foreach line [split [::abmis::read_file $log] \n] {
        incr number
        if {[regexp {^(Warning|Error)} $line]} {
            return -code error "abmis: paths: $log line $number: $line"
        }
        if {[regexp {^path (rise|fall)$} $line -> edge]} {
            continue
        }
        if {$edge ne {} && [regexp {^\s*(\S+)\s+data arrival time$} $line -> value]} {
            if {![string is double -strict $value]} {
                return -code error "abmis: paths: $log line $number: the $edge path's arrival '$value' is no number"
            }
            if {!(abs(double($value)) < Inf) || $value <= 0} {
                return -code error "abmis: paths: $log line $number: the $edge path's arrival $value is not a positive finite delay"
            }
            dict set delays $edge [expr {$value * $time_scale}]
            set edge {}
        }
    }
    foreach edge $edges {
        if {![dict exists $delays $edge]} {
            return -code error "abmis: paths: $log holds no $edge path"
        }
    }
    return $delays
}

# THREE-STATE OUTPUT CAPACITANCE

# Stages whose output is three-state. OpenSTA adds such a pin's own
# capacitance to the load of its net, although the delay tables, indexed by
# external load, already hold it.
proc ::abmis::paths::three_state_stages {stages} {
    set found {}
    foreach stage $stages index [range [llength $stages]] {
        set outputs [dict get [::abmis::config::cell [dict get $stage cell]] outputs]
        if {[dict exists $outputs [dict get $stage output] three_state]} {
            lappend found $index
        }
    }
    return $found
}

# The library text with the capacitance of each {cell pin} set to zero
proc ::abmis::paths::without_pin_capacitance {text pins} {
    set cell {}
    set pin {}
    set changed [dict create]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*cell \("?([^")]+)"?\)} $line -> cell]} {
            set pin {}
        }
        regexp {^\s*pin \("?([^")]+)"?\)} $line -> pin
        if {[list $cell $pin] in $pins && [regexp {^(\s*)((?:rise_|fall_)?capacitance) : [^;]+;\s*$} $line -> indent name]} {
            set line "$indent$name : 0;"
            dict incr changed [list $cell $pin]
        }
        lappend lines $line
    }
    foreach item $pins {
        if {![dict exists $changed $item]} {
            return -code error "abmis: paths: the library holds no capacitance of [join $item /]"
        }
    }
    return [join $lines \n]
}

# The limit of a chain: the specification's, or the measured bound of the
# three-state class where the settings give one. That bound may not pass
# twice the specification's.
proc ::abmis::paths::chain_limit {settings stages} {
    set limit [dict get $settings limit]
    if {![llength [three_state_stages $stages]] || ![dict exists $settings three_state_bound]} {
        return $limit
    }
    set bound [dict get $settings three_state_bound limit]
    if {![string is double -strict $bound] || $bound <= 0 || $bound > 2.0 * $limit} {
        return -code error "abmis: paths: the three-state bound '$bound' is not between 0 and twice the limit $limit"
    }
    if {[string trim [dict get $settings three_state_bound reason]] eq {}} {
        return -code error "abmis: paths: the three-state bound has no reason"
    }
    return $bound
}

# NGSPICE

# The chain from the kit's netlist with the same input ramp. A stage
# entered on TE starts with its output held at the rail opposite to the one
# it is enabled to, by a switch that lets go before the edge, as the
# library's enable runs do.
proc ::abmis::paths::spice_deck {kit name stages edge transition window steps corner thresholds} {
    set vdd [dict get $corner vdd]
    set count [llength $stages]
    set start [expr {0.1 * $window}]
    lassign [::abmis::nldm::ramp $edge $transition $vdd $start $thresholds] - points
    set lines [list "vin in 0 pwl([::abmis::nldm::pwl $points])"]
    set conditions {}
    foreach stage $stages index [range $count] {
        set connections [dict merge [::abmis::nldm::side_nodes [dict get $stage ties]] \
            [list [dict get $stage pin] [net $index $count] [dict get $stage output] [net [expr {$index + 1}] $count]]]
        lappend lines [::abmis::nldm::instance $kit [dict get $stage cell] stage$index $connections]
        set load [expr {[dict get $stage load] + [dict get $stage wire]}]
        if {$load > 0} {
            lappend lines "cload$index [net [expr {$index + 1}] $count] 0 [::abmis::deck::number $load]"
        }
        if {[dict get [stage_arc $stage] timing_type] eq "three_state_enable"} {
            set enabled [lindex [lindex [chain_edges [lrange $stages 0 $index] $edge] end] 1]
            set rail [expr {$enabled eq "rise" ? 0 : "vpwr"}]
            set release [expr {0.5 * $start}]
            lappend conditions "spull$index [net [expr {$index + 1}] $count] $rail pull$index 0 pullswitch" \
                "vpull$index pull$index 0 pwl(0 $vdd [::abmis::deck::number $release] $vdd [::abmis::deck::number [expr {1.1 * $release}]] 0)" \
                ".model pullswitch sw vt=[expr {0.5 * $vdd}] vh=[expr {0.1 * $vdd}] ron=1k roff=1e15"
        }
    }
    set step [::abmis::deck::number [expr {$window / $steps}]]
    set fields [::abmis::deck::header $kit nominal [::abmis::session::seed paths 0] [dict get $corner temperature]]
    dict set fields bench paths
    dict set fields cell $name
    dict set fields corner [dict get $corner name]
    dict set fields vdd $vdd
    dict set fields sources {}
    dict set fields instances [join $lines \n]
    dict set fields loads {}
    dict set fields conditions [join $conditions \n]
    dict set fields runs [join [list "tran $step [::abmis::deck::number $window] 0 $step" "wrdata path.txt v(in) v(out)"] \n]
    set transistors 0
    foreach stage $stages {
        incr transistors [dict get [::abmis::kit::cell_netlist $kit [dict get $stage cell]] transistors]
    }
    return [list [::abmis::deck::fill cell_transient $fields] $transistors $start]
}

# Input to output of one chain run. The output is searched only after the
# input crossing, so a delay of zero or less can only come from a broken
# run.
proc ::abmis::paths::simulated_delay {job file window thresholds vdd edge output} {
    set table [::abmis::session::read_table $job $file -columns 2 -until $window]
    set times [::abmis::session::column $table time]
    set input_level [::abmis::nldm::level $thresholds input $edge $vdd]
    set output_level [::abmis::nldm::level $thresholds output $output $vdd]
    if {[catch {::abmis::wave::crossing $times [::abmis::session::column $table v(in)] $input_level $edge} input_time]} {
        return -code error "abmis: job $job: $file: v(in): $input_time"
    }
    if {[catch {::abmis::wave::crossing $times [::abmis::session::column $table v(out)] $output_level $output $input_time} output_time]} {
        return -code error "abmis: job $job: $file: v(out): $output_time"
    }
    set delay [expr {$output_time - $input_time}]
    if {!($delay > 0)} {
        return -code error [format "abmis: job %s: %s: v(in) passes %.6g V at %.9g s and v(out) passes %.6g V at %.9g s, a delay of %.6g s" \
            $job $file $input_level $input_time $output_level $output_time $delay]
    }
    return $delay
}

# STAGE

# Chains that the corner's library can time. A chain through a cell the
# library lacks is left out when signoff/pending lists that cell as left out
# of the corner, and fails the stage otherwise.
proc ::abmis::paths::select_chains {chains cells left_out corner} {
    set kept [dict create]
    set skipped [dict create]
    dict for {name chain} $chains {
        set absent [lsort -unique [lmap stage [dict get $chain stages] {
            if {[dict get $stage cell] in $cells} continue
            dict get $stage cell
        }]]
        set unlisted [lmap cell $absent {
            if {$cell in $left_out} continue
            set cell
        }]
        if {[llength $unlisted]} {
            return -code error "abmis: paths: the $corner library lacks [join $unlisted {, }] of chain $name, which signoff/pending\
                does not list as left out (row abmis:liberty:CELL/$corner/present)"
        }
        if {[llength $absent]} {
            dict set skipped $name $absent
        } else {
            dict set kept $name $chain
        }
    }
    if {![dict size $kept]} {
        return -code error "abmis: paths: the $corner library times none of the chains"
    }
    return [list $kept $skipped]
}

proc ::abmis::paths::result_file {corner} {
    return [file join $::abmis::root build paths $corner.tcl]
}

proc ::abmis::paths::stage {kit corner_name} {
    ::abmis::session::ready {ngspice sta}
    set settings [settings]
    set corner [dict merge [::abmis::config::corner $corner_name] [list name $corner_name]]
    set header [::abmis::kit::header $kit]
    set thresholds [::abmis::kit::thresholds $kit]
    set library [::abmis::liberty::committed_file $corner_name]
    if {![file readable $library]} {
        return -code error "abmis: paths: no library $library"
    }
    set here [::abmis::session::claim paths $corner_name]
    file delete [result_file $corner_name]
    set transition [dict get $settings input_transition $corner_name]
    set vdd [dict get $corner vdd]
    set cells [::abmis::mapping::library_cells $library]
    set left_out {}
    if {[llength [lmap cell [dict keys [::abmis::config::value cells cells]] {if {$cell in $cells} continue; set cell}]]} {
        set left_out [::abmis::liberty::left_out $corner_name]
    }
    lassign [select_chains [dict get $settings chains] $cells $left_out $corner_name] chains skipped

    # OPENSTA
    set timed [dict create]
    set pins {}
    dict for {name chain} $chains {
        dict set timed $name [sta_delays $here $name $library [dict get $chain stages] [dict get $chain edges] $transition $header]
        foreach index [three_state_stages [dict get $chain stages]] {
            set stage [lindex [dict get $chain stages] $index]
            lappend pins [list [dict get $stage cell] [dict get $stage output]]
        }
    }

    # THREE-STATE DOUBLE COUNT
    set untimed [dict create]
    if {[llength $pins]} {
        set scratch [file join $here without_three_state_capacitance.lib]
        ::abmis::write_file $scratch [without_pin_capacitance [::abmis::read_file $library] [lsort -unique $pins]]
        dict for {name chain} $chains {
            if {[llength [three_state_stages [dict get $chain stages]]]} {
                dict set untimed $name [sta_delays $here ${name}_without $scratch [dict get $chain stages] \
                    [dict get $chain edges] $transition $header]
            }
        }
    }

    # NGSPICE
    set sessions {}
    set plans {}
    dict for {name chain} $chains {
        foreach edge [dict get $chain edges] {
            set window [expr {4.0 * [dict get $timed $name $edge] + 10.0 * $transition}]
            lassign [spice_deck $kit $name [dict get $chain stages] $edge $transition $window [dict get $settings steps] \
                $corner $thresholds] deck transistors start
            lappend sessions [list paths $corner_name/${name}_$edge $deck $transistors]
            lappend plans [list $name $edge $window $start [lindex [chain_edges [dict get $chain stages] $edge] end 1]]
        }
    }
    set folders [::abmis::session::run_many $sessions [::abmis::session::width]]

    set paths {}
    foreach plan $plans folder $folders {
        lassign $plan name edge window start output
        set simulated [simulated_delay paths/$name [file join $folder path.txt] $window $thresholds $vdd $edge $output]
        set sta [dict get $timed $name $edge]
        set path [dict create chain $name edge $edge output $output sta $sta ngspice $simulated \
            error [expr {($sta - $simulated) / $simulated}] \
            limit [chain_limit $settings [dict get $settings chains $name stages]]]
        if {[dict exists $untimed $name]} {
            set without [dict get $untimed $name $edge]
            dict set path sta_without $without
            dict set path error_without [expr {($without - $simulated) / $simulated}]
        }
        lappend paths $path
    }
    set worst [tcl::mathfunc::max {*}[lmap path $paths {expr {abs([dict get $path error])}}]]
    set result [dict create corner $corner_name transition $transition limit [dict get $settings limit] paths $paths worst $worst \
        left_out $skipped]
    if {[dict exists $settings three_state_bound]} {
        dict set result three_state_bound [dict get $settings three_state_bound]
    }
    ::abmis::session::print_minutes $here "paths $corner_name"
    set failures [lmap path $paths {
        if {abs([dict get $path error]) <= [dict get $path limit]} continue
        format "%s input %s: OpenSTA %.4g ns against ngspice %.4g ns, %+.1f%% (limit %.0f%%)" [dict get $path chain] \
            [dict get $path edge] [expr {1e9 * [dict get $path sta]}] [expr {1e9 * [dict get $path ngspice]}] \
            [expr {100 * [dict get $path error]}] [expr {100 * [dict get $path limit]}]
    }]
    if {[llength $failures]} {
        return -code error -errorcode [list ABMIS CHECKS $result] "abmis paths $corner_name: [join $failures {; }]"
    }
    ::abmis::publish [result_file $corner_name] "[list set result $result]\n"
    ::abmis::session::complete $here
    return $result
}
