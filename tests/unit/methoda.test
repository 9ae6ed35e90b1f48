source [file join [file dirname [file normalize [info script]]] setup.tcl]

# SYNTHETIC PAIRS

# Normal deviates from a fixed seed by the Box-Muller transform
proc normals {count seed} {
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {6.283185307179586 * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 $count-1]
}

# Pairs in pure weak inversion: I = 1 nA exp(g (V - VT)) with g = 25 per
# volt, so gm/ID is g at every voltage and x = g (VTb - VTa) exactly. The
# device sigma is chosen so that sigma(x) is about target.
proc weak_pairs {pairs target seed} {
    set slope 25.0
    set sigma [expr {$target / ($slope * sqrt(2.0))}]
    set draws [normals [expr {2 * $pairs}] $seed]
    set voltages [lmap index [::abmis::range 41] {expr {0.2 + 0.005 * $index}}]
    set side_a {}
    set side_b {}
    set thresholds {}
    foreach {a b} $draws {
        set threshold_a [expr {0.3 + $sigma * $a}]
        set threshold_b [expr {0.3 + $sigma * $b}]
        lappend side_a [lmap voltage $voltages {expr {1e-9 * exp($slope * ($voltage - $threshold_a))}}]
        lappend side_b [lmap voltage $voltages {expr {1e-9 * exp($slope * ($voltage - $threshold_b))}}]
        lappend thresholds [expr {$threshold_b - $threshold_a}]
    }
    return [list $voltages $side_a $side_b $thresholds]
}

# Finding R1: at sigma(x) of 1.2 and 2.1, sigma VT from x recovers the drawn
# pair threshold spread exactly, while delta = 2 tanh(x/2) reads 15 to 45%
# low.
foreach {target seed low high} {1.2 11 0.75 0.85 2.1 12 0.55 0.70} {
    test pair-curves-weak-$target "sigma VT from x is exact at sigma(x) near $target and delta reads low" -body {
        lassign [weak_pairs 200 $target $seed] voltages side_a side_b differences
        set curves [::abmis::methoda::pair_curves $voltages $side_a $side_b 2.0 10]
        set gm_id [lindex [dict get $curves gm_id] 20]
        set sigma_x [lindex [dict get $curves sigma_x] 20]
        set sigma_delta [::abmis::stats::sigma [::abmis::methoda::deltas [lmap x [dict get $curves x] {lindex $x 20}]]]
        set pair_sigma [::abmis::stats::sigma $differences]
        list [expr {abs($gm_id - 25.0) < 1e-6}] [expr {abs($sigma_x / $gm_id - $pair_sigma) < 1e-9}] \
            [expr {abs($sigma_x - $target) < 0.15 * $target}] [expr {$sigma_delta / $sigma_x > $low && $sigma_delta / $sigma_x < $high}]
    } -result {1 1 1 1}
}

# Devices of 1, 3, 1 and 1 nA at the first point give a geometric mean of
# 3^(1/4) nA and an arithmetic mean of 1.5 nA, each over 2 squares.
test pair-curves-current {the current per square is the geometric mean over W/L, the arithmetic mean kept beside it} -body {
    set curves [::abmis::methoda::pair_curves {0 0.1 0.2} {{1e-9 2e-9 4e-9} {3e-9 6e-9 12e-9}} \
        {{1e-9 2e-9 4e-9} {1e-9 2e-9 4e-9}} 2.0 2]
    concat [dict get $curves current] [dict get $curves current_arithmetic]
} -match close -result [concat [lmap scale {1 2 4} {expr {$scale * pow(3.0, 0.25) / 2.0 * 1e-9}}] {0.75e-9 1.5e-9 3e-9}]

# Currents of exp(25 V) nA with ln I at ln 2 above or below the pair's
# median, one pair each way round. The geometric mean is the median
# current and the arithmetic mean (2 + 1/2)/2 = 1.25 times it, so a reading
# on the arithmetic mean lands where the median current is 1/1.25 of the
# reference, ln(1.25)/25 V lower.
proc two_point_pairs {} {
    set voltages [lmap index [::abmis::range 41] {expr {0.2 + 0.005 * $index}}]
    set median [lmap voltage $voltages {expr {1e-9 * exp(25.0 * ($voltage - 0.3))}}]
    set high [lmap current $median {expr {2.0 * $current}}]
    set low [lmap current $median {expr {0.5 * $current}}]
    return [list $voltages [list $high $low] [list $low $high] $median]
}

