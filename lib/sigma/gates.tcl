namespace eval ::abmis::sigma {
    namespace path ::abmis
    namespace export analyse load_result result_file settings control_variate arc_passed class_gate noise_budget \
        predict point_moments tables

    # Gate classes by arc class and quantity. A three-state enable
    # transition is held by the arc gate alone.
    variable gate_classes {
        combinational {delay combinational_delay transition combinational_transition}
        three_state_enable {delay three_state_enable}
        three_state_disable {delay three_state_disable}
    }

    # Template values match the points' own within this share
    variable match 1e-6
}

# SETTINGS AND FILES

# Settings of config/sigma.tcl by the names the stage takes
proc ::abmis::sigma::settings {} {
    set settings [dict create]
    foreach {key name} {draws draws seed sampling_seed curvature_limit curvature_limit gate_level gate_level} {
        dict set settings $key [::abmis::config::value sigma $name]
    }
    return $settings
}

proc ::abmis::sigma::input_file {stage corner cell} {
    return [file join $::abmis::root build $stage $corner $cell.tcl]
}

proc ::abmis::sigma::result_file {corner cell} {
    return [file join $::abmis::root build sigma $corner $cell.tcl]
}

proc ::abmis::sigma::load_result {corner cell} {
    return [::abmis::nldm::load_stored [result_file $corner $cell] $corner "sigma tables of $cell at $corner" "sigma $cell $corner"]
}

# A stage's result of this cell at the corner's supply
proc ::abmis::sigma::load_input {stage corner cell} {
    set file [input_file $stage $corner $cell]
    set result [::abmis::nldm::load_stored $file $corner "$stage result of $cell at $corner" "$stage $cell $corner"]
    foreach {key value} [list cell $cell corner $corner] {
        if {![dict exists $result $key] || [dict get $result $key] ne $value} {
            return -code error "abmis sigma: $file holds [expr {[dict exists $result $key] ? "$key [dict get $result $key]" : "no $key"}], not $value"
        }
    }
    return $result
}

# INPUT CHECKS

proc ::abmis::sigma::require {entry keys label} {
    foreach key $keys {
        if {[catch {dict exists $entry $key} present] || !$present} {
            return -code error "abmis sigma: $label has no $key"
        }
    }
}

proc ::abmis::sigma::linear {point} {
    return [expr {[dict get $point timing_type] eq "three_state_disable"}]
}

proc ::abmis::sigma::quantities {point} {
    return [expr {[linear $point] ? {delay} : {delay transition}}]
}

proc ::abmis::sigma::table_name {quantity edge} {
    return [expr {$quantity eq "delay" ? "cell_$edge" : "${edge}_transition"}]
}

# The five curve nodes with zero among them
proc ::abmis::sigma::curve_nodes {nodes} {
    finite $nodes "response nodes"
    set sorted [lsort -real $nodes]
    if {[llength $nodes] != 4 || $sorted ne $nodes || [lindex $nodes 1] >= 0 || [lindex $nodes 2] <= 0} {
        return -code error "abmis sigma: the response nodes [join $nodes {, }] are not two below zero and two above, rising"
    }
    foreach low [lrange $nodes 0 1] high [lreverse [lrange $nodes 2 3]] {
        if {abs($low + $high) > 1e-9 * $high} {
            return -code error "abmis sigma: the response nodes $low and $high do not lie symmetric about zero"
        }
    }
    return [linsert $nodes 2 0.0]
}

