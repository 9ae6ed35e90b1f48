namespace eval ::abmis::methoda {
    namespace path ::abmis
    namespace export jobs run_pairs analyse load_result pair_curves kit_sigma
    variable extraction_edges {0.005 0.01 0.02 0.05 0.1 0.2}
}

# SETTINGS

proc ::abmis::methoda::settings {} {
    return [::abmis::config::load methoda]
}

proc ::abmis::methoda::biases {settings rating} {
    set biases [dict get $settings biases]
    if {![dict exists $biases $rating]} {
        return -code error "abmis: config/methoda.tcl has no bias sets for a rated supply of $rating V"
    }
    return [dict get $biases $rating]
}

# JOBS

# A job's position in this list is its seed index.
proc ::abmis::methoda::jobs {} {
    set settings [settings]
    set per [dict get $settings session_pairs]
    set jobs {}
    dict for {device spec} [::abmis::config::value devices device_set] {
        lappend jobs [dict create name kappa_$device kind kappa device $device type [dict get $spec type] \
            rating [dict get $spec rating] sizes [dict get $spec sizes]]
    }
    set cell_sizes {}
    dict for {device spec} [::abmis::config::value devices cell_devices] {
        foreach size [dict get $spec sizes] {
            lappend cell_sizes [list $device {*}$size]
        }
    }
    foreach kind {study cell} {
        set total [dict get $settings ${kind}_pairs]
        foreach size [::abmis::truth::sizes] {
            lassign $size device type rating width length run
            if {$kind eq "cell" && [list $device $width $length] ni $cell_sizes} {
                continue
            }
            set parts [expr {($total + $per - 1) / $per}]
            for {set part 0} {$part < $parts} {incr part} {
                set pairs [expr {min($per, $total - $part * $per)}]
                lappend jobs [dict create name ${kind}_${run}_$part kind $kind run ${kind}_$run device $device \
                    type $type rating $rating width $width length $length pairs $pairs]
            }
        }
    }
    return $jobs
}

# DECKS

# Reverse the pMOS sources, so every value is a magnitude and the sweep
# scale rises from 0 for both types.
proc ::abmis::methoda::sources {type vds} {
    if {$type eq "n"} {
        return [list "vgate gate 0 0" "vdrain drain 0 $vds" "vbody 0 body 0"]
    }
    return [list "vgate 0 gate 0" "vdrain 0 drain $vds" "vbody body 0 0"]
}

proc ::abmis::methoda::delvto {instance device} {
    return "[::abmis::deck::inner $instance $device]\[delvto\]"
}

proc ::abmis::methoda::pairs_deck {kit job seed settings} {
    set device [dict get $job device]
    set pairs [dict get $job pairs]
    set biases [biases $settings [dict get $job rating]]
    set devices {}
    set readback {}
    set currents {}
    for {set index 0} {$index < $pairs} {incr index} {
        foreach side {a b} {
            lappend devices "vsense_${index}_$side drain drain_${index}_$side 0" \
                "xpair_${index}_$side drain_${index}_$side gate 0 body sky130_fd_pr__$device w=[dict get $job width] l=[dict get $job length]"
            lappend readback "let delvto_$side\[$index\] = [delvto xpair_${index}_$side $device]"
            lappend currents i(vsense_${index}_$side)
        }
    }
    set runs {}
    foreach bias $biases index [range [llength $biases]] {
        lappend runs "alter vdrain dc = [dict get $bias vds]" "alter vbody dc = [dict get $bias vsb]" \
            "dc vgate 0 [dict get $job rating] [dict get $settings gate_step]" {*}[::abmis::session::write_lines bias_$index $currents] "destroy all"
    }
    set fields [::abmis::deck::header $kit statistical $seed 25]
    dict set fields device $device
    dict set fields width [dict get $job width]
    dict set fields length [dict get $job length]
    dict set fields pairs $pairs
    dict set fields sources [join [sources [dict get $job type] [dict get [lindex $biases 0] vds]] \n]
    dict set fields devices [join $devices \n]
    dict set fields readback [join $readback \n]
    dict set fields runs [join $runs \n]
    return [list [::abmis::deck::fill pairs $fields] [expr {2 * $pairs}]]
}

