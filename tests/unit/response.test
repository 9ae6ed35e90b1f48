source [file join [file dirname [file normalize [info script]]] setup.tcl]

testConstraint ngspice [expr {![catch {exec sh -c {command -v ngspice}}]}]

# DEVICE GROUPS

proc transistor {name drain gate source body device w l} {
    return [dict create name $name drain $drain gate $gate source $source body $body device $device w $w l $l]
}

proc group_summary {groups} {
    return [lmap group $groups {list [dict get $group name] [dict get $group type] [dict get $group members]}]
}

test group-devices-swapped {drain and source in either order make one group} -body {
    group_summary [::abmis::response::group_devices [list \
        [transistor X0 out in 0 0 nfet_01v8 0.65 0.15] \
        [transistor X1 0 in out 0 nfet_01v8 0.65 0.15]]]
} -result {{X0 n {X0 X1}}}

test group-devices-apart {another size, gate, body or net pair parts the devices} -body {
    group_summary [::abmis::response::group_devices [list \
        [transistor X0 out in 0 0 nfet_01v8 0.65 0.15] \
        [transistor X1 out in 0 0 nfet_01v8 0.42 0.15] \
        [transistor X2 out side 0 0 nfet_01v8 0.65 0.15] \
        [transistor X3 out in 0 body nfet_01v8 0.65 0.15] \
        [transistor X4 out in mid 0 nfet_01v8 0.65 0.15] \
        [transistor X5 out in vdd vdd pfet_01v8_hvt 0.65 0.15]]]
} -result {{X0 n X0} {X1 n X1} {X2 n X2} {X3 n X3} {X4 n X4} {X5 p X5}}

test group-devices-order {groups follow the netlist order of their first member} -body {
    group_summary [::abmis::response::group_devices [list \
        [transistor X7 out in vdd vdd pfet_01v8_hvt 1.0 0.15] \
        [transistor X2 out in 0 0 nfet_01v8 0.65 0.15] \
        [transistor X9 vdd in out vdd pfet_01v8_hvt 1.0 0.15]]]
} -result {{X7 p {X7 X9}} {X2 n X2}}

test group-devices-unknown {a device that is neither nfet nor pfet fails} -body {
    ::abmis::response::group_devices [list [transistor X0 a b c d res_generic 1 1]]
} -returnCodes error -result {abmis: device groups: transistor X0 is a res_generic, neither nfet nor pfet}

test group-devices-empty {a netlist with no transistor fails} -body {
    ::abmis::response::group_devices {}
} -returnCodes error -result {abmis: device groups: the netlist holds no transistor}

proc kit_groups {cell} {
    return [lmap group [::abmis::response::device_groups [::abmis::kit::locate] sky130_fd_sc_hd__$cell] {
        list [dict get $group name] [dict get $group device] [dict get $group width] [dict get $group length] [dict get $group members]
    }]
}

test device-groups-einvp {einvp_1 has six single groups} -constraints kit -body {
    kit_groups einvp_1
} -result {{X0 pfet_01v8_hvt 1.0 0.15 X0} {X1 nfet_01v8 0.65 0.15 X1} {X2 pfet_01v8_hvt 0.42 0.15 X2}\
    {X3 nfet_01v8 0.65 0.15 X3} {X4 pfet_01v8_hvt 1.0 0.15 X4} {X5 nfet_01v8 0.42 0.15 X5}}

test device-groups-nand3 {nand3_1 has six single groups} -constraints kit -body {
    kit_groups nand3_1
} -result {{X0 pfet_01v8_hvt 1.0 0.15 X0} {X1 nfet_01v8 0.65 0.15 X1} {X2 nfet_01v8 0.65 0.15 X2}\
    {X3 nfet_01v8 0.65 0.15 X3} {X4 pfet_01v8_hvt 1.0 0.15 X4} {X5 pfet_01v8_hvt 1.0 0.15 X5}}

test device-groups-buf8 {buf_8 has eight parallel drivers of each type and three of each in its first stage} -constraints kit -body {
    kit_groups buf_8
} -result {{X0 nfet_01v8 0.65 0.15 {X0 X1 X5 X7 X10 X11 X12 X20}} {X2 pfet_01v8_hvt 1.0 0.15 {X2 X3 X4 X6 X8 X9 X17 X21}}\
    {X13 nfet_01v8 0.65 0.15 {X13 X14 X16}} {X15 pfet_01v8_hvt 1.0 0.15 {X15 X18 X19}}}

# Netlist lines