test pair-curves-two-point {the two means of a known two-point set differ by 1.25 at every voltage} -body {
    lassign [two_point_pairs] voltages side_a side_b median
    set curves [::abmis::methoda::pair_curves $voltages $side_a $side_b 2.0 2]
    list [close_numbers [lmap current $median {expr {$current / 2.0}}] [dict get $curves current]] \
        [close_numbers [lrepeat 41 1.25] [lmap high [dict get $curves current_arithmetic] low [dict get $curves current] {expr {$high / $low}}]]
} -result {1 1}

test arithmetic-reading-point {a reading on the arithmetic mean sits at 1/1.25 of the reference, ln(1.25)/25 V lower} -body {
    lassign [two_point_pairs] voltages side_a side_b
    set curves [::abmis::methoda::pair_curves $voltages $side_a $side_b 2.0 2]
    set geometric [::abmis::methoda::at_current $curves $voltages 1e-9 0.5]
    set comparison [::abmis::methoda::arithmetic_comparison $curves 1e-9 0.5 0.95]
    list [dict get $comparison ratio] [dict get $comparison current] [expr {$geometric - [dict get $comparison voltage]}] \
        [dict get $comparison sigma_kit]
} -match close -result [list 1.25 0.8e-9 [expr {log(1.25) / 25.0}] [expr {2.0 * log(4.0) / sqrt(2.0) / (0.95 * 25.0) / sqrt(2.0)}]]

# ln I of each device drawn with a spread of 1.43, so sigma(x) is about 2.02
# as at nfet_01v8 0.42/0.15. The arithmetic mean is then exp(1.43^2/2) =
# 2.78 times the median, known from 4000 devices to about 5%.
test pair-curves-log-normal {log-normal currents at sigma(x) near 2 give an arithmetic mean near 2.8 times the geometric} -body {
    set draws [normals 4000 21]
    set voltages {0.30 0.31 0.32}
    set side_a {}
    set side_b {}
    foreach {a b} $draws {
        lappend side_a [lmap voltage $voltages {expr {1e-9 * exp(25.0 * ($voltage - 0.3) + 1.43 * $a)}}]
        lappend side_b [lmap voltage $voltages {expr {1e-9 * exp(25.0 * ($voltage - 0.3) + 1.43 * $b)}}]
    }
    set curves [::abmis::methoda::pair_curves $voltages $side_a $side_b 1.0 10]
    set ratio [expr {[lindex [dict get $curves current_arithmetic] 0] / [lindex [dict get $curves current] 0]}]
    list [expr {abs([lindex [dict get $curves sigma_x] 0] / 2.02 - 1) < 0.05}] [expr {abs($ratio / exp(1.43 ** 2 / 2) - 1) < 0.15}]
} -result {1 1}

# sigma(x) falls as (1 + I/I0)^(-1/2) with I0 = 30 nA on a geometric
# current, and the arithmetic current is 1.25 times it. On the arithmetic
# axis the same curve has its corner at 1.25 I0.
test arithmetic-corner {the corner read on an arithmetic mean 1.25 times the geometric lies at 1.25 I0} -body {
    set voltages [lmap index [::abmis::range 61] {expr {0.01 * $index}}]
    set current [lmap voltage $voltages {expr {1e-11 * exp(25.0 * $voltage)}}]
    set curves [dict create voltages $voltages current $current current_arithmetic [lmap value $current {expr {1.25 * $value}}] \
        gm_id [lrepeat 61 25.0] sigma_x [lmap value $current {expr {2.0 / sqrt(1 + $value / 3e-8)}}]]
    set comparison [::abmis::methoda::arithmetic_comparison $curves 1e-9 0.5 1.0]
    list [format %.6g [expr {[dict get $comparison corner] / 3e-8}]] [dict get $comparison at_edge]
} -result {1.25 0}

test pair-curves-sides {unequal side counts fail} -body {
    ::abmis::methoda::pair_curves {0 0.1 0.2} {{1 2 3} {1 2 3}} {{1 2 3}} 1.0 2
} -returnCodes error -result {abmis: method A: 2 pairs on side a and 1 on side b}

