source [file join [file dirname [file normalize [info script]]] setup.tcl]

set project $::abmis::root
set bound [::abmis::stats::gate_bound 200 0.95]

# STUBS

# The shared functions of the response stage stand in as stubs, each set
# aside with any real one and put back after the test.
proc stub {name arguments body} {
    namespace eval [namespace qualifiers $name] {}
    if {[llength [info commands $name]]} {
        rename $name ${name}_held
    }
    proc $name $arguments $body
}

proc unstub {name} {
    rename $name {}
    if {[llength [info commands ${name}_held]]} {
        rename ${name}_held $name
    }
}

# NORMAL DRAWS

proc draws {count seed index} {
    set state [::abmis::model::stream $seed $index]
    return [::abmis::model::normals state $count]
}

# SYNTHETIC CELL

# einvp_1's five timing groups with six arcs, on a 4 by 4 template, with
# seven transistors in six groups, one of two parallel members. Every
# group's curve is f = b z + c z^2 in ln d (in d for the disable arcs, in
# units of 20 ps), with b varying over the template.
set cell sky130_fd_sc_hd__einvp_1
set corner tt_025C_0v90
set slews {1e-10 4e-10 1.6e-9 6.4e-9}
set loads {1e-15 4e-15 1.6e-14 6.4e-14}
set steps {-2.8570 -1.3556 1.3556 2.8570}
set groups {
    {name G0 device pfet_01v8_hvt type p width 1.0 length 0.15 members {X0} sigma 0.018 sign -1 n_ut 0.042}
    {name G1 device nfet_01v8 type n width 0.65 length 0.15 members {X1} sigma 0.025 sign 1 n_ut 0.040}
    {name G2 device pfet_01v8_hvt type p width 1.0 length 0.15 members {X2} sigma 0.018 sign -1 n_ut 0.042}
    {name G3 device nfet_01v8 type n width 0.65 length 0.15 members {X3} sigma 0.025 sign 1 n_ut 0.040}
    {name G4 device pfet_01v8_hvt type p width 0.42 length 0.15 members {X4} sigma 0.028 sign -1 n_ut 0.042}
    {name G5 device nfet_01v8 type n width 0.42 length 0.15 members {X5 X6} sigma 0.031 sign 1 n_ut 0.040}
}
set arcs {
    {arc {A->Z combinational} timing_type combinational class combinational edges {rise fall}}
    {arc {TE->Z three_state_enable when !A} timing_type three_state_enable class three_state_enable edges rise}
    {arc {TE->Z three_state_enable when A} timing_type three_state_enable class three_state_enable edges fall}
    {arc {TE->Z three_state_disable when !A} timing_type three_state_disable class three_state_disable edges fall}
    {arc {TE->Z three_state_disable when A} timing_type three_state_disable class three_state_disable edges rise}
}

proc sizes {} {
    set sizes {}
    foreach group $::groups {
        dict set sizes [list [dict get $group device] [dict get $group width] [dict get $group length]] [dict get $group sigma]
    }
    return $sizes
}

# Validation points: grid at index (1, 1) first in each class, then the
# middle of the last interval of both axes
proc validations {} {
    set points {}
    set first [dict create]
    foreach arc $::arcs {
        foreach edge [dict get $arc edges] {
            set class [dict get $arc class]
            if {![dict exists $first $class]} {
                dict set first $class 1
                lappend points [dict create arc [dict get $arc arc] edge $edge slew [lindex $::slews 1] load [lindex $::loads 1] \
                    kind grid class $class]
            } else {
                lappend points [dict create arc [dict get $arc arc] edge $edge \
                    slew [expr {0.5 * ([lindex $::slews 2] + [lindex $::slews 3])}] load [expr {0.5 * ([lindex $::loads 2] + [lindex $::loads 3])}] \
                    kind between class $class]
            }
        }
    }
    return $points
}

proc arc_index {name} {
    return [lsearch -exact [lmap arc $::arcs {dict get $arc arc}] $name]
}

proc timing_type {name} {
    return [dict get [lindex $::arcs [arc_index $name]] timing_type]
}

# Slope and curvature of one group, and the nominal value, at a point;
# curvatures names a group whose curvature is set apart
proc coefficients {arc edge quantity group slew load curvatures} {
    set index [arc_index $arc]
    set position [expr {$index + ($edge eq "fall") + ($quantity eq "transition")}]
    set b [expr {(0.02 + 0.03 * (($group + $position) % 3)) * (1 + 0.15 * log($slew / 1e-10) / log(64.0) - 0.1 * log($load / 1e-15) / log(64.0))}]
    set c [expr {0.002 + 0.001 * ($group % 3)}]
    set key "$arc $edge $quantity G$group"
    if {[dict exists $curvatures $key]} {
        set c [dict get $curvatures $key]
    }
    return [list $b $c]
}

proc nominal {arc quantity slew load} {
    if {[timing_type $arc] eq "three_state_disable"} {
        return [expr {3e-11 + 0.02 * $slew}]
    }
    set scale [expr {$quantity eq "delay" ? 1e-9 : 0.8e-9}]
    return [expr {$scale * (1 + $slew / 2e-9 + $load / 1e-14) * (1 + 0.1 * [arc_index $arc])}]
}