# Currents of the stepped sweeps, and the nominal sweep's currents with
# ngspice's gm and id of each size
proc ::abmis::methoda::kappa_vectors {device count} {
    set currents {}
    set saved {}
    foreach index [range $count] {
        set inner [::abmis::deck::inner xdevice_$index $device]
        lappend currents i(vsense_$index)
        lappend saved i(vsense_$index) "$inner\[gm\]" "$inner\[id\]"
    }
    return [list $currents $saved]
}

# Keep the stepped delvto values in the const plot, the one plot that
# destroy all leaves.
proc ::abmis::methoda::kappa_deck {kit job seed settings} {
    set device [dict get $job device]
    set step [dict get $settings kappa_step]
    lassign [kappa_vectors $device [llength [dict get $job sizes]]] currents saved
    set devices {}
    set bases {}
    set plus {}
    set minus {}
    foreach size [dict get $job sizes] index [range [llength [dict get $job sizes]]] {
        lassign $size width length
        set instance xdevice_$index
        set inner [::abmis::deck::inner $instance $device]
        lappend devices "vsense_$index drain drain_$index 0" \
            "$instance drain_$index gate 0 body sky130_fd_pr__$device w=$width l=$length"
        lappend bases "let plus_$index = $inner\[delvto\] + $step" "let minus_$index = $inner\[delvto\] - $step"
        lappend plus "alter $inner\[delvto\] = plus_$index"
        lappend minus "alter $inner\[delvto\] = minus_$index"
    }
    set sweep "dc vgate 0 [dict get $job rating] [dict get $settings gate_step]"
    set runs [list op setplot\ const {*}$bases "destroy all" $sweep {*}[::abmis::session::write_lines nominal $saved] "destroy all" \
        {*}$plus $sweep {*}[::abmis::session::write_lines plus $currents] "destroy all" \
        {*}$minus $sweep {*}[::abmis::session::write_lines minus $currents]]
    set base [lindex [biases $settings [dict get $job rating]] 0]
    set fields [::abmis::deck::header $kit nominal $seed 25]
    dict set fields device $device
    dict set fields sources [join [sources [dict get $job type] [dict get $base vds]] \n]
    dict set fields devices [join $devices \n]
    dict set fields saved [join $saved]
    dict set fields runs [join $runs \n]
    return [list [::abmis::deck::fill kappa $fields] [llength [dict get $job sizes]]]
}

# SESSIONS

# Give every job a claimed folder of its own, so one session can be rerun
# alone.
proc ::abmis::methoda::run_pairs {kit names} {
    ::abmis::session::ready ngspice
    set settings [settings]
    ::abmis::kit::check_sizes $kit [::abmis::config::value devices device_set]
    set all [jobs]
    set all_names [lmap job $all {dict get $job name}]
    if {![llength $names]} {
        set names $all_names
    }
    foreach name $names {
        if {$name ni $all_names} {
            return -code error "abmis: method A has no job $name"
        }
    }
    set folders [::abmis::session::claim_units methoda $names]

    # Decks
    set sessions {}
    foreach name $names {
        set index [lsearch -exact $all_names $name]
        set job [lindex $all $index]
        set seed [::abmis::session::seed methoda $index]
        if {[dict get $job kind] eq "kappa"} {
            lassign [kappa_deck $kit $job $seed $settings] deck transistors
        } else {
            lassign [pairs_deck $kit $job $seed $settings] deck transistors
        }
        lappend sessions [list methoda $name/session $deck $transistors]
    }
    ::abmis::session::run_many $sessions [::abmis::session::width]
    foreach folder $folders name $names {
        ::abmis::session::print_minutes $folder "method A $name"
        ::abmis::session::complete $folder
    }
}

# READING

proc ::abmis::methoda::session_folder {name} {
    set unit [::abmis::session::folder methoda $name]
    if {![file exists [file join $unit complete]]} {
        return -code error "abmis: method A job $name has no complete run (looked for $unit/complete); run abmis pairs $name"
    }
    return [file join $unit session]
}

proc ::abmis::methoda::rows {settings rating} {
    return [expr {int(round($rating / [dict get $settings gate_step])) + 1}]
}