test pair-curves-garbled {a current of zero fails} -body {
    ::abmis::methoda::pair_curves {0 0.1 0.2} {{1 2 3} {1 0 3}} {{1 2 3} {1 2 3}} 1.0 2
} -returnCodes error -result {abmis: method A: pair 1 has a current of zero or one that is no number}

test sigma-without {leaving a group out gives the sigma of the rest} -body {
    set side_a {{1.0 1.0 1.0} {2.0 2.0 2.0} {4.0 4.0 4.0} {7.0 7.0 7.0}}
    set side_b [lrepeat 4 {1.0 1.0 1.0}]
    set curves [::abmis::methoda::pair_curves {0 0.1 0.2} $side_a $side_b 1.0 2]
    list [lindex [::abmis::methoda::sigma_without $curves 0] 0] [lindex [::abmis::methoda::sigma_without $curves 1] 0]
} -match close -result [list [expr {abs(log(2.0) - log(7.0)) / sqrt(2.0)}] [expr {abs(log(1.0) - log(4.0)) / sqrt(2.0)}]]

# KIT-REFERRED SIGMA

# 1.2 of x at 25 per volt and kappa 0.95 is 1.2/(0.95 x 25)/sqrt(2) V.
test kit-sigma-hand {the kit-referred sigma divides by kappa gm/ID and sqrt(2)} -body {
    ::abmis::methoda::kit_sigma 1.2 25.0 0.95
} -match close -result [expr {1.2 / (0.95 * 25.0) / sqrt(2.0)}]

# LEAKAGE FLOOR

# gm/ID is negative while leakage falls, then peaks at 30; the first index
# at half the peak is the first that counts.
test first-usable-share {the first voltage at the share of the peak gm/ID opens the range} -body {
    set current {5e-12 4e-12 6e-12 1e-11 1e-10 1e-9}
    list [::abmis::methoda::first_usable $current {-2 -1 14.9 15.0 30 25} 0.5] \
        [::abmis::methoda::first_usable $current {-2 -1 15.0 15.1 30 25} 0.5]
} -result {3 2}

# A share of one takes the peak wherever it lies, and a share just past one
# leaves no point.
test first-usable-peak {a share of one opens the range at the larger gm/ID, in either order} -body {
    list [::abmis::methoda::first_usable {1e-12 1e-11 1e-10} {20 30 25} 1.0] \
        [::abmis::methoda::first_usable {1e-12 1e-11 1e-10} {30 20 25} 1.0]
} -result {1 0}

test first-usable-empty {a share just past one leaves no point and fails naming the setting} -body {
    ::abmis::methoda::first_usable {1e-12 1e-11 1e-10} {20 30 25} 1.000001
} -returnCodes error -match glob -result {abmis: method A: no gm/ID point reaches leakage_share 1.000001 of the largest gm/ID 30 per volt; check leakage_share in config/methoda.tcl}

test first-usable-negative {a gm/ID below zero everywhere leaves no point at half its largest} -body {
    ::abmis::methoda::first_usable {1e-12 1e-11 1e-10} {-30 -20 -25} 0.5
} -returnCodes error -match glob -result {*no gm/ID point reaches leakage_share 0.5 of the largest gm/ID -20 per volt*}

test first-usable-garbled {a gm/ID that is no number fails} -body {
    ::abmis::methoda::first_usable {1e-12 1e-11 1e-10} {20 NaN 25} 0.5
} -returnCodes error -match glob -result {*method A gm/ID: 'NaN' is not a finite number}

# Without a usable point the reading used to take the whole curve, leakage
# included.
test at-current-empty {a reading with no usable point fails instead of reading the whole curve} -body {
    ::abmis::methoda::at_current {current {1e-12 1e-11 1e-10 1e-9} gm_id {20 25 30 28}} {1.0 2.0 4.0 7.0} 3e-11 1.5
} -returnCodes error -match glob -result {*no gm/ID point reaches leakage_share 1.5*}

test first-usable-falling {a current that falls above the floor fails} -body {
    ::abmis::methoda::first_usable {1e-12 1e-11 1e-10 0.9e-10 1e-9} {10 20 30 20 30} 0.5
} -returnCodes error -match glob -result {*falls from 1e-10*to 0.9e-10 A above the leakage floor}

