package require math::statistics

namespace eval ::abmis::stats {
    namespace path ::abmis
    namespace export sigma chisquare_quantile f_quantile sigma_interval sampling_interval \
        gate_bound ratio_interval t_quantile log_derivative derivative lowpass_fit slope_fit jackknife log_interpolate

    # Relative quantile tolerance
    variable quantile_tolerance 1e-10

    # Widest gate sampling bound
    variable bound_limit 0.10

    # Sweep step tolerance
    variable grid_tolerance 1e-6

    # Corner tolerance in ln(I0)
    variable corner_tolerance 1e-9
}

# ARGUMENTS

proc ::abmis::stats::probability {value label} {
    finite [list $value] $label
    if {$value <= 0 || $value >= 1} {
        return -code error "abmis: $label: probability $value lies outside (0, 1)"
    }
    return $value
}

proc ::abmis::stats::whole {value label {least 1}} {
    finite [list $value] $label
    if {$value != floor($value) || $value < $least} {
        return -code error "abmis: $label: $value is not a whole number of at least $least"
    }
    return $value
}

proc ::abmis::stats::same_length {first second label} {
    if {[llength $first] != [llength $second]} {
        return -code error "abmis: $label: [llength $first] values against [llength $second]"
    }
}

proc ::abmis::stats::positive {values label} {
    finite $values $label
    foreach value $values {
        if {$value <= 0} {
            return -code error "abmis: $label: $value is not positive"
        }
    }
    return $values
}

# SAMPLE SIGMA

proc ::abmis::stats::sigma {values} {
    finite $values sigma
    if {[llength $values] < 2} {
        return -code error "abmis: sigma: [llength $values] value, at least two are needed"
    }
    return [::math::statistics::stdev $values]
}

# QUANTILES

