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

# One sizing of a structure
proc ::abmis::methodb::sizing_entry {structure sizing n n_size p p_size rating kind {small {}}} {
    set entry [dict create structure $structure sizing $sizing name ${structure}_$sizing kind $kind \
        n $n p $p n_size $n_size p_size $p_size rating $rating]
    if {$kind eq "isolating"} {
        dict set entry small $small
        dict set entry partner [expr {$small eq "n" ? "p" : "n"}]
    }
    return $entry
}

# Four mixed sizings a structure, then two isolating ones. The isolating
# sizings come after every mixed one, so the mixed jobs keep their seeds.
proc ::abmis::methodb::sizings {{settings {}}} {
    if {$settings eq {}} {
        set settings [settings]
    }
    set mixed {}
    set isolating {}
    dict for {structure devices} [dict get $settings structures] {
        set n [dict get $devices n]
        set p [dict get $devices p]
        set rating [rating $n]
        lassign [end_sizes $n $settings] n_small n_large
        lassign [end_sizes $p $settings] p_small p_large
        foreach {n_name n_size} [list ns $n_small nl $n_large] {
            foreach {p_name p_size} [list ps $p_small pl $p_large] {
                lappend mixed [sizing_entry $structure ${n_name}_$p_name $n $n_size $p $p_size $rating mixed]
            }
        }
        if {![dict exists $settings isolating $structure n] || ![dict exists $settings isolating $structure p]} {
            return -code error "abmis: method B: structure $structure has no nMOS and pMOS partner in isolating in config/methodb.tcl"
        }
        lappend isolating \
            [sizing_entry $structure ns_pxl $n $n_small $p [dict get $settings isolating $structure p] $rating isolating n] \
            [sizing_entry $structure nxl_ps $n [dict get $settings isolating $structure n] $p $p_small $rating isolating p]
    }
    return [concat $mixed $isolating]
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
    dict set fields readback [join [readback_lines $job $count] \n]
    dict set fields delvto [join [lmap device {n1 p1 n2 p2} {string cat delvto_$device}]]
    return [list [::abmis::deck::fill structure $fields] [expr {4 * $count}]]
}

