package require math::statistics
package require math::linearalgebra

namespace eval ::abmis::estimators {
    namespace path {::abmis ::abmis::stats}
    namespace export half_normal sigma_error censored_fit central_fraction nnls nnls_intervals

    variable log_root_two_pi [expr {0.5 * log(2 * acos(-1))}]

    # Switch from the power series to the Mills ratio fraction at this z,
    # where each keeps the tail to a few parts in 1e14 on its own side.
    variable fraction_start 3.0

    # Newton stop on the decrement
    variable decrement_tolerance 1e-24

    variable newton_steps 100

    # Whole step below this decrement
    variable full_step 1e-10

    # Bisection width in ln(sigma)
    variable log_tolerance 1e-9

    # Relative NNLS profile tolerance
    variable profile_tolerance 1e-11

    # Column subsets of the matrix under profile, by their columns
    variable subsets {}

    # Expected counts by windows and ln(sigma), which the three searches of
    # one central fraction share where their steps coincide
    variable expected_counts {}
}

# HALF-NORMAL SIGMA

proc ::abmis::estimators::half_normal {values} {
    finite $values half_normal
    if {[llength $values] < 2} {
        return -code error "abmis: half_normal: [llength $values] value, at least two are needed"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + abs($value)}]
    }
    return [expr {sqrt(acos(-1) / 2) * $sum / [llength $values]}]
}

# NORMAL TAIL

# Mills ratio by Lentz, with the stop tested on both sides of one in place
# of an abs() call
proc ::abmis::estimators::mills_fraction {z} {
    set z [expr {double($z)}]
    set fraction $z
    set c $z
    set d 0.0
    for {set j 1} {$j <= 10000} {incr j} {
        set d [expr {1.0 / ($z + $j * $d)}]
        set c [expr {$z + $j / $c}]
        set factor [expr {$c * $d}]
        set fraction [expr {$fraction * $factor}]
        if {$factor - 1 < 1e-16 && $factor - 1 > -1e-16} {
            return $fraction
        }
    }
    return -code error "abmis: the Mills ratio fraction at z = $z did not converge"
}

# Log tail and Mills ratio
proc ::abmis::estimators::upper_tail {z} {
    return [upper_tails [list $z]]
}

# Log tail of each z, each followed by its Mills ratio unless ratios is 0.
# Fits take whole lists in one call, since at their z a call costs about as
# much as the series.
#
# Between the Mills ratio branches sum Phi(z) - 1/2 as
# phi(z) (z + z^3/3 + z^5/(3 5) + ...), whose terms all share one sign and
# so never cancel. The series is odd, so it is summed for |z| and takes the
# sign of z after. Every rounding then only changes sign, and the stop test
# of positive terms needs no abs() call.
proc ::abmis::estimators::upper_tails {zs {ratios 1}} {
    variable fraction_start
    variable log_root_two_pi

    set results {}
    foreach z $zs {
        if {$z >= $fraction_start} {
            set log_density [expr {-0.5 * $z * $z - $log_root_two_pi}]
            set ratio [mills_fraction $z]
            lappend results [expr {$log_density - log($ratio)}]
            if {$ratios} {
                lappend results $ratio
            }
            continue
        }
        if {$z <= -$fraction_start} {
            set log_density [expr {-0.5 * $z * $z - $log_root_two_pi}]
            set tail [expr {1 - exp($log_density) / [mills_fraction [expr {-$z}]]}]
        } else {
            set value [expr {double($z)}]
            set size [expr {$value < 0 ? -$value : $value}]
            set square [expr {$size * $size}]
            set term $size
            set sum $size
            for {set k 3} {$term > 1e-17 * $sum} {incr k 2} {
                set term [expr {$term * $square / $k}]
                set sum [expr {$sum + $term}]
            }
            set half [expr {$sum * exp(-0.5 * $square - $log_root_two_pi)}]
            set tail [expr {0.5 - ($value < 0 ? -$half : $half)}]
        }
        lappend results [expr {log($tail)}]
        if {$ratios} {
            set log_density [expr {-0.5 * $z * $z - $log_root_two_pi}]
            lappend results [expr {exp($log_density) / $tail}]
        }
    }
    return $results
}

# ROOTS

