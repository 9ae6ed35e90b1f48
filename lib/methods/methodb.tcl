namespace eval ::abmis::methodb {
    namespace path ::abmis
    namespace export sizings jobs run_structures analyse load_result input_offsets
}

# SETTINGS

proc ::abmis::methodb::settings {} {
    return [::abmis::config::load methodb]
}

# Smallest and largest by area
proc ::abmis::methodb::end_sizes {device settings} {
    set set [::abmis::config::value devices device_set]
    if {[dict exists $set $device]} {
        set sizes [dict get $set $device sizes]
        set setting "its sizes in config/devices.tcl"
    } elseif {[dict exists $settings partner_sizes $device]} {
        set sizes [dict get $settings partner_sizes $device]
        set setting "partner_sizes in config/methodb.tcl"
    } else {
        return -code error "abmis: method B: $device is neither in the device set nor a partner with sizes"
    }
    if {![llength $sizes]} {
        return -code error "abmis: method B: $device has no size to choose from; check $setting"
    }
    foreach size $sizes {
        if {[llength $size] != 2 || [catch {::abmis::finite $size size}] || [lindex $size 0] <= 0 || [lindex $size 1] <= 0} {
            return -code error "abmis: method B: $device size '$size' is not a positive width and length; check $setting"
        }
    }
    set sorted [lsort -real -index 0 [lmap size $sizes {list [expr {[lindex $size 0] * [lindex $size 1]}] $size}]]
    return [list [lindex $sorted 0 1] [lindex $sorted end 1]]
}

proc ::abmis::methodb::rating {device} {
    set set [::abmis::config::value devices device_set]
    if {![dict exists $set $device]} {
        return -code error "abmis: method B: $device has no rated supply in the device set"
    }
    return [dict get $set $device rating]
}

# Four sizings a structure
proc ::abmis::methodb::sizings {} {
    set settings [settings]
    set result {}
    dict for {structure devices} [dict get $settings structures] {
        set n [dict get $devices n]
        set p [dict get $devices p]
        lassign [end_sizes $n $settings] n_small n_large
        lassign [end_sizes $p $settings] p_small p_large
        foreach {n_name n_size} [list ns $n_small nl $n_large] {
            foreach {p_name p_size} [list ps $p_small pl $p_large] {
                lappend result [dict create structure $structure sizing ${n_name}_$p_name name ${structure}_${n_name}_$p_name \
                    n $n p $p n_size $n_size p_size $p_size rating [rating $n]]
            }
        }
    }
    return $result
}

# Structure devices for thresholds
proc ::abmis::methodb::threshold_devices {} {
    set devices [dict create]
    foreach sizing [sizings] {
        foreach {type key} {n n p p} {
            set device [dict get $sizing $key]
            set size [dict get $sizing ${key}_size]
            if {![dict exists $devices $device]} {
                dict set devices $device [dict create type $type sizes {}]
            }
            if {$size ni [dict get $devices $device sizes]} {
                dict set devices $device sizes [linsert [dict get $devices $device sizes] end $size]
            }
        }
    }
    return [dict map {device spec} $devices {
        dict set spec sizes [lsort -real -index 0 [dict get $spec sizes]]
    }]
}

# JOBS

# A job's position in this list is its seed index.
proc ::abmis::methodb::jobs {} {
    set settings [settings]
    set per [dict get $settings session_structures]
    set total [dict get $settings samples]
    set jobs [list [dict create name thresholds kind thresholds]]
    foreach structure [dict keys [dict get $settings structures]] {
        lappend jobs [dict create name nominal_$structure kind nominal structure $structure] \
            [dict create name transfer_$structure kind transfer structure $structure]
    }
    foreach sizing [sizings] {
        set parts [expr {($total + $per - 1) / $per}]
        for {set part 0} {$part < $parts} {incr part} {
            lappend jobs [dict merge $sizing [dict create name [dict get $sizing name]_$part kind samples \
                samples [expr {min($per, $total - $part * $per)}] run [dict get $sizing name]]]
        }
    }
    return $jobs
}

# DECKS

# Two inverters of a structure
proc ::abmis::methodb::structure_lines {tag sizing n_width} {
    lassign [dict get $sizing n_size] width length
    lassign [dict get $sizing p_size] p_width p_length
    set n [dict get $sizing n]
    set p [dict get $sizing p]
    return [list \
        "xn1_$tag v1_$tag v1_$tag 0 0 sky130_fd_pr__$n w=$width l=$length" \
        "xp1_$tag v1_$tag v1_$tag vdd vdd sky130_fd_pr__$p w=$p_width l=$p_length" \
        "xn2_$tag v2_$tag v1_$tag 0 0 sky130_fd_pr__$n w=$n_width l=$length" \
        "xp2_$tag v2_$tag v1_$tag vdd vdd sky130_fd_pr__$p w=$p_width l=$p_length"]
}