# Read pair currents and delvto
proc ::abmis::methoda::read_pairs {job settings} {
    set name [dict get $job name]
    set here [session_folder $name]
    set pairs [dict get $job pairs]
    set vectors {}
    for {set index 0} {$index < $pairs} {incr index} {
        lappend vectors i(vsense_${index}_a) i(vsense_${index}_b)
    }
    set rows [rows $settings [dict get $job rating]]
    set biases {}
    foreach bias [biases $settings [dict get $job rating]] index [range [llength [biases $settings [dict get $job rating]]]] {
        set columns [::abmis::session::read_sweep methoda/$name $here bias_$index $vectors $rows]
        set side_a {}
        set side_b {}
        for {set pair 0} {$pair < $pairs} {incr pair} {
            lappend side_a [dict get $columns i(vsense_${pair}_a)]
            lappend side_b [dict get $columns i(vsense_${pair}_b)]
        }
        lappend biases [dict create vds [dict get $bias vds] vsb [dict get $bias vsb] \
            voltages [dict get $columns v-sweep] a $side_a b $side_b]
    }
    set table [::abmis::session::read_table methoda/$name [file join $here delvto.txt] -columns 2 -rows $pairs]
    return [dict create biases $biases delvto_a [::abmis::session::column $table delvto_a] \
        delvto_b [::abmis::session::column $table delvto_b]]
}

# Merge run parts in order
proc ::abmis::methoda::read_run {run settings} {
    set merged {}
    foreach job [jobs] {
        if {[dict exists $job run] && [dict get $job run] eq $run} {
            set data [read_pairs $job $settings]
            if {$merged eq {}} {
                set merged $data
                continue
            }
            set biases {}
            foreach old [dict get $merged biases] new [dict get $data biases] {
                if {[dict get $old voltages] ne [dict get $new voltages]} {
                    return -code error "abmis: method A run $run: parts have different gate scales"
                }
                dict lappend old a {*}[dict get $new a]
                dict lappend old b {*}[dict get $new b]
                lappend biases $old
            }
            dict set merged biases $biases
            dict lappend merged delvto_a {*}[dict get $data delvto_a]
            dict lappend merged delvto_b {*}[dict get $data delvto_b]
        }
    }
    if {$merged eq {}} {
        return -code error "abmis: method A has no run $run"
    }
    return $merged
}

# ANALYSIS OF ONE SWEEP

# Take the current per square and gm/ID from the geometric mean current,
# which is the median device's current for log-normal currents. gm/ID is
# then the mean of each device's d ln I/dVGS, because the difference formula
# is linear. The arithmetic mean is kept for comparison only, since it
# exceeds the median by exp(s^2/2) for a spread s of ln I.
proc ::abmis::methoda::pair_curves {voltages side_a side_b squares groups} {
    set pairs [llength $side_a]
    if {$pairs < 2 || [llength $side_b] != $pairs} {
        return -code error "abmis: method A: $pairs pairs on side a and [llength $side_b] on side b"
    }
    set count [llength $voltages]
    set zero [lrepeat $count 0.0]
    set log_sum $zero
    set current_sum $zero
    set group_sums [lrepeat $groups [list 0 $zero $zero]]
    set x_all {}
    foreach currents_a $side_a currents_b $side_b pair [range $pairs] {
        if {[llength $currents_a] != $count || [llength $currents_b] != $count} {
            return -code error "abmis: method A: pair $pair has [llength $currents_a] and [llength $currents_b] points, the sweep $count"
        }

        # One pass over the sweep, each sum in the order of the pairs. The
        # magnitudes are taken without abs(), since every math function is a
        # command call that costs more here than the sums. A current of zero
        # gives a log of -Inf and an infinite one Inf, so x is then infinite
        # or its subtraction fails.
        set group [expr {$pair % $groups}]
        lassign [lindex $group_sums $group] members first second
        set x {}
        set logs {}
        set currents {}
        set firsts {}
        set seconds {}
        if {[catch {
            foreach a $currents_a b $currents_b log_total $log_sum current_total $current_sum \
                    first_total $first second_total $second {
                set size_a [expr {$a < 0 ? -$a : $a}]
                set size_b [expr {$b < 0 ? -$b : $b}]
                set log_a [expr {log($size_a)}]
                set log_b [expr {log($size_b)}]
                set value [expr {$log_a - $log_b}]
                lappend x $value
                lappend logs [expr {$log_total + $log_a + $log_b}]
                lappend currents [expr {$current_total + $size_a + $size_b}]
                lappend firsts [expr {$first_total + $value}]
                lappend seconds [expr {$second_total + $value * $value}]
            }
        }] || [::tcl::mathfunc::max 0.0 {*}$x] == Inf || [::tcl::mathfunc::min 0.0 {*}$x] == -Inf} {
            return -code error "abmis: method A: pair $pair has a current of zero or one that is no number"
        }
        set log_sum $logs
        set current_sum $currents
        lset group_sums $group [list [incr members] $firsts $seconds]
        lappend x_all $x
    }
    set devices [expr {2.0 * $pairs}]
    set geometric [lmap sum $log_sum {expr {exp($sum / $devices)}}]
    set curves [dict create voltages $voltages pairs $pairs x $x_all groups $group_sums \
        current [lmap mean $geometric {expr {$mean / $squares}}] \
        current_arithmetic [lmap sum $current_sum {expr {$sum / $devices / $squares}}] \
        gm_id [::abmis::stats::log_derivative $voltages $geometric]]
    dict set curves sigma_x [sigma_without $curves -1]
    return $curves
}