proc value_at {arc quantity nominal sum} {
    if {[timing_type $arc] eq "three_state_disable"} {
        return [expr {$nominal + 2e-11 * $sum}]
    }
    return [expr {$nominal * exp($sum)}]
}

proc response_point {arc edge slew load role curvatures} {
    set type [timing_type $arc]
    set point [dict create arc $arc timing_type $type edge $edge slew $slew load $load role $role]
    set quantities [expr {$type eq "three_state_disable" ? {delay} : {delay transition}}]
    set curves [dict create]
    foreach quantity $quantities {
        set d0 [nominal $arc $quantity $slew $load]
        dict set point $quantity $d0
        foreach group $::groups index [::abmis::range [llength $::groups]] {
            lassign [coefficients $arc $edge $quantity $index $slew $load $curvatures] b c
            dict set point steps [dict get $group name] $quantity [lmap z $::steps {value_at $arc $quantity $d0 [expr {$b * $z + $c * $z * $z}]}]
        }
    }
    return $point
}

proc response_result {curvatures} {
    set points {}
    foreach arc $::arcs {
        foreach edge [dict get $arc edges] {
            foreach slew $::slews {
                foreach load $::loads {
                    lappend points [response_point [dict get $arc arc] $edge $slew $load template $curvatures]
                }
            }
        }
    }
    foreach validation [validations] {
        if {[dict get $validation kind] eq "between"} {
            lappend points [response_point [dict get $validation arc] [dict get $validation edge] [dict get $validation slew] \
                [dict get $validation load] validation $curvatures]
        }
    }
    return [dict create cell $::cell corner $::corner vdd 0.900 template [dict create slews $::slews loads $::loads] \
        groups $::groups nodes $::steps points $points steps_check {}]
}

# Copies with kit mismatch: every member draws its shift from the group's
# sigma, the delay follows the same curves at the equivalent shift, and a
# small noise of its own stands for what the additive model leaves out.
# widen scales one arc's spread about its mean.
proc direct_result {copies curvatures {widen {}}} {
    set points {}
    set index 0
    foreach validation [validations] {
        set arc [dict get $validation arc]
        set edge [dict get $validation edge]
        set slew [dict get $validation slew]
        set load [dict get $validation load]
        set type [timing_type $arc]
        set shifts [dict create]
        foreach group $::groups {
            foreach member [dict get $group members] {
                dict set shifts $member [lmap draw [draws $copies 77 [incr index]] {expr {[dict get $group sigma] * $draw}}]
            }
        }
        set point [dict create arc $arc timing_type $type edge $edge slew $slew load $load kind [dict get $validation kind] \
            class [dict get $validation class] shifts $shifts]
        foreach quantity [expr {$type eq "three_state_disable" ? {delay} : {delay transition}}] {
            set d0 [nominal $arc $quantity $slew $load]
            set sums [lmap noise [draws $copies 78 [incr index]] {expr {0.004 * $noise}}]
            foreach group $::groups position [::abmis::range [llength $::groups]] {
                lassign [coefficients $arc $edge $quantity $position $slew $load $curvatures] b c
                set columns [lmap member [dict get $group members] {dict get $shifts $member}]
                set sums [lmap sum $sums copy [::abmis::range $copies] {
                    set shift [::abmis::model::equivalent_shift [lmap column $columns {lindex $column $copy}] \
                        [dict get $group sign] [dict get $group n_ut]]
                    set z [expr {$shift / [dict get $group sigma]}]
                    expr {$sum + $b * $z + $c * $z * $z}
                }]
            }
            if {[list $arc $edge] eq $widen} {
                set mean [::math::statistics::mean $sums]
                set sums [lmap sum $sums {expr {$mean + 1.12 * ($sum - $mean)}}]
            }
            dict set point ${quantity}s [lmap sum $sums {value_at $arc $quantity $d0 $sum}]
        }
        lappend points $point
    }
    return [dict create cell $::cell corner $::corner vdd 0.900 copies $copies points $points]
}

# SCRATCH PROJECT

proc sigma_project {{copies 200} {curvatures {}} {widen {}}} {
    set root [makeDirectory project]
    foreach folder {config decks} {
        file copy [file join $::project $folder] $root
    }
    set ::abmis::root $root
    set thresholds {{device nfet_01v8 type n width 0.65 length 0.15 threshold 0.6938}}
    ::abmis::write_file [::abmis::config::supplies_file] "[list set thresholds $thresholds]\n[list set near 0.900]\n[list set sub 0.600]\n"
    set runs [dict create]
    set truth [dict create]
    dict for {size sigma} [sizes] {
        lassign $size device width length
        dict set runs cell_${device}_${width}_$length [dict create device $device width $width length $length pairs 1000 kind cell]
        dict set truth ${device}_${width}_$length [dict create device $device width $width length $length count 4000 sigma $sigma]
    }
    ::abmis::write_file [file join $root build methoda result.tcl] "[list set result [dict create runs $runs]]\n"
    ::abmis::write_file [file join $root build truth sigmas.tcl] "[list set results $truth]\n"
    ::abmis::write_file [::abmis::sigma::input_file response $::corner $::cell] "[list set result [response_result $curvatures]]\n"
    ::abmis::write_file [::abmis::sigma::input_file direct $::corner $::cell] "[list set result [direct_result $copies $curvatures $widen]]\n"

    stub ::abmis::response::validation_points {corner cell} {validations}
    stub ::abmis::response::device_sigma {device width length} {
        expr {$::device_factor * [dict get [sizes] [list $device $width $length]]}
    }
    stub ::abmis::response::truth_sigma {device width length} {dict get [sizes] [list $device $width $length]}
    stub ::abmis::sigma::written_value {corner cell arc quantity edge slew load} {nominal $arc $quantity $slew $load}
    set ::device_factor 1.0
    return $root
}