# Supply sweep from threshold sum
proc ::abmis::methodb::supplies {sizing thresholds settings} {
    set rating [dict get $sizing rating]
    set step [dict get $settings supply_steps $rating]
    set sum [threshold_sum $sizing $thresholds]
    set low [expr {$step * ceil($sum / $step - 1e-9)}]
    if {$low >= $rating} {
        return -code error "abmis: method B [dict get $sizing name]: the threshold sum $sum V is not below the rated $rating V"
    }
    return [list [::abmis::deck::number $low] [::abmis::deck::number $rating] $step \
        [expr {int(round(($rating - $low) / $step)) + 1}]]
}

proc ::abmis::methodb::threshold_sum {sizing thresholds} {
    set sum 0.0
    foreach key {n p} {
        lassign [dict get $sizing ${key}_size] width length
        set threshold [::abmis::threshold::lookup $thresholds [dict get $sizing $key] $width $length]
        if {$threshold eq {}} {
            return -code error "abmis: method B: no threshold of [dict get $sizing $key] $width/$length"
        }
        set sum [expr {$sum + $threshold}]
    }
    return $sum
}

proc ::abmis::methodb::samples_deck {kit job seed thresholds settings} {
    lassign [supplies $job $thresholds $settings] low high step
    set count [dict get $job samples]
    set lines {}
    set vectors {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines {*}[structure_lines $index $job [lindex [dict get $job n_size] 0]]
        lappend vectors v(v1_$index) v(v2_$index)
    }
    set fields [::abmis::deck::header $kit statistical $seed 25]
    foreach key {n p} {
        lassign [dict get $job ${key}_size] width length
        dict set fields $key [dict get $job $key]
        dict set fields ${key}_width $width
        dict set fields ${key}_length $length
    }
    dict set fields count $count
    dict set fields low $low
    dict set fields high $high
    dict set fields step $step
    dict set fields structures [join $lines \n]
    dict set fields writes [join [::abmis::session::write_lines samples $vectors] \n]
    return [list [::abmis::deck::fill structure $fields] [expr {4 * $count}]]
}

# Copies of one sizing in its nominal bench, the vectors the deck writes
# for them in order, and the operating-point terms among those vectors
proc ::abmis::methodb::nominal_vectors {index sizing} {
    set tags [list ${index}_nominal]
    foreach device {n1 p1 n2 p2} {
        lappend tags ${index}_${device}_plus ${index}_${device}_minus
    }
    set vectors {}
    foreach tag $tags {
        lappend vectors v(v1_$tag) v(v2_$tag)
    }
    set terms {}
    foreach device {n2 p2} {
        set inner [::abmis::deck::inner x${device}_${index}_nominal [dict get $sizing [string index $device 0]]]
        foreach quantity {gm gds} {
            lappend vectors "$inner\[$quantity\]"
            lappend terms ${device}_$quantity "$inner\[$quantity\]"
        }
    }
    return [list $tags $vectors $terms]
}

# Keep the stepped delvto values in the const plot, the one plot that
# destroy all leaves. The transfer copies get a session of their own, so
# the fine input sweep solves only them.
proc ::abmis::methodb::nominal_deck {kit structure sizings seed thresholds settings part} {
    set step [dict get $settings weight_step]
    set lines {}
    set transfer {}
    set saved {}
    set bases {}
    set alters {}
    set runs {}
    foreach sizing $sizings index [range [llength $sizings]] {
        set n [dict get $sizing n]
        set p [dict get $sizing p]
        lassign [supplies $sizing $thresholds $settings] low high supply_step
        lassign [nominal_vectors $index $sizing] tags vectors
        foreach tag $tags {
            lappend lines {*}[structure_lines $tag $sizing [lindex [dict get $sizing n_size] 0]]
        }
        lappend saved {*}$vectors
        foreach device {n1 p1 n2 p2} {
            set model [expr {[string index $device 0] eq "n" ? $n : $p}]
            foreach sign {plus minus} operator {+ -} {
                set inner "[::abmis::deck::inner x${device}_${index}_${device}_$sign $model]\[delvto\]"
                lappend bases "let step_${index}_${device}_$sign = $inner $operator $step"
                lappend alters "alter $inner = step_${index}_${device}_$sign"
            }
        }
        lassign [dict get $sizing n_size] width length
        lassign [dict get $sizing p_size] p_width p_length
        lappend transfer "xtn_$index out_$index in 0 0 sky130_fd_pr__$n w=$width l=$length" \
            "xtp_$index out_$index in vdd vdd sky130_fd_pr__$p w=$p_width l=$p_length"
        lappend saved v(out_$index)
        dict set sweeps $index [list $low $high $supply_step $vectors]
    }

    set rating [dict get [lindex $sizings 0] rating]
    set fields [::abmis::deck::header $kit nominal $seed 25]
    dict set fields structure $structure
    dict set fields high $rating
    if {$part eq "nominal"} {
        set runs [list op "setplot const" {*}$bases "destroy all" {*}$alters]
        foreach index [range [llength $sizings]] {
            lassign [dict get $sweeps $index] low high supply_step vectors
            lappend runs "dc vsupply $low $high $supply_step" {*}[::abmis::session::write_lines nominal_$index $vectors] "destroy all"
        }
        dict set fields structures [join $lines \n]
        dict set fields transfer {}
        dict set fields saved [join $saved]
        dict set fields runs [join $runs \n]
        return [list [::abmis::deck::fill structure_nominal $fields] [llength $lines]]
    }

    # Transfer session
    set input_step [dict get $settings input_steps $rating]
    set runs {}
    foreach index [range [llength $sizings]] {
        lassign [dict get $sweeps $index] low high supply_step
        foreach supply [supply_points $low $high $supply_step] point [range [llength [supply_points $low $high $supply_step]]] {
            lappend runs "alter vsupply dc = $supply" "dc vin 0 $supply $input_step" "wrdata transfer_${index}_$point.txt v(out_$index)" "destroy all"
        }
    }
    dict set fields structures {}
    dict set fields transfer [join $transfer \n]
    dict set fields saved [join [lmap index [range [llength $sizings]] {string cat v(out_$index)}]]
    dict set fields runs [join $runs \n]
    return [list [::abmis::deck::fill structure_nominal $fields] [llength $transfer]]
}

