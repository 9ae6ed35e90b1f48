source [file join [file dirname [file normalize [info script]]] setup.tcl]

# CHAINS

set stages {
    {cell sky130_fd_sc_hd__nand3_1 pin A output Y ties {B 1 C 1} load 0 wire 0}
    {cell sky130_fd_sc_hd__buf_8 pin A output X ties {} load 2e-15 wire 1e-15}
    {cell sky130_fd_sc_hd__mux2i_1 pin S output Y ties {A0 1 A1 0} load 5e-15 wire 0}
}

test chain-edges-senses {each stage flips or keeps the edge by the sense of its tied state} -body {
    list [::abmis::paths::chain_edges $stages rise] [::abmis::paths::chain_edges $stages fall]
} -result {{{rise fall combinational} {fall fall combinational} {fall fall combinational}} {{fall rise combinational} {rise rise combinational} {rise rise combinational}}}

test chain-edges-enable {a stage entered on TE passes only the edge that enables it} -body {
    set enable {{cell sky130_fd_sc_hd__einvp_1 pin TE output Z ties {A 0} load 0 wire 0}}
    list [::abmis::paths::chain_edges $enable rise] [catch {::abmis::paths::chain_edges $enable fall} message] $message
} -result {{{rise rise three_state_enable}} 1 {abmis: paths: sky130_fd_sc_hd__einvp_1 TE in state A 0 has no arc for an input fall}}

test stage-arc-unsensitized {a tied state that does not sensitize the pin fails} -body {
    ::abmis::paths::stage_arc {cell sky130_fd_sc_hd__nand3_1 pin A output Y ties {B 0 C 1}}
} -returnCodes error -match glob -result {*has no arc from A to Y with B 0 C 1 tied}

test verilog-netlist {stages chain from in to out with their ties as constants} -body {
    ::abmis::paths::verilog chain $stages
} -result "module chain (in, out);
  input in;
  output out;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__nand3_1 stage0 (.A(in), .Y(n1), .B(1'b1), .C(1'b1));
  sky130_fd_sc_hd__buf_8 stage1 (.A(n1), .X(n2));
  sky130_fd_sc_hd__mux2i_1 stage2 (.S(n2), .Y(out), .A0(1'b1), .A1(1'b0));
endmodule
"

test sta-script-loads {inner loads are net capacitance and the last is the port's, in library units} -body {
    set script [::abmis::paths::sta_script chain lib.lib chain.v $stages {rise} 1e-10 1e-9 1e-12]
    list [lsearch -all -inline -glob [split $script \n] set_load*] [lsearch -all -inline -glob [split $script \n] set_input_transition*]
} -result {{{set_load 0.003 [get_nets n2]} {set_load 0.005 [get_ports out]}} {{set_input_transition 0.1 [get_ports in]}}}

# CHAIN SELECTION

set selection_chains {
    plain {stages {{cell nand3_1} {cell buf_8}} edges rise}
    adder {stages {{cell fa_1} {cell nand3_1} {cell fa_1}} edges rise}
}

test select-chains-left-out {a chain through a listed left-out cell is not timed and names it, the other chains are} -body {
    lassign [::abmis::paths::select_chains $selection_chains {nand3_1 buf_8} {fa_1} corner] kept skipped
    list [dict keys $kept] $skipped
} -result {plain {adder fa_1}}

test select-chains-unlisted {a cell the library lacks and the pending list does not name fails the stage} -body {
    ::abmis::paths::select_chains $selection_chains {nand3_1 buf_8} {} corner
} -returnCodes error -result {abmis: paths: the corner library lacks fa_1 of chain adder, which signoff/pending does not list as left out (row abmis:liberty:CELL/corner/present)}

test select-chains-none {a library that times no chain fails} -body {
    ::abmis::paths::select_chains $selection_chains {buf_8} {fa_1 nand3_1} corner
} -returnCodes error -result {abmis: paths: the corner library times none of the chains}