proc ::abmis::sigma::check_response {response} {
    require $response {template groups nodes points} "the response result"
    require [dict get $response template] {slews loads} "the response template"
    set groups [dict get $response groups]
    if {![llength $groups]} {
        return -code error "abmis sigma: the response result has no device groups"
    }
    foreach group $groups {
        require $group {name device width length members sigma} "a response group"
        set name [dict get $group name]
        ::abmis::stats::positive [list [dict get $group sigma]] "response group $name sigma"
        if {![llength [dict get $group members]]} {
            return -code error "abmis sigma: response group $name has no members"
        }
        if {[llength [dict get $group members]] > 1} {
            require $group {sign n_ut} "response group $name of parallel members"
        }
    }
    set names [lmap group $groups {dict get $group name}]
    set count [llength [dict get $response nodes]]
    foreach point [dict get $response points] {
        require $point {arc timing_type edge slew load role delay steps} "a response point"
        set label "response point [dict get $point arc] [dict get $point edge] at [dict get $point slew] s, [dict get $point load] F"
        if {[dict get $point edge] ni {rise fall}} {
            return -code error "abmis sigma: $label has edge [dict get $point edge], neither rise nor fall"
        }
        foreach quantity [quantities $point] {
            require $point [list $quantity] $label
            finite [list [dict get $point $quantity]] "$label $quantity"
            foreach name $names {
                require [dict get $point steps] [list $name] "$label steps"
                require [dict get $point steps $name] [list $quantity] "$label steps of group $name"
                set values [dict get $point steps $name $quantity]
                finite $values "$label group $name $quantity"
                if {[llength $values] != $count} {
                    return -code error "abmis sigma: $label group $name has [llength $values] ${quantity}s for $count nodes"
                }
            }
        }
    }
}

# Every copy's delays, transitions and read-back shifts of every member
proc ::abmis::sigma::check_direct {direct groups} {
    require $direct {copies points} "the direct result"
    set copies [dict get $direct copies]
    if {![string is entier -strict $copies] || $copies < 2} {
        return -code error "abmis sigma: the direct result has '$copies' copies, not a whole number of at least 2"
    }
    set members {}
    foreach group $groups {
        lappend members {*}[dict get $group members]
    }
    foreach point [dict get $direct points] {
        require $point {arc timing_type edge slew load delays shifts} "a direct point"
        set label "direct point [dict get $point arc] [dict get $point edge]"
        foreach quantity [quantities $point] {
            require $point [list ${quantity}s] $label
            set values [dict get $point ${quantity}s]
            if {[llength $values] != $copies} {
                return -code error "abmis sigma: $label has [llength $values] ${quantity}s for $copies copies"
            }
            finite $values "$label ${quantity}s"
            if {!([linear $point] && $quantity eq "delay")} {
                foreach value $values index [range $copies] {
                    if {$value <= 0} {
                        return -code error "abmis sigma: $label copy $index has a $quantity of $value s, not above 0"
                    }
                }
            }
        }
        set shifts [dict get $point shifts]
        if {[catch {dict size $shifts}]} {
            return -code error "abmis sigma: $label has read-back shifts that are no list of instances and values"
        }
        foreach member $members {
            if {![dict exists $shifts $member]} {
                return -code error "abmis sigma: $label has no read-back shifts of instance $member"
            }
            set values [dict get $shifts $member]
            if {[llength $values] != $copies} {
                return -code error "abmis sigma: $label has [llength $values] read-back shifts of instance $member for $copies copies"
            }
            finite $values "$label read-back shifts of $member"
        }
        foreach instance [dict keys $shifts] {
            if {$instance ni $members} {
                return -code error "abmis sigma: $label reads back instance $instance, which no response group holds"
            }
        }
    }
}

# SAMPLING

# Method A's sigma for the prediction, and the truth bench's for the
# population value of the control variate, drawn from one stream a group
proc ::abmis::sigma::distributions {groups settings} {
    set result [dict create]
    set index 0
    foreach group $groups {
        set device [dict get $group device]
        set width [dict get $group width]
        set length [dict get $group length]
        set sigmas [dict create prediction [::abmis::response::device_sigma $device $width $length] \
            truth [::abmis::response::truth_sigma $device $width $length]]
        dict set result [dict get $group name] [::abmis::model::sample $group $sigmas [dict get $settings draws] \
            [dict get $settings seed] $index]
        incr index
    }
    return $result
}

# MODEL AT ONE POINT