proc restore_project {} {
    ::abmis::session::release
    set ::abmis::root $::project
    removeDirectory project
    foreach name {validation_points device_sigma truth_sigma} {
        unstub ::abmis::response::$name
    }
    if {[llength [info commands ::abmis::sigma::written_value_held]]} {
        unstub ::abmis::sigma::written_value
    }
}

set settings {draws 4000 seed 9000 curvature_limit 0.08333333333333333 gate_level 0.95}

# Run the stage and keep its result, or its error and the result it raised
proc analyse {} {
    try {
        set ::outcome [::abmis::sigma::analyse $::cell $::corner $::settings]
        return pass
    } trap {ABMIS CHECKS} {message options} {
        set ::outcome [lindex [dict get $options -errorcode] 2]
        return $message
    }
}

proc arc_entry {result arc edge quantity} {
    foreach entry [dict get $result arcs] {
        if {[dict get $entry arc] eq $arc && [dict get $entry edge] eq $edge && [dict get $entry quantity] eq $quantity} {
            return $entry
        }
    }
    return -code error "no arc $arc $edge $quantity"
}

# CONTROL VARIATE

test control-variate-hand {sigma_MC is s_MC times the population sigma over s_draws} -body {
    set cv [::abmis::sigma::control_variate {1 2 3 4} {2 4 6 8} 3.0]
    list [dict get $cv s_mc] [dict get $cv s_draws] [dict get $cv sigma_mc] [dict get $cv correlation]
} -match close -result [list [expr {sqrt(5 / 3.0)}] [expr {2 * sqrt(5 / 3.0)}] 1.5 1.0]

test control-variate-flat {a model that gives every copy the same value fails} -body {
    ::abmis::sigma::control_variate {1 2 3} {5 5 5} 1.0
} -returnCodes error -match glob -result {*the model gives every copy the same value*}

test control-variate-short {unequal counts fail} -body {
    ::abmis::sigma::control_variate {1 2 3} {1 2} 1.0
} -returnCodes error -match glob -result {*control variate: 3 values against 2}

# Two arcs a build, each of log-normal delays of skewness 2 (sigma of ln d
# 0.5514), which the model predicts copy by copy with a correlation of
# 0.999 in ln d. The written sigma is the cell's exact one, so every miss
# is a false failure. The seeds are a fixed list of 200 builds.
test control-variate-skewed {on skewed data the control variate fails a correct model in fewer than 1% of builds, the plain sigma in many} -body {
    set total 0.5514
    set share 0.002
    set model [expr {$total * sqrt(1 - $share)}]
    set noise [expr {$total * sqrt($share)}]
    set written [expr {sqrt(exp($total ** 2) * (exp($total ** 2) - 1))}]
    set truth [expr {sqrt(exp($model ** 2) * (exp($model ** 2) - 1))}]
    set skewness [expr {(exp($total ** 2) + 2) * sqrt(exp($total ** 2) - 1)}]
    set failures {arc 0 class 0 plain 0}
    foreach build [::abmis::range 200] {
        set cv_arcs {}
        set plain_arcs {}
        set arc_passed 1
        foreach arc {0 1} {
            set zs [draws 200 [expr {1000 + $build}] $arc]
            set es [draws 200 [expr {1000 + $build}] [expr {$arc + 2}]]
            set predicted [lmap z $zs {expr {exp($model * $z)}}]
            set measured [lmap z $zs e $es {expr {exp($model * $z + $noise * $e)}}]
            set cv [::abmis::sigma::control_variate $measured $predicted $truth]
            set cv_ln [::abmis::sigma::control_variate [lmap value $measured {expr {log($value)}}] \
                [lmap value $predicted {expr {log($value)}}] $model]
            set ratio [expr {$written / [dict get $cv sigma_mc]}]
            set arc_passed [expr {$arc_passed && [::abmis::sigma::arc_passed $ratio [expr {$total / [dict get $cv_ln sigma_mc]}] $bound]}]
            lappend cv_arcs [dict create arc $arc edge rise quantity delay ratio $ratio]
            lappend plain_arcs [dict create arc $arc edge rise quantity delay ratio [expr {$written / [dict get $cv s_mc]}]]
        }
        dict incr failures arc [expr {!$arc_passed}]
        dict incr failures class [expr {![dict get [::abmis::sigma::class_gate $cv_arcs $bound] passed]}]
        dict incr failures plain [expr {![dict get [::abmis::sigma::class_gate $plain_arcs $bound] passed]}]
    }
    list [format %.2f $skewness] [expr {[dict get $failures arc] < 2}] [expr {[dict get $failures class] < 2}] \
        [expr {[dict get $failures plain] > 10}]
} -result {2.00 1 1 1}