test select-chains-whole {a library of every cell times every chain} -body {
    lassign [::abmis::paths::select_chains $selection_chains {nand3_1 buf_8 fa_1} {fa_1} corner] kept skipped
    list [dict keys $kept] $skipped
} -result {{plain adder} {}}

# OPENSTA LOGS

proc sta_log {lines} {
    return [makeFile [join $lines \n] sta.log]
}

test parse-sta-good {the first arrival after each marker is that edge's delay} -body {
    set log [sta_log {"path rise" "   0.20532   data arrival time" "   0.90000   data arrival time" "path fall" "  0.31000   data arrival time"}]
    set delays [::abmis::paths::parse_sta $log {rise fall} 1e-9]
    list [dict get $delays rise] [dict get $delays fall]
} -cleanup {
    removeFile sta.log
} -match close -result {0.20532e-9 0.31e-9}

test parse-sta-warning {a warning fails with its line} -body {
    ::abmis::paths::parse_sta [sta_log {"Warning 198: module not found" "path rise" " 0.2 data arrival time"}] {rise} 1e-9
} -cleanup {
    removeFile sta.log
} -returnCodes error -match glob -result {*sta.log line 1: Warning 198: module not found}

test parse-sta-missing {an edge without an arrival fails} -body {
    ::abmis::paths::parse_sta [sta_log {"path rise" " 0.2 data arrival time" "path fall"}] {rise fall} 1e-9
} -cleanup {
    removeFile sta.log
} -returnCodes error -match glob -result {*sta.log holds no fall path}