proc ::abmis::sigma::group_curve {point group nodes quantity} {
    set name [dict get $group name]
    lassign [::abmis::model::node_values [lreplace $nodes 2 2] [dict get $point steps $name $quantity] \
        [dict get $point $quantity] [linear $point] "[dict get $point arc] [dict get $point edge] group $name $quantity"] zs fs
    return [list $zs $fs [::abmis::model::curve $zs $fs]]
}

# Moments of one quantity at one point with one set of sampling sigmas
proc ::abmis::sigma::point_moments {point groups nodes distributions key quantity} {
    set linear [linear $point]
    set parts {}
    set slopes {}
    set ratios {}
    set members {}
    set curvatures {}
    foreach group $groups {
        set name [dict get $group name]
        lassign [group_curve $point $group $nodes $quantity] zs fs curve
        set distribution [dict get $distributions $name $key]
        lappend parts [::abmis::model::group_moments $curve $distribution $linear]
        lappend slopes [::abmis::model::slope $zs $fs]
        lappend ratios [dict get $distribution ratio]
        lappend members [dict get $distribution members]
        lappend curvatures $name [expr {[::abmis::model::curvature $zs $fs] * [dict get $distribution ratio] ** 2}]
    }
    set moments [::abmis::model::moments [dict get $point $quantity] $parts $linear]
    dict set moments first_order [::abmis::model::first_order $slopes $ratios $members]
    dict set moments slopes [concat {*}[lmap group $groups slope $slopes ratio $ratios {list [dict get $group name] [expr {$slope * $ratio}]}]]
    dict set moments curvatures $curvatures
    return $moments
}

# The model on each copy's read-back shifts
proc ::abmis::sigma::predict {point groups nodes shifts copies quantity} {
    set linear [linear $point]
    set sums [lrepeat $copies 0.0]
    foreach group $groups {
        lassign [group_curve $point $group $nodes $quantity] - - curve
        set step [dict get $group sigma]
        set sign [expr {[dict exists $group sign] ? [dict get $group sign] : 1}]
        set n_ut [expr {[dict exists $group n_ut] ? [dict get $group n_ut] : 1.0}]
        set columns [lmap member [dict get $group members] {dict get $shifts $member}]
        for {set copy 0} {$copy < $copies} {incr copy} {
            set shift [::abmis::model::equivalent_shift [lmap column $columns {lindex $column $copy}] $sign $n_ut]
            lset sums $copy [expr {[lindex $sums $copy] + [::abmis::model::evaluate $curve [expr {$shift / $step}]]}]
        }
    }
    set nominal [dict get $point $quantity]
    if {$linear} {
        return [lmap sum $sums {expr {$nominal + $sum}}]
    }
    return [lmap sum $sums {expr {$nominal * exp($sum)}}]
}

# TABLES

proc ::abmis::sigma::axis_index {axis value label} {
    variable match
    foreach entry $axis index [range [llength $axis]] {
        if {abs($entry - $value) <= $match * abs($entry)} {
            return $index
        }
    }
    return -code error "abmis sigma: $label $value lies on no index of the sigma template ([join $axis {, }])"
}