# Step out by doubling
proc ::abmis::estimators::reach {label test from step} {
    set to [expr {$from + $step}]
    while {[{*}$test $to]} {
        set step [expr {2 * $step}]
        set to [expr {$from + $step}]
        if {abs($to) == Inf} {
            return -code error "abmis: $label: no end within the range of doubles"
        }
    }
    return $to
}

# Bisect to tolerance
proc ::abmis::estimators::bisect {test inside outside tolerance} {
    while {abs($outside - $inside) > $tolerance} {
        set middle [expr {0.5 * ($inside + $outside)}]
        if {$middle == $inside || $middle == $outside} {
            break
        }
        if {[{*}$test $middle]} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return [expr {0.5 * ($inside + $outside)}]
}

# STANDARD ERROR OF A SIGMA

proc ::abmis::estimators::sigma_error {sigma count} {
    finite [list $sigma] sigma_error
    if {$sigma < 0} {
        return -code error "abmis: sigma_error: sigma $sigma is negative"
    }
    whole $count "sigma_error count" 2
    return [expr {$sigma / sqrt(2.0 * ($count - 1))}]
}

# CENSORED NORMAL FIT

# The wald interval comes from the observed information at the maximum and
# costs one evaluation instead of the profile search.
proc ::abmis::estimators::censored_fit {observations {level 0.68} {interval profile}} {
    variable decrement_tolerance
    variable newton_steps
    variable log_tolerance

    # Group the observations
    probability $level "censored_fit level"
    set groups [dict create exact {} below {} above {}]
    foreach observation $observations {
        if {[llength $observation] != 2} {
            return -code error "abmis: censored_fit: observation '$observation' is not a kind and a value"
        }
        lassign $observation kind value
        if {![dict exists $groups $kind]} {
            return -code error "abmis: censored_fit: unknown kind '$kind', it must be exact, below or above"
        }
        finite [list $value] "censored_fit $kind value"
        dict lappend groups $kind [expr {double($value)}]
    }
    set exact [dict get $groups exact]
    if {[llength $exact] < 2} {
        return -code error "abmis: censored_fit: [llength $exact] exact value, at least two are needed"
    }

    # Refuse equal exact values that no bound excludes, since the likelihood
    # then grows without limit as sigma falls to zero.
    set least [::tcl::mathfunc::min {*}$exact]
    set greatest [::tcl::mathfunc::max {*}$exact]
    if {$least == $greatest} {
        set excluded 0
        foreach bound [dict get $groups below] {
            if {$bound < $least} {
                set excluded 1
            }
        }
        foreach bound [dict get $groups above] {
            if {$bound > $least} {
                set excluded 1
            }
        }
        if {!$excluded} {
            return -code error "abmis: censored_fit: the likelihood has no maximum, as every exact value is $least and every bound admits it"
        }
    }

    # Starting point
    set mean [::math::statistics::mean $exact]
    set spread [::math::statistics::stdev $exact]
    if {$spread == 0} {
        set spread [::math::statistics::stdev [concat {*}[dict values $groups]]]
    }
    set theta [expr {$mean / $spread}]
    set r [expr {1.0 / $spread}]

    # Second derivatives of the exact terms, which no step changes
    set h_theta 0.0
    set h_cross 0.0
    set h_r 0.0
    foreach x $exact {
        set h_theta [expr {$h_theta - 1}]
        set h_cross [expr {$h_cross + $x}]
        set h_r [expr {$h_r - $x * $x}]
    }
    dict set groups exact_curvature [list $h_theta $h_cross $h_r]

    # Run Newton on mean/sigma and 1/sigma, where the log likelihood is
    # concave (Olsen, 1978), so a step cut back until the likelihood rises
    # reaches the one maximum from any start.
    set converged 0
    set tails {}
    for {set step 0} {$step < $newton_steps} {incr step} {
        lassign [censored_terms $groups $theta $r 1 $tails] likelihood g_theta g_r h_theta h_cross h_r
        set determinant [expr {$h_theta * $h_r - $h_cross * $h_cross}]
        set d_theta [expr {-($h_r * $g_theta - $h_cross * $g_r) / $determinant}]
        set d_r [expr {-($h_theta * $g_r - $h_cross * $g_theta) / $determinant}]
        set decrement [expr {$g_theta * $d_theta + $g_r * $d_r}]
        if {$decrement < $decrement_tolerance} {
            set converged 1
            break
        }
        set next [ascend $groups $theta $r $d_theta $d_r $likelihood $decrement]
        if {![llength $next]} {
            set converged 1
            break
        }
        lassign $next theta r tails
    }
    if {!$converged} {
        return -code error "abmis: censored_fit: the Newton search did not settle in $newton_steps steps"
    }

    # The terms of the last step are those at the maximum
    set mean [expr {$theta / $r}]
    set sigma [expr {1.0 / $r}]

    # Wald interval
    if {$interval ni {profile wald}} {
        return -code error "abmis: censored_fit: interval '$interval' is neither profile nor wald"
    }
    if {$interval eq "wald"} {
        set determinant [expr {$h_theta * $h_r - $h_cross * $h_cross}]
        if {$determinant <= 0 || $h_theta >= 0} {
            return -code error "abmis: censored_fit: the information at the maximum is not positive definite"
        }
        set error [expr {sqrt(-$h_theta / $determinant) * $sigma * $sigma}]
        set half [expr {sqrt([chisquare_quantile $level 1]) * $error}]
        return [dict create mean $mean sigma $sigma log_likelihood $likelihood \
            exact [llength $exact] below [llength [dict get $groups below]] above [llength [dict get $groups above]] \
            sigma_low [expr {max(0.0, $sigma - $half)}] sigma_high [expr {$sigma + $half}]]
    }

    # Profile interval of sigma
    set target [expr {$likelihood - 0.5 * [chisquare_quantile $level 1]}]
    set test [list [namespace current]::profile_holds $groups $mean $target]
    set log_sigma [expr {log($sigma)}]
    set ends {}
    foreach direction {-1 1} {
        set outside [reach censored_fit $test $log_sigma [expr {0.1 * $direction}]]
        lappend ends [expr {exp([bisect $test $log_sigma $outside $log_tolerance])}]
    }
    lassign $ends sigma_low sigma_high

    return [dict create mean $mean sigma $sigma log_likelihood $likelihood \
        exact [llength $exact] below [llength [dict get $groups below]] above [llength [dict get $groups above]] \
        sigma_low $sigma_low sigma_high $sigma_high]
}

# Likelihood, gradient and Hessian, from the tails of censored_tails where
# a step has taken them at this theta and r
proc ::abmis::estimators::censored_terms {groups theta r {derivatives 1} {tails {}}} {
    variable log_root_two_pi

    set likelihood 0.0
    set g_theta 0.0
    set g_r 0.0
    lassign [dict get $groups exact_curvature] h_theta h_cross h_r

    # Exact values
    set exact [dict get $groups exact]
    set log_r [expr {log($r)}]
    if {$derivatives} {
        foreach x $exact {
            set z [expr {$r * $x - $theta}]
            set likelihood [expr {$likelihood + $log_r - 0.5 * $z * $z - $log_root_two_pi}]
            set g_theta [expr {$g_theta + $z}]
            set g_r [expr {$g_r - $z * $x}]
        }
    } else {
        foreach x $exact {
            set z [expr {$r * $x - $theta}]
            set likelihood [expr {$likelihood + $log_r - 0.5 * $z * $z - $log_root_two_pi}]
        }
    }
    set count [llength $exact]
    set g_r [expr {$g_r + $count / $r}]
    set h_r [expr {$h_r - $count / ($r * $r)}]

    # A censored term is ln Q(w) with w = -z below a bound and w = z above it.
    # Its slope in z is -sign phi(w)/Q(w) with sign the slope of w in z.
    if {![llength $tails]} {
        set tails [censored_tails $groups $theta $r]
    }
    foreach kind {below above} sign {-1 1} kind_tails $tails {
        if {!$derivatives} {
            foreach {log_tail ratio} $kind_tails {
                set likelihood [expr {$likelihood + $log_tail}]
            }
            continue
        }
        foreach x [dict get $groups $kind] {log_tail ratio} $kind_tails {
            set z [expr {$r * $x - $theta}]
            set likelihood [expr {$likelihood + $log_tail}]
            set slope [expr {-$sign * $ratio}]
            set curvature [expr {-$ratio * ($ratio - $sign * $z)}]
            set g_theta [expr {$g_theta - $slope}]
            set g_r [expr {$g_r + $slope * $x}]
            set h_theta [expr {$h_theta + $curvature}]
            set h_cross [expr {$h_cross - $curvature * $x}]
            set h_r [expr {$h_r + $curvature * $x * $x}]
        }
    }
    return [list $likelihood $g_theta $g_r $h_theta $h_cross $h_r]
}

# Log tail and Mills ratio of every bound, below then above
proc ::abmis::estimators::censored_tails {groups theta r} {
    set tails {}
    foreach kind {below above} sign {-1 1} {
        lappend tails [upper_tails [lmap x [dict get $groups $kind] {expr {$sign * ($r * $x - $theta)}}]]
    }
    return $tails
}

# Backtracking Newton step, to the next theta and r with the tails there, or
# nothing when no step rises. A whole step comes without tails.
proc ::abmis::estimators::ascend {groups theta r d_theta d_r likelihood decrement} {
    variable full_step

    # Take a small enough step whole, since near the maximum its rise is lost
    # in the rounding of the summed likelihood.
    if {$decrement < $full_step && $r + $d_r > 0} {
        return [list [expr {$theta + $d_theta}] [expr {$r + $d_r}] {}]
    }

    # Halve until it rises
    set share 1.0
    for {set cut 0} {$cut < 60} {incr cut} {
        set next_theta [expr {$theta + $share * $d_theta}]
        set next_r [expr {$r + $share * $d_r}]
        if {$next_r > 0} {
            set tails [censored_tails $groups $next_theta $next_r]
            set next [lindex [censored_terms $groups $next_theta $next_r 0 $tails] 0]
            if {$next >= $likelihood + 1e-4 * $share * $decrement && $next > $likelihood} {
                return [list $next_theta $next_r $tails]
            }
        }
        set share [expr {$share / 2}]
    }
    return {}
}

# Profile likelihood above target
proc ::abmis::estimators::profile_holds {groups mean target log_sigma} {
    variable decrement_tolerance
    variable newton_steps

    set r [expr {exp(-$log_sigma)}]
    set theta [expr {$mean * $r}]
    set tails {}
    for {set step 0} {$step < $newton_steps} {incr step} {
        lassign [censored_terms $groups $theta $r 1 $tails] likelihood g_theta - h_theta
        if {$likelihood >= $target} {
            return 1
        }
        set d_theta [expr {-$g_theta / $h_theta}]
        set decrement [expr {$g_theta * $d_theta}]
        if {$decrement < $decrement_tolerance} {
            return 0
        }
        set next [ascend $groups $theta $r $d_theta 0.0 $likelihood $decrement]
        if {![llength $next]} {
            return 0
        }
        lassign $next theta - tails
    }
    return -code error "abmis: censored_fit: the profile search at sigma [expr {exp($log_sigma)}] did not settle in $newton_steps steps"
}

# CENTRAL FRACTION

proc ::abmis::estimators::central_fraction {inside windows {level 0.68}} {
    variable expected_counts

    probability $level "central_fraction level"
    set count [llength $windows]
    if {!$count} {
        return -code error "abmis: central_fraction: no windows"
    }

    # Group equal windows
    set groups {}
    foreach window $windows {
        if {[llength $window] != 2} {
            return -code error "abmis: central_fraction: window '$window' is not a pair of bounds"
        }
        finite $window "central_fraction window"
        lassign $window low high
        if {!($low < 0 && $high > 0)} {
            return -code error "abmis: central_fraction: window {$window} does not hold zero"
        }
        dict incr groups [list [expr {double($low)}] [expr {double($high)}]]
    }

    # Inside count
    whole $inside "central_fraction inside count" 0
    if {$inside > $count} {
        return -code error "abmis: central_fraction: $inside samples inside, more than the $count windows"
    }
    if {$inside == 0} {
        return -code error "abmis: central_fraction: none of the $count samples lies inside its window, so sigma would be infinite"
    }
    if {$inside == $count} {
        return -code error "abmis: central_fraction: all $count samples lie inside their windows, so sigma would be zero"
    }

    # Take the Clopper-Pearson Beta(a, b) quantiles from F(2a, 2b), since
    # b X / (a (1 - X)) follows F(2a, 2b) when X follows Beta(a, b).
    set outside [expr {$count - $inside}]
    set a $inside
    set b [expr {$outside + 1}]
    set quantile [f_quantile [expr {(1 - $level) / 2.0}] [expr {2 * $a}] [expr {2 * $b}]]
    set fraction_low [expr {$a * $quantile / ($a * $quantile + $b)}]
    set a [expr {$inside + 1}]
    set b $outside
    set quantile [f_quantile [expr {(1 + $level) / 2.0}] [expr {2 * $a}] [expr {2 * $b}]]
    set fraction_high [expr {$a * $quantile / ($a * $quantile + $b)}]

    # Swap the limits, since a larger share inside means a smaller sigma.
    try {
        return [dict create sigma [fraction_sigma $groups $inside] \
            low [fraction_sigma $groups [expr {$count * $fraction_high}]] \
            high [fraction_sigma $groups [expr {$count * $fraction_low}]] \
            inside $inside count $count]
    } finally {
        set expected_counts {}
    }
}

proc ::abmis::estimators::fraction_sigma {groups target} {
    variable log_tolerance

    # Start at the mean half width
    set widths 0.0
    set count 0
    dict for {window times} $groups {
        lassign $window low high
        set widths [expr {$widths + $times * ($high - $low) / 2}]
        incr count $times
    }
    set start [expr {log($widths / $count)}]

    # Bracket and bisect
    set test [list [namespace current]::expected_above $groups $target]
    if {[{*}$test $start]} {
        set outside [reach central_fraction $test $start 1.0]
    } else {
        set test [list [namespace current]::expected_below $groups $target]
        set outside [reach central_fraction $test $start -1.0]
    }
    return [expr {exp([bisect $test $start $outside $log_tolerance])}]
}

# Expected count inside
proc ::abmis::estimators::expected_inside {groups log_sigma} {
    variable expected_counts

    if {[dict exists $expected_counts $groups $log_sigma]} {
        return [dict get $expected_counts $groups $log_sigma]
    }
    set sigma [expr {exp($log_sigma)}]
    set edges {}
    dict for {window times} $groups {
        lassign $window low high
        lappend edges [expr {$high / $sigma}] [expr {-$low / $sigma}]
    }
    set expected 0.0
    foreach times [dict values $groups] {upper lower} [upper_tails $edges 0] {
        set outside [expr {exp($upper) + exp($lower)}]
        set expected [expr {$expected + $times * (1 - $outside)}]
    }
    dict set expected_counts $groups $log_sigma $expected
    return $expected
}

proc ::abmis::estimators::expected_above {groups target log_sigma} {
    expr {[expected_inside $groups $log_sigma] > $target}
}

proc ::abmis::estimators::expected_below {groups target log_sigma} {
    expr {[expected_inside $groups $log_sigma] <= $target}
}

# NON-NEGATIVE LEAST SQUARES

proc ::abmis::estimators::nnls {matrix vector {weights {}}} {
    lassign [weighted_system nnls $matrix $vector $weights] rows values
    set fit [lawson_hanson nnls $rows $values]
    set active {}
    foreach value [dict get $fit solution] index [range [llength [dict get $fit solution]]] {
        if {$value > 0} {
            lappend active $index
        }
    }
    dict set fit active $active
    return $fit
}

# Weighted least squares system
proc ::abmis::estimators::weighted_system {label matrix vector weights} {
    set count [llength $matrix]
    if {!$count} {
        return -code error "abmis: $label: no rows"
    }
    set unknowns [llength [lindex $matrix 0]]
    foreach row $matrix {
        finite $row "$label matrix row"
        if {[llength $row] != $unknowns} {
            return -code error "abmis: $label: a row of [llength $row] entries against $unknowns in the first row"
        }
    }
    finite $vector "$label vector"
    same_length $matrix $vector "$label matrix rows and vector"
    if {$unknowns > $count} {
        return -code error "abmis: $label: $unknowns unknowns, more than the $count rows"
    }
    if {![llength $weights]} {
        set weights [lrepeat $count 1.0]
    }
    finite $weights "$label weights"
    same_length $matrix $weights "$label matrix rows and weights"

    # Scale by root weights
    set rows {}
    set values {}
    foreach row $matrix value $vector weight $weights {
        if {$weight < 0} {
            return -code error "abmis: $label: weight $weight is negative"
        }
        set root [expr {sqrt($weight)}]
        lappend rows [lmap entry $row {expr {$root * $entry}}]
        lappend values [expr {$root * $value}]
    }
    return [list $rows $values]
}

# Active-set NNLS. A profile search passes keep 1, so that each column
# subset of its fixed matrix is decomposed once for all its steps.
proc ::abmis::estimators::lawson_hanson {label rows values {keep 0}} {
    set unknowns [llength [lindex $rows 0]]
    set solution [lrepeat $unknowns 0.0]
    set passive {}

    # Count a gradient entry as positive only above this rounding allowance,
    # the one that MATLAB's lsqnonneg also uses.
    set largest 0.0
    foreach index [range $unknowns] {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + abs([lindex $row $index])}]
        }
        set largest [expr {max($largest, $sum)}]
    }
    set tolerance [expr {10 * 2.220446049250313e-16 * $largest * max([llength $rows], $unknowns)}]

    # Add columns until none gains
    set refused {}
    set entries 0
    while 1 {
        # Entering variable
        set gradient [gradient $rows $values $solution]
        set entering -1
        set best $tolerance
        foreach index [range $unknowns] {
            if {$index in $passive || $index in $refused} {
                continue
            }
            if {[lindex $gradient $index] > $best} {
                set best [lindex $gradient $index]
                set entering $index
            }
        }
        if {$entering < 0} {
            break
        }

        # Keep out a column that gets no positive value until another column
        # enters, since only rounding let it in.
        set trial [subset_solution $rows $values [concat $passive $entering] $keep]
        if {[lindex $trial $entering] <= 0} {
            lappend refused $entering
            continue
        }
        if {[incr entries] > 3 * $unknowns} {
            return -code error "abmis: $label: the active set did not settle in [expr {3 * $unknowns}] entries"
        }
        lappend passive $entering
        set refused {}

        # Back into the feasible set
        while 1 {
            set blocking -1
            set share 1.0
            foreach index $passive {
                set to [lindex $trial $index]
                if {$to <= 0} {
                    set from [lindex $solution $index]
                    set candidate [expr {$from / ($from - $to)}]
                    if {$candidate < $share} {
                        set share $candidate
                        set blocking $index
                    }
                }
            }
            if {$blocking < 0} {
                set solution $trial
                break
            }
            set solution [lmap from $solution to $trial {expr {$from + $share * ($to - $from)}}]
            lset solution $blocking 0.0
            set kept {}
            foreach index $passive {
                if {[lindex $solution $index] > 0} {
                    lappend kept $index
                } else {
                    lset solution $index 0.0
                }
            }
            set passive $kept
            set trial [subset_solution $rows $values $passive $keep]
        }
    }

    # Residual sum of squares
    set residual 0.0
    foreach row $rows value $values {
        set fitted 0.0
        foreach entry $row x $solution {
            set fitted [expr {$fitted + $entry * $x}]
        }
        set residual [expr {$residual + ($value - $fitted) ** 2}]
    }
    return [dict create solution $solution residual $residual]
}