proc ::abmis::methodb::supply_points {low high step} {
    set count [expr {int(round(($high - $low) / $step)) + 1}]
    return [lmap point [range $count] {::abmis::deck::number [expr {$low + $point * $step}]}]
}

# SESSIONS

proc ::abmis::methodb::thresholds_file {} {
    return [file join $::abmis::root build methodb thresholds.tcl]
}

proc ::abmis::methodb::load_thresholds {} {
    return [::abmis::config::read_result [thresholds_file] thresholds "method B thresholds" structures]
}

# Run method B jobs
proc ::abmis::methodb::run_structures {kit names} {
    ::abmis::session::ready ngspice
    set settings [settings]
    set all [jobs]
    set all_names [lmap job $all {dict get $job name}]
    if {![llength $names]} {
        set names $all_names
    }
    foreach name $names {
        if {$name ni $all_names} {
            return -code error "abmis: method B has no job $name"
        }
    }
    set devices [threshold_devices]
    ::abmis::kit::check_sizes $kit $devices
    set folders [::abmis::session::claim_units methodb $names]

    # Run the threshold bench first when named, since every supply sweep
    # starts from its threshold sums.
    set position [lsearch -exact $names thresholds]
    if {$position >= 0} {
        set here [lindex $folders $position]
        file delete [thresholds_file]
        set thresholds [::abmis::threshold::measure $kit $devices methodb thresholds/session]
        ::abmis::publish [thresholds_file] "[list set thresholds $thresholds]\n"
        ::abmis::session::print_minutes $here "method B thresholds"
        ::abmis::session::complete $here
        set folders [lreplace $folders $position $position]
        set names [lreplace $names $position $position]
    }
    set thresholds [load_thresholds]

    # Run the other jobs
    set sessions {}
    foreach name $names {
        set index [lsearch -exact $all_names $name]
        set job [lindex $all $index]
        set seed [::abmis::session::seed methodb $index]
        switch -- [dict get $job kind] {
            nominal - transfer {
                set structure [dict get $job structure]
                set members [lsearch -all -inline -index 1 [lmap sizing [sizings] {list $sizing [dict get $sizing structure]}] $structure]
                lassign [nominal_deck $kit $structure [lmap member $members {lindex $member 0}] $seed $thresholds \
                    $settings [dict get $job kind]] deck transistors
            }
            samples {
                lassign [samples_deck $kit $job $seed $thresholds $settings] deck transistors
            }
        }
        lappend sessions [list methodb $name/session $deck $transistors]
    }
    ::abmis::session::run_many $sessions [::abmis::session::width]
    foreach folder $folders name $names {
        ::abmis::session::print_minutes $folder "method B $name"
        ::abmis::session::complete $folder
    }
}

# Supplies shown in the report
proc ::abmis::methodb::report_points {points spacing} {
    set kept {}
    set last {}
    foreach point $points index [::abmis::range [llength $points]] {
        set supply [dict get $point supply]
        if {$index == 0 || $index == [llength $points] - 1 || $last eq {} || $supply >= $last + $spacing - 1e-9} {
            lappend kept $point
            set last $supply
        }
    }
    return $kept
}

# READING

proc ::abmis::methodb::session_folder {name} {
    set unit [::abmis::session::folder methodb $name]
    if {![file exists [file join $unit complete]]} {
        return -code error "abmis: method B job $name has no complete run (looked for $unit/complete); run abmis structures $name"
    }
    return [file join $unit session]
}

# Read sample V1 and V2
proc ::abmis::methodb::read_samples {run thresholds settings} {
    set v1 {}
    set v2 {}
    set supplies {}
    foreach job [jobs] {
        if {[dict get $job kind] ne "samples" || [dict get $job run] ne $run} {
            continue
        }
        set name [dict get $job name]
        lassign [supplies $job $thresholds $settings] low high step count
        set vectors {}
        for {set index 0} {$index < [dict get $job samples]} {incr index} {
            lappend vectors v(v1_$index) v(v2_$index)
        }
        set columns [::abmis::session::read_sweep methodb/$name [session_folder $name] samples $vectors $count]
        if {$supplies eq {}} {
            set supplies [dict get $columns v-sweep]
        } elseif {[dict get $columns v-sweep] ne $supplies} {
            return -code error "abmis: method B run $run: parts have different supply scales"
        }
        for {set index 0} {$index < [dict get $job samples]} {incr index} {
            lappend v1 [dict get $columns v(v1_$index)]
            lappend v2 [dict get $columns v(v2_$index)]
        }
    }
    if {![llength $v1]} {
        return -code error "abmis: method B has no run $run"
    }
    return [dict create supplies $supplies v1 $v1 v2 $v2]
}