# The 4 by 4 tables of every arc, edge and quantity from the template
# points, with the linear sigma, sigma of ln d, mean shift, first-order
# sigma, the largest group curvature, and the skewness where the rule
# holds, and each group's slope per sampling sigma and curvature per
# sampling sigma squared
proc ::abmis::sigma::tables {response nodes distributions limit} {
    set groups [dict get $response groups]
    set slews [dict get $response template slews]
    set loads [dict get $response template loads]
    set size [llength $slews]
    set entries [dict create]
    foreach point [dict get $response points] {
        if {[dict get $point role] ne "template"} {
            continue
        }
        set arc [dict get $point arc]
        set edge [dict get $point edge]
        set row [axis_index $slews [dict get $point slew] "$arc $edge slew"]
        set column [axis_index $loads [dict get $point load] "$arc $edge load"]
        foreach quantity [quantities $point] {
            set table [table_name $quantity $edge]
            if {[dict exists $entries $arc $table $row,$column]} {
                return -code error "abmis sigma: the response result holds $arc $table at slew index $row, load index $column twice"
            }
            set moments [point_moments $point $groups $nodes $distributions prediction $quantity]
            dict set moments linear [linear $point]
            dict set entries $arc $table $row,$column $moments
        }
    }

    set tables [dict create]
    dict for {arc by_table} $entries {
        dict for {table points} $by_table {
            set linear [dict get [lindex [dict values $points] 0] linear]
            set fields [expr {$linear ? {values mean_shift first_order curvature skewness} \
                : {values sigma_ln mean_shift first_order curvature skewness}}]
            set worst {}
            foreach field $fields {
                set grid {}
                for {set row 0} {$row < $size} {incr row} {
                    set line {}
                    for {set column 0} {$column < [llength $loads]} {incr column} {
                        if {![dict exists $points $row,$column]} {
                            return -code error [format "abmis sigma: the response result has no template point of %s %s at %.4g ns, %.4g fF" \
                                $arc $table [expr {1e9 * [lindex $slews $row]}] [expr {1e15 * [lindex $loads $column]}]]
                        }
                        set moments [dict get $points $row,$column]
                        switch -- $field {
                            values { lappend line [dict get $moments sigma] }
                            curvature {
                                set largest {}
                                foreach {name curvature} [dict get $moments curvatures] {
                                    if {$largest eq {} || $curvature > $largest} {
                                        set largest $curvature
                                        set group $name
                                    }
                                }
                                lappend line $largest
                                if {$worst eq {} || $largest > [lindex $worst 0]} {
                                    set worst [list $largest $group $row $column]
                                }
                            }
                            default { lappend line [dict get $moments $field] }
                        }
                    }
                    lappend grid $line
                }
                dict set tables $arc $table $field $grid
            }

            # Each group's slope and curvature
            foreach field {slopes curvatures} {
                foreach group $groups {
                    set name [dict get $group name]
                    dict set tables $arc $table $field $name [lmap row [range $size] {
                        lmap column [range [llength $loads]] {dict get $points $row,$column $field $name}
                    }]
                }
            }

            # Skewness rule. A disable delay adds its curves in d, where a
            # quadratic in normal draws has every moment, so the rule
            # leaves its skewness in.
            lassign $worst largest group row column
            if {!$linear && ![::abmis::model::skewness_rule [list $largest] $limit]} {
                dict unset tables $arc $table skewness
                dict set tables $arc $table skewness_reason [format "curvature %.4f of group %s at %.4g ns, %.4g fF is not below %.4f" \
                    $largest $group [expr {1e9 * [lindex $slews $row]}] [expr {1e15 * [lindex $loads $column]}] $limit]
            }
        }
    }
    return $tables
}

# GATES