# Read back the delvto each transistor drew. The analysis uses it only to
# name the cause of a finding and to bound a partner's share.
proc ::abmis::methodb::readback_lines {job count} {
    set lines {}
    foreach device {n1 p1 n2 p2} {
        lappend lines "let delvto_$device = vector($count)"
    }
    for {set index 0} {$index < $count} {incr index} {
        foreach device {n1 p1 n2 p2} {
            set model [dict get $job [string index $device 0]]
            lappend lines "let delvto_$device\[$index\] = [::abmis::deck::inner x${device}_$index $model]\[delvto\]"
        }
    }
    return $lines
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

# Read sample V1 and V2, and the delvto of each transistor
proc ::abmis::methodb::read_samples {run thresholds settings} {
    set v1 {}
    set v2 {}
    set supplies {}
    set delvto [dict create n1 {} p1 {} n2 {} p2 {}]
    foreach job [jobs] {
        if {[dict get $job kind] ne "samples" || [dict get $job run] ne $run} {
            continue
        }
        set name [dict get $job name]
        set count [dict get $job samples]
        lassign [supplies $job $thresholds $settings] low high step points
        set here [session_folder $name]
        set vectors {}
        for {set index 0} {$index < $count} {incr index} {
            lappend vectors v(v1_$index) v(v2_$index)
        }
        set columns [::abmis::session::read_sweep methodb/$name $here samples $vectors $points]
        if {$supplies eq {}} {
            set supplies [dict get $columns v-sweep]
        } elseif {[dict get $columns v-sweep] ne $supplies} {
            return -code error "abmis: method B run $run: parts have different supply scales"
        }
        for {set index 0} {$index < $count} {incr index} {
            lappend v1 [dict get $columns v(v1_$index)]
            lappend v2 [dict get $columns v(v2_$index)]
        }
        set table [::abmis::session::read_table methodb/$name [file join $here delvto.txt] -columns 4 -rows $count]
        foreach device {n1 p1 n2 p2} {
            dict lappend delvto $device {*}[::abmis::session::column $table delvto_$device]
        }
    }
    if {![llength $v1]} {
        return -code error "abmis: method B has no run $run"
    }
    return [dict create supplies $supplies v1 $v1 v2 $v2 delvto $delvto]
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
        dict set result slope_$device [lmap up [dict get $columns v(v1_$plus)] down [dict get $columns v(v1_$minus)] {
            expr {($up - $down) / (2.0 * $step)}
        }]
        dict set result weight_$device [lmap slope [dict get $result slope_$device] {expr {abs($slope)}}]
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

# Refer each sample to stage two's input. Section III gives V1 = g(V1 - s1)
# and V2 = g(V1 - s2) with g the nominal stage-two curve, so the offset is
# u = s1 - s2 = g^-1(V2) - g^-1(V1). A sample within rail_share of a rail is
# censored at g^-1(window edge) - g^-1(V1), and a high V2 bounds u from
# above because the curve falls.
proc ::abmis::methodb::input_offsets {supply v1s v2s curve settings} {
    set share [dict get $settings rail_share]
    set low [expr {$share * $supply}]
    set high [expr {(1.0 - $share) * $supply}]
    set low_edge [refer $curve $low 1]
    set high_edge [refer $curve $high 1]
    set observations {}
    foreach v1 $v1s v2 $v2s {
        set base [refer $curve $v1]
        if {$v2 > $high} {
            lappend observations [list below [expr {$high_edge - $base}]]
        } elseif {$v2 < $low} {
            lappend observations [list above [expr {$low_edge - $base}]]
        } else {
            lappend observations [list exact [expr {[refer $curve $v2] - $base}]]
        }
    }
    return $observations
}

# Paper's central fraction windows
proc ::abmis::methodb::central_windows {supply v1s v2s curve settings} {
    set share [dict get $settings central_share]
    set low [expr {$share * $supply}]
    set high [expr {(1.0 - $share) * $supply}]
    set low_edge [refer $curve $low 1]
    set high_edge [refer $curve $high 1]
    set inside 0
    set windows {}
    foreach v1 $v1s v2 $v2s {
        if {$v2 >= $low && $v2 <= $high} {
            incr inside
        }
        set base [refer $curve $v1]
        lappend windows [list [expr {$high_edge - $base}] [expr {$low_edge - $base}]]
    }
    return [list $inside $windows]
}

# Offset of every sample, for the plain estimators where few samples clip
proc ::abmis::methodb::offsets {v1s v2s curve} {
    return [lmap v1 $v1s v2 $v2s {expr {[refer $curve $v2] - [refer $curve $v1]}}]
}

# Linear offsets from the read-back delvto. A shift of a stage's curve by
# s moves V1 by s |AV|/(|AV| + 1), so the offset of a structure is
# (|AV| + 1)/|AV| times the sum of each device pair's delvto difference
# times its signed stage-one slope dV1/d delvto.
proc ::abmis::methodb::linear_offsets {gain linear} {
    set factor [expr {(abs($gain) + 1.0) / abs($gain)}]
    set slope_n [dict get $linear slope_n]
    set slope_p [dict get $linear slope_p]
    return [lmap n [dict get $linear n] p [dict get $linear p] {
        expr {$factor * ($slope_n * $n + $slope_p * $p)}
    }]
}

# Slope of u on its linear prediction over the samples inside the window
proc ::abmis::methodb::referral_slope {observations predicted} {
    set pairs {}
    foreach observation $observations value $predicted {
        if {[lindex $observation 0] eq "exact"} {
            lappend pairs [lindex $observation 1] $value
        }
    }
    if {[llength $pairs] < 4} {
        return -code error "abmis: method B: [expr {[llength $pairs] / 2}] samples inside the window, too few for the referral slope"
    }
    set count [expr {[llength $pairs] / 2}]
    set mean_u 0.0
    set mean_p 0.0
    foreach {u p} $pairs {
        set mean_u [expr {$mean_u + $u / $count}]
        set mean_p [expr {$mean_p + $p / $count}]
    }
    set cross 0.0
    set square 0.0
    foreach {u p} $pairs {
        set cross [expr {$cross + ($u - $mean_u) * ($p - $mean_p)}]
        set square [expr {$square + ($p - $mean_p) ** 2}]
    }
    if {$square <= 0} {
        return -code error "abmis: method B: the linear offsets inside the window do not vary"
    }
    return [expr {$cross / $square}]
}

# Between report supplies use the wald interval and skip the central
# fraction, since the inversion's weights need no more.
proc ::abmis::methodb::supply_estimates {supply v1s v2s transfer settings {central 1} {linear {}}} {
    lassign $transfer inputs outputs
    set point [fixed_point $inputs $outputs]
    set gain [dict get $point gain]
    set curve [referral_curve $inputs $outputs [expr {0.02 * $supply}] [expr {0.98 * $supply}]]
    set count [llength $v1s]
    set differences [lmap v1 $v1s v2 $v2s {expr {$v2 - $v1}}]

    # Offsets and plain statistics
    set observations [input_offsets $supply $v1s $v2s $curve $settings]
    set exact [llength [lsearch -all -index 0 $observations exact]]
    set clipped [expr {($count - $exact) / double($count)}]
    set result [dict create supply $supply count $count fixed [dict get $point fixed] gain $gain \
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
        lassign [central_windows $supply $v1s $v2s $curve $settings] inside windows
        if {[catch {::abmis::estimators::central_fraction $inside $windows} fraction]} {
            dict set result central [dict create reason $fraction]
        } else {
            dict set result central $fraction
        }
    }
    if {$clipped >= [dict get $settings clip_limit]} {
        dict set result plain [dict create reason [format "not applicable, %.1f%% clipped" [expr {100 * $clipped}]]]
    } elseif {[catch {offsets $v1s $v2s $curve} values]} {
        dict set result plain [dict create reason $values]
    } else {
        dict set result plain [dict create sigma [::abmis::stats::sigma $values] mean [::math::statistics::mean $values] \
            half_normal [::abmis::estimators::half_normal $values]]
    }

    # Linear prediction from the read-back delvto
    if {[llength $linear]} {
        set predicted [linear_offsets $gain $linear]
        dict set result linear [dict create sigma [::abmis::stats::sigma $predicted]]
        if {[catch {referral_slope $observations $predicted} slope]} {
            dict set result linear reason $slope
        } else {
            dict set result linear slope $slope
        }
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
    set delvto [dict get $samples delvto]
    set differences [dict create]
    foreach key {n p} {
        dict set differences $key [lmap first [dict get $delvto ${key}1] second [dict get $delvto ${key}2] {
            expr {$first - $second}
        }]
    }

    # Estimates per supply
    set reported [lmap entry [report_points [lmap supply $supplies {dict create supply $supply}] \
        [dict get $settings report_steps [dict get $sizing rating]]] {dict get $entry supply}]
    set points {}
    foreach supply $supplies point [range [llength $supplies]] curve $transfer {
        set v1s [lmap values [dict get $samples v1] {lindex $values $point}]
        set v2s [lmap values [dict get $samples v2] {lindex $values $point}]
        set linear [dict create slope_n [lindex [dict get $nominal slope_n1] $point] \
            slope_p [lindex [dict get $nominal slope_p1] $point] n [dict get $differences n] p [dict get $differences p]]
        set estimates [supply_estimates $supply $v1s $v2s $curve $settings [expr {$supply in $reported}] $linear]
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

    # Read-back sigma of each device type, both stages
    set readback [dict create]
    foreach key {n p} {
        dict set readback $key [::abmis::stats::sigma [concat [dict get $delvto ${key}1] [dict get $delvto ${key}2]]]
    }
    return [dict merge $sizing [dict create threshold_sum $threshold_sum points $points readback $readback]]
}

# Usable supply point
proc ::abmis::methodb::usable {point settings} {
    return [expr {![dict exists $point censored reason] && [dict get $point exact] >= [dict get $settings least_inside]}]
}

# INVERSION

proc ::abmis::methodb::device_label {sizing key} {
    return "[dict get $sizing $key] [join [dict get $sizing ${key}_size] /]"
}

# Device types whose sigma a sizing's rows carry. An isolating sizing holds
# its partner at zero, whose share the partner check bounds.
proc ::abmis::methodb::sizing_terms {sizing} {
    switch -- [dict get $sizing kind] {
        mixed {
            return {n p}
        }
        isolating {
            return [list [dict get $sizing small]]
        }
        default {
            return -code error "abmis: method B [dict get $sizing name]: unknown kind '[dict get $sizing kind]' of sizing"
        }
    }
}

# Fit the paper's equation (9), taken through equation (6) to unequal sizes,
# with variances in mV^2.
#   sigma_u^2 AV^2 / (2 (|AV| + 1)^2) = wn^2 XVTn + wp^2 XVTp + c^2 Xbeta
#   with c = VDDO wn wp / 2
# A row takes the beta column only where the overdrive passes
# beta_overdrive. Divide each row's weight by the sizing's count of usable
# supplies, because those supplies share one set of samples and must not
# shrink the intervals.
proc ::abmis::methodb::inversion {sizings settings} {
    set labels {}
    foreach sizing $sizings {
        foreach key [sizing_terms $sizing] {
            if {[device_label $sizing $key] ni $labels} {
                lappend labels [device_label $sizing $key]
            }
        }
    }
    set betas {}
    set held [dict create]
    set entries {}
    foreach sizing $sizings {
        set beta_label "beta [dict get $sizing sizing]"
        set usable_points [lmap point [dict get $sizing points] {
            if {![usable $point $settings]} continue
            set point
        }]
        set greatest {}
        foreach point $usable_points {
            set gain [expr {abs([dict get $point gain])}]
            set scale [expr {1e6 * $gain * $gain / (2.0 * ($gain + 1.0) ** 2)}]
            set sigma [dict get $point censored sigma]
            set error [expr {0.5 * ([dict get $point censored sigma_high] - [dict get $point censored sigma_low])}]
            set row [dict create]
            foreach key [sizing_terms $sizing] {
                dict set row [device_label $sizing $key] [expr {[dict get $point weight_${key}1] ** 2}]
            }
            set overdrive [dict get $point overdrive]
            if {$greatest eq {} || $overdrive > $greatest} {
                set greatest $overdrive
            }
            if {$overdrive > [dict get $settings beta_overdrive]} {
                set c [expr {$overdrive * [dict get $point weight_n1] * [dict get $point weight_p1] / 2.0}]
                dict set row $beta_label [expr {$c * $c}]
                if {$beta_label ni $betas} {
                    lappend betas $beta_label
                }
            }
            lappend entries [list $row [expr {$scale * $sigma * $sigma}] \
                [expr {1.0 / ((2.0 * $scale * $sigma * $error) ** 2 * [llength $usable_points])}]]
        }
        if {$beta_label ni $betas} {
            dict set held [dict get $sizing sizing] $greatest
        }
    }
    set unknowns [concat $labels $betas]
    set result [dict create unknowns $unknowns rows [llength $entries] beta_held $held]
    if {[llength $entries] < [llength $unknowns]} {
        return [dict merge $result [dict create reason "[llength $entries] usable supplies for [llength $unknowns] unknowns"]]
    }
    foreach label $labels {
        if {![llength [lsearch -all -index 0 [lmap entry $entries {list [dict exists [lindex $entry 0] $label]}] 1]]} {
            return [dict merge $result [dict create reason "no usable supply carries $label"]]
        }
    }

    # Solve
    set rows {}
    set values {}
    set weights {}
    foreach entry $entries {
        lassign $entry coefficients value weight
        lappend rows [lmap label $unknowns {expr {[dict exists $coefficients $label] ? [dict get $coefficients $label] : 0.0}}]
        lappend values $value
        lappend weights $weight
    }
    set fit [::abmis::estimators::nnls $rows $values $weights]
    set intervals [::abmis::estimators::nnls_intervals $rows $values $weights]
    set sigmas {}
    foreach label $unknowns interval $intervals {
        lassign $interval value low high
        dict set sigmas $label [dict create sigma [expr {1e-3 * sqrt($value)}] low [expr {1e-3 * sqrt($low)}] \
            high [expr {1e-3 * sqrt($high)}] at_zero [expr {$value == 0}]]
    }
    return [dict merge $result [dict create residual [dict get $fit residual] sigmas $sigmas]]
}

# ISOLATING SIZINGS

# Partner's share of the offset variance at each usable supply, from the
# read-back sigma of each type and the nominal weights
proc ::abmis::methodb::partner_shares {sizing settings} {
    set small [dict get $sizing small]
    set partner [dict get $sizing partner]
    set small_sigma [dict get $sizing readback $small]
    set partner_sigma [dict get $sizing readback $partner]
    set shares {}
    foreach point [dict get $sizing points] {
        if {![usable $point $settings]} {
            continue
        }
        set own [expr {([dict get $point weight_${small}1] * $small_sigma) ** 2}]
        set other [expr {([dict get $point weight_${partner}1] * $partner_sigma) ** 2}]
        lappend shares [list [dict get $point supply] [expr {$other / ($own + $other)}]]
    }
    return $shares
}

# The small device's sigma from its isolating sizing alone
proc ::abmis::methodb::isolate {sizing settings} {
    set small [dict get $sizing small]
    set label [device_label $sizing $small]
    set shares [partner_shares $sizing $settings]
    set result [dict create name [dict get $sizing name] structure [dict get $sizing structure] label $label \
        device [dict get $sizing $small] size [dict get $sizing ${small}_size] \
        partner [device_label $sizing [dict get $sizing partner]] readback [dict get $sizing readback $small]]
    if {![llength $shares]} {
        return [dict merge $result [dict create reason "no usable supply"]]
    }
    set largest [lindex [lsort -real -decreasing -index 1 $shares] 0]
    dict set result share [lindex $largest 1]
    dict set result share_supply [lindex $largest 0]
    set inversion [inversion [list $sizing] $settings]
    dict set result inversion $inversion
    if {[dict exists $inversion reason]} {
        return [dict merge $result [dict create reason [dict get $inversion reason]]]
    }
    return [dict merge $result [dict create recovered [dict get $inversion sigmas $label]]]
}

# METHOD A AGAINST METHOD B

# Method A's kit-referred sigma, from the 1000-pair cell run where it exists
proc ::abmis::methodb::method_a_sigma {methoda device size} {
    lassign $size width length
    foreach kind {cell study} {
        set run ${kind}_${device}_${width}_$length
        if {[dict exists $methoda runs $run]} {
            set sigma [dict get $methoda runs $run sigma_kit value]
            set pairs [dict get $methoda runs $run pairs]
            return [dict create sigma $sigma error [::abmis::estimators::sigma_error $sigma $pairs] count $pairs run $run]
        }
    }
    return {}
}

proc ::abmis::methodb::truth_sigma {truth device size} {
    lassign $size width length
    set job ${device}_${width}_$length
    if {![dict exists $truth $job]} {
        return {}
    }
    set sigma [dict get $truth $job sigma]
    set count [dict get $truth $job count]
    return [dict create sigma $sigma error [::abmis::estimators::sigma_error $sigma $count] count $count]
}

# Predicted sigma_u from device sigmas, with its standard error
proc ::abmis::methodb::predicted_offset {point n_sigma p_sigma} {
    set gain [expr {abs([dict get $point gain])}]
    set factor [expr {sqrt(2.0) * ($gain + 1.0) / $gain}]
    set wn [dict get $point weight_n1]
    set wp [dict get $point weight_p1]
    set n [dict get $n_sigma sigma]
    set p [dict get $p_sigma sigma]
    set variance [expr {($wn * $n) ** 2 + ($wp * $p) ** 2}]
    set spread [expr {sqrt(($wn * $wn * $n * [dict get $n_sigma error]) ** 2 + ($wp * $wp * $p * [dict get $p_sigma error]) ** 2)}]
    return [dict create sigma [expr {$factor * sqrt($variance)}] error [expr {$factor * $spread / sqrt($variance)}]]
}

# Difference over its combined standard error. The measured value's error is
# the side of its 68% interval that faces the other value.
proc ::abmis::methodb::difference {measured expected expected_error level} {
    set sigma [dict get $measured sigma]
    set side [expr {$sigma > $expected ? $sigma - [dict get $measured low] : [dict get $measured high] - $sigma}]
    set combined [expr {sqrt($side * $side + $expected_error * $expected_error)}]
    if {!($combined > 0)} {
        return -code error "abmis: method B: a difference of [format %.6g $sigma] and [format %.6g $expected] V with no standard error"
    }
    set z [expr {($sigma - $expected) / $combined}]
    return [dict create z $z error $side combined $combined finding [expr {abs($z) > $level}]]
}

# The factor furthest from one
proc ::abmis::methodb::cause {factors} {
    set best {}
    foreach factor $factors {
        set ratio [dict get $factor ratio]
        set size [expr {$ratio > 0 ? abs(log($ratio)) : Inf}]
        if {$best eq {} || $size > [lindex $best 0]} {
            set best [list $size $factor]
        }
    }
    return [lindex $best 1]
}

# Split the ratio of method B's offset to method A's prediction
proc ::abmis::methodb::offset_factors {point measured predicted population} {
    set factors {}
    if {$population ne {}} {
        set share [expr {[dict get $predicted sigma] / [dict get $population sigma]}]
        set errors [expr {([dict get $predicted sigma] - [dict get $population sigma])
            / hypot([dict get $predicted error], [dict get $population error])}]
        lappend factors [dict create name "method A" ratio $share \
            text [format "method A's sampling, as its sigmas put the prediction at %.3f of the truth bench's, %.1f standard errors" \
                $share $errors]]
    }
    set linear [dict get $point linear]
    set sigma [dict get $linear sigma]
    if {$population ne {}} {
        set population_sigma [dict get $population sigma]
        set share [expr {$sigma / $population_sigma}]
        set count [dict get $point count]
        set errors [expr {($sigma - $population_sigma) / [::abmis::estimators::sigma_error $population_sigma $count]}]
        lappend factors [dict create name draws ratio $share \
            text [format "sampling of these %d structures, whose read-back delvto put the offset at %.3f of the population, %.1f standard errors" \
                $count $share $errors]]
    }
    if {[dict exists $linear slope]} {
        set slope [dict get $linear slope]
        lappend factors [dict create name referral ratio $slope \
            text [format "the referral and linearisation, as u runs at %.3f of its linear prediction from the read-back delvto" $slope]]
        set expected [expr {$slope * $sigma}]
        set share [expr {[dict get $measured sigma] / $expected}]
        set side [expr {$share > 1 ? [dict get $measured sigma] - [dict get $measured low] : [dict get $measured high] - [dict get $measured sigma]}]
        lappend factors [dict create name censoring ratio $share \
            text [format "the censoring model at %.1f%% clipped, whose fit reads %.3f of the spread of the same structures' linear offsets, %.1f of its own standard errors" \
                [expr {100 * [dict get $point clipped]}] $share [expr {([dict get $measured sigma] - $expected) / $side}]]]
    }
    return $factors
}

# Split the ratio of a recovered sigma to its reference
proc ::abmis::methodb::size_factors {recovered readback truth reference} {
    set factors {}
    if {$truth ne {} && $reference ne {}} {
        set share [expr {[dict get $reference sigma] / [dict get $truth sigma]}]
        lappend factors [dict create name "method A" ratio $share \
            text [format "method A's sampling, as its sigma reads %.3f of the truth bench's" $share]]
    }
    if {$truth ne {}} {
        set share [expr {$readback / [dict get $truth sigma]}]
        lappend factors [dict create name draws ratio $share \
            text [format "sampling of these structures, whose read-back delvto has %.3f of the truth bench's sigma" $share]]
    }
    set share [expr {[dict get $recovered sigma] / $readback}]
    lappend factors [dict create name inversion ratio $share \
        text [format "the inversion, which reads %.3f of the read-back sigma of the same structures" $share]]
    return $factors
}

proc ::abmis::methodb::factor_text {factors} {
    set parts [lmap factor $factors {format "%s %.3f" [dict get $factor name] [dict get $factor ratio]}]
    if {[llength $parts] > 1} {
        return "[join [lrange $parts 0 end-1] {, }] and [lindex $parts end]"
    }
    return [lindex $parts 0]
}

proc ::abmis::methodb::finding_text {subject value reference comparison factors} {
    if {![llength $factors]} {
        return -code error "abmis: method B: $subject has no factor to name the cause of its finding"
    }
    set side [expr {[dict get $comparison z] > 0 ? "above" : "below"}]
    return [format "%s reads %.2f mV against %.2f +- %.2f mV %s, %.1f standard errors %s. The cause is %s. The ratio splits into %s." \
        $subject [expr {1e3 * $value}] [expr {1e3 * [dict get $reference sigma]}] [expr {1e3 * [dict get $reference error]}] \
        [dict get $reference source] [expr {abs([dict get $comparison z])}] $side [dict get [cause $factors] text] [factor_text $factors]]
}

# Read-back sigma of one size over a structure's sizings that carry it
proc ::abmis::methodb::pooled_readback {analysed structure label} {
    set variances {}
    foreach sizing $analysed {
        if {[dict get $sizing structure] ne $structure} {
            continue
        }
        foreach key [sizing_terms $sizing] {
            if {[device_label $sizing $key] eq $label} {
                lappend variances [expr {[dict get $sizing readback $key] ** 2}]
            }
        }
    }
    if {![llength $variances]} {
        return -code error "abmis: method B $structure: no sizing carries $label"
    }
    return [expr {sqrt([::math::statistics::mean $variances])}]
}

proc ::abmis::methodb::source_text {entry} {
    return "from method A's [dict get $entry count] pairs"
}

# Compare with method A and the truth bench, once a sizing and once a size,
# because every supply of a sizing reads the same structures.
proc ::abmis::methodb::compare {analysed inversions isolations methoda truth settings} {
    set level [dict get $settings finding_level]
    set offsets {}
    set findings {}

    # Offsets at each mixed sizing's highest usable supply
    foreach sizing $analysed {
        if {[dict get $sizing kind] ne "mixed"} {
            continue
        }
        set name [dict get $sizing name]
        set usable_points [lmap point [dict get $sizing points] {
            if {![usable $point $settings]} continue
            set point
        }]
        if {![llength $usable_points]} {
            lappend offsets [dict create name $name reason "no usable supply"]
            continue
        }
        set point [lindex $usable_points end]
        set fit [dict get $point censored]
        set measured [dict create sigma [dict get $fit sigma] low [dict get $fit sigma_low] high [dict get $fit sigma_high]]
        set entry [dict create name $name supply [dict get $point supply] clipped [dict get $point clipped] measured $measured]
        set sigmas [dict create]
        set missing {}
        foreach key {n p} {
            set found [method_a_sigma $methoda [dict get $sizing $key] [dict get $sizing ${key}_size]]
            if {$found eq {}} {
                lappend missing [device_label $sizing $key]
            }
            dict set sigmas $key $found
        }
        if {[llength $missing]} {
            lappend offsets [dict merge $entry [dict create reason "method A has no figure for [join $missing { or }]"]]
            continue
        }
        set predicted [predicted_offset $point [dict get $sigmas n] [dict get $sigmas p]]
        set n_truth [truth_sigma $truth [dict get $sizing n] [dict get $sizing n_size]]
        set p_truth [truth_sigma $truth [dict get $sizing p] [dict get $sizing p_size]]
        set population [expr {$n_truth ne {} && $p_truth ne {} ? [predicted_offset $point $n_truth $p_truth] : {}}]
        set comparison [difference $measured [dict get $predicted sigma] [dict get $predicted error] $level]
        set factors [offset_factors $point $measured $predicted $population]
        set pairs [lmap key {n p} {dict get $sigmas $key count}]
        dict set predicted source "predicted from method A's [join [lsort -unique $pairs] { and }] pairs"
        lappend offsets [dict merge $entry [dict create predicted $predicted pairs $pairs comparison $comparison \
            factors $factors population $population]]
        if {[dict get $comparison finding]} {
            lappend findings [finding_text [format "%s at %.2f V" $name [dict get $point supply]] [dict get $measured sigma] \
                $predicted $comparison $factors]
        }
    }

    # Recovered VT sigma once a size of each structure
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
            set size [split $size /]
            set entry [dict create structure $structure label $label recovered $recovered]
            set reference [method_a_sigma $methoda $device $size]
            if {$reference eq {}} {
                lappend sizes [dict merge $entry [dict create reason "not in method A"]]
                continue
            }
            dict set reference source [source_text $reference]
            set comparison [difference $recovered [dict get $reference sigma] [dict get $reference error] $level]
            set factors [size_factors $recovered [pooled_readback $analysed $structure $label] \
                [truth_sigma $truth $device $size] $reference]
            lappend sizes [dict merge $entry [dict create method_a $reference comparison $comparison factors $factors]]
            if {[dict get $comparison finding]} {
                lappend findings [finding_text "$structure $label" [dict get $recovered sigma] $reference $comparison $factors]
            }
        }
    }

    # Isolating sizings against the truth bench
    set isolating {}
    foreach isolation $isolations {
        if {[dict exists $isolation reason]} {
            lappend isolating $isolation
            continue
        }
        set reference [truth_sigma $truth [dict get $isolation device] [dict get $isolation size]]
        if {$reference eq {}} {
            lappend isolating [dict merge $isolation [dict create truth_reason "the truth bench does not run [dict get $isolation device]"]]
            continue
        }
        dict set reference source "from the truth bench's [dict get $reference count] devices"
        set recovered [dict get $isolation recovered]
        set comparison [difference $recovered [dict get $reference sigma] [dict get $reference error] $level]
        set factors [size_factors $recovered [dict get $isolation readback] $reference {}]
        lappend isolating [dict merge $isolation [dict create truth $reference comparison $comparison factors $factors]]
        if {[dict get $comparison finding]} {
            lappend findings [finding_text "[dict get $isolation name] [dict get $isolation label]" [dict get $recovered sigma] \
                $reference $comparison $factors]
        }
    }
    return [dict create level $level offsets $offsets sizes $sizes isolating $isolating findings $findings]
}

# CHECKS

# Gain, half-normal, mean and partner checks
proc ::abmis::methodb::failures {analysed isolations settings} {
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
            set plain [dict get $point plain]
            if {[dict exists $plain reason]} {
                lappend failures [format "%s at %.3f V: the offsets of the half-normal and mean checks cannot be formed: %s" \
                    [dict get $sizing name] [dict get $point supply] [dict get $plain reason]]
                continue
            }
            incr unclipped
            set ratio [expr {[dict get $plain half_normal] / [dict get $plain sigma]}]
            if {abs($ratio - 1) > [dict get $settings half_normal_limit]} {
                lappend failures [format "%s at %.3f V: half-normal sigma of u %.4g V against sample sigma %.4g V, ratio %.3f (limit %.0f%%)" \
                    [dict get $sizing name] [dict get $point supply] [dict get $plain half_normal] [dict get $plain sigma] \
                    $ratio [expr {100 * [dict get $settings half_normal_limit]}]]
            }
            set count [dict get $point count]
            set t [::abmis::stats::t_quantile [expr {0.5 + 0.5 * [dict get $settings mean_level]}] [expr {$count - 1}]]
            set bound [expr {$t * [dict get $plain sigma] / sqrt($count)}]
            if {abs([dict get $plain mean]) > $bound} {
                lappend failures [format "%s at %.3f V: mean u %.4g V lies past its %.1f%% interval of +-%.4g V about zero" \
                    [dict get $sizing name] [dict get $point supply] [dict get $plain mean] \
                    [expr {100 * [dict get $settings mean_level]}] $bound]
            }
        }
    }
    if {!$unclipped} {
        lappend failures "B4 has no supply where fewer than [format %.0f [expr {100 * [dict get $settings clip_limit]}]]% of samples clip, so the half-normal and mean checks cannot run"
    }
    foreach isolation $isolations {
        if {![dict exists $isolation share]} {
            lappend failures "[dict get $isolation name]: [dict get $isolation reason], so its partner's share cannot be checked"
        } elseif {[dict get $isolation share] >= [dict get $settings partner_share]} {
            lappend failures [format "%s: the partner %s carries %.1f%% of the offset variance at %.3f V (limit %.0f%%)" \
                [dict get $isolation name] [dict get $isolation partner] [expr {100 * [dict get $isolation share]}] \
                [dict get $isolation share_supply] [expr {100 * [dict get $settings partner_share]}]]
        }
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
    set truth [::abmis::truth::load_result]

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
    set isolations [lmap sizing $analysed {
        if {[dict get $sizing kind] ne "isolating"} continue
        isolate $sizing $settings
    }]
    set comparison [compare $analysed $inversions $isolations $methoda $truth $settings]
    set result [dict create settings $settings thresholds $thresholds sizings $analysed inversions $inversions \
        isolations $isolations comparison $comparison]

    # Check and publish
    set failures [failures $analysed $isolations $settings]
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