# Paper's delta from x
proc ::abmis::methoda::deltas {x} {
    return [lmap value $x {expr {2.0 * tanh(0.5 * $value)}}]
}

# Sigma from running sums
proc ::abmis::methoda::spread {sums squares count} {
    return [lmap sum $sums square $squares {expr {sqrt(max(0.0, ($square - $sum * $sum / $count) / ($count - 1)))}}]
}

# Sigma of x without a group
proc ::abmis::methoda::sigma_without {curves group} {
    set count 0
    set first [lrepeat [llength [dict get $curves voltages]] 0.0]
    set second $first
    foreach entry [dict get $curves groups] index [range [llength [dict get $curves groups]]] {
        if {$index == $group} {
            continue
        }
        lassign $entry members sums squares
        incr count $members
        set first_totals {}
        set second_totals {}
        foreach first_total $first second_total $second sum $sums square $squares {
            lappend first_totals [expr {$first_total + $sum}]
            lappend second_totals [expr {$second_total + $square}]
        }
        set first $first_totals
        set second $second_totals
    }
    return [spread $first $second $count]
}

# Start where gm/ID first reaches share of its largest value, since below
# it the current follows junction leakage more than the gate.
proc ::abmis::methoda::first_usable {current gm_id share} {
    ::abmis::finite $gm_id "method A gm/ID"
    set largest [::tcl::mathfunc::max {*}$gm_id]
    set first -1
    foreach value $gm_id index [range [llength $gm_id]] {
        if {$value >= $share * $largest} {
            set first $index
            break
        }
    }
    if {$first < 0} {
        return -code error "abmis: method A: no gm/ID point reaches leakage_share $share of the largest gm/ID\
            [format %.6g $largest] per volt; check leakage_share in config/methoda.tcl"
    }
    for {set index [expr {$first + 1}]} {$index < [llength $current]} {incr index} {
        if {[lindex $current $index] <= [lindex $current $index-1]} {
            return -code error "abmis: method A: the current per square falls from [lindex $current $index-1]\
                to [lindex $current $index] A above the leakage floor"
        }
    }
    return $first
}

# Read at a current per square
proc ::abmis::methoda::at_current {curves values target share} {
    set current [dict get $curves current]
    set first [first_usable $current [dict get $curves gm_id] $share]
    return [::abmis::stats::log_interpolate [lrange $current $first end] [lrange $values $first end] $target]
}

# KAPPA