# Read the nominal bench
proc ::abmis::methodb::read_nominal {structure index sizing thresholds settings} {
    set name nominal_$structure
    lassign [supplies $sizing $thresholds $settings] low high step count
    lassign [nominal_vectors $index $sizing] tags vectors terms
    set columns [::abmis::session::read_sweep methodb/$name [session_folder $name] nominal_$index $vectors $count]
    set result [dict create supplies [dict get $columns v-sweep] \
        v1 [dict get $columns v(v1_${index}_nominal)] v2 [dict get $columns v(v2_${index}_nominal)]]
    foreach {key vector} $terms {
        dict set result $key [dict get $columns $vector]
    }
    set step [dict get $settings weight_step]
    foreach device {n1 p1 n2 p2} {
        set plus ${index}_${device}_plus
        set minus ${index}_${device}_minus
        dict set result weight_$device [lmap up [dict get $columns v(v1_$plus)] down [dict get $columns v(v1_$minus)] {
            expr {abs($up - $down) / (2.0 * $step)}
        }]
        dict set result output_$device [lmap up_1 [dict get $columns v(v1_$plus)] up_2 [dict get $columns v(v2_$plus)] \
                down_1 [dict get $columns v(v1_$minus)] down_2 [dict get $columns v(v2_$minus)] {
            expr {abs(($up_2 - $up_1) - ($down_2 - $down_1)) / (2.0 * $step)}
        }]
    }
    return $result
}

# Read the transfer curves
proc ::abmis::methodb::read_transfer {structure index sizing thresholds settings} {
    set name transfer_$structure
    set here [session_folder $name]
    lassign [supplies $sizing $thresholds $settings] low high step count
    set input_step [dict get $settings input_steps [dict get $sizing rating]]
    set curves {}
    foreach supply [supply_points $low $high $step] point [range $count] {
        set rows [expr {int(round($supply / $input_step)) + 1}]
        set table [::abmis::session::read_table methodb/$name [file join $here transfer_${index}_$point.txt] -columns 1 -rows $rows]
        lappend curves [list [::abmis::session::column $table v-sweep] [::abmis::session::column $table v(out_$index)]]
    }
    return $curves
}

# TRANSFER CURVE

# Fixed point V* and gain AV
proc ::abmis::methodb::fixed_point {inputs outputs} {
    set count [llength $inputs]
    if {$count < 4 || [llength $outputs] != $count} {
        return -code error "abmis: method B: a transfer curve of [llength $inputs] inputs and [llength $outputs] outputs"
    }
    set found -1
    for {set index 1} {$index < $count - 2} {incr index} {
        set here [expr {[lindex $outputs $index] - [lindex $inputs $index]}]
        set next [expr {[lindex $outputs $index+1] - [lindex $inputs $index+1]}]
        if {$here >= 0 && $next < 0} {
            set found $index
            break
        }
    }
    if {$found < 0} {
        return -code error "abmis: method B: the transfer curve never crosses its input inside the sweep"
    }
    set here [expr {[lindex $outputs $found] - [lindex $inputs $found]}]
    set next [expr {[lindex $outputs $found+1] - [lindex $inputs $found+1]}]
    set share [expr {$here / ($here - $next)}]
    set fixed [expr {[lindex $inputs $found] + $share * ([lindex $inputs $found+1] - [lindex $inputs $found])}]

    # Newton on the local cubic
    set xs [lrange $inputs $found-1 $found+2]
    set ys [lrange $outputs $found-1 $found+2]
    for {set step 0} {$step < 20} {incr step} {
        set slope [cubic_slope $xs $ys $fixed]
        set move [expr {([cubic_value $xs $ys $fixed] - $fixed) / ($slope - 1.0)}]
        set fixed [expr {min(max($fixed - $move, [lindex $inputs $found]), [lindex $inputs $found+1])}]
        if {abs($move) < 1e-15} {
            break
        }
    }
    return [dict create fixed $fixed gain [cubic_slope $xs $ys $fixed]]
}

# Lagrange cubic value
proc ::abmis::methodb::cubic_value {xs ys x} {
    set value 0.0
    foreach i {0 1 2 3} {
        set product [lindex $ys $i]
        foreach m {0 1 2 3} {
            if {$m != $i} {
                set product [expr {$product * ($x - [lindex $xs $m]) / ([lindex $xs $i] - [lindex $xs $m])}]
            }
        }
        set value [expr {$value + $product}]
    }
    return $value
}