# Sample sigma of the Monte Carlo, held to the model through the copies'
# read-back shifts
proc ::abmis::sigma::control_variate {measured predicted population} {
    ::abmis::stats::same_length $measured $predicted "control variate"
    set s_mc [::abmis::stats::sigma $measured]
    set s_draws [::abmis::stats::sigma $predicted]
    if {!($s_draws > 0)} {
        return -code error "abmis sigma: the model gives every copy the same value, so it is no control variate"
    }
    set mean_x [::math::statistics::mean $measured]
    set mean_y [::math::statistics::mean $predicted]
    set sum 0.0
    foreach x $measured y $predicted {
        set sum [expr {$sum + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set correlation [expr {$s_mc > 0 ? $sum / ([llength $measured] - 1) / ($s_mc * $s_draws) : 0.0}]
    return [dict create s_mc $s_mc s_draws $s_draws sigma_mc [expr {$s_mc * $population / $s_draws}] correlation $correlation]
}

proc ::abmis::sigma::within {ratio bound} {
    return [expr {abs($ratio - 1.0) <= $bound}]
}

# WRITTEN VALUES

# The NLDM delay or transition that the cell's Liberty holds at a point,
# by bilinear interpolation in its index values as OpenSTA reads it
proc ::abmis::sigma::written_value {corner cell arc quantity edge slew load} {
    set result [::abmis::nldm::load_result $corner $cell]
    set table [expr {$quantity eq "delay" ? "cell_$edge" : "${edge}_transition"}]
    foreach entry [dict get $result arcs] {
        if {[::abmis::nldm::arc_name $entry] ne $arc} {
            continue
        }
        if {![dict exists $entry tables $table values]} {
            return -code error "abmis sigma: the NLDM result of $cell at $corner has no $table table of $arc"
        }
        return [::abmis::model::interpolate [::abmis::nldm::table_slews $result [dict get $entry tables $table]] [dict get $result loads] \
            [dict get $entry tables $table values] $slew $load]
    }
    return -code error "abmis sigma: the NLDM result of $cell at $corner has no arc $arc"
}

# Sigma of ln(d) of a log-normal delay of median d0 and standard deviation
# sigma, from sigma = d0 exp(s^2/2) sqrt(exp(s^2) - 1), a quadratic in
# exp(s^2)
proc ::abmis::sigma::lognormal_sigma {sigma median} {
    if {![string is double -strict $sigma] || ![string is double -strict $median] || !($sigma >= 0) || !($median > 0)} {
        return -code error "abmis sigma: a log-normal needs a sigma of 0 or more and a median above 0, not $sigma and $median"
    }
    set ratio [expr {$sigma / $median}]
    return [expr {sqrt(log((1.0 + sqrt(1.0 + 4.0 * $ratio * $ratio)) / 2.0))}]
}

# Arc gate on the delay and, unless it is empty, on ln(delay)
proc ::abmis::sigma::arc_passed {ratio ratio_ln bound} {
    finite [list $ratio $bound] "arc gate"
    if {$ratio_ln ne {}} {
        finite [list $ratio_ln] "arc gate"
        return [expr {[within $ratio $bound] && [within $ratio_ln $bound]}]
    }
    return [within $ratio $bound]
}

# Class gate on the mean of ln(written/sigma_MC) over the class's arcs,
# with the arc furthest from one in ln
proc ::abmis::sigma::class_gate {arcs bound} {
    if {![llength $arcs]} {
        return -code error "abmis sigma: a class gate over no arcs"
    }
    set sum 0.0
    set worst {}
    foreach arc $arcs {
        set ratio [dict get $arc ratio]
        ::abmis::stats::positive [list $ratio] "class gate ratio of [dict get $arc arc]"
        set distance [expr {abs(log($ratio))}]
        set sum [expr {$sum + log($ratio)}]
        if {$worst eq {} || $distance > [lindex $worst 0]} {
            set worst [list $distance $arc]
        }
    }
    set mean [expr {$sum / [llength $arcs]}]
    set limit [expr {log(1.0 + $bound)}]
    set arc [lindex $worst 1]
    return [dict create mean_ln $mean limit $limit passed [expr {abs($mean) <= $limit}] arcs [llength $arcs] \
        worst [dict create arc [dict get $arc arc] edge [dict get $arc edge] quantity [dict get $arc quantity] ratio [dict get $arc ratio]]]
}

# One sigma of an arc's ratio from method A's sigma at its pair count, the
# truth bench's at its device count, and the control variate's from the
# copy-by-copy correlation, since sigma_MC varies as s_MC/s_draws
proc ::abmis::sigma::noise_budget {pairs devices correlations copies bound} {
    set method_a [expr {1.0 / sqrt(2.0 * ($pairs - 1))}]
    set truth [expr {1.0 / sqrt(2.0 * ($devices - 1))}]
    set control 0.0
    foreach correlation $correlations {
        set control [expr {max($control, sqrt(max(0.0, 1.0 - $correlation ** 2) / ($copies - 1)))}]
    }
    set total [expr {sqrt($method_a ** 2 + $truth ** 2 + $control ** 2)}]
    return [dict create pairs $pairs devices $devices method_a $method_a truth $truth control $control total $total \
        margin [expr {$bound / $total}]]
}

# Least pair count of method A's cell runs and least device count of the
# truth bench over the cell's group sizes
proc ::abmis::sigma::sample_counts {groups} {
    set runs [dict get [::abmis::methoda::load_result] runs]
    set truth [::abmis::truth::load_result]
    set pairs {}
    set devices {}
    foreach group $groups {
        set size [list [dict get $group device] [dict get $group width] [dict get $group length]]
        set found {}
        dict for {run entry} $runs {
            if {[dict get $entry kind] eq "cell" && [same_size $entry $size]} {
                set found [dict get $entry pairs]
            }
        }
        if {$found eq {}} {
            return -code error "abmis sigma: method A has no cell run of [join $size { }]"
        }
        lappend pairs $found
        set found {}
        dict for {job entry} $truth {
            if {[same_size $entry $size]} {
                set found [dict get $entry count]
            }
        }
        if {$found eq {}} {
            return -code error "abmis sigma: the truth bench has no devices of [join $size { }]"
        }
        lappend devices $found
    }
    return [list [tcl::mathfunc::min {*}$pairs] [tcl::mathfunc::min {*}$devices]]
}

proc ::abmis::sigma::same_size {entry size} {
    lassign $size device width length
    return [expr {[dict get $entry device] eq $device && abs([dict get $entry width] - $width) < 1e-9
        && abs([dict get $entry length] - $length) < 1e-9}]
}

# VALIDATION POINTS

proc ::abmis::sigma::find_point {points arc edge slew load} {
    variable match
    foreach point $points {
        if {[dict get $point arc] eq $arc && [dict get $point edge] eq $edge
                && ($slew eq {} || (abs([dict get $point slew] - $slew) <= $match * abs($slew)
                && abs([dict get $point load] - $load) <= $match * abs($load)))} {
            return $point
        }
    }
    return {}
}

# The response and direct points of every validation point
proc ::abmis::sigma::match_points {validations response direct} {
    variable gate_classes
    foreach point [dict get $direct points] {
        if {[find_point $validations [dict get $point arc] [dict get $point edge] {} {}] eq {}} {
            return -code error "abmis sigma: the direct result holds [dict get $point arc] [dict get $point edge], which has no validation point"
        }
    }
    set matched {}
    foreach validation $validations {
        require $validation {arc edge slew load kind class} "a validation point"
        set arc [dict get $validation arc]
        set edge [dict get $validation edge]
        set slew [dict get $validation slew]
        set load [dict get $validation load]
        set where [format "%s %s at %.4g ns, %.4g fF" $arc $edge [expr {1e9 * $slew}] [expr {1e15 * $load}]]
        if {![dict exists $gate_classes [dict get $validation class]]} {
            return -code error "abmis sigma: validation point $where has class [dict get $validation class], not one of [join [dict keys $gate_classes] {, }]"
        }
        set point [find_point [dict get $response points] $arc $edge $slew $load]
        if {$point eq {}} {
            return -code error "abmis sigma: the response result has no point of $where"
        }
        set measured [find_point [dict get $direct points] $arc $edge {} {}]
        if {$measured eq {}} {
            return -code error "abmis sigma: the direct result has no point of $arc $edge"
        }
        if {[find_point [list $measured] $arc $edge $slew $load] eq {}} {
            return -code error [format "abmis sigma: the direct result runs %s %s at %.4g ns, %.4g fF, not at its validation point" $arc $edge \
                [expr {1e9 * [dict get $measured slew]}] [expr {1e15 * [dict get $measured load]}]]
        }
        lappend matched [list $validation $point $measured]
    }
    return $matched
}

# Every quantity of one arc at its validation point against the direct
# Monte Carlo
proc ::abmis::sigma::judge_arc {validation point measured_point response copies tables nodes distributions bound level} {
    set arc [dict get $validation arc]
    set edge [dict get $validation edge]
    set slew [dict get $validation slew]
    set load [dict get $validation load]
    set class [dict get $validation class]
    set groups [dict get $response groups]
    set slews [dict get $response template slews]
    set loads [dict get $response template loads]
    set entries {}
    foreach quantity [quantities $point] {
        set table [table_name $quantity $edge]
        if {![dict exists $tables $arc $table]} {
            return -code error "abmis sigma: no $table table of $arc from the template points"
        }
        set linear [linear $point]
        set nominal [dict get $point $quantity]
        set measured [dict get $measured_point ${quantity}s]
        set predicted [predict $point $groups $nodes [dict get $measured_point shifts] $copies $quantity]
        set truth [point_moments $point $groups $nodes $distributions truth $quantity]
        set written [::abmis::model::interpolate $slews $loads [dict get $tables $arc $table values] $slew $load]
        set cv [control_variate $measured $predicted [dict get $truth sigma]]
        lassign [::abmis::stats::sigma_interval [dict get $cv s_mc] $copies $level] low high
        set mean_measured [::math::statistics::mean $measured]
        set entry [dict create arc $arc edge $edge class $class gate_class [gate_class $class $quantity] \
            quantity $quantity table $table kind [dict get $validation kind] slew $slew load $load nominal $nominal \
            written $written sigma_truth [dict get $truth sigma] sigma_mc [dict get $cv sigma_mc] \
            s_mc [dict get $cv s_mc] s_mc_low $low s_mc_high $high s_draws [dict get $cv s_draws] \
            correlation [dict get $cv correlation] ratio [expr {$written / [dict get $cv sigma_mc]}] ratio_ln {} \
            mean_shift [::abmis::model::interpolate $slews $loads [dict get $tables $arc $table mean_shift] $slew $load] \
            mean_shift_mc [expr {$mean_measured - $nominal}] \
            mean_shift_cv [expr {$mean_measured - [::math::statistics::mean $predicted] + [dict get $truth mean_shift]}]]

        # Control variate in ln(delay). The Liberty holds no sigma of
        # ln(delay), so the written one is the log-normal's whose median is
        # the NLDM table's value and whose sigma is the ocv table's.
        if {!$linear} {
            set median [written_value [dict get $response corner] [dict get $response cell] $arc $quantity $edge $slew $load]
            set written_ln [lognormal_sigma $written $median]
            set cv_ln [control_variate [lmap value $measured {expr {log($value)}}] [lmap value $predicted {expr {log($value)}}] \
                [dict get $truth sigma_ln]]
            dict set entry written_ln $written_ln
            dict set entry written_median $median
            dict set entry sigma_truth_ln [dict get $truth sigma_ln]
            dict set entry sigma_mc_ln [dict get $cv_ln sigma_mc]
            dict set entry s_mc_ln [dict get $cv_ln s_mc]
            dict set entry s_draws_ln [dict get $cv_ln s_draws]
            dict set entry correlation_ln [dict get $cv_ln correlation]
            dict set entry ratio_ln [expr {$written_ln / [dict get $cv_ln sigma_mc]}]
        }
        dict set entry passed [arc_passed [dict get $entry ratio] [dict get $entry ratio_ln] $bound]
        lappend entries $entry
    }
    return $entries
}

proc ::abmis::sigma::gate_class {class quantity} {
    variable gate_classes
    set classes [dict get $gate_classes $class]
    return [expr {[dict exists $classes $quantity] ? [dict get $classes $quantity] : {}}]
}

# Arcs that missed, each with the ocv tables of its edge that the Liberty
# writer leaves out
proc ::abmis::sigma::missed_arcs {arcs} {
    set missed [dict create]
    set tables [dict create]
    set ratios [dict create]
    foreach entry $arcs {
        set key [list [dict get $entry arc] [dict get $entry edge]]
        dict lappend tables $key [dict get $entry table]
        dict set ratios $key [dict get $entry quantity] [dict create ratio [dict get $entry ratio] ratio_ln [dict get $entry ratio_ln]]
        if {![dict get $entry passed]} {
            dict set missed $key 1
        }
    }
    return [lmap key [dict keys $missed] {
        lassign $key arc edge
        dict create arc $arc edge $edge tables [dict get $tables $key] ratios [dict get $ratios $key]
    }]
}

# ANALYSIS STAGE

proc ::abmis::sigma::analyse {cell corner {settings {}}} {
    ::abmis::session::ready {}
    if {$settings eq {}} {
        set settings [settings]
    }
    set entry [::abmis::config::corner $corner]
    if {![dict exists $entry sigma] || ![dict get $entry sigma]} {
        return -code error "abmis sigma: corner $corner has no sigma tables (config/corners.tcl sets sigma 0)"
    }
    ::abmis::config::cell $cell
    set response [load_input response $corner $cell]
    check_response $response
    set nodes [curve_nodes [dict get $response nodes]]
    set groups [dict get $response groups]
    set direct [load_input direct $corner $cell]
    check_direct $direct $groups
    set copies [dict get $direct copies]
    set level [dict get $settings gate_level]
    set bound [::abmis::stats::gate_bound $copies $level]
    set matched [match_points [::abmis::response::validation_points $corner $cell] $response $direct]
    lassign [sample_counts $groups] pairs devices
    set here [::abmis::session::claim sigma $corner/$cell]
    file delete [result_file $corner $cell]

    # Tables from the draws
    set distributions [distributions $groups $settings]
    set tables [tables $response $nodes $distributions [dict get $settings curvature_limit]]

    # Arc gate
    set arcs {}
    foreach match $matched {
        lassign $match validation point measured
        lappend arcs {*}[judge_arc $validation $point $measured $response $copies $tables $nodes $distributions $bound $level]
    }

    # Class gate and noise budget
    set classes [dict create]
    set by_class [dict create]
    foreach arc $arcs {
        if {[dict get $arc gate_class] ne {}} {
            dict lappend by_class [dict get $arc gate_class] $arc
        }
    }
    set failures {}
    dict for {class entries} $by_class {
        set gate [class_gate $entries $bound]
        dict set gate noise [noise_budget $pairs $devices [lmap arc $entries {dict get $arc correlation}] $copies $bound]
        dict set classes $class $gate
        if {![dict get $gate passed]} {
            lappend failures [format "class %s: mean ln(written/sigma_MC) %+.4f over %d arcs lies outside +-%.4f" $class \
                [dict get $gate mean_ln] [dict get $gate arcs] [dict get $gate limit]]
        }
    }

    set result [dict create cell $cell corner $corner vdd [dict get $response vdd] template [dict get $response template] \
        bound $bound level $level copies $copies draws [dict get $settings draws] seed [dict get $settings seed] \
        bin_width $::abmis::model::bin_width curvature_limit [dict get $settings curvature_limit] \
        groups [lmap group $groups {
            dict create name [dict get $group name] device [dict get $group device] width [dict get $group width] \
                length [dict get $group length] members [dict get $group members] step [dict get $group sigma] \
                prediction [expr {[dict get $distributions [dict get $group name] prediction ratio] * [dict get $group sigma]}] \
                truth [expr {[dict get $distributions [dict get $group name] truth ratio] * [dict get $group sigma]}]
        }] \
        tables $tables arcs $arcs classes $classes missed [missed_arcs $arcs]]
    if {[llength $failures]} {
        return -code error -errorcode [list ABMIS CHECKS $result] "abmis sigma: [join $failures {; }]"
    }
    ::abmis::publish [result_file $corner $cell] "[list set result $result]\n"
    ::abmis::session::complete $here
    return $result
}