# Gradient A^T (b - Ax)
proc ::abmis::estimators::gradient {rows values solution} {
    set gradient [lrepeat [llength $solution] 0.0]
    foreach row $rows value $values {
        set left $value
        foreach entry $row x $solution {
            set left [expr {$left - $entry * $x}]
        }
        set gradient [lmap sum $gradient entry $row {expr {$sum + $entry * $left}}]
    }
    return $gradient
}

# Drop singular values below a part in 1e12 of the columns' norm, so
# columns that rounding left nearly dependent share their value instead of
# blowing up.
proc ::abmis::estimators::subset_solution {rows values columns {keep 0}} {
    set solution [lrepeat [llength [lindex $rows 0]] 0.0]
    if {![llength $columns]} {
        return $solution
    }
    lassign [column_subset $rows $columns $keep] norm part decomposition

    # Project a single column by hand, because tcllib reads a matrix of one
    # column as a vector.
    if {[llength $columns] == 1} {
        set product 0.0
        foreach entries $part value $values {
            set product [expr {$product + $entries * $value}]
        }
        set least [list [expr {$norm > 0 ? $product / $norm : 0.0}]]
    } else {
        set least [svd_solve $decomposition $values [expr {1e-12 * sqrt($norm)}]]
    }
    foreach index $columns value $least {
        lset solution $index $value
    }
    return $solution
}