test transistor-line {a transistor line gives its nets, device and size in um} -body {
    ::abmis::kit::transistor {X3 a_204_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u} here
} -result {name X3 drain a_204_47# gate A source Z body VNB device nfet_01v8 w 0.65 l 0.15}

test transistor-no-length {a transistor line without l fails naming its place} -body {
    ::abmis::kit::transistor {X3 a A Z VNB sky130_fd_pr__nfet_01v8 w=650000u} {cells.spice line 9}
} -returnCodes error -result {abmis: cells.spice line 9: transistor X3 gives no positive l}

test transistor-garbled-size {a size that is no SPICE number fails} -body {
    ::abmis::kit::transistor {X3 a A Z VNB sky130_fd_pr__nfet_01v8 w=65x0u l=0.15} {cells.spice line 9}
} -returnCodes error -result {abmis: cells.spice line 9: '65x0u' is no SPICE number}

test transistor-short {a line without body and device fails} -body {
    ::abmis::kit::transistor {X3 a A Z} {cells.spice line 9}
} -returnCodes error -match glob -result {abmis: cells.spice line 9: 'X3 a A Z' is no transistor *}

test spice-number-suffixes {suffixes scale the number, meg before m} -body {
    lmap text {1e+06u 650000u 1.5meg 2m 3 4.7k} {::abmis::kit::spice_number $text here}
} -result {1.0 0.65 1500000.0 0.002 3.0 4700.0}

# SIGMA TEMPLATE

test template-seven {a grid of seven keeps points 0, 2, 4 and 6} -body {
    ::abmis::response::template_axes {1 2 3 4 5 6 7} {10 20 30 40 50 60 70} 4
} -result {slews {1 3 5 7} loads {10 30 50 70}}

test template-ten {a grid of ten keeps points 0, 3, 6 and 9} -body {
    ::abmis::response::template_axes {0 1 2 3 4 5 6 7 8 9} {a b c d e f g h i j} 4
} -result {slews {0 3 6 9} loads {a d g j}}

test template-uneven {grids of eleven and twelve keep both ends} -body {
    list [dict get [::abmis::response::template_axes {0 1 2 3 4 5 6 7 8 9 10} {0 1 2 3} 4] slews] \
        [dict get [::abmis::response::template_axes {0 1 2 3 4 5 6 7 8 9 10 11} {0 1 2 3} 4] slews]
} -result {{0 3 7 10} {0 4 7 11}}

test template-short {an axis shorter than the template fails, and one of its size passes} -body {
    list [catch {::abmis::response::template_axes {1 2 3 4} {1 2 3} 4} message] $message \
        [::abmis::response::template_axes {1 2 3 4} {1 2 3 4} 4]
} -result {1 {abmis: sigma template: the load axis has 3 points, fewer than the template's 4} {slews {1 2 3 4} loads {1 2 3 4}}}

# VALIDATION POINTS

set template {slews {1.0 2.0 4.0 8.0} loads {10.0 20.0 40.0 80.0}}

proc plan_of {cell} {
    set arcs [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__$cell]]
    return [lmap point [::abmis::response::point_plan $arcs $::template] {
        list [dict get $point class] [dict get $point edge] [dict get $point kind] [dict get $point slew] [dict get $point load]
    }]
}

test validation-nand3 {points alternate, middles start in the last interval, grid points step through 1, 2 and 0} -body {
    plan_of nand3_1
} -result {{combinational fall grid 2.0 20.0} {combinational rise between 6.0 60.0} {combinational fall grid 4.0 40.0}\
    {combinational rise between 1.5 15.0} {combinational fall grid 1.0 10.0} {combinational rise between 3.0 30.0}}

test validation-einvp {each class of einvp_1 has a grid point and a point in the last interval of both axes} -body {
    plan_of einvp_1
} -result {{combinational fall grid 2.0 20.0} {combinational rise between 6.0 60.0} {three_state_enable rise grid 2.0 20.0}\
    {three_state_disable fall grid 2.0 20.0} {three_state_enable fall between 6.0 60.0} {three_state_disable rise between 6.0 60.0}}

test validation-names {a point names the NLDM arc and its output edge} -body {
    set arcs [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__einvp_1]]
    lmap point [::abmis::response::point_plan $arcs $template] {list [dict get $point arc] [dict get $point edge]}
} -result {{{A->Z combinational when TE} fall} {{A->Z combinational when TE} rise} {{TE->Z three_state_enable when !A} rise}\
    {{TE->Z three_state_disable when !A} fall} {{TE->Z three_state_enable when A} fall} {{TE->Z three_state_disable when A} rise}}

# A class of ten arcs runs through every template index and interval and
# starts again.
test validation-cycle {grid points take 1, 2, 0, 3 and middles take intervals 2, 0, 1, then both repeat} -body {
    set cases {}
    foreach edge {rise fall rise fall rise fall rise fall rise fall} {
        lappend cases [dict create output $edge]
    }
    set arcs [list [dict create output Y related A timing_type combinational when {} cases $cases]]
    lmap point [::abmis::response::point_plan $arcs $template] {list [dict get $point kind] [dict get $point slew]}
} -result {{grid 2.0} {between 6.0} {grid 4.0} {between 1.5} {grid 1.0} {between 3.0} {grid 8.0} {between 6.0} {grid 2.0}\
    {between 1.5}}

test validation-uneven-template {a template of unequal axes fails} -body {
    ::abmis::response::point_plan {} {slews {1 2 3 4} loads {1 2 3}}
} -returnCodes error -result {abmis: validation points: the template has 4 slews and 3 loads}

# POINT SETS

set einvp_cases [::abmis::nldm::groups_of [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__einvp_1]]]