# ARC GATE

test arc-gate-bound {the delay and ln(delay) ratios pass just inside the bound and miss just past it, high and low} -body {
    set cases {}
    foreach sign {1 -1} {
        foreach step {-1e-9 1e-9} {
            set ratio [expr {1 + $sign * ($bound + $step)}]
            lappend cases [::abmis::sigma::arc_passed $ratio 1.0 $bound] [::abmis::sigma::arc_passed 1.0 $ratio $bound]
        }
    }
    set cases
} -result {1 1 0 0 1 1 0 0}

test arc-gate-disable {a disable arc is held on the delay alone} -body {
    list [::abmis::sigma::arc_passed [expr {1 + $bound - 1e-9}] {} $bound] [::abmis::sigma::arc_passed [expr {1 - $bound - 1e-9}] {} $bound]
} -result {1 0}

test arc-gate-garbled {a garbled ratio fails} -body {
    ::abmis::sigma::arc_passed 1.02 NaN $bound
} -returnCodes error -match glob -result {*'NaN' is not a finite number}

# CLASS GATE

proc ratios {values} {
    return [lmap value $values index [::abmis::range [llength $values]] {
        dict create arc arc$index edge rise quantity delay ratio $value
    }]
}

test class-gate-bound {the class mean passes just inside ln(1 + bound) and misses just past it, high and low} -body {
    set limit [expr {log(1 + $bound)}]
    lmap offset [list [expr {$limit - 1e-9}] [expr {$limit + 1e-9}] [expr {-$limit + 1e-9}] [expr {-$limit - 1e-9}]] {
        dict get [::abmis::sigma::class_gate [ratios [list [expr {exp($offset + 0.05)}] [expr {exp($offset - 0.05)}]]] $bound] passed
    }
} -result {1 0 1 0}

test class-gate-unequal {unequal arcs give the same mean and worst arc in both orders} -body {
    set forward [::abmis::sigma::class_gate [ratios {1.20 0.95}] $bound]
    set backward [::abmis::sigma::class_gate [lreverse [ratios {1.20 0.95}]] $bound]
    set low [::abmis::sigma::class_gate [ratios {1.02 0.80}] $bound]
    set low_backward [::abmis::sigma::class_gate [lreverse [ratios {1.02 0.80}]] $bound]
    list [expr {abs([dict get $forward mean_ln] - [dict get $backward mean_ln]) < 1e-15}] \
        [dict get $forward worst ratio] [dict get $backward worst ratio] [dict get $forward passed] \
        [dict get $low worst ratio] [dict get $low_backward worst ratio] [dict get $low passed]
} -result {1 1.20 1.20 1 0.80 0.80 0}

test class-gate-empty {a class gate over no arcs fails} -body {
    ::abmis::sigma::class_gate {} $bound
} -returnCodes error -match glob -result {*a class gate over no arcs}

test class-gate-garbled {a ratio of zero fails} -body {
    ::abmis::sigma::class_gate [ratios {1.0 0}] $bound
} -returnCodes error -match glob -result {*class gate ratio of arc1: 0 is not positive}

# NOISE BUDGET

test noise-budget {method A at 1000 pairs, the truth bench at 4000 devices and the worst correlation, in either order} -body {
    set forward [::abmis::sigma::noise_budget 1000 4000 {0.999 0.99} 200 $bound]
    set backward [::abmis::sigma::noise_budget 1000 4000 {0.99 0.999} 200 $bound]
    list [dict get $forward method_a] [dict get $forward truth] [dict get $forward control] [dict get $backward control] \
        [dict get $forward total]
} -match close -result [list [expr {1 / sqrt(1998.0)}] [expr {1 / sqrt(7998.0)}] [expr {sqrt((1 - 0.99 ** 2) / 199)}] \
    [expr {sqrt((1 - 0.99 ** 2) / 199)}] [expr {sqrt(1 / 1998.0 + 1 / 7998.0 + (1 - 0.99 ** 2) / 199)}]]

# READ-BACK ROWS

proc small_direct {} {
    return [dict create copies 3 points [list [dict create arc {A->Z combinational} timing_type combinational edge rise \
        slew 4e-10 load 4e-15 delays {1e-9 1.1e-9 0.9e-9} transitions {2e-9 2.1e-9 1.9e-9} \
        shifts {X0 {0.01 -0.02 0.0} X1 {0.0 0.01 0.02}}]]]
}
set small_groups {{name G0 members {X0}} {name G1 members {X1}}}

test direct-rows-whole {whole rows pass} -body {
    ::abmis::sigma::check_direct [small_direct] $small_groups
} -result {}