test parse-sta-garbled {an arrival that is no number fails} -body {
    ::abmis::paths::parse_sta [sta_log {"path rise" " 0.2x data arrival time"}] {rise} 1e-9
} -cleanup {
    removeFile sta.log
} -returnCodes error -match glob -result {*line 2: the rise path's arrival '0.2x' is no number}

test parse-sta-absent {a missing log fails} -body {
    ::abmis::paths::parse_sta [file join [temporaryDirectory] none.log] {rise} 1e-9
} -returnCodes error -match glob -result {*no OpenSTA log *none.log}

test parse-sta-not-positive {an arrival of one printed step is read, zero, negative and overflowing arrivals fail} -body {
    set delays [::abmis::paths::parse_sta [sta_log {"path rise" " 0.000001 data arrival time"}] {rise} 1e-9]
    set failures [lmap value {0.000000 -0.200000 1e999} {
        catch {::abmis::paths::parse_sta [sta_log [list "path rise" " $value data arrival time"]] {rise} 1e-9} message
        lindex [split $message :] end
    }]
    list [dict get $delays rise] $failures
} -cleanup {
    removeFile sta.log
} -result {1e-15 {{ the rise path's arrival 0.000000 is not a positive finite delay} { the rise path's arrival -0.200000 is not a positive finite delay} { the rise path's arrival 1e999 is not a positive finite delay}}}

# NGSPICE DELAYS

set path_thresholds {input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5}

# v(in) rises through 0.9 V at 1.5 ns. v(out) follows one step of 1 ns
# later, or falls with it, as a run with out shorted to in would.
proc path_file {name output} {
    set rows [list "time v(in) v(out)"]
    foreach time {0 1e-9 2e-9 3e-9 4e-9} input {0 0 1.8 1.8 1.8} later {0 0 0 1.8 1.8} {
        lappend rows "$time $input [expr {$output eq "later" ? $later : $input}]"
    }
    return [makeFile [join $rows \n] $name]
}

test simulated-delay-step {a chain delay of one time step is read} -setup {
    set file [path_file later.txt later]
} -body {
    ::abmis::paths::simulated_delay paths/mixed $file 4e-9 $path_thresholds 1.8 rise rise
} -cleanup {
    removeFile later.txt
} -match close -result 1e-9

test simulated-delay-zero {a v(out) that passes with v(in) fails naming the job and file} -setup {
    set file [path_file shorted.txt same]
} -body {
    ::abmis::paths::simulated_delay paths/mixed $file 4e-9 $path_thresholds 1.8 rise rise
} -cleanup {
    removeFile shorted.txt
} -returnCodes error -match glob -result {abmis: job paths/mixed: *shorted.txt: v(in) passes 0.9 V at 1.5e-09 s and v(out) passes 0.9 V at 1.5e-09 s, a delay of 0 s}

test simulated-delay-uncrossed {a v(out) that never passes fails naming the job, file and vector} -setup {
    set file [path_file uncrossed.txt later]
} -body {
    ::abmis::paths::simulated_delay paths/mixed $file 4e-9 $path_thresholds 1.8 rise fall
} -cleanup {
    removeFile uncrossed.txt
} -returnCodes error -match glob -result {abmis: job paths/mixed: *uncrossed.txt: v(out): abmis: crossing: no fall through 0.9 after 1.5e-09}

# THREE-STATE OUTPUT CAPACITANCE

set library {cell ("sky130_fd_sc_hd__einvp_1") {
    pin ("A") {
        capacitance : 0.0015;
    }
    pin ("Z") {
        capacitance : 0.0011;
        rise_capacitance : 0.0012;
        fall_capacitance : 0.0010;
        timing () {
            related_pin : "A";
        }
    }
}
cell ("sky130_fd_sc_hd__buf_8") {
    pin ("X") {
        capacitance : 0.0020;
    }
}}

test without-capacitance {only the named output pin loses its capacitance} -body {
    set text [::abmis::paths::without_pin_capacitance $library {{sky130_fd_sc_hd__einvp_1 Z}}]
    lsearch -all -inline -regexp [split $text \n] capacitance
} -result {{        capacitance : 0.0015;} {        capacitance : 0;} {        rise_capacitance : 0;} {        fall_capacitance : 0;} {        capacitance : 0.0020;}}

test without-capacitance-absent {a pin the library lacks fails} -body {
    ::abmis::paths::without_pin_capacitance $library {{sky130_fd_sc_hd__einvp_1 Y}}
} -returnCodes error -result {abmis: paths: the library holds no capacitance of sky130_fd_sc_hd__einvp_1/Y}

set enable {
    {cell sky130_fd_sc_hd__nand3_1 pin A output Y ties {B 1 C 1} load 0 wire 0}
    {cell sky130_fd_sc_hd__einvp_1 pin TE output Z ties {A 0} load 0 wire 0}
}

test three-state-stages {stages with a three-state output are found by index} -body {
    list [::abmis::paths::three_state_stages $enable] [::abmis::paths::three_state_stages $stages]
} -result {1 {}}

test chain-limit-bound {a three-state chain takes the bound, any other chain the limit} -body {
    set settings {limit 0.10 three_state_bound {limit 0.20 reason {measured}}}
    list [::abmis::paths::chain_limit $settings $enable] [::abmis::paths::chain_limit $settings $stages] \
        [::abmis::paths::chain_limit {limit 0.10} $enable]
} -result {0.20 0.10 0.10}

test chain-limit-past-twice {a bound just past twice the limit fails} -body {
    ::abmis::paths::chain_limit {limit 0.10 three_state_bound {limit 0.2001 reason {measured}}} $enable
} -returnCodes error -match glob -result {*bound '0.2001' is not between 0 and twice the limit 0.10}

test chain-limit-reasonless {a bound without its reason fails} -body {
    ::abmis::paths::chain_limit {limit 0.10 three_state_bound {limit 0.15 reason {}}} $enable
} -returnCodes error -result {abmis: paths: the three-state bound has no reason}

test chain-limit-garbled {a bound that is no number fails} -body {
    ::abmis::paths::chain_limit {limit 0.10 three_state_bound {limit x reason {measured}}} $enable
} -returnCodes error -match glob -result {*bound 'x' is not between*}

cleanupTests