# Read the kappa sweeps
proc ::abmis::methoda::read_kappa {job settings} {
    set name [dict get $job name]
    set here [session_folder $name]
    set device [dict get $job device]
    set rows [rows $settings [dict get $job rating]]
    set step [dict get $settings kappa_step]
    set count [llength [dict get $job sizes]]
    lassign [kappa_vectors $device $count] currents saved
    set nominal [::abmis::session::read_sweep methoda/$name $here nominal $saved $rows]
    set plus [::abmis::session::read_sweep methoda/$name $here plus $currents $rows]
    set minus [::abmis::session::read_sweep methoda/$name $here minus $currents $rows]
    set voltages [dict get $nominal v-sweep]
    foreach sweep [list $plus $minus] {
        if {[dict get $sweep v-sweep] ne $voltages} {
            return -code error "abmis: method A job $name: the stepped sweeps have another gate scale"
        }
    }

    # Slope and kappa per size
    set sizes {}
    foreach size [dict get $job sizes] index [range $count] {
        lassign $size width length
        set inner [::abmis::deck::inner xdevice_$index $device]
        set current [lmap value [dict get $nominal i(vsense_$index)] {expr {abs($value)}}]
        set ours [::abmis::stats::log_derivative $voltages $current]
        set spice [lmap gm [dict get $nominal "$inner\[gm\]"] id [dict get $nominal "$inner\[id\]"] {
            expr {$id == 0 ? 0.0 : abs($gm / $id)}
        }]
        set slope [lmap up [dict get $plus i(vsense_$index)] down [dict get $minus i(vsense_$index)] {
            expr {(log(abs($up)) - log(abs($down))) / (2.0 * $step)}
        }]
        set kappa [lmap value $slope gm_id $ours {expr {abs($value) / $gm_id}}]
        dict set sizes "$width $length" [dict create voltages $voltages \
            current [lmap value $current {expr {$value * $length / $width}}] gm_id $ours gm_id_spice $spice \
            slope $slope kappa $kappa]
    }
    return $sizes
}

# ANALYSIS OF ONE RUN

# Analyse one run
proc ::abmis::methoda::analyse_run {run job kappa truth settings} {
    set data [read_run $run $settings]
    set width [dict get $job width]
    set length [dict get $job length]
    set squares [expr {double($width) / $length}]
    set groups [dict get $settings jackknife_groups]
    set share [dict get $settings leakage_share]
    set reference [dict get $settings reference_current]
    set level 0.68

    # Curves per bias
    set curves [lmap bias [dict get $data biases] {
        pair_curves [dict get $bias voltages] [dict get $bias a] [dict get $bias b] $squares $groups
    }]
    set base [lindex $curves 0]
    set current [dict get $base current]
    set pairs [dict get $base pairs]

    # Reading point
    set sigma_x [at_current $base [dict get $base sigma_x] $reference $share]
    set gm_id [at_current $base [dict get $base gm_id] $reference $share]
    set nominal [dict get $kappa "$width $length"]
    set kappa_reference [at_current $nominal [dict get $nominal kappa] $reference $share]
    set slope_reference [at_current $nominal [dict get $nominal slope] $reference $share]

    # Pair, device and kit sigma
    set result [dict create run $run device [dict get $job device] width $width length $length pairs $pairs \
        current_floor [lindex $current 0] gm_id $gm_id kappa $kappa_reference sigma_x $sigma_x]
    foreach {name value} [list pair [expr {$sigma_x / $gm_id}] device [expr {$sigma_x / $gm_id / sqrt(2)}] \
            kit [kit_sigma $sigma_x $gm_id $kappa_reference]] {
        dict set result sigma_$name [dict create value $value interval [::abmis::stats::sigma_interval $value $pairs $level]]
    }

    # Sigma against current
    set first [first_usable $current [dict get $base gm_id] $share]
    set decades {}
    for {set exponent -12} {$exponent <= -4} {incr exponent} {
        set at [expr {10.0 ** $exponent}]
        if {$at >= [lindex $current $first] && $at <= [lindex $current end]} {
            set x [at_current $base [dict get $base sigma_x] $at $share]
            set g [at_current $base [dict get $base gm_id] $at $share]
            lappend decades [dict create current $at gm_id $g sigma_x $x sigma_device [expr {$x / $g / sqrt(2)}]]
        }
    }
    dict set result decades $decades

    # Bias sets
    set bias_results {}
    foreach bias [dict get $data biases] bias_curves $curves {
        set x [at_current $bias_curves [dict get $bias_curves sigma_x] $reference $share]
        set g [at_current $bias_curves [dict get $bias_curves gm_id] $reference $share]
        set jackknife [lmap group [range $groups] {
            at_current $bias_curves [sigma_without $bias_curves $group] $reference $share
        }]
        lappend bias_results [dict create vds [dict get $bias vds] vsb [dict get $bias vsb] \
            sigma_x $x gm_id $g sigma_device [expr {$x / $g / sqrt(2)}] jackknife $jackknife]
    }
    dict set result biases [lmap entry $bias_results {dict remove $entry jackknife}]
    dict set result ratios [bias_ratios $bias_results]

    # Low-pass fit
    set currents [lrange $current $first end]
    set fit [::abmis::stats::lowpass_fit $currents [lrange [dict get $base sigma_x] $first end]]
    set corners [lmap group [range $groups] {
        expr {log([dict get [::abmis::stats::lowpass_fit $currents [lrange [sigma_without $base $group] $first end]] corner])}
    }]
    set error [::abmis::stats::jackknife $corners [expr {log([dict get $fit corner])}]]
    dict set result lowpass [dict merge $fit [dict create low [expr {[dict get $fit corner] * exp(-$error)}] \
        high [expr {[dict get $fit corner] * exp($error)}]]]

    # Same-sample extraction
    set voltage [at_current $base [dict get $base voltages] $reference $share]
    dict set result voltage $voltage
    set x_reference [pair_values_at $base $voltage]
    dict set result sigma_delta [::abmis::stats::sigma [deltas $x_reference]]
    set inferred [lmap x $x_reference {expr {$x / $slope_reference}}]
    set readback [lmap a [dict get $data delvto_a] b [dict get $data delvto_b] {expr {$a - $b}}]
    dict set result extraction [extraction $inferred $readback]

    # Arithmetic mean, for comparison
    dict set result arithmetic [arithmetic_comparison $base $reference $share $kappa_reference]

    # Kit sigma jackknife
    dict set result kit_jackknife [lmap x [dict get [lindex $bias_results 0] jackknife] {kit_sigma $x $gm_id $kappa_reference}]

    # Truth ratio
    dict set result truth [truth_check $run "[dict get $job device]_${width}_$length" \
        [dict get $result sigma_kit value] $pairs $truth [dict get $settings truth_level]]
    return $result
}