test direct-rows-missing {an instance without read-back shifts fails} -body {
    set point [dict replace [lindex [dict get [small_direct] points] 0] shifts {X0 {0.01 -0.02 0.0}}]
    ::abmis::sigma::check_direct [dict replace [small_direct] points [list $point]] $small_groups
} -returnCodes error -match glob -result {*A->Z combinational rise has no read-back shifts of instance X1}

test direct-rows-short {a row of read-back shifts short of a copy fails} -body {
    set point [dict replace [lindex [dict get [small_direct] points] 0] shifts {X0 {0.01 -0.02} X1 {0.0 0.01 0.02}}]
    ::abmis::sigma::check_direct [dict replace [small_direct] points [list $point]] $small_groups
} -returnCodes error -match glob -result {*has 2 read-back shifts of instance X0 for 3 copies}

test direct-rows-garbled {a garbled read-back shift fails} -body {
    set point [dict replace [lindex [dict get [small_direct] points] 0] shifts {X0 {0.01 0.0x2 0.0} X1 {0.0 0.01 0.02}}]
    ::abmis::sigma::check_direct [dict replace [small_direct] points [list $point]] $small_groups
} -returnCodes error -match glob -result {*read-back shifts of X0: '0.0x2' is not a finite number}

test direct-rows-stray {read-back shifts of an instance that no group holds fail} -body {
    set point [dict replace [lindex [dict get [small_direct] points] 0] shifts {X0 {0.01 0.0 0.0} X1 {0.0 0.01 0.02} X9 {0 0 0}}]
    ::abmis::sigma::check_direct [dict replace [small_direct] points [list $point]] $small_groups
} -returnCodes error -match glob -result {*reads back instance X9, which no response group holds}

test direct-rows-unlisted {shifts that are no list of instances fail} -body {
    set point [dict replace [lindex [dict get [small_direct] points] 0] shifts {X0 {0.01 0.0 0.0} X1}]
    ::abmis::sigma::check_direct [dict replace [small_direct] points [list $point]] $small_groups
} -returnCodes error -match glob -result {*read-back shifts that are no list of instances and values}

test direct-rows-delays {a missing delay and a transition of zero fail} -body {
    set short [dict replace [lindex [dict get [small_direct] points] 0] delays {1e-9 1.1e-9}]
    set zero [dict replace [lindex [dict get [small_direct] points] 0] transitions {2e-9 0 1.9e-9}]
    list [catch {::abmis::sigma::check_direct [dict replace [small_direct] points [list $short]] $small_groups} first] $first \
        [catch {::abmis::sigma::check_direct [dict replace [small_direct] points [list $zero]] $small_groups} second] $second
} -match glob -result {1 {*has 2 delays for 3 copies} 1 {*copy 1 has a transition of 0 s, not above 0}}

test direct-rows-no-transitions {a combinational point without transitions fails, a disable point needs none} -body {
    set combinational [dict remove [lindex [dict get [small_direct] points] 0] transitions]
    set disable [dict replace $combinational timing_type three_state_disable delays {-1e-11 2e-11 0}]
    list [catch {::abmis::sigma::check_direct [dict replace [small_direct] points [list $combinational]] $small_groups} message] $message \
        [::abmis::sigma::check_direct [dict replace [small_direct] points [list $disable]] $small_groups]
} -match glob -result {1 {*direct point A->Z combinational rise has no transitions} {}}

test direct-copies {a direct result of one copy fails} -body {
    ::abmis::sigma::check_direct [dict replace [small_direct] copies 1] $small_groups
} -returnCodes error -match glob -result {*'1' copies, not a whole number of at least 2}

# ANALYSIS STAGE

# The report's lines, taken from a puts of its own namespace
proc capture_report {result} {
    set ::captured {}
    proc ::abmis::report::puts {line} {
        append ::captured $line \n
    }
    try {
        ::abmis::report::sigma $result
    } finally {
        rename ::abmis::report::puts {}
    }
    return $::captured
}

# A correct model, and one arc whose Monte Carlo spread is 12% wider than
# the model's, so that its ratio lies near 0.89. Each run serves the tests below
# it.
proc stage_run {args} {
    sigma_project {*}$args
    try {
        set status [analyse]
        return [list $status $::outcome [capture_report $::outcome] [file exists [::abmis::sigma::result_file $::corner $::cell]]]
    } finally {
        restore_project
    }
}
lassign [stage_run] correct_status correct correct_report correct_written
lassign [stage_run 200 {} {{TE->Z three_state_enable when A} fall}] widened_status widened widened_report widened_written

test stage-pass {a correct model passes every arc and class, and the stage writes 4 by 4 tables} -body {
    set tables [dict get $correct tables]
    set shapes [lmap arc [dict keys $tables] {
        list $arc [lmap {name table} [dict get $tables $arc] {
            list $name [llength [dict get $table values]] [llength [lindex [dict get $table values] 3]] [dict exists $table sigma_ln]
        }]
    }]
    list $correct_status $shapes [lsort -unique [lmap arc [dict get $correct arcs] {dict get $arc passed}]] \
        [lmap {class gate} [dict get $correct classes] {list $class [dict get $gate passed]}] [dict get $correct missed] \
        $correct_written [format %.4f [dict get $correct bound]]
} -result {pass {{{A->Z combinational} {{cell_rise 4 4 1} {rise_transition 4 4 1} {cell_fall 4 4 1} {fall_transition 4 4 1}}} {{TE->Z three_state_enable when !A} {{cell_rise 4 4 1} {rise_transition 4 4 1}}} {{TE->Z three_state_enable when A} {{cell_fall 4 4 1} {fall_transition 4 4 1}}} {{TE->Z three_state_disable when !A} {{cell_fall 4 4 0}}} {{TE->Z three_state_disable when A} {{cell_rise 4 4 0}}}} 1 {{combinational_delay 1} {combinational_transition 1} {three_state_enable 1} {three_state_disable 1}} {} 1 0.0982}