# The reading point lies off the grid in the last interval, and between
# grid points lower down, of currents and values that all differ.
test at-current-log {a value is read in log current, off grid and in the last interval} -body {
    set curves {current {1e-12 1e-11 1e-10 1e-9} gm_id {20 25 30 28}}
    list [::abmis::methoda::at_current $curves {1.0 2.0 4.0 7.0} [expr {sqrt(10.0) * 1e-10}] 0.5] \
        [::abmis::methoda::at_current $curves {1.0 2.0 4.0 7.0} [expr {sqrt(10.0) * 1e-12}] 0.5]
} -match close -result {5.5 1.5}

test at-current-outside {a reading point past the sweep fails} -body {
    ::abmis::methoda::at_current {current {1e-12 1e-11 1e-10} gm_id {20 25 30}} {1 2 3} 1e-9 0.5
} -returnCodes error -match glob -result {*1e-9 lies outside*}

# CHECKS

test within-edges {a ratio on an edge passes and just past either edge fails} -body {
    list [::abmis::methoda::within 0.812 0.812 1.218] [::abmis::methoda::within 1.218 0.812 1.218] \
        [::abmis::methoda::within 0.8119 0.812 1.218] [::abmis::methoda::within 1.2181 0.812 1.218]
} -result {1 1 0 0}

test within-garbled {a NaN ratio fails} -body {
    ::abmis::methoda::within NaN 0.812 1.218
} -returnCodes error -result {abmis: method A check: 'NaN' is not a finite number}

# TRUTH CHECK

# At 99.9% the F interval for 200 pairs against 400 devices is 0.812 to
# 1.218, and for 1000 pairs against 4000 devices 0.919 to 1.084. A ratio of
# 0.90 or 1.10 passes the first and misses the second.
test truth-check-counts {the interval follows the run's pairs and the bench's devices} -body {
    set results {}
    foreach {pairs count} {200 400 1000 4000} {
        set truth [dict create nfet_01v8_0.65_0.15 [dict create sigma 0.030 count $count]]
        foreach ratio {0.90 1.10} {
            set check [::abmis::methoda::truth_check run nfet_01v8_0.65_0.15 [expr {0.030 * $ratio}] $pairs $truth 0.999]
            lappend results [dict get $check passed]
        }
        lappend results [close_numbers [::abmis::stats::ratio_interval $pairs $count 0.999] [list [dict get $check low] [dict get $check high]]] \
            [dict get $check pairs] [dict get $check count]
    }
    set results
} -result {1 1 1 200 400 0 0 1 1000 4000}

test truth-check-missing {a size the bench lacks fails naming it} -body {
    ::abmis::methoda::truth_check study_x nfet_01v8_0.65_0.15 0.03 200 {nfet_01v8_0.42_0.15 {sigma 0.05 count 400}} 0.999
} -returnCodes error -result {abmis: method A run study_x: the truth bench has no nfet_01v8_0.65_0.15}

test truth-check-no-count {a bench entry without its count fails} -body {
    ::abmis::methoda::truth_check study_x nfet_01v8_0.65_0.15 0.03 200 {nfet_01v8_0.65_0.15 {sigma 0.03}} 0.999
} -returnCodes error -result {abmis: method A run study_x: the truth bench gives no count for nfet_01v8_0.65_0.15; run abmis truth}