# Norm, entries and SVD of a column subset, kept by its columns when asked
proc ::abmis::estimators::column_subset {rows columns keep} {
    variable subsets

    if {$keep && [dict exists $subsets $columns]} {
        return [dict get $subsets $columns]
    }
    set norm 0.0
    set part {}
    foreach row $rows {
        set entries [lmap index $columns {lindex $row $index}]
        foreach entry $entries {
            set norm [expr {$norm + $entry * $entry}]
        }
        lappend part $entries
    }
    set decomposition {}
    if {[llength $columns] > 1} {
        set decomposition [::math::linearalgebra::determineSVD $part]
    }
    set subset [list $norm $part $decomposition]
    if {$keep} {
        dict set subsets $columns $subset
    }
    return $subset
}

# Least squares from U, S and V in the steps and order of tcllib's
# leastSquaresSVD, which would decompose the matrix again at every call.
proc ::abmis::estimators::svd_solve {decomposition values least_singular} {
    lassign $decomposition left singular right

    # U^T y
    set projections {}
    foreach column [range [llength $singular]] {
        set sum 0.0
        foreach row $left value $values {
            set sum [expr {$sum + [lindex $row $column] * $value}]
        }
        lappend projections $sum
    }

    # V S^+ U^T y
    set least {}
    foreach row $right {
        set sum 0.0
        foreach entry $row value $singular projection $projections {
            if {$value > $least_singular} {
                set sum [expr {$sum + $entry * $projection / $value}]
            }
        }
        lappend least $sum
    }
    return $least
}