test stage-between {a between point's written sigma is the table read bilinearly, and the truth sigma lies near it} -body {
    set entry [arc_entry $correct {A->Z combinational} fall delay]
    set table [dict get $correct tables {A->Z combinational} cell_fall values]
    list [dict get $entry kind] [expr {abs([dict get $entry written] - [::abmis::model::interpolate $slews $loads $table \
        [dict get $entry slew] [dict get $entry load]]) < 1e-9 * [dict get $entry written]}] \
        [expr {abs([dict get $entry written] / [dict get $entry sigma_truth] - 1) < 0.05}]
} -result {between 1 1}

test stage-grid {at a grid point the written sigma is the population sigma of the same draws} -body {
    set entry [arc_entry $correct {A->Z combinational} rise delay]
    list [dict get $entry kind] [expr {abs([dict get $entry written] / [dict get $entry sigma_truth] - 1) < 1e-9}] \
        [expr {[dict get $entry correlation] > 0.99}]
} -result {grid 1 1}

test stage-group-tables {each group's slope and curvature are kept per table point} -body {
    set table [dict get $correct tables {A->Z combinational} cell_rise]
    lassign [coefficients {A->Z combinational} rise delay 2 [lindex $slews 1] [lindex $loads 3] {}] b c
    list [lsort [dict keys [dict get $table slopes]]] [llength [dict get $table curvatures G2]] \
        [expr {abs([lindex [dict get $table slopes G2] 1 3] - $b) < 1e-9}] [expr {abs([lindex [dict get $table curvatures G2] 1 3] - $c) < 1e-9}]
} -result {{G0 G1 G2 G3 G4 G5} 4 1 1}

test stage-enable-transition {a three-state enable transition is held by the arc gate in no class} -body {
    set entry [arc_entry $correct {TE->Z three_state_enable when !A} rise transition]
    list [dict get $entry gate_class] [dict get $entry passed] [dict get $correct classes three_state_enable arcs]
} -result {{} 1 2}

test stage-one-miss {an arc that misses alone is listed with its tables and ratios, and the stage writes its result} -body {
    set miss [lindex [dict get $widened missed] 0]
    list $widened_status [llength [dict get $widened missed]] [dict get $miss arc] [dict get $miss edge] [dict get $miss tables] \
        [expr {[dict get $miss ratios delay ratio] > 0.86 && [dict get $miss ratios delay ratio] < 1 - $bound}] \
        [dict get $widened classes three_state_enable passed] $widened_written
} -result {pass 1 {TE->Z three_state_enable when A} fall {cell_fall fall_transition} 1 1 1}

# The planted fault of the plan feeds the pair sigma, sqrt(2) times the
# device sigma, to the prediction.
test stage-pair-sigma {the pair sigma in place of the device sigma misses every arc and class, and leaves no result} -setup {
    sigma_project
    ::abmis::write_file [::abmis::sigma::result_file $corner $cell] "set result {}\n"
    set ::device_factor [expr {sqrt(2.0)}]
} -body {
    set message [analyse]
    list [string match "abmis sigma: class *" $message] [lsort -unique [lmap arc [dict get $::outcome arcs] {dict get $arc passed}]] \
        [lsort -unique [lmap {class gate} [dict get $::outcome classes] {dict get $gate passed}]] \
        [llength [dict get $::outcome missed]] [file exists [::abmis::sigma::result_file $corner $cell]]
} -cleanup {
    restore_project
} -result {1 0 0 6 0}

test stage-skewness-rule {a group curvature past 1/12 at every point leaves that table's skewness out and names the curvature} -setup {
    sigma_project 200 {{TE->Z three_state_enable when !A rise delay G1} 0.09}
} -body {
    analyse
    set table [dict get $::outcome tables {TE->Z three_state_enable when !A} cell_rise]
    list [dict exists $table skewness] [dict get $table skewness_reason] \
        [dict exists $::outcome tables {TE->Z three_state_enable when !A} rise_transition skewness]
} -cleanup {
    restore_project
} -result {0 {curvature 0.0900 of group G1 at 0.1 ns, 1 fF is not below 0.0833} 1}

test stage-settings {the stage reads its settings from config/sigma.tcl by their names there} -setup {
    sigma_project
    ::abmis::write_file [file join $::abmis::root config sigma.tcl] \
        "set draws 1000000\nset sampling_seed 1\nset curvature_limit \[expr {1.0 / 12}\]\nset gate_level 0.95\n"
} -body {
    ::abmis::sigma::settings
} -cleanup {
    restore_project
} -result {draws 1000000 seed 1 curvature_limit 0.08333333333333333 gate_level 0.95}