# Hold the kit-referred sigma to the truth bench, with the interval for the
# pairs of this run and the devices that the bench ran at this size.
proc ::abmis::methoda::truth_check {run key sigma pairs truth level} {
    if {![dict exists $truth $key]} {
        return -code error "abmis: method A run $run: the truth bench has no $key"
    }
    set true [dict get $truth $key]
    foreach field {sigma count} {
        if {![dict exists $true $field]} {
            return -code error "abmis: method A run $run: the truth bench gives no $field for $key; run abmis truth"
        }
    }
    set count [dict get $true count]
    if {![string is entier -strict $count] || $count < 2} {
        return -code error "abmis: method A run $run: the truth bench gives '$count' devices for $key, not a whole number\
            of at least 2; run abmis truth"
    }
    ::abmis::stats::positive [list [dict get $true sigma]] "method A run $run: truth sigma of $key"
    set ratio [expr {$sigma / [dict get $true sigma]}]
    lassign [::abmis::stats::ratio_interval $pairs $count $level] low high
    return [dict create sigma [dict get $true sigma] count $count pairs $pairs ratio $ratio \
        low $low high $high passed [within $ratio $low $high]]
}

# Read the working quantities on the arithmetic mean current as well, for
# comparison. That reading sits where the arithmetic mean reaches the
# reference, at the smaller median current returned as current.
proc ::abmis::methoda::arithmetic_comparison {base reference share kappa} {
    set arithmetic [dict replace $base current [dict get $base current_arithmetic]]
    set sigma_x [at_current $arithmetic [dict get $base sigma_x] $reference $share]
    set gm_id [at_current $arithmetic [dict get $base gm_id] $reference $share]
    set means [lmap high [dict get $base current_arithmetic] low [dict get $base current] {expr {$high / $low}}]
    set logs [lmap value [dict get $base current] {expr {log($value)}}]

    # Low-pass fit
    set first [first_usable [dict get $arithmetic current] [dict get $base gm_id] $share]
    set fit [::abmis::stats::lowpass_fit [lrange [dict get $arithmetic current] $first end] \
        [lrange [dict get $base sigma_x] $first end]]

    return [dict create ratio [at_current $base $means $reference $share] \
        current [expr {exp([at_current $arithmetic $logs $reference $share])}] \
        voltage [at_current $arithmetic [dict get $base voltages] $reference $share] \
        sigma_kit [kit_sigma $sigma_x $gm_id $kappa] corner [dict get $fit corner] at_edge [dict get $fit at_edge]]
}