test point-sets-bands {the template runs by load band over the driven groups, the disable groups at the smallest load, and each validation point over its own} -body {
    set validation [::abmis::response::point_plan [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__einvp_1]] $template]
    lmap point_set [::abmis::response::point_sets $einvp_cases $template $validation {} 3.0] {
        list [llength [dict get $point_set cases]] [dict get $point_set loads] [llength [dict get $point_set slews]] \
            [lindex [dict get $point_set points] end end]
    }
} -result {{4 {10.0 20.0} 4 {template 3 1}} {4 {40.0 80.0} 4 {template 3 3}} {2 10.0 4 {template 3 0}} {1 20.0 1 {validation 0}}\
    {1 60.0 1 {validation 1}} {1 20.0 1 {validation 2}} {1 10.0 1 {validation 3}} {1 60.0 1 {validation 4}} {1 10.0 1 {validation 5}}}

test point-sets-disable {the disable set holds both disable groups and one point a slew at load index 0} -body {
    set point_set [lindex [::abmis::response::point_sets $einvp_cases $template {} {} 3.0] 2]
    list [lsort -unique [lmap case [dict get $point_set cases] {dict get $case arc timing_type}]] [dict get $point_set points]
} -result {three_state_disable {{{template 0 0}} {{template 1 0}} {{template 2 0}} {{template 3 0}}}}

test point-sets-own-case {a validation point runs the timing group and edge it names} -body {
    set validation [::abmis::response::point_plan [::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__einvp_1]] $template]
    lmap point_set [lrange [::abmis::response::point_sets $einvp_cases $template $validation {} 3.0] 3 end] entry $validation {
        set case [lindex [dict get $point_set cases] 0]
        expr {[::abmis::nldm::arc_name [dict get $case arc]] eq [dict get $entry arc] && [dict get $case case output] eq [dict get $entry edge]}
    }
} -result {1 1 1 1 1 1}

test point-sets-one {template point 6 of four is the second slew and the third load, run at the smallest load by the disable groups} -body {
    lmap point_set [::abmis::response::point_sets $einvp_cases $template {} 6 3.0] {
        list [llength [dict get $point_set cases]] [dict get $point_set slews] [dict get $point_set loads] [dict get $point_set points]
    }
} -result {{4 2.0 40.0 {{{template 1 2}}}} {2 2.0 10.0 {{{template 1 2}}}}}

# Sets stand for point sets by kind and role alone
proc check_set {type role} {
    return [dict create cases [list [dict create arc [dict create timing_type $type]]] points [list [list [list $role 0 0]]]]
}

test check-sets-kinds {the step check takes the first template set of each kind, in either order, and no validation set} -body {
    set sets [list [check_set combinational validation] [check_set combinational template] [check_set three_state_enable template] \
        [check_set three_state_disable template] [check_set three_state_disable template]]
    list [lmap point_set [::abmis::response::check_sets $sets] {dict get [lindex [dict get $point_set cases] 0] arc timing_type}] \
        [lmap point_set [::abmis::response::check_sets [lreverse $sets]] {dict get [lindex [dict get $point_set cases] 0] arc timing_type}]
} -result {{combinational three_state_disable} {three_state_disable three_state_enable}}

test point-sets-range {template points run from 0 to 15} -body {
    lmap point {-1 16 x 0 15} {catch {::abmis::response::point_sets $einvp_cases $template {} $point 3.0}}
} -result {1 1 1 0 0}