test stage-settings-missing {a configuration without the sampling seed fails} -setup {
    sigma_project
    ::abmis::write_file [file join $::abmis::root config sigma.tcl] "set draws 1000000\nset curvature_limit 0.08\nset gate_level 0.95\n"
} -body {
    ::abmis::sigma::settings
} -cleanup {
    restore_project
} -returnCodes error -match glob -result {abmis: configuration *sigma.tcl sets no sampling_seed}

test stage-bound {200 copies at a 99% level leave a bound above 10%, which stops the stage before it claims its folder} -setup {
    sigma_project
    dict set settings gate_level 0.99
} -body {
    list [catch {::abmis::sigma::analyse $cell $corner $settings} message] $message \
        [file exists [::abmis::session::folder sigma $corner/$cell]]
} -cleanup {
    dict set settings gate_level 0.95
    restore_project
} -match glob -result {1 {abmis: gate_bound: 200 samples leave a sampling bound of 0.1*, above 0.10} 0}

test stage-no-direct {a missing direct result fails with the command that writes it} -setup {
    sigma_project
    file delete [::abmis::sigma::input_file direct $corner $cell]
} -body {
    ::abmis::sigma::analyse $cell $corner $settings
} -cleanup {
    restore_project
} -returnCodes error -match glob -result "abmis: no direct result of $cell at $corner (looked for *); run abmis direct $cell $corner"

test stage-direct-point-missing {a validation point without its direct point fails} -setup {
    sigma_project
    set file [::abmis::sigma::input_file direct $corner $cell]
    set direct [::abmis::config::read_result $file result direct direct]
    dict set direct points [lrange [dict get $direct points] 1 end]
    ::abmis::write_file $file "[list set result $direct]\n"
} -body {
    ::abmis::sigma::analyse $cell $corner $settings
} -cleanup {
    restore_project
} -returnCodes error -result {abmis sigma: the direct result has no point of A->Z combinational rise}

test stage-direct-garbled {a garbled read-back row in the direct result fails the stage} -setup {
    sigma_project
    set file [::abmis::sigma::input_file direct $corner $cell]
    set direct [::abmis::config::read_result $file result direct direct]
    set point [lindex [dict get $direct points] 2]
    dict set point shifts X5 [lreplace [dict get $point shifts X5] 7 7 0.01.2]
    dict set direct points [lreplace [dict get $direct points] 2 2 $point]
    ::abmis::write_file $file "[list set result $direct]\n"
} -body {
    ::abmis::sigma::analyse $cell $corner $settings
} -cleanup {
    restore_project
} -returnCodes error -match glob -result {*read-back shifts of X5: '0.01.2' is not a finite number}

test stage-other-cell {a response result of another cell fails} -setup {
    sigma_project
    set file [::abmis::sigma::input_file response $corner $cell]
    set response [::abmis::config::read_result $file result response response]
    ::abmis::write_file $file "[list set result [dict replace $response cell sky130_fd_sc_hd__nand3_1]]\n"
} -body {
    ::abmis::sigma::analyse $cell $corner $settings
} -cleanup {
    restore_project
} -returnCodes error -match glob -result {*response*einvp_1.tcl holds cell sky130_fd_sc_hd__nand3_1, not sky130_fd_sc_hd__einvp_1}

test stage-missing-step {a template point without a group's steps fails} -setup {
    sigma_project
    set file [::abmis::sigma::input_file response $corner $cell]
    set response [::abmis::config::read_result $file result response response]
    set point [lindex [dict get $response points] 5]
    dict unset point steps G3
    dict set response points [lreplace [dict get $response points] 5 5 $point]
    ::abmis::write_file $file "[list set result $response]\n"
} -body {
    ::abmis::sigma::analyse $cell $corner $settings
} -cleanup {
    restore_project
} -returnCodes error -match glob -result {*response point A->Z combinational rise at 4e-10 s, 4e-15 F steps has no G3}

test stage-kit-corner {the kit corner has no sigma tables} -setup {
    sigma_project
} -body {
    ::abmis::sigma::analyse $cell tt_025C_1v80 $settings
} -cleanup {
    restore_project
} -returnCodes error -result {abmis sigma: corner tt_025C_1v80 has no sigma tables (config/corners.tcl sets sigma 0)}

# REPORT