test truth-check-garbled-count {a count that is no whole number of at least 2 fails} -body {
    lmap count {1 4000.5 many {}} {
        list [catch {::abmis::methoda::truth_check study_x key 0.03 200 [dict create key [dict create sigma 0.03 count $count]] 0.999} message] \
            [string match "abmis: method A run study_x: the truth bench gives '$count' devices for key, *" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test truth-check-sigma {a bench sigma of zero or no number fails} -body {
    lmap sigma {0 NaN} {
        catch {::abmis::methoda::truth_check study_x key 0.03 200 [dict create key [dict create sigma $sigma count 400]] 0.999}
    }
} -result {1 1}

test truth-check-pairs {a run of one pair has no interval and fails} -body {
    ::abmis::methoda::truth_check study_x key 0.03 1 {key {sigma 0.03 count 400}} 0.999
} -returnCodes error -match glob -result {abmis: ratio_interval first samples: 1 is not a whole number of at least 2}

proc run_entry {name passed} {
    return [dict create sigma_kit {value 0.030} truth [dict create passed $passed ratio 0.70 sigma 0.0429 low 0.812 high 1.218]]
}

test failures-named {every missed truth ratio and gm/ID check is named, in either order} -body {
    set runs [dict create good [run_entry good 1] bad [run_entry bad 0]]
    set checks [list {device nfet_01v8 width 0.42 length 0.15 ours 11.7 spice 27.0 difference 0.567 passed 0} \
        {device pfet_01v8 width 0.42 length 0.15 ours 14.25 spice 14.26 difference 0.0007 passed 1}]
    set result [dict create runs $runs gm_id $checks settings {gm_id_limit 0.02}]
    set reversed [dict create runs [dict create bad [run_entry bad 0] good [run_entry good 1]] gm_id [lreverse $checks] \
        settings {gm_id_limit 0.02}]
    list [::abmis::methoda::failures $result] [llength [::abmis::methoda::failures $reversed]]
} -result {{{bad: kit-referred sigma 30 mV is 0.700 of the truth bench's 42.9 mV, outside 0.812 to 1.218} {nfet_01v8 0.42/0.15: gm/ID 11.7 per volt against ngspice's 27, 56.7% apart (limit 2%)}} 2}

# EXTRACTION AND RATIOS

# Inferred differences lie 1, -1, 2 and 0 mV from read-back differences
# whose spread is that of {10 20 30 40} mV.
test extraction-hand {errors are in units of the read-back spread} -body {
    set readback {0.010 0.020 0.030 0.040}
    set inferred {0.011 0.019 0.032 0.040}
    set spread [::abmis::stats::sigma $readback]
    set result [::abmis::methoda::extraction $inferred $readback]
    list [dict get $result mean] [dict get $result rms] [dict get $result largest]
} -match close -result [list [expr {0.0005 / 0.012909944487358056}] [expr {sqrt(6e-6 / 4) / 0.012909944487358056}] \
    [expr {0.002 / 0.012909944487358056}]]

test extraction-histogram {errors fall in the bins of their size, in either order} -body {
    set readback {0.010 0.020 0.030 0.040}
    set spread [::abmis::stats::sigma $readback]
    set inferred [lmap value $readback error {0.001 -0.007 0.03 -0.3} {expr {$value + $error * $spread}}]
    list [dict get [::abmis::methoda::extraction $inferred $readback] histogram] \
        [dict get [::abmis::methoda::extraction [lreverse $inferred] [lreverse $readback]] histogram]
} -result {{1 1 0 1 0 0 1} {1 1 0 1 0 0 1}}

test bias-ratios-kinds {drain, body and both ratios against the base bias} -body {
    set entries [list \
        {vds 0.9 vsb 0 sigma_x 2.0 sigma_device 0.05 jackknife {2.0 2.0}} \
        {vds 1.8 vsb 0 sigma_x 1.9 sigma_device 0.05 jackknife {1.9 1.9}} \
        {vds 0.9 vsb 0.9 sigma_x 2.2 sigma_device 0.051 jackknife {2.2 2.2}} \
        {vds 1.8 vsb 0.9 sigma_x 2.1 sigma_device 0.052 jackknife {2.1 2.1}}]
    lmap ratio [::abmis::methoda::bias_ratios $entries] {list [dict get $ratio kind] [format %.3f [dict get $ratio ratio]] \
        [format %.3f [dict get $ratio vt_ratio]]}
} -result {{drain 0.950 1.000} {body 1.100 1.020} {both 1.050 1.040}}

# Sigma falls as 1/sqrt(WL) over sizes given in either order, so the slope
# is -0.5 and no size departs from the line.
test area-slope-hand {a 1/sqrt(WL) set gives a slope of -0.5 in either order} -body {
    set runs {}
    foreach {width length} {0.42 0.15 1.0 0.15 3.0 0.5} {
        set sigma [expr {0.006 / sqrt($width * $length)}]
        lappend runs [dict create width $width length $length sigma_kit [dict create value $sigma] \
            kit_jackknife [list [expr {1.01 * $sigma}] [expr {0.99 * $sigma}]]]
    }
    set forward [::abmis::methoda::area_slope $runs 2]
    set backward [::abmis::methoda::area_slope [lreverse $runs] 2]
    list [format %.9f [dict get $forward slope]] [format %.9f [dict get $backward slope]] \
        [expr {[tcl::mathfunc::max {*}[lmap departure [dict get $forward departures] {expr {abs([lindex $departure 1])}}]] < 1e-12}]
} -result {-0.500000000 -0.500000000 1}

# A negative kappa or gm/ID at the reading point gives a negative sigma,
# whose logarithm has no real value. The run is named, first or last.
test area-slope-negative {a kit-referred sigma at or below zero fails naming its run, in either order} -body {
    set runs {}
    foreach {run width length sigma} {small 0.42 0.15 0.01 middle 1.0 0.15 0.006 large 3.0 0.5 -0.002} {
        lappend runs [dict create run $run width $width length $length sigma_kit [dict create value $sigma] \
            kit_jackknife [list $sigma $sigma]]
    }
    list [catch {::abmis::methoda::area_slope $runs 2} forward] $forward \
        [catch {::abmis::methoda::area_slope [lreverse $runs] 2} backward] [expr {$backward eq $forward}]
} -result {1 {abmis: method A: run large has a kit-referred sigma of -0.002 V, not above 0, so no area slope can be fitted; its gm/ID or kappa at the reading point is not positive} 1 1}

# JOBS

test jobs-counts {the stage's sessions cover every size within 600 transistors each} -body {
    set jobs [::abmis::methoda::jobs]
    set pairs [dict create]
    set largest 0
    foreach job $jobs {
        if {[dict get $job kind] ne "kappa"} {
            dict incr pairs [dict get $job run] [dict get $job pairs]
            set largest [expr {max($largest, 2 * [dict get $job pairs])}]
        }
    }
    set study [dict filter $pairs key study_*]
    set cell [dict filter $pairs key cell_*]
    list [llength [lsearch -all [lmap job $jobs {dict get $job kind}] kappa]] [dict size $study] [lsort -unique [dict values $study]] \
        [dict size $cell] [lsort -unique [dict values $cell]] [expr {$largest <= 600}] \
        [llength [lsort -unique [lmap job $jobs {dict get $job name}]]] [llength $jobs]
} -result {5 17 200 4 1000 1 38 38}

test sources-polarity {pMOS sources put the gate, drain and body at minus their values} -body {
    list [::abmis::methoda::sources n 0.9] [::abmis::methoda::sources p 0.9]
} -result {{{vgate gate 0 0} {vdrain drain 0 0.9} {vbody 0 body 0}} {{vgate 0 gate 0} {vdrain 0 drain 0.9} {vbody body 0 0}}}

# READING

test session-missing {a job without a complete run fails naming it} -setup {
    set saved $::abmis::root
    set ::abmis::root [makeDirectory project]
} -body {
    ::abmis::methoda::session_folder study_nfet_01v8_0.42_0.15_0
} -cleanup {
    set ::abmis::root $saved
    removeDirectory project
} -returnCodes error -match glob -result {*method A job study_nfet_01v8_0.42_0.15_0 has no complete run*}

test read-sweep-scale {chunks on different sweep scales fail} -setup {
    set folder [makeDirectory sweep]
    makeFile " v-sweep i(a)\n 0 1\n 0.005 2\n" bias_0_0.txt $folder
    makeFile " v-sweep i(b)\n 0 1\n 0.006 2\n" bias_0_1.txt $folder
    set saved $::abmis::session::chunk
    set ::abmis::session::chunk 1
} -body {
    ::abmis::session::read_sweep unit $folder bias_0 {i(a) i(b)} 2
} -cleanup {
    set ::abmis::session::chunk $saved
    removeDirectory sweep
} -returnCodes error -match glob -result {*bias_0_1.txt has another sweep scale than its first chunk}

test read-sweep-garbled {a garbled chunk fails with its line} -setup {
    set folder [makeDirectory sweep]
    makeFile " v-sweep i(a)\n 0 1\n 0.005 x2\n" bias_0_0.txt $folder
} -body {
    ::abmis::session::read_sweep unit $folder bias_0 {i(a)} 2
} -cleanup {
    removeDirectory sweep
} -returnCodes error -match glob -result {*bias_0_0.txt line 3: non-numeric field 'x2'}

cleanupTests