# RESULT POINTS

test points-disable-flat {a disable group's record at every template load carries its smallest load's run, a driven group's its own} -body {
    set driven [lindex $einvp_cases 0]
    set disabled [lindex [lindex [::abmis::nldm::split_disable $einvp_cases] 1] 0]
    set values [dict create]
    foreach slew_index {0 1} {
        foreach load_index {0 1} {
            set base [expr {10 * $slew_index + $load_index + 1.0}]
            dict set values [list 0 [list template $slew_index $load_index]] [dict create 0 [list $base 0.5] 1 [list [expr {$base - 0.1}] 0.4] 2 [list [expr {$base + 0.1}] 0.6]]
        }
        set base [expr {100.0 + 10 * $slew_index}]
        dict set values [list 1 [list template $slew_index 0]] [dict create 0 [list $base {}] 1 [list [expr {$base - 1}] {}] 2 [list [expr {$base + 1}] {}]]
    }
    set records [::abmis::response::points [list $driven $disabled] {slews {1.0 2.0} loads {10.0 20.0}} {} $values \
        [list [dict create name X0]] {-1.0 1.0}]
    lmap record $records {list [dict get $record timing_type] [dict get $record slew] [dict get $record load] [dict get $record delay] \
        [dict get $record steps X0 delay]}
} -result {{combinational 1.0 10.0 1.0 {0.9 1.1}} {combinational 1.0 20.0 2.0 {1.9 2.1}} {combinational 2.0 10.0 11.0 {10.9 11.1}}\
    {combinational 2.0 20.0 12.0 {11.9 12.1}} {three_state_disable 1.0 10.0 100.0 {99.0 101.0}} {three_state_disable 1.0 20.0 100.0 {99.0 101.0}}\
    {three_state_disable 2.0 10.0 110.0 {109.0 111.0}} {three_state_disable 2.0 20.0 110.0 {109.0 111.0}}}

# DEVICE SIGMAS AND SLOPES

set runs {
    study_nfet_01v8_0.65_0.15 {kind study device nfet_01v8 width 0.65 length 0.15 sigma_kit {value 0.0291}}
    cell_nfet_01v8_0.65_0.15 {kind cell device nfet_01v8 width 0.65 length 0.15 sigma_kit {value 0.0310}}
    cell_nfet_01v8_0.42_0.15 {kind cell device nfet_01v8 width 0.42 length 0.15 sigma_kit {value 0.0543}}
}

test cell-sigma-cell-run {the cell run gives the sigma, not the study run of the same size} -body {
    list [::abmis::response::cell_sigma $runs nfet_01v8 0.65 0.15] [::abmis::response::cell_sigma $runs nfet_01v8 0.42 0.15]
} -result {0.0310 0.0543}

test cell-sigma-missing {a size without a cell run fails} -body {
    ::abmis::response::cell_sigma $runs pfet_01v8_hvt 1.0 0.15
} -returnCodes error -result {abmis: method A has no cell run of pfet_01v8_hvt 1.0/0.15; the cell sizes of config/devices.tcl must hold it}

test cell-sigma-garbled {a sigma that is no number fails} -body {
    ::abmis::response::cell_sigma [dict set runs cell_nfet_01v8_0.42_0.15 sigma_kit value NaN] nfet_01v8 0.42 0.15
} -returnCodes error -match glob -result {*'NaN' is not a finite number}

test bench-sigma {the truth bench entry of the size gives its sigma} -body {
    ::abmis::response::bench_sigma {a {device nfet_01v8 width 0.42 length 0.15 sigma 0.055} b {device nfet_01v8 width 0.65 length 0.15 sigma 0.032}} \
        nfet_01v8 0.65 0.15
} -result 0.032

test bench-sigma-missing {a size the truth bench lacks fails} -body {
    ::abmis::response::bench_sigma {a {device nfet_01v8 width 0.42 length 0.15 sigma 0.055}} nfet_01v8 0.65 0.15
} -returnCodes error -result {abmis: the truth bench has no entry of nfet_01v8 0.65/0.15}

test n-ut-lookup {n U_T of the size, and a missing size fails} -body {
    set slopes {{device nfet_01v8 width 0.65 length 0.15 n_ut 0.0428} {device pfet_01v8_hvt width 1.0 length 0.15 n_ut 0.0622}}
    list [::abmis::response::n_ut $slopes pfet_01v8_hvt 1.0 0.15] [catch {::abmis::response::n_ut $slopes nfet_01v8 0.42 0.15} message] \
        [string match "*gives no n U_T of nfet_01v8 0.42/0.15; run abmis threshold" $message]
} -result {0.0622 1 1}