test report-lines {the report prints every arc, each class with its worst arc and noise budget, and each table's moments} -body {
    set text $correct_report
    list [regexp -all -line {^  \S.* (delay|transition) \((grid|between) point at } $text] \
        [regexp -line {^  A->Z combinational fall delay \(between point at [0-9.]+ ns, [0-9.]+ fF\): written [0-9.]+ ps, sigma_MC [0-9.]+ ps \(ratio [0-9.]+\), ln [0-9.]+ against [0-9.]+ \(ratio [0-9.]+\), s_MC [0-9.]+ ps \([0-9.]+ to [0-9.]+\), s_draws/s_MC [0-9.]+, correlation [0-9.]+, mean shift written [-+][0-9.e-]+ ps against Monte Carlo [-+][0-9.e-]+ ps \(control variate [-+][0-9.e-]+ ps\): pass$} $text] \
        [regexp -line {^  class combinational_delay: mean ln\(written/sigma_MC\) [-+][0-9.]+ over 2 arcs, limit \+-0\.0937: pass; worst A->Z combinational (rise|fall) delay at ratio [0-9.]+$} $text] \
        [regexp -line {^    noise at one sigma: method A 2\.24% at 1000 pairs, truth bench 1\.12% at 4000 devices, control variate [0-9.]+%, together [0-9.]+%, so the bound lies [0-9.]+ of them out$} $text] \
        [regexp -line {^  A->Z combinational cell_rise: sigma [0-9.]+ to [0-9.]+ ps, sigma_ln [0-9.]+ to [0-9.]+ against first order [0-9.]+ to [0-9.]+ \(sampled over first order [0-9.]+ to [0-9.]+\), mean shift [-+][0-9.e]+ to [-+][0-9.e]+ ps, largest curvature [0-9.]+, skewness [0-9.]+ to [0-9.]+$} $text] \
        [regexp -line {^  TE->Z three_state_disable when A cell_rise: sigma [0-9.]+ to [0-9.]+ ps in d against first order} $text] \
        [regexp -line {^every arc passes the arc gate$} $text]
} -result {10 1 1 1 1 1 1}

test report-miss {a missed arc is printed with its ratios and the tables it loses} -body {
    regexp -line {^arc gate missed by TE->Z three_state_enable when A fall at ratios delay 0\.8[0-9]{2} \(ln 0\.(8[0-9]{2}|9[0-4][0-9])\), transition [0-9.]+ \(ln [0-9.]+\); its ocv tables cell_fall and fall_transition are left out$} \
        $widened_report
} -result 1

# WRITTEN VALUES

# sigma/d0 = exp(s^2/2) sqrt(exp(s^2) - 1) at s = 0.3 is 1.046028 x 0.306878
test lognormal-sigma-hand {the log-normal's sigma of ln(d) from its sigma and median, against a hand calculation at s = 0.3} -body {
    set ratio [expr {exp(0.045) * sqrt(exp(0.09) - 1)}]
    list [format %.6f $ratio] [format %.6f [::abmis::sigma::lognormal_sigma [expr {2e-9 * $ratio}] 2e-9]] \
        [::abmis::sigma::lognormal_sigma 0 1e-9]
} -result {0.321003 0.300000 0.0}

test lognormal-sigma-bad {a median of zero, a negative sigma or a word fails} -body {
    lmap pair {{1e-12 0} {-1e-12 1e-9} {wide 1e-9}} {
        catch {::abmis::sigma::lognormal_sigma {*}$pair}
    }
} -result {1 1 1}

# An NLDM result of one arc whose table corners all differ
proc nldm_fixture {root} {
    set values {{1e-10 2e-10 4e-10} {3e-10 5e-10 8e-10} {7e-10 1.1e-9 1.7e-9}}
    set arc [dict create related A output Z timing_type combinational when TE sdf_cond {TE == 1'b1} \
        tables [dict create cell_rise [dict create values $values] rise_transition [dict create values [lmap row $values {lmap v $row {expr {2 * $v}}}]]]]
    set result [dict create cell $::cell corner $::corner vdd 0.900 slews {1e-10 1e-9 1e-8} loads {1e-15 1e-14 1e-13} arcs [list $arc]]
    ::abmis::write_file [::abmis::nldm::result_file $::corner $::cell] "[list set result $result]\n"
    return [::abmis::nldm::arc_name $arc]
}

test written-value-between {the written delay and transition between grid points in both axes and in the last interval} -setup {
    sigma_project
    rename ::abmis::sigma::written_value {}
    rename ::abmis::sigma::written_value_held ::abmis::sigma::written_value
    set name [nldm_fixture $::abmis::root]
} -body {
    list [format %.4g [::abmis::sigma::written_value $::corner $::cell $name delay rise 5.5e-9 5.5e-14]] \
        [format %.4g [::abmis::sigma::written_value $::corner $::cell $name transition rise 5.5e-9 5.5e-14]] \
        [format %.4g [::abmis::sigma::written_value $::corner $::cell $name delay rise 1e-9 1e-14]]
} -cleanup {
    restore_project
} -result {1.025e-09 2.05e-09 5e-10}

test written-value-missing {an arc or a table the NLDM result lacks fails naming it} -setup {
    sigma_project
    rename ::abmis::sigma::written_value {}
    rename ::abmis::sigma::written_value_held ::abmis::sigma::written_value
    set name [nldm_fixture $::abmis::root]
} -body {
    list [catch {::abmis::sigma::written_value $::corner $::cell {B->Z combinational} delay rise 1e-9 1e-14} message] $message \
        [catch {::abmis::sigma::written_value $::corner $::cell $name delay fall 1e-9 1e-14} message] $message
} -cleanup {
    restore_project
} -match glob -result {1 {*has no arc B->Z combinational} 1 {*has no cell_fall table of A->Z*}}

cleanupTests