# PROFILE INTERVALS OF NNLS

proc ::abmis::estimators::nnls_intervals {matrix vector weights {level 0.68}} {
    variable profile_tolerance
    variable subsets

    # Best fit and threshold
    probability $level "nnls_intervals level"
    lassign [weighted_system nnls_intervals $matrix $vector $weights] rows values
    set best [lawson_hanson nnls_intervals $rows $values]
    set threshold [expr {[dict get $best residual] + [chisquare_quantile $level 1]}]

    # Profile each unknown
    set intervals {}
    foreach index [range [llength [lindex $rows 0]]] value [dict get $best solution] {
        set column [lmap row $rows {lindex $row $index}]
        set others [lmap row $rows {lreplace $row $index $index}]
        set norm 0.0
        foreach entry $column {
            set norm [expr {$norm + $entry * $entry}]
        }
        if {$norm == 0} {
            return -code error "abmis: nnls_intervals: unknown $index enters no row of nonzero weight"
        }

        # The profile rises no faster than the column's own norm squared,
        # so the first step cannot overshoot the end by more than doubling.
        set step [expr {sqrt(($threshold - [dict get $best residual]) / $norm)}]
        set test [list [namespace current]::profile_within $others $values $column $threshold]
        set subsets {}

        # Upper and lower ends
        set outside [reach "nnls_intervals unknown $index" $test $value $step]
        set high [bisect $test $value $outside [expr {$profile_tolerance * max($outside, $step)}]]
        if {$value == 0 || [{*}$test 0.0]} {
            set low 0.0
        } else {
            set low [bisect $test $value 0.0 [expr {$profile_tolerance * max($value, $step)}]]
        }
        lappend intervals [list $value $low $high]
    }
    set subsets {}
    return $intervals
}

# Refitted residual within threshold
proc ::abmis::estimators::profile_within {others values column threshold fixed} {
    set shifted [lmap value $values entry $column {expr {$value - $fixed * $entry}}]
    if {[llength [lindex $others 0]]} {
        set residual [dict get [lawson_hanson nnls_intervals $others $shifted 1] residual]
    } else {
        set residual 0.0
        foreach value $shifted {
            set residual [expr {$residual + $value * $value}]
        }
    }
    return [expr {$residual <= $threshold}]
}