# Take the slope from the cubic, since near the fixed point the gain changes
# within a few input steps and a central difference reads several percent low.
proc ::abmis::methodb::cubic_slope {xs ys x} {
    set slope 0.0
    foreach i {0 1 2 3} {
        set sum 0.0
        foreach k {0 1 2 3} {
            if {$k == $i} {
                continue
            }
            set product [expr {1.0 / ([lindex $xs $i] - [lindex $xs $k])}]
            foreach m {0 1 2 3} {
                if {$m != $i && $m != $k} {
                    set product [expr {$product * ($x - [lindex $xs $m]) / ([lindex $xs $i] - [lindex $xs $m])}]
                }
            }
            set sum [expr {$sum + $product}]
        }
        set slope [expr {$slope + [lindex $ys $i] * $sum}]
    }
    return $slope
}

# Falling curve reversed for lookup
proc ::abmis::methodb::referral_curve {inputs outputs low high} {
    set kept_outputs {}
    set kept_inputs {}
    foreach input $inputs output $outputs {
        if {$output >= $low && $output <= $high} {
            if {[llength $kept_outputs] && $output >= [lindex $kept_outputs end]} {
                return -code error "abmis: method B: the transfer curve does not fall at input $input between [format %.4g $low] and [format %.4g $high] V"
            }
            lappend kept_outputs $output
            lappend kept_inputs $input
        }
    }
    if {[llength $kept_outputs] < 2} {
        return -code error "abmis: method B: the transfer curve holds [llength $kept_outputs] points between [format %.4g $low] and [format %.4g $high] V"
    }
    return [list [lreverse $kept_outputs] [lreverse $kept_inputs]]
}

# Clamp a censoring bound past the curve to its end, which gives a weaker
# bound on the same side that still holds.
proc ::abmis::methodb::refer {curve output {clamp 0}} {
    lassign $curve outputs inputs
    if {$clamp} {
        set output [expr {min(max($output, [lindex $outputs 0]), [lindex $outputs end])}]
    }
    if {$output < [lindex $outputs 0] || $output > [lindex $outputs end]} {
        return -code error "abmis: method B: output [format %.6g $output] V lies outside the referral curve,\
            [format %.6g [lindex $outputs 0]] to [format %.6g [lindex $outputs end]] V"
    }
    set upper [lsearch -bisect -real $outputs $output]
    if {$upper >= [llength $outputs] - 1} {
        return [lindex $inputs end]
    }
    set low [lindex $outputs $upper]
    set high [lindex $outputs $upper+1]
    set share [expr {($output - $low) / ($high - $low)}]
    return [expr {[lindex $inputs $upper] + $share * ([lindex $inputs $upper+1] - [lindex $inputs $upper])}]
}

# ESTIMATES AT ONE SUPPLY

# Refer each dV to stage two's input through dV = g(V* + u) - V*. A sample
# within rail_share of a rail is censored at the window edge, and a high V2
# bounds u from above because the curve falls.
proc ::abmis::methodb::input_offsets {supply v1s v2s curve fixed settings} {
    set share [dict get $settings rail_share]
    set low [expr {$share * $supply}]
    set high [expr {(1.0 - $share) * $supply}]
    set observations {}
    foreach v1 $v1s v2 $v2s {
        if {$v2 > $high} {
            lappend observations [list below [expr {[refer $curve [expr {$high - $v1 + $fixed}] 1] - $fixed}]]
        } elseif {$v2 < $low} {
            lappend observations [list above [expr {[refer $curve [expr {$low - $v1 + $fixed}] 1] - $fixed}]]
        } else {
            lappend observations [list exact [expr {[refer $curve [expr {$v2 - $v1 + $fixed}]] - $fixed}]]
        }
    }
    return $observations
}

# Paper's central fraction windows
proc ::abmis::methodb::central_windows {supply v1s v2s curve fixed settings} {
    set share [dict get $settings central_share]
    set low [expr {$share * $supply}]
    set high [expr {(1.0 - $share) * $supply}]
    set inside 0
    set windows {}
    foreach v1 $v1s v2 $v2s {
        if {$v2 >= $low && $v2 <= $high} {
            incr inside
        }
        lappend windows [list [expr {[refer $curve [expr {$high - $v1 + $fixed}] 1] - $fixed}] \
            [expr {[refer $curve [expr {$low - $v1 + $fixed}] 1] - $fixed}]]
    }
    return [list $inside $windows]
}