# THRESHOLD SIGN

test sign-directions {a threshold raised by the step is +1 and one lowered is -1} -body {
    list [dict get [::abmis::response::sign_of nfet_01v8 0.65 0.15 0.6938 0.7039 0.01] sign] \
        [dict get [::abmis::response::sign_of pfet_01v8_hvt 1.0 0.15 0.8970 0.8879 0.01] sign]
} -result {1 -1}

test sign-limits {a shift just inside half and twice the step passes, just past fails, either way} -body {
    set results {}
    foreach shift {0.00501 0.00499 0.01999 0.02001 -0.00501 -0.00499 -0.01999 -0.02001} {
        lappend results [catch {::abmis::response::sign_of nfet_01v8 0.65 0.15 0.7 [expr {0.7 + $shift}] 0.01}]
    }
    set results
} -result {0 1 0 1 0 1 0 1}

# STEP CHECK VERDICT

test verdict-limit {a difference at the limit passes and just past it fails} -body {
    list [dict get [::abmis::response::verdict {difference 0.005} 0.005] passed] \
        [dict get [::abmis::response::verdict {difference 0.0050001} 0.005] passed]
} -result {1 0}

set check_cases [list \
    [dict create arc {output Z related A timing_type combinational when TE} case {output fall}] \
    [dict create arc {output Z related TE timing_type three_state_disable when A} case {output rise}]]

test comparisons-pairs {each copy's delay and transition meet their finer values, and a disable arc gives its delay alone} -body {
    lmap entry [::abmis::response::comparisons $check_cases \
        {{0 {template 0 0}} {0 {1.0 2.0} 1 {1.1 2.1}} {1 {template 0 0}} {0 {5.0 {}}}} \
        {{0 {template 0 0}} {0 {1.01 2.02} 1 {1.11 2.12}} {1 {template 0 0}} {0 {5.05 {}}}}] {
        list [dict get $entry arc] [dict get $entry variant] [dict get $entry quantity] [dict get $entry value] [dict get $entry fine_value]
    }
} -result {{{A->Z combinational when TE} 0 delay 1.0 1.01} {{A->Z combinational when TE} 0 transition 2.0 2.02}\
    {{A->Z combinational when TE} 1 delay 1.1 1.11} {{A->Z combinational when TE} 1 transition 2.1 2.12}\
    {{TE->Z three_state_disable when A} 0 delay 5.0 5.05}}