proc ::abmis::methoda::within {value low high} {
    ::abmis::finite [list $value $low $high] "method A check"
    return [expr {$value >= $low && $value <= $high}]
}

# Kit-referred device sigma
proc ::abmis::methoda::kit_sigma {sigma_x gm_id kappa} {
    return [expr {$sigma_x / ($kappa * $gm_id) / sqrt(2)}]
}

# Pair x at a voltage
proc ::abmis::methoda::pair_values_at {curves voltage} {
    set voltages [dict get $curves voltages]
    set upper [lsearch -bisect -real $voltages $voltage]
    if {$upper < 0 || $upper >= [llength $voltages] - 1} {
        return -code error "abmis: method A: gate voltage $voltage lies outside the sweep"
    }
    set low [lindex $voltages $upper]
    set high [lindex $voltages $upper+1]
    set share [expr {($voltage - $low) / ($high - $low)}]
    return [lmap x [dict get $curves x] {
        expr {[lindex $x $upper] + $share * ([lindex $x $upper+1] - [lindex $x $upper])}
    }]
}

# Errors in read-back spreads
proc ::abmis::methoda::extraction {inferred readback} {
    variable extraction_edges
    set spread [::abmis::stats::sigma $readback]
    set errors [lmap a $inferred b $readback {expr {($a - $b) / $spread}}]
    set squares 0.0
    foreach value $errors {
        set squares [expr {$squares + $value * $value}]
    }
    set histogram [lrepeat [expr {[llength $extraction_edges] + 1}] 0]
    foreach value $errors {
        set bin 0
        foreach edge $extraction_edges {
            if {abs($value) >= $edge} {
                incr bin
            }
        }
        lset histogram $bin [expr {[lindex $histogram $bin] + 1}]
    }
    return [dict create spread $spread mean [::math::statistics::mean $errors] \
        rms [expr {sqrt($squares / [llength $errors])}] largest [::tcl::mathfunc::max {*}[lmap value $errors {expr {abs($value)}}]] \
        histogram $histogram]
}

# Ratios to the base bias
proc ::abmis::methoda::bias_ratios {bias_results} {
    set base [lindex $bias_results 0]
    set ratios {}
    foreach entry [lrange $bias_results 1 end] {
        set kind [expr {[dict get $entry vsb] == [dict get $base vsb] ? "drain" :
            ([dict get $entry vds] == [dict get $base vds] ? "body" : "both")}]
        set ratio [expr {[dict get $entry sigma_x] / [dict get $base sigma_x]}]
        set parts [lmap on [dict get $entry jackknife] off [dict get $base jackknife] {expr {$on / $off}}]
        lappend ratios [dict create kind $kind vds [dict get $entry vds] vsb [dict get $entry vsb] ratio $ratio \
            error [::abmis::stats::jackknife $parts $ratio] \
            vt_ratio [expr {[dict get $entry sigma_device] / [dict get $base sigma_device]}]]
    }
    return $ratios
}

# ANALYSIS OF THE STAGE

proc ::abmis::methoda::result_file {} {
    return [file join $::abmis::root build methoda result.tcl]
}