# Between report supplies use the wald interval and skip the central
# fraction, since the inversion's weights need no more.
proc ::abmis::methodb::supply_estimates {supply v1s v2s transfer settings {central 1}} {
    lassign $transfer inputs outputs
    set point [fixed_point $inputs $outputs]
    set fixed [dict get $point fixed]
    set curve [referral_curve $inputs $outputs [expr {0.02 * $supply}] [expr {0.98 * $supply}]]
    set count [llength $v1s]
    set differences [lmap v1 $v1s v2 $v2s {expr {$v2 - $v1}}]

    # Offsets and plain statistics
    set observations [input_offsets $supply $v1s $v2s $curve $fixed $settings]
    set exact [llength [lsearch -all -index 0 $observations exact]]
    set clipped [expr {($count - $exact) / double($count)}]
    set result [dict create supply $supply count $count fixed $fixed gain [dict get $point gain] \
        exact $exact clipped $clipped mean_dv [::math::statistics::mean $differences] \
        sigma_dv [::abmis::stats::sigma $differences]]

    # Estimators or their reasons
    set interval [expr {$central ? "profile" : "wald"}]
    if {[catch {::abmis::estimators::censored_fit $observations 0.68 $interval} fit]} {
        dict set result censored [dict create reason $fit]
    } else {
        dict set result censored $fit
    }
    if {!$central} {
        dict set result central [dict create reason "not formed between report supplies"]
    } else {
        lassign [central_windows $supply $v1s $v2s $curve $fixed $settings] inside windows
        if {[catch {::abmis::estimators::central_fraction $inside $windows} fraction]} {
            dict set result central [dict create reason $fraction]
        } else {
            dict set result central $fraction
        }
    }
    if {$clipped < [dict get $settings clip_limit]} {
        dict set result half_normal [::abmis::estimators::half_normal $differences]
    } else {
        dict set result half_normal [format "not applicable, %.1f%% clipped" [expr {100 * $clipped}]]
    }
    return $result
}

# ANALYSIS OF A SIZING

# Analyse one sizing
proc ::abmis::methodb::analyse_sizing {sizing index thresholds settings} {
    set structure [dict get $sizing structure]
    set nominal [read_nominal $structure $index $sizing $thresholds $settings]
    set transfer [read_transfer $structure $index $sizing $thresholds $settings]
    set samples [read_samples [dict get $sizing name] $thresholds $settings]
    set supplies [dict get $samples supplies]
    if {[dict get $nominal supplies] ne $supplies} {
        return -code error "abmis: method B [dict get $sizing name]: nominal and sample sweeps differ"
    }
    set threshold_sum [threshold_sum $sizing $thresholds]

    # Estimates per supply
    set reported [lmap entry [report_points [lmap supply $supplies {dict create supply $supply}] \
        [dict get $settings report_steps [dict get $sizing rating]]] {dict get $entry supply}]
    set points {}
    foreach supply $supplies point [range [llength $supplies]] curve $transfer {
        set v1s [lmap values [dict get $samples v1] {lindex $values $point}]
        set v2s [lmap values [dict get $samples v2] {lindex $values $point}]
        set estimates [supply_estimates $supply $v1s $v2s $curve $settings [expr {$supply in $reported}]]
        set operating [expr {-([lindex [dict get $nominal n2_gm] $point] + [lindex [dict get $nominal p2_gm] $point])
            / ([lindex [dict get $nominal n2_gds] $point] + [lindex [dict get $nominal p2_gds] $point])}]
        dict set estimates gain_operating $operating
        dict set estimates gain_difference [expr {abs([dict get $estimates gain] / $operating - 1)}]
        foreach device {n1 p1 n2 p2} {
            dict set estimates weight_$device [lindex [dict get $nominal weight_$device] $point]
            dict set estimates output_$device [lindex [dict get $nominal output_$device] $point]
        }
        dict set estimates overdrive [expr {$supply - $threshold_sum}]
        dict set estimates nominal_v1 [lindex [dict get $nominal v1] $point]
        lappend points $estimates
    }
    return [dict merge $sizing [dict create threshold_sum $threshold_sum points $points]]
}

# Usable supply point
proc ::abmis::methodb::usable {point settings} {
    return [expr {![dict exists $point censored reason] && [dict get $point exact] >= [dict get $settings least_inside]}]
}

# INVERSION