# Quantile by bisection
proc ::abmis::stats::invert {label probability cdf start} {
    variable quantile_tolerance

    # Grow the bracket
    set low $start
    set high $start
    while {[{*}$cdf $low] > $probability} {
        set high $low
        set low [expr {$low / 2.0}]
        if {$low == 0} {
            return -code error "abmis: $label: probability $probability lies below every representable quantile"
        }
    }
    while {[{*}$cdf $high] < $probability} {
        set low $high
        set high [expr {$high * 2.0}]
        if {$high == Inf} {
            return -code error "abmis: $label: probability $probability lies above every representable quantile"
        }
    }

    # Bisect the bracket
    while {$high - $low > $quantile_tolerance * $high} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle <= $low || $middle >= $high} {
            return -code error "abmis: $label: the quantile of probability $probability lies between $low and $high, closer than doubles resolve"
        }
        if {[{*}$cdf $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Above 2000 degrees of freedom tcllib switches to the Wilson-Hilferty
# approximation. Quantiles are then good to a part in a million from 2.5%
# to 97.5%, and to 2e-5 at 0.01% and 99.99%.
proc ::abmis::stats::chisquare_quantile {probability df} {
    probability $probability chisquare_quantile
    whole $df "chisquare_quantile degrees of freedom"
    return [invert chisquare_quantile $probability [list ::math::statistics::cdf-chisquare $df] [expr {double($df)}]]
}

# Upper t quantile from F(1, df)
proc ::abmis::stats::t_quantile {probability df} {
    probability $probability t_quantile
    if {$probability <= 0.5} {
        return -code error "abmis: t_quantile: probability $probability is not an upper quantile"
    }
    return [expr {sqrt([f_quantile [expr {2.0 * $probability - 1.0}] 1 $df])}]
}

proc ::abmis::stats::f_quantile {probability df1 df2} {
    probability $probability f_quantile
    whole $df1 "f_quantile numerator degrees of freedom"
    whole $df2 "f_quantile denominator degrees of freedom"
    return [invert f_quantile $probability [list [namespace current]::f_cdf $df1 $df2] 1.0]
}

# Turn to the complement at (a + 1)/(a + b + 2), where the fraction converges
# on both sides. tcllib's cdf-F turns only past one half, where the fraction
# has stopped converging, and gives 0.985 for F(199, 399) at 2.
proc ::abmis::stats::f_cdf {df1 df2 x} {
    set a [expr {$df1 / 2.0}]
    set b [expr {$df2 / 2.0}]
    set below [expr {$df1 * $x / ($df1 * $x + $df2)}]
    set above [expr {$df2 / ($df1 * $x + $df2)}]
    if {$below <= 0} {
        return 0.0
    }
    if {$above <= 0} {
        return 1.0
    }

    set front [expr {exp([::math::ln_Gamma [expr {$a + $b}]] - [::math::ln_Gamma $a] - [::math::ln_Gamma $b]
        + $a * log($below) + $b * log($above))}]
    if {$below < ($a + 1) / ($a + $b + 2)} {
        return [expr {$front * [beta_fraction $a $b $below] / $a}]
    }
    return [expr {1 - $front * [beta_fraction $b $a $above] / $b}]
}

# Lentz continued fraction. Each test of a magnitude compares both signs,
# since an abs() call costs more than the step it tests.
proc ::abmis::stats::beta_fraction {a b x} {
    set tiny 1e-300
    set c 1.0
    set d [expr {1 - ($a + $b) * $x / ($a + 1)}]
    if {$d < $tiny && $d > -$tiny} {
        set d $tiny
    }
    set d [expr {1 / $d}]
    set fraction $d
    for {set m 1} {$m <= 10000} {incr m} {
        set even [expr {$m * ($b - $m) * $x / (($a + 2 * $m - 1) * ($a + 2 * $m))}]
        set odd [expr {-($a + $m) * ($a + $b + $m) * $x / (($a + 2 * $m) * ($a + 2 * $m + 1))}]
        foreach term [list $even $odd] {
            set d [expr {1 + $term * $d}]
            if {$d < $tiny && $d > -$tiny} {
                set d $tiny
            }
            set c [expr {1 + $term / $c}]
            if {$c < $tiny && $c > -$tiny} {
                set c $tiny
            }
            set d [expr {1 / $d}]
            set factor [expr {$c * $d}]
            set fraction [expr {$fraction * $factor}]
        }
        if {$factor - 1 < 1e-15 && $factor - 1 > -1e-15} {
            return $fraction
        }
    }
    return -code error "abmis: f_quantile: the incomplete beta fraction at a = $a, b = $b, x = $x did not converge"
}

# INTERVALS

# Parent sigma interval
proc ::abmis::stats::sigma_interval {s n {level 0.68}} {
    finite [list $s] sigma_interval
    if {$s < 0} {
        return -code error "abmis: sigma_interval: sample sigma $s is negative"
    }
    whole $n "sigma_interval samples" 2
    probability $level "sigma_interval level"
    lassign [sampling_interval $n $level] lower upper
    return [list [expr {$s / $upper}] [expr {$s / $lower}]]
}

# Sample sigma over parent sigma
proc ::abmis::stats::sampling_interval {n {level 0.95}} {
    whole $n "sampling_interval samples" 2
    probability $level "sampling_interval level"

    set df [expr {$n - 1}]
    set lower [chisquare_quantile [expr {(1 - $level) / 2.0}] $df]
    set upper [chisquare_quantile [expr {(1 + $level) / 2.0}] $df]
    return [list [expr {sqrt($lower / $df)}] [expr {sqrt($upper / $df)}]]
}

proc ::abmis::stats::gate_bound {n {level 0.95}} {
    variable bound_limit

    lassign [sampling_interval $n $level] lower upper
    set bound [expr {max(1 - $lower, $upper - 1)}]
    if {$bound > $bound_limit} {
        return -code error "abmis: gate_bound: $n samples leave a sampling bound of [format %.4f $bound], above $bound_limit"
    }
    return $bound
}

# Sigma ratio of equal parents
proc ::abmis::stats::ratio_interval {n1 n2 {level 0.999}} {
    whole $n1 "ratio_interval first samples" 2
    whole $n2 "ratio_interval second samples" 2
    probability $level "ratio_interval level"

    set df1 [expr {$n1 - 1}]
    set df2 [expr {$n2 - 1}]
    set lower [f_quantile [expr {(1 - $level) / 2.0}] $df1 $df2]
    set upper [f_quantile [expr {(1 + $level) / 2.0}] $df1 $df2]
    return [list [expr {sqrt($lower)}] [expr {sqrt($upper)}]]
}

# SWEEPS

proc ::abmis::stats::log_derivative {voltages currents} {
    finite $currents "log_derivative currents"
    same_length $voltages $currents log_derivative
    set logs {}
    foreach voltage $voltages current $currents {
        if {$current == 0} {
            return -code error "abmis: log_derivative: the current at $voltage is zero"
        }
        lappend logs [expr {log(abs($current))}]
    }
    return [derivative $voltages $logs]
}

# Derivative on a uniform grid
proc ::abmis::stats::derivative {voltages values} {
    variable grid_tolerance

    finite $voltages "derivative voltages"
    finite $values "derivative values"
    same_length $voltages $values derivative
    set count [llength $voltages]
    if {$count < 3} {
        return -code error "abmis: derivative: $count points, at least three are needed"
    }

    # Check the grid
    set step [expr {([lindex $voltages end] - [lindex $voltages 0]) / double($count - 1)}]
    if {$step == 0} {
        return -code error "abmis: derivative: the sweep starts and ends at [lindex $voltages 0]"
    }
    foreach from [lrange $voltages 0 end-1] to [lrange $voltages 1 end] {
        if {abs(($to - $from) - $step) > $grid_tolerance * abs($step)} {
            return -code error "abmis: derivative: the step from $from to $to differs from the mean step $step"
        }
    }

    # Central and one-sided differences
    lassign $values first second third
    set slopes [list [expr {(-3 * $first + 4 * $second - $third) / (2 * $step)}]]
    foreach before [lrange $values 0 end-2] after [lrange $values 2 end] {
        lappend slopes [expr {($after - $before) / (2 * $step)}]
    }
    lassign [lrange $values end-2 end] third second first
    lappend slopes [expr {(3 * $first - 4 * $second + $third) / (2 * $step)}]
    return $slopes
}

# LOW-PASS FIT

# Least squares on ln(sigma) of sigma = sigma0 (1 + I/I0)^(-1/2)
proc ::abmis::stats::lowpass_fit {currents sigmas} {
    variable corner_tolerance

    positive $currents "lowpass_fit currents"
    positive $sigmas "lowpass_fit sigmas"
    same_length $currents $sigmas lowpass_fit
    set count [llength $currents]
    if {$count < 3} {
        return -code error "abmis: lowpass_fit: $count points, at least three are needed"
    }
    set least [::tcl::mathfunc::min {*}$currents]
    set greatest [::tcl::mathfunc::max {*}$currents]
    if {$least == $greatest} {
        return -code error "abmis: lowpass_fit: every point is at current $least, so no corner can be told"
    }
    set logs [lmap sigma $sigmas {expr {log($sigma)}}]

    # Golden section on ln(I0)
    set lower [expr {log($least)}]
    set upper [expr {log(100.0 * $greatest)}]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set a $lower
    set b $upper
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [dict get [lowpass_residual $currents $logs $c] rss]
    set fd [dict get [lowpass_residual $currents $logs $d] rss]
    while {$b - $a > $corner_tolerance} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [dict get [lowpass_residual $currents $logs $c] rss]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [dict get [lowpass_residual $currents $logs $d] rss]
        }
    }

    # A search end that never moved means every step went towards it, so the
    # data show no corner inside.
    set at_edge 1
    if {$a == $lower} {
        set corner $lower
    } elseif {$b == $upper} {
        set corner $upper
    } else {
        set corner [expr {0.5 * ($a + $b)}]
        set at_edge 0
    }

    # Fit at the corner
    set fit [lowpass_residual $currents $logs $corner]
    return [dict create sigma0 [expr {exp([dict get $fit log_sigma0])}] corner [expr {exp($corner)}] \
        rss [dict get $fit rss] points $count at_edge $at_edge]
}