# Analyse the stage
proc ::abmis::methoda::analyse {} {
    ::abmis::session::ready {}
    set here [::abmis::session::claim analysis methoda]
    file delete [result_file]
    set settings [settings]
    set truth [::abmis::truth::load_result]
    set reference [dict get $settings reference_current]
    set share [dict get $settings leakage_share]

    # Kappa and gm/ID checks
    set kappas [dict create]
    set gm_id_checks {}
    foreach job [jobs] {
        if {[dict get $job kind] ne "kappa"} {
            continue
        }
        set sizes [read_kappa $job $settings]
        dict set kappas [dict get $job device] $sizes
        lassign [lindex [dict get $job sizes] 0] width length
        set nominal [dict get $sizes "$width $length"]
        set ours [at_current $nominal [dict get $nominal gm_id] $reference $share]
        set spice [at_current $nominal [dict get $nominal gm_id_spice] $reference $share]
        set difference [expr {abs($ours - $spice) / $spice}]
        lappend gm_id_checks [dict create device [dict get $job device] width $width length $length ours $ours \
            spice $spice difference $difference passed [within $difference 0 [dict get $settings gm_id_limit]]]
    }

    # Analyse each run
    set runs [dict create]
    foreach job [jobs] {
        if {[dict get $job kind] eq "kappa" || [dict exists $runs [dict get $job run]]} {
            continue
        }
        set run [dict get $job run]
        dict set runs $run [analyse_run $run $job [dict get $kappas [dict get $job device]] $truth $settings]
        dict set runs $run kind [dict get $job kind]
    }

    # Area slope per device
    set devices [dict create]
    dict for {device spec} [::abmis::config::value devices device_set] {
        set study [dict filter $runs script {run entry} {
            expr {[dict get $entry kind] eq "study" && [dict get $entry device] eq $device}
        }]
        dict set devices $device [dict create area [area_slope [dict values $study] [dict get $settings jackknife_groups]] \
            kappa [dict create {*}[concat {*}[lmap entry [dict values $study] {
                list "[dict get $entry width]/[dict get $entry length]" [dict get $entry kappa]
            }]]]]
    }

    # Report and publish
    set result [dict create settings $settings runs $runs devices $devices gm_id $gm_id_checks]
    set failures [failures $result]
    if {[llength $failures]} {
        return -code error -errorcode [list ABMIS CHECKS $result] "abmis methoda: [join $failures {; }]"
    }
    ::abmis::publish [result_file] "[list set result $result]\n"
    ::abmis::session::complete $here
    return $result
}

# Area scaling slope
proc ::abmis::methoda::area_slope {runs groups} {
    foreach run $runs {
        foreach value [list [dict get $run sigma_kit value] {*}[dict get $run kit_jackknife]] {
            if {![string is double -strict $value] || !($value > 0)} {
                return -code error "abmis: method A: run [dict get $run run] has a kit-referred sigma of $value V, not above 0,\
                    so no area slope can be fitted; its gm/ID or kappa at the reading point is not positive"
            }
        }
    }
    set areas [lmap run $runs {expr {log([dict get $run width] * [dict get $run length])}}]
    set sigmas [lmap run $runs {expr {log([dict get $run sigma_kit value])}}]
    set fit [::abmis::stats::slope_fit $areas $sigmas]
    set slopes [lmap group [range $groups] {
        dict get [::abmis::stats::slope_fit $areas [lmap run $runs {expr {log([lindex [dict get $run kit_jackknife] $group])}}]] slope
    }]
    set error [::abmis::stats::jackknife $slopes [dict get $fit slope]]
    set departures [lmap run $runs residual [dict get $fit residuals] {
        list "[dict get $run width]/[dict get $run length]" [expr {exp($residual) - 1}]
    }]
    return [dict create slope [dict get $fit slope] error $error departures $departures]
}

# Every missed check, named
proc ::abmis::methoda::failures {result} {
    set failures {}
    dict for {run entry} [dict get $result runs] {
        set truth [dict get $entry truth]
        if {![dict get $truth passed]} {
            lappend failures [format "%s: kit-referred sigma %.4g mV is %.3f of the truth bench's %.4g mV, outside %.3f to %.3f" \
                $run [expr {1e3 * [dict get $entry sigma_kit value]}] [dict get $truth ratio] [expr {1e3 * [dict get $truth sigma]}] \
                [dict get $truth low] [dict get $truth high]]
        }
    }
    foreach check [dict get $result gm_id] {
        if {![dict get $check passed]} {
            lappend failures [format "%s %s/%s: gm/ID %.4g per volt against ngspice's %.4g, %.1f%% apart (limit %.0f%%)" \
                [dict get $check device] [dict get $check width] [dict get $check length] [dict get $check ours] \
                [dict get $check spice] [expr {100 * [dict get $check difference]}] [expr {100 * [dict get $result settings gm_id_limit]}]]
        }
    }
    return $failures
}

proc ::abmis::methoda::load_result {} {
    return [::abmis::config::read_result [result_file] result "method A result" methoda]
}