# Fit the paper's equation (9), taken through equation (6) to unequal sizes,
# with variances in mV^2.
#   sigma_u^2 AV^2 / (2 (|AV| + 1)^2) = wn^2 XVTn + wp^2 XVTp + c^2 Xbeta
#   with c = VDDO wn wp / 2
# Divide each row's weight by the sizing's count of usable supplies, because
# those supplies share one set of samples and must not shrink the intervals.
proc ::abmis::methodb::inversion {sizings settings} {
    set unknowns {}
    foreach sizing $sizings {
        foreach key {n p} {
            set label "[dict get $sizing $key] [join [dict get $sizing ${key}_size] /]"
            if {$label ni $unknowns} {
                lappend unknowns $label
            }
        }
    }
    foreach sizing $sizings {
        lappend unknowns "beta [dict get $sizing sizing]"
    }
    set rows {}
    set values {}
    set weights {}
    foreach sizing $sizings {
        set n_label "[dict get $sizing n] [join [dict get $sizing n_size] /]"
        set p_label "[dict get $sizing p] [join [dict get $sizing p_size] /]"
        set beta_label "beta [dict get $sizing sizing]"
        set usable_points [lmap point [dict get $sizing points] {
            if {![usable $point $settings]} continue
            set point
        }]
        foreach point $usable_points {
            set gain [expr {abs([dict get $point gain])}]
            set scale [expr {1e6 * $gain * $gain / (2.0 * ($gain + 1.0) ** 2)}]
            set sigma [dict get $point censored sigma]
            set error [expr {0.5 * ([dict get $point censored sigma_high] - [dict get $point censored sigma_low])}]
            set wn [dict get $point weight_n1]
            set wp [dict get $point weight_p1]
            set c [expr {max(0.0, [dict get $point overdrive]) * $wn * $wp / 2.0}]
            set row [lrepeat [llength $unknowns] 0.0]
            lset row [lsearch -exact $unknowns $n_label] [expr {$wn * $wn}]
            lset row [lsearch -exact $unknowns $p_label] [expr {$wp * $wp}]
            lset row [lsearch -exact $unknowns $beta_label] [expr {$c * $c}]
            lappend rows $row
            lappend values [expr {$scale * $sigma * $sigma}]
            lappend weights [expr {1.0 / ((2.0 * $scale * $sigma * $error) ** 2 * [llength $usable_points])}]
        }
    }
    if {[llength $rows] < [llength $unknowns]} {
        return [dict create unknowns $unknowns rows [llength $rows] reason "[llength $rows] usable supplies for [llength $unknowns] unknowns"]
    }
    set fit [::abmis::estimators::nnls $rows $values $weights]
    set intervals [::abmis::estimators::nnls_intervals $rows $values $weights]
    set sigmas {}
    foreach label $unknowns interval $intervals {
        lassign $interval value low high
        dict set sigmas $label [dict create sigma [expr {1e-3 * sqrt($value)}] low [expr {1e-3 * sqrt($low)}] \
            high [expr {1e-3 * sqrt($high)}] at_zero [expr {$value == 0}]]
    }
    return [dict create unknowns $unknowns rows [llength $rows] residual [dict get $fit residual] sigmas $sigmas]
}

# METHOD A AGAINST METHOD B

# Method A kit-referred sigma
proc ::abmis::methodb::method_a_sigma {methoda device size} {
    lassign $size width length
    set run study_${device}_${width}_$length
    if {![dict exists $methoda runs $run]} {
        return {}
    }
    set entry [dict get $methoda runs $run sigma_kit]
    lassign [dict get $entry interval] low high
    return [dict create sigma [dict get $entry value] low $low high $high]
}

# Predicted sigma_u from method A
proc ::abmis::methodb::predicted_offset {point n_sigma p_sigma} {
    set gain [expr {abs([dict get $point gain])}]
    set factor [expr {sqrt(2.0) * ($gain + 1.0) / $gain}]
    set wn [dict get $point weight_n1]
    set wp [dict get $point weight_p1]
    set result {}
    foreach key {sigma low high} {
        dict set result $key [expr {$factor * sqrt(($wn * [dict get $n_sigma $key]) ** 2 + ($wp * [dict get $p_sigma $key]) ** 2)}]
    }
    return $result
}

proc ::abmis::methodb::overlap {first second} {
    return [expr {[dict get $first low] <= [dict get $second high] && [dict get $second low] <= [dict get $first high]}]
}