# Residual at one corner
proc ::abmis::stats::lowpass_residual {currents logs log_corner} {
    set corner [expr {exp($log_corner)}]
    set lifted {}
    set sum 0.0
    foreach current $currents value $logs {
        set value [expr {$value + 0.5 * log(1 + $current / $corner)}]
        lappend lifted $value
        set sum [expr {$sum + $value}]
    }

    # Sum here in tcllib's order rather than call its mean, which compares
    # every value with an empty string and so writes each one out as text.
    set log_sigma0 [expr {$sum / [llength $lifted]}]
    set rss 0.0
    foreach value $lifted {
        set rss [expr {$rss + ($value - $log_sigma0) ** 2}]
    }
    return [dict create log_sigma0 $log_sigma0 rss $rss]
}

# STRAIGHT LINE

# Take the sums about the means, because tcllib's linear-model takes the
# residual variance as a difference of raw sums, which cancels to zero for
# a close fit.
proc ::abmis::stats::slope_fit {xs ys} {
    finite $xs "slope_fit x"
    finite $ys "slope_fit y"
    same_length $xs $ys slope_fit
    set count [llength $xs]
    if {$count < 3} {
        return -code error "abmis: slope_fit: $count points, at least three are needed"
    }

    # Slope and intercept
    set mean_x [::math::statistics::mean $xs]
    set mean_y [::math::statistics::mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        return -code error "abmis: slope_fit: every x is [lindex $xs 0]"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

    # Residuals and slope error
    set residuals {}
    set rss 0.0
    foreach x $xs y $ys {
        set residual [expr {$y - ($mean_y + $slope * ($x - $mean_x))}]
        lappend residuals $residual
        set rss [expr {$rss + $residual ** 2}]
    }
    set slope_error [expr {sqrt($rss / ($count - 2) / $sxx)}]
    return [dict create slope $slope intercept $intercept slope_error $slope_error residuals $residuals]
}

# JACKKNIFE

# Estimates hold one value for each group left out. The full-sample
# estimate enters no term of the error and is only checked.
proc ::abmis::stats::jackknife {estimates full} {
    finite $estimates "jackknife estimates"
    finite [list $full] "jackknife full-sample estimate"
    set groups [llength $estimates]
    if {$groups < 2} {
        return -code error "abmis: jackknife: $groups group, at least two are needed"
    }

    set mean [::math::statistics::mean $estimates]
    set sum 0.0
    foreach estimate $estimates {
        set sum [expr {$sum + ($estimate - $mean) ** 2}]
    }
    return [expr {sqrt(($groups - 1) / double($groups) * $sum)}]
}

# INTERPOLATION

# Linear in ln(x)
proc ::abmis::stats::log_interpolate {xs ys x} {
    positive $xs "log_interpolate x axis"
    finite $ys "log_interpolate y"
    positive [list $x] "log_interpolate x"
    same_length $xs $ys log_interpolate
    if {[llength $xs] < 2} {
        return -code error "abmis: log_interpolate: an axis needs two points, it has [llength $xs]"
    }
    foreach from [lrange $xs 0 end-1] to [lrange $xs 1 end] {
        if {$to <= $from} {
            return -code error "abmis: log_interpolate: x axis does not rise at $from, $to"
        }
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        return -code error "abmis: log_interpolate: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }

    # Bracketing points
    set index 0
    while {[lindex $xs $index+1] < $x} {
        incr index
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    set weight [expr {log($x / double($x0)) / log($x1 / double($x0))}]
    return [expr {$y0 + $weight * ($y1 - $y0)}]
}