test comparisons-missing {a copy that the stage's own runs lack fails} -body {
    ::abmis::response::comparisons $check_cases {{0 {template 0 0}} {0 {1.0 2.0}}} {{0 {template 0 0}} {0 {1.01 2.02} 1 {1.11 2.12}}}
} -returnCodes error -result {abmis: response: step check: the stage's runs hold no copy 1 of A->Z combinational when TE fall at template 0 0}

test comparisons-one-sided {a transition on one side only fails the comparison} -body {
    ::abmis::nldm::largest_difference [::abmis::response::comparisons $check_cases {{0 {template 0 0}} {0 {1.0 {}}}} \
        {{0 {template 0 0}} {0 {1.01 2.02}}}]
} -returnCodes error -match glob -result {*step check*}

test copy-name {a copy is named by its stepped members and step} -body {
    list [::abmis::response::copy_name {}] [::abmis::response::copy_name {X3 nfet_01v8 -0.0886}] \
        [::abmis::response::copy_name {X0 nfet_01v8 0.042 X1 nfet_01v8 0.042}]
} -result {{the unshifted copy} {X3 stepped by -88.60 mV} {X0+X1 stepped by +42.00 mV}}

# JOBS

proc job_summary {jobs transistors} {
    return [lmap job $jobs {
        list [llength [dict get $job batch]] [expr {[llength [dict get $job loads]] * [llength [dict get $job batch]] * $transistors}] \
            [lsort -integer -unique [lmap copy [dict get $job copies] {lindex $copy 1}]]
    }]
}

set cases [list \
    [dict create arc {timing_type combinational} case {output fall}] \
    [dict create arc {timing_type combinational} case {output rise}] \
    [dict create arc {timing_type three_state_enable} case {output rise}]]

test jobs-whole {a group of few copies takes every variant, and groups of one timing type share a session} -body {
    job_summary [::abmis::response::jobs $cases {1e-9} {1e-15 2e-15} {1e-15 2e-15} {{a b}} {-1 1} 5 6 1000 t] 6
} -result {{2 120 {0 1 2 3 4}} {1 60 {0 1 2 3 4}}}

# fa_1 at one load: 28 transistors and 28 groups give 113 copies, which
# split into six parts of at most five groups, each with its unshifted copy.
test jobs-split {copies past a session split by device group, each part with the unshifted copy} -body {
    set jobs [::abmis::response::jobs [lrange $cases 0 0] {1e-9} {1e-15} {1e-15} {{a}} {-2 -1 1 2} 113 28 1000 t]
    set parts [job_summary $jobs 28]
    set covered [lsort -integer -unique [concat {*}[lmap part $parts {lindex $part 2}]]]
    list [llength $parts] [tcl::mathfunc::max {*}[lmap part $parts {lindex $part 1}]] \
        [lsort -unique [lmap part $parts {lindex $part 2 0}]] [expr {$covered eq [::abmis::range 113]}]
} -result {6 588 0 1}

test jobs-no-room {a load set that leaves no room for one group's copies fails} -body {
    ::abmis::response::jobs [lrange $cases 0 0] {1e-9} {1 2 3 4 5} {1 2 3 4 5} {{a b c d e}} {-2 -1 1 2} 113 28 1000 t
} -returnCodes error -result {abmis: response: 5 loads of 28 transistors leave no room for one device group's copies in a session of 600}

# Parts of a point join at the first part's unshifted copy, in either order
# of their values.
test merge-parts {a later part enters as its change from its own unshifted copy} -body {
    list [::abmis::response::merge_parts {first {0 {1.0 2.0} 1 {1.5 2.5}} second {0 {1.1 2.2} 2 {1.3 {}}}}] \
        [::abmis::response::merge_parts {first {0 {1.1 2.2} 2 {1.3 {}}} second {0 {1.0 2.0} 1 {1.5 2.5}}}]
} -match glob -result {{0 {1.0 2.0} 1 {1.5 2.5} 2 {1.2* {}}} {0 {1.1 2.2} 2 {1.3 {}} 1 {1.6* 2.7*}}}

# READ-BACK

proc delvto_file {rows} {
    set folder [makeDirectory readback]
    ::abmis::write_file [file join $folder delvto.txt] [join [concat [list " entry nominal shifted"] $rows] \n]\n
    return $folder
}

set shifts {{} {X3 nfet_01v8 0.042 X1 nfet_01v8 0.042} {X0 pfet_01v8_hvt -0.02}}

test read-back-good {every step read back gives each member's nominal delvto} -body {
    ::abmis::response::read_back unit [delvto_file {"0 0 0.042" "1 0 0.042" "2 -0.014 -0.034"}] 1 $shifts
} -cleanup {
    removeDirectory readback
} -result {X3 0.0 X1 0.0 X0 -0.014}

test read-back-wrong {a delvto that did not move by its step fails naming the member and copy} -body {
    ::abmis::response::read_back unit [delvto_file {"0 0 0.042" "1 0 0.0420011" "2 -0.014 -0.034"}] 1 $shifts
} -cleanup {
    removeDirectory readback
} -returnCodes error -match glob -result {abmis: job unit: *delvto.txt: X1 of copy g0_1 reads delvto 0.0420011 V after a step of 0.042 V from 0 V}

test read-back-missing-row {a missing row fails} -body {
    ::abmis::response::read_back unit [delvto_file {"0 0 0.042" "1 0 0.042"}] 1 $shifts
} -cleanup {
    removeDirectory readback
} -returnCodes error -match glob -result {abmis: job unit: *delvto.txt has 2 rows, expected 3}

test read-back-garbled {a garbled field fails with its line} -body {
    ::abmis::response::read_back unit [delvto_file {"0 0 0.042" "1 0 0.04x2" "2 -0.014 -0.034"}] 1 $shifts
} -cleanup {
    removeDirectory readback
} -returnCodes error -match glob -result {abmis: job unit: *delvto.txt line 3: non-numeric field '0.04x2'}

test read-back-no-file {a session that wrote no read-back fails} -body {
    ::abmis::response::read_back unit [makeDirectory readback] 1 $shifts
} -cleanup {
    removeDirectory readback
} -returnCodes error -match glob -result {abmis: job unit: no data file *delvto.txt}

set groups {{name X3 members {X3}} {name X0 members {X0 X4}}}

test nominal-delvto {each member keeps its nominal delvto} -body {
    ::abmis::response::nominal_delvto $groups {X3 0 X0 -0.014 X4 -0.014 X3 0}
} -result {X3 {X3 0} X0 {X0 -0.014 X4 -0.014}}

test nominal-delvto-differs {a member read with two nominal values fails} -body {
    ::abmis::response::nominal_delvto $groups {X3 0 X0 -0.014 X4 -0.014 X0 -0.015}
} -returnCodes error -result {abmis: response: X0 reads a nominal delvto of -0.014 V in one copy and -0.015 V in another}

test nominal-delvto-missing {a member never read back fails} -body {
    ::abmis::response::nominal_delvto $groups {X3 0 X0 -0.014}
} -returnCodes error -result {abmis: response: no copy read back the nominal delvto of X4}

# DECK

# One deck of einvp_1's A to Z fall with every variant at one load. Every
# alter must name a copy that the deck instantiates and a transistor of the
# kit's netlist with its own device.
test deck-alters {every alter names an instantiated copy and a transistor of the netlist} -constraints kit -body {
    set kit [::abmis::kit::locate]
    set cell sky130_fd_sc_hd__einvp_1
    set netlist [::abmis::kit::cell_netlist $kit $cell]
    set groups {}
    foreach group [::abmis::response::device_groups $kit $cell] {
        lappend groups [dict set group sigma 0.03]
    }
    set variants [::abmis::response::variants $groups {-2.857 -1.3556 1.3556 2.857}]
    set case [lindex [::abmis::nldm::groups_of [::abmis::arcs::derive [::abmis::config::cell $cell]]] 0]
    set job [lindex [::abmis::response::jobs [list $case] {1e-9} {1e-15} {1e-15} {{{template 0 0}}} {-2.857 -1.3556 1.3556 2.857} \
        [llength $variants] 6 1000 t] 0]
    set context [dict create settings [::abmis::nldm::settings] thresholds [::abmis::kit::thresholds $kit] transition 3.7e-9 \
        slope 4.6e5 pull {up 3.1e6 down 1.4e7} output_capacitance 1.1e-15 stage response prefix unit]
    lassign [::abmis::nldm::grid_deck $kit $cell tt_025C_0v90 {vdd 0.9 temperature 25} [dict get $job batch] [dict get $job slews] \
        [dict get $job loads] $context 1000 0 [dict create shifts [::abmis::response::job_shifts $job $variants]]] deck
    set instances {}
    foreach line [split $deck \n] {
        if {[regexp {^(xg\S+) .* sky130_fd_sc_hd__einvp_1$} $line -> name]} {
            lappend instances $name
        }
    }
    set transistors [dict create]
    foreach transistor [dict get $netlist devices] {
        dict set transistors [string tolower [dict get $transistor name]] [dict get $transistor device]
    }
    set alters 0
    set problems {}
    foreach line [split $deck \n] {
        if {![regexp {^alter @m\.([^.]+)\.([^.]+)\.msky130_fd_pr__(\w+)\[delvto\] = step_\d+$} $line -> copy member device]} {
            continue
        }
        incr alters
        if {$copy ni $instances} {
            lappend problems "no copy $copy"
        }
        if {![dict exists $transistors $member] || [dict get $transistors $member] ne $device} {
            lappend problems "no $device $member"
        }
    }
    list [llength $instances] $alters $problems [regexp -all {\nlet shifted\[\d+\] = } $deck]
} -result {25 24 {} 24}

# STAGE

# A scratch project holds the inputs the stage reads before it claims its
# folder: measured supplies with slopes, einvp_1's NLDM axes and method A's
# cell runs.
set project $::abmis::root

proc scratch_project {} {
    set root [makeDirectory project]
    foreach folder {config decks} {
        file copy -force [file join $::project $folder] $root
    }
    set ::abmis::root $root
    set slopes {}
    foreach {device width length} {nfet_01v8 0.42 0.15 nfet_01v8 0.65 0.15 pfet_01v8_hvt 0.42 0.15 pfet_01v8_hvt 1.0 0.15} {
        lappend slopes [dict create device $device width $width length $length n_ut 0.05]
    }
    ::abmis::write_file [::abmis::config::supplies_file] \
        "[list set thresholds {}]\n[list set slopes $slopes]\nset near 0.900\nset sub 0.600\n"
    set runs [dict create]
    foreach entry $slopes {
        dict set runs cell_[join [dict values [dict remove $entry n_ut]] _] [dict merge [dict remove $entry n_ut] {kind cell sigma_kit {value 0.03}}]
    }
    ::abmis::write_file [::abmis::methoda::result_file] "[list set result [dict create runs $runs]]\n"
    ::abmis::write_file [::abmis::nldm::result_file tt_025C_0v90 sky130_fd_sc_hd__einvp_1] \
        "set result {vdd 0.900 slews {1e-10 2e-10 4e-10 8e-10 1.6e-9 3.2e-9 6.4e-9} loads {1e-15 2e-15 4e-15 8e-15 16e-15 32e-15 64e-15}}\n"
    return $root
}

proc restore_project {} {
    ::abmis::session::release
    set ::abmis::root $::project
    removeDirectory project
}

test stage-kit-corner {the stage refuses a corner without sigma tables before it claims a folder} -constraints {kit ngspice} -setup {
    scratch_project
} -body {
    list [catch {::abmis::response::stage [::abmis::kit::locate] sky130_fd_sc_hd__einvp_1 tt_025C_1v80} message] $message \
        [file exists [file join $::abmis::root build run response]]
} -cleanup {
    restore_project
} -result {1 {abmis: response: corner tt_025C_1v80 carries no sigma tables (sigma 0 in config/corners.tcl)} 0}

test stage-no-slopes {supplies without n U_T stop the stage before it claims a folder} -constraints {kit ngspice} -setup {
    scratch_project
    ::abmis::write_file [::abmis::config::supplies_file] "set thresholds {}\nset near 0.900\nset sub 0.600\n"
} -body {
    list [catch {::abmis::response::stage [::abmis::kit::locate] sky130_fd_sc_hd__einvp_1 tt_025C_0v90} message] \
        [string match "*supplies.tcl sets no slopes; run abmis threshold" $message] [file exists [file join $::abmis::root build run response]]
} -cleanup {
    restore_project
} -result {1 1 0}

test stage-pair-alone {a pin pair without a template point stops} -constraints {kit ngspice} -setup {
    scratch_project
} -body {
    ::abmis::response::stage [::abmis::kit::locate] sky130_fd_sc_hd__einvp_1 tt_025C_0v90 {pair A->Z}
} -cleanup {
    restore_project
} -returnCodes error -result {abmis: response: a pin pair and a template point go together}

test stage-unknown-pair {a pin pair the cell lacks is named with the cell's pairs} -constraints {kit ngspice} -setup {
    scratch_project
} -body {
    ::abmis::response::stage [::abmis::kit::locate] sky130_fd_sc_hd__einvp_1 tt_025C_0v90 {pair B->Z point 0}
} -cleanup {
    restore_project
} -returnCodes error -result {abmis: response: no timing group of pin pair B->Z; the cell has A->Z, TE->Z}

test stage-point-range {a template point past the last fails, the last passes its check} -constraints {kit ngspice} -setup {
    scratch_project
} -body {
    list [catch {::abmis::response::stage [::abmis::kit::locate] sky130_fd_sc_hd__einvp_1 tt_025C_0v90 {pair A->Z point 16}} message] \
        $message [llength [::abmis::response::point_sets $::einvp_cases {slews {1 2 3 4} loads {1 2 3 4}} {} 15 6.0]]
} -cleanup {
    restore_project
} -result {1 {abmis: response: template point '16' is not a whole number from 0 to 15} 2}

# A sleeping process holds the stage's folder as another run would. The
# stage must stop naming it and keep its old result.
test stage-held {a held response folder stops the stage and keeps its old result} -constraints {kit ngspice} -setup {
    scratch_project
    set old [::abmis::response::result_file tt_025C_0v90 sky130_fd_sc_hd__einvp_1]
    ::abmis::write_file $old "set result {vdd 0.900}\n"
    set holder [open "|sleep 60" r]
    ::abmis::write_file [::abmis::session::folder response tt_025C_0v90/sky130_fd_sc_hd__einvp_1].lock \
        "pid [pid $holder] ticks [process_start [pid $holder]] boot [boot_id] command {bin/abmis other} started 2026-12-20T10:00:00Z\n"
} -body {
    list [catch {::abmis::response::stage [::abmis::kit::locate] sky130_fd_sc_hd__einvp_1 tt_025C_0v90} message] \
        [string match "*response/tt_025C_0v90/sky130_fd_sc_hd__einvp_1 is held by process *(bin/abmis other,*" $message] [file exists $old]
} -cleanup {
    catch {exec kill [pid $holder]}
    catch {close $holder}
    restore_project
} -result {1 1 1}

cleanupTests