# Compare with method A
proc ::abmis::methodb::compare {analysed inversions methoda} {
    set offsets {}
    set findings {}
    foreach sizing $analysed {
        set n_sigma [method_a_sigma $methoda [dict get $sizing n] [dict get $sizing n_size]]
        set p_sigma [method_a_sigma $methoda [dict get $sizing p] [dict get $sizing p_size]]
        foreach point [dict get $sizing points] {
            if {[dict exists $point censored reason]} {
                continue
            }
            set measured [dict create sigma [dict get $point censored sigma] low [dict get $point censored sigma_low] \
                high [dict get $point censored sigma_high]]
            if {$n_sigma eq {} || $p_sigma eq {}} {
                lappend offsets [dict create name [dict get $sizing name] supply [dict get $point supply] measured $measured \
                    reason "method A has no figure for the partner device"]
                continue
            }
            set predicted [predicted_offset $point $n_sigma $p_sigma]
            set agree [overlap $measured $predicted]
            lappend offsets [dict create name [dict get $sizing name] supply [dict get $point supply] measured $measured \
                predicted $predicted agree $agree]
        }
        set missed [lmap entry $offsets {
            if {[dict get $entry name] ne [dict get $sizing name] || ![dict exists $entry agree] || [dict get $entry agree]} continue
            set entry
        }]
        if {[llength $missed]} {
            set ratios [lmap entry $missed {expr {[dict get $entry measured sigma] / [dict get $entry predicted sigma]}}]
            set compared [llength [lmap entry $offsets {
                if {[dict get $entry name] ne [dict get $sizing name] || ![dict exists $entry agree]} continue
                set entry
            }]]
            lappend findings [format "%s: method B's input-referred sigma lies outside method A's prediction at %d of %d supplies, from %.3f to %.3f V, at %.2f to %.2f of it" \
                [dict get $sizing name] [llength $missed] $compared [dict get [lindex $missed 0] supply] [dict get [lindex $missed end] supply] \
                [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]
        }
    }
    set sizes {}
    dict for {structure inversion} $inversions {
        if {![dict exists $inversion sigmas]} {
            continue
        }
        dict for {label recovered} [dict get $inversion sigmas] {
            if {[string match "beta *" $label]} {
                continue
            }
            lassign $label device size
            set a [method_a_sigma $methoda $device [split $size /]]
            if {$a eq {}} {
                lappend sizes [dict create structure $structure label $label recovered $recovered reason "not in method A"]
                continue
            }
            set agree [overlap $recovered $a]
            lappend sizes [dict create structure $structure label $label recovered $recovered method_a $a agree $agree]
            if {!$agree} {
                lappend findings [format "%s %s: method B recovers sigma VT %.2f mV (%.2f to %.2f) against %.2f mV (%.2f to %.2f) from method A" \
                    $structure $label {*}[lmap key {sigma low high} {expr {1e3 * [dict get $recovered $key]}}] \
                    {*}[lmap key {sigma low high} {expr {1e3 * [dict get $a $key]}}]]
            }
        }
    }
    return [dict create offsets $offsets sizes $sizes findings $findings]
}

# CHECKS

# Gain, half-normal and mean checks
proc ::abmis::methodb::failures {analysed settings} {
    set failures {}
    set unclipped 0
    foreach sizing $analysed {
        foreach point [dict get $sizing points] {
            if {[dict get $point gain_difference] > [dict get $settings gain_limit]} {
                lappend failures [format "%s at %.3f V: gain %.4g from the transfer curve against %.4g from the operating point, %.1f%% apart (limit %.0f%%)" \
                    [dict get $sizing name] [dict get $point supply] [dict get $point gain] [dict get $point gain_operating] \
                    [expr {100 * [dict get $point gain_difference]}] [expr {100 * [dict get $settings gain_limit]}]]
            }
            if {[dict get $sizing structure] ne "B4" || [dict get $point clipped] >= [dict get $settings clip_limit]} {
                continue
            }
            incr unclipped
            set ratio [expr {[dict get $point half_normal] / [dict get $point sigma_dv]}]
            if {abs($ratio - 1) > [dict get $settings half_normal_limit]} {
                lappend failures [format "%s at %.3f V: half-normal sigma %.4g V against sample sigma %.4g V, ratio %.3f (limit %.0f%%)" \
                    [dict get $sizing name] [dict get $point supply] [dict get $point half_normal] [dict get $point sigma_dv] \
                    $ratio [expr {100 * [dict get $settings half_normal_limit]}]]
            }
            set count [dict get $point count]
            set t [::abmis::stats::t_quantile [expr {0.5 + 0.5 * [dict get $settings mean_level]}] [expr {$count - 1}]]
            set bound [expr {$t * [dict get $point sigma_dv] / sqrt($count)}]
            if {abs([dict get $point mean_dv]) > $bound} {
                lappend failures [format "%s at %.3f V: mean dV %.4g V lies past its %.1f%% interval of +-%.4g V about zero" \
                    [dict get $sizing name] [dict get $point supply] [dict get $point mean_dv] \
                    [expr {100 * [dict get $settings mean_level]}] $bound]
            }
        }
    }
    if {!$unclipped} {
        lappend failures "B4 has no supply where fewer than [format %.0f [expr {100 * [dict get $settings clip_limit]}]]% of samples clip, so the half-normal and mean checks cannot run"
    }
    return $failures
}

# STAGE

proc ::abmis::methodb::result_file {} {
    return [file join $::abmis::root build methodb result.tcl]
}

proc ::abmis::methodb::findings_file {} {
    return [file join $::abmis::root build methodb findings.md]
}

proc ::abmis::methodb::analyse {} {
    ::abmis::session::ready {}
    set here [::abmis::session::claim analysis methodb]
    file delete [result_file] [findings_file]
    set settings [settings]
    set thresholds [load_thresholds]
    set methoda [::abmis::methoda::load_result]

    # Analyse each sizing
    set analysed {}
    set indices [dict create]
    foreach sizing [sizings] {
        set structure [dict get $sizing structure]
        set index [expr {[dict exists $indices $structure] ? [dict get $indices $structure] : 0}]
        dict set indices $structure [expr {$index + 1}]
        lappend analysed [analyse_sizing $sizing $index $thresholds $settings]
    }
    set inversions [dict create]
    foreach structure [dict keys [dict get $settings structures]] {
        set members [lmap sizing $analysed {
            if {[dict get $sizing structure] ne $structure} continue
            set sizing
        }]
        dict set inversions $structure [inversion $members $settings]
    }
    set comparison [compare $analysed $inversions $methoda]
    set result [dict create settings $settings thresholds $thresholds sizings $analysed inversions $inversions \
        comparison $comparison]

    # Check and publish
    set failures [failures $analysed $settings]
    if {[llength $failures]} {
        return -code error -errorcode [list ABMIS CHECKS $result] "abmis methodb: [join $failures {; }]"
    }
    ::abmis::publish [result_file] "[list set result $result]\n"
    ::abmis::session::complete $here
    return $result
}

proc ::abmis::methodb::load_result {} {
    return [::abmis::config::read_result [result_file] result "method B result" methodb]
}
