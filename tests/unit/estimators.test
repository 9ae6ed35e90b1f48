source [file join [file dirname [file normalize [info script]]] setup.tcl]
namespace import ::abmis::estimators::*

# Searches stop at a part in 1e9 of their own variable, so values read
# from them are held to a part in 1e8.
proc estimate_numbers {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($want - $have) > 1e-8 * max(abs($want), abs($have)) + 1e-15} {
            return 0
        }
    }
    return 1
}
customMatch estimate estimate_numbers

# Phi(z) - 1/2 by Simpson's rule on the normal density, a route apart from
# the series and continued fraction under test. A thousand panels hold it
# to a part in 1e13 for z up to 3.
proc normal_central {z} {
    set panels 1000
    set step [expr {double($z) / $panels}]
    set sum 0.0
    for {set index 0} {$index <= $panels} {incr index} {
        set x [expr {$index * $step}]
        set factor [expr {$index == 0 || $index == $panels ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $factor * exp(-0.5 * $x * $x)}]
    }
    return [expr {$sum * $step / 3 / sqrt(2 * acos(-1))}]
}

proc fit_values {fit keys} {
    lmap key $keys {dict get $fit $key}
}

set one_sigma [::abmis::stats::chisquare_quantile 0.68 1]

# HALF-NORMAL SIGMA

test half-normal-hand {-1 and 1 give sqrt(pi/2), and 3 with -1 twice that in either order} -body {
    list [half_normal {-1 1}] [half_normal {3 -1}] [half_normal {-1 3}]
} -match estimate -result [list [expr {sqrt(acos(-1) / 2)}] [expr {2 * sqrt(acos(-1) / 2)}] [expr {2 * sqrt(acos(-1) / 2)}]]

test half-normal-single {one value fails} -body {
    half_normal {0.5}
} -returnCodes error -match glob -result "*half_normal: 1 value, at least two are needed"

test half-normal-two {two values pass} -body {
    half_normal {0.5 -0.5}
} -match estimate -result [expr {0.5 * sqrt(acos(-1) / 2)}]

test half-normal-garbled {a word, a NaN or no values fail} -body {
    list [catch {half_normal {1 two}} word] $word [catch {half_normal {1 NaN}} nan] $nan [catch {half_normal {}} empty] $empty
} -match glob -result {1 {*'two' is not a finite number} 1 {*'NaN' is not a finite number} 1 {*half_normal: no values}}

# STANDARD ERROR OF A SIGMA

test sigma-error-hand {a sigma of 2 from 51 values has the error 2/sqrt(100), and two values pass} -body {
    list [sigma_error 2.0 51] [sigma_error 2.0 2]
} -match estimate -result [list 0.2 [expr {2.0 / sqrt(2.0)}]]

test sigma-error-garbled {one value, a negative sigma, a fraction of a count or a word fail} -body {
    lmap arguments {{2.0 1} {-0.1 51} {2.0 50.5} {two 51} {2.0 many}} {
        list [catch {sigma_error {*}$arguments} message] [string match "abmis: sigma_error*" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

# CENSORED NORMAL FIT

# Without censoring the fit is the mean and the sigma that divides by n,
# and the profile drops by 2 ln s + 1/s^2 - 1 for two values 1 apart from
# their mean.
test censored-uncensored {two exact values give the hand mean, sigma and likelihood} -body {
    fit_values [censored_fit {{exact 1} {exact 3}}] {mean sigma log_likelihood exact below above}
} -match estimate -result [list 2.0 1.0 [expr {-1 - log(2 * acos(-1))}] 2 0 0]

test censored-uncensored-interval {the sigma interval of two exact values sits where twice the drop is the quantile} -body {
    lassign [fit_values [censored_fit {{exact 1} {exact 3}}] {sigma_low sigma_high}] low high
    list [expr {$low < 1 && $high > 1}] {*}[lmap end [list $low $high] {expr {4 * log($end) + 2 / $end ** 2 - 2}}]
} -match estimate -result [list 1 $one_sigma $one_sigma]

# The symmetric fit has mean 0 and a sigma s where the score
# 1 - s^2 + 2 s phi(2/s)/Q(2/s) vanishes.
test censored-symmetric {two exact and two censored values fit mean 0 at the hand score} -body {
    set fit [censored_fit {{exact -1} {exact 1} {below -2} {above 2}}]
    set sigma [dict get $fit sigma]
    set z [expr {2 / $sigma}]
    set ratio [expr {exp(-0.5 * $z * $z) / sqrt(2 * acos(-1)) / (0.5 - [normal_central $z])}]
    list [expr {abs([dict get $fit mean]) < 1e-12}] [expr {abs(1 - $sigma ** 2 + 2 * $sigma * $ratio) < 1e-9}] \
        {*}[fit_values $fit {exact below above}]
} -result {1 1 2 1 1}

set observations {{exact 0.3} {below -1.2} {exact -0.4} {above 1.9} {exact 1.1} {below -0.9}
    {exact -0.2} {above 1.4} {exact 0.8} {exact -1.0}}

test censored-order {observations in reversed order give the same fit} -body {
    set keys {mean sigma log_likelihood sigma_low sigma_high}
    fit_values [censored_fit [lreverse $observations]] $keys
} -match estimate -result [fit_values [censored_fit $observations] {mean sigma log_likelihood sigma_low sigma_high}]

test censored-level {a wider level gives a wider interval about the same sigma} -body {
    lassign [fit_values [censored_fit $observations] {sigma sigma_low sigma_high}] sigma low high
    lassign [fit_values [censored_fit $observations 0.95] {sigma sigma_low sigma_high}] wide_sigma wide_low wide_high
    list [expr {$low < $sigma && $sigma < $high}] [expr {$wide_low < $low && $wide_high > $high}] [expr {$wide_sigma == $sigma}]
} -result {1 1 1}

test censored-one-exact {one exact value fails} -body {
    censored_fit {{exact 1} {below -1} {above 2}}
} -returnCodes error -match glob -result "*censored_fit: 1 exact value, at least two are needed"

test censored-two-exact {two exact values pass} -body {
    dict get [censored_fit {{exact 1} {exact 1.5} {below -1} {above 2}}] exact
} -result 2

# Equal exact values that no bound excludes let the likelihood grow
# without limit as sigma falls. A bound below them removes that.
test censored-no-maximum {equal exact values admitted by every bound fail} -body {
    censored_fit {{exact 1} {exact 1} {below 2} {below 3} {above 0}}
} -returnCodes error -match glob -result "*censored_fit: the likelihood has no maximum, as every exact value is 1.0 and every bound admits it"

test censored-equal-bounded {equal exact values with one bound that excludes them pass} -body {
    set fit [censored_fit {{exact 1} {exact 1} {below 0.5}}]
    list [expr {[dict get $fit sigma] > 0}] [expr {[dict get $fit mean] > 0.5}]
} -result {1 1}

test censored-garbled {an unknown kind, a word, a NaN, a lone kind or no observations fail} -body {
    list [catch {censored_fit {{exact 1} {exact 2} {inside 1}}} kind] $kind \
        [catch {censored_fit {{exact 1} {exact two}}} word] $word \
        [catch {censored_fit {{exact 1} {exact 2} {above NaN}}} nan] $nan \
        [catch {censored_fit {{exact 1} {exact 2} below}} lone] $lone \
        [catch {censored_fit {}} empty] $empty \
        [catch {censored_fit {{exact 1} {exact 2}} 1.0} level] $level
} -match glob -result {1 {*unknown kind 'inside'*} 1 {*'two' is not a finite number} 1 {*'NaN' is not a finite number} 1 {*observation 'below' is not a kind and a value} 1 {*0 exact value, at least two are needed} 1 {*probability 1.0 lies outside (0, 1)}}

# CENTRAL FRACTION

# One of two samples inside +-1 puts 1 at the upper quartile of the
# standard normal.
test central-hand {one of two inside +-1 gives sigma 1 over the upper quartile} -body {
    dict get [central_fraction 1 {{-1 1} {-1 1}}] sigma
} -match estimate -result [expr {1 / 0.6744897501960817}]

test central-one-sigma {68.27% of 10000 inside +-1 gives sigma 1} -body {
    set fit [central_fraction 6827 [lrepeat 10000 {-1 1}]]
    list [format %.4f [dict get $fit sigma]] [dict get $fit inside] [dict get $fit count]
} -result {1.0000 6827 10000}

# With nine of ten inside, the upper Clopper-Pearson end of the share is
# ((1 + level)/2)^(1/10), and with one of ten the lower end is
# 1 - ((1 + level)/2)^(1/10). Each maps to a sigma through 2 Phi(1/s) - 1.
test central-interval {the interval ends map the closed-form count limits} -body {
    set root [expr {0.84 ** 0.1}]
    set low [dict get [central_fraction 9 [lrepeat 10 {-1 1}]] low]
    set high [dict get [central_fraction 1 [lrepeat 10 {-1 1}]] high]
    list [expr {2 * [normal_central [expr {1 / $low}]]}] [expr {2 * [normal_central [expr {1 / $high}]]}]
} -match estimate -result [list [expr {0.84 ** 0.1}] [expr {1 - 0.84 ** 0.1}]]

test central-order {unequal windows in reversed order give the same estimate} -body {
    set windows {{-1 2} {-0.5 0.7} {-3 1} {-1.5 1.5} {-0.2 2.5} {-2 0.4}}
    fit_values [central_fraction 4 [lreverse $windows]] {sigma low high}
} -match estimate -result [fit_values [central_fraction 4 {{-1 2} {-0.5 0.7} {-3 1} {-1.5 1.5} {-0.2 2.5} {-2 0.4}}] {sigma low high}]

test central-none {no sample inside fails, naming an infinite sigma} -body {
    central_fraction 0 [lrepeat 10 {-1 1}]
} -returnCodes error -match glob -result "*none of the 10 samples lies inside its window, so sigma would be infinite"

test central-all {every sample inside fails, naming a zero sigma} -body {
    central_fraction 10 [lrepeat 10 {-1 1}]
} -returnCodes error -match glob -result "*all 10 samples lie inside their windows, so sigma would be zero"

test central-edges {one inside and all but one inside pass, in order of sigma} -body {
    set few [central_fraction 1 [lrepeat 10 {-1 1}]]
    set most [central_fraction 9 [lrepeat 10 {-1 1}]]
    list [expr {[dict get $few low] < [dict get $few sigma] && [dict get $few sigma] < [dict get $few high]}] \
        [expr {[dict get $most low] < [dict get $most sigma] && [dict get $most sigma] < [dict get $most high]}] \
        [expr {[dict get $most sigma] < [dict get $few sigma]}]
} -result {1 1 1}

test central-garbled {windows that miss zero, a lone bound, a NaN, a word or a count past the windows fail} -body {
    list [catch {central_fraction 1 {{-1 1} {0.5 1}}} above] $above \
        [catch {central_fraction 1 {{-1 1} {-1 0}}} touching] $touching \
        [catch {central_fraction 1 {{-1 1} {-1}}} lone] $lone \
        [catch {central_fraction 1 {{-1 1} {-1 NaN}}} nan] $nan \
        [catch {central_fraction one {{-1 1} {-1 1}}} word] $word \
        [catch {central_fraction 3 {{-1 1} {-1 1}}} past] $past \
        [catch {central_fraction 1 {}} empty] $empty
} -match glob -result {1 {*window {0.5 1} does not hold zero} 1 {*window {-1 0} does not hold zero} 1 {*window '-1' is not a pair of bounds} 1 {*'NaN' is not a finite number} 1 {*'one' is not a finite number} 1 {*3 samples inside, more than the 2 windows} 1 {*no windows}}

# NON-NEGATIVE LEAST SQUARES

test nnls-identity {an identity system gives back its vector} -body {
    set fit [nnls {{1 0 0} {0 1 0} {0 0 1}} {1 2 3}]
    list [dict get $fit solution] [dict get $fit residual] [dict get $fit active]
} -result {{1.0 2.0 3.0} 0.0 {0 1 2}}

# The least-squares line through (1, 3), (2, 2), (3, 1) is 4 - x, so the
# slope is driven to zero and the constant is the mean, 2.
test nnls-clamped {a negative unconstrained component is driven to zero} -body {
    set fit [nnls {{1 1} {1 2} {1 3}} {3 2 1}]
    concat [dict get $fit solution] [dict get $fit residual] [dict get $fit active]
} -match estimate -result {2.0 0.0 2.0 0}

test nnls-permuted {swapped columns give the swapped solution and active set} -body {
    set fit [nnls {{1 1} {2 1} {3 1}} {3 2 1}]
    concat [dict get $fit solution] [dict get $fit residual] [dict get $fit active]
} -match estimate -result {0.0 2.0 2.0 1}

test nnls-weights {weights pull the fit to the heavier row and weigh the residual} -body {
    set fit [nnls {{1} {1} {1}} {0 3 5} {1 2 0}]
    concat [dict get $fit solution] [dict get $fit residual]
} -match estimate -result {2.0 6.0}

test nnls-square {as many unknowns as rows pass} -body {
    dict get [nnls {{2 0} {0 4}} {1 1}] solution
} -match estimate -result {0.5 0.25}

test nnls-wide {more unknowns than rows fail} -body {
    nnls {{1 0 1} {0 1 1}} {1 1}
} -returnCodes error -match glob -result "*nnls: 3 unknowns, more than the 2 rows"

test nnls-garbled {a ragged matrix, unequal lengths, a bad weight, a word, no rows or a missing vector fail} -body {
    list [catch {nnls {{1 0} {0}} {1 1}} ragged] $ragged \
        [catch {nnls {{1 0} {0 1}} {1 1 1}} length] $length \
        [catch {nnls {{1 0} {0 1}} {1 1} {1 -2}} negative] $negative \
        [catch {nnls {{1 0} {0 1}} {1 1} {1 NaN}} nan] $nan \
        [catch {nnls {{1 0} {0 1}} {1 1} {1}} weights] $weights \
        [catch {nnls {{1 x} {0 1}} {1 1}} word] $word \
        [catch {nnls {} {}} empty] $empty \
        [catch {nnls {{1 0} {0 1}}}]
} -match glob -result {1 {*a row of 1 entries against 2 in the first row} 1 {*2 values against 3} 1 {*weight -2 is negative} 1 {*'NaN' is not a finite number} 1 {*2 values against 1} 1 {*'x' is not a finite number} 1 {*nnls: no rows} 1}

# NNLS PROFILE INTERVALS

# One unknown fitted to 1 and 3 has residual 2 + 2 (x - 2)^2.
test intervals-single {one unknown gives 2 +- sqrt(q/2)} -body {
    concat {*}[nnls_intervals {{1} {1}} {1 3} {1 1}]
} -match estimate -result [list 2.0 [expr {2 - sqrt($one_sigma / 2)}] [expr {2 + sqrt($one_sigma / 2)}]]

# For the clamped line, fixing the constant at u leaves residual
# 2 + 3 (u - 2)^2 while the slope stays at zero, which holds above 5/3, and
# the lower end lies below 5/3 on 6 u^2 - 48 u + 68 = 14 q. Fixing the
# slope at v leaves 2 (1 + v)^2.
test intervals-hand {the clamped line gives the hand ends of both unknowns} -body {
    concat {*}[nnls_intervals {{1 1} {1 2} {1 3}} {3 2 1} {}]
} -match estimate -result [list 2.0 [expr {4 - sqrt(672 + 336 * $one_sigma) / 12}] [expr {2 + sqrt($one_sigma / 3)}] \
    0.0 0.0 [expr {sqrt(1 + $one_sigma / 2) - 1}]]

test intervals-permuted {swapped columns give the swapped intervals} -body {
    concat {*}[nnls_intervals {{1 1} {2 1} {3 1}} {3 2 1} {}]
} -match estimate -result [concat {*}[lreverse [nnls_intervals {{1 1} {1 2} {1 3}} {3 2 1} {}]]]

test intervals-absent {an unknown in no weighted row fails} -body {
    nnls_intervals {{1 0} {1 1}} {1 2} {1 0}
} -returnCodes error -match glob -result "*nnls_intervals: unknown 1 enters no row of nonzero weight"

test intervals-garbled {a negative weight, a level of 1 or a missing weight list fail} -body {
    list [catch {nnls_intervals {{1} {1}} {1 3} {1 -1}}] [catch {nnls_intervals {{1} {1}} {1 3} {1 1} 1}] \
        [catch {nnls_intervals {{1} {1}} {1 3}}]
} -result {1 1 1}

namespace forget ::abmis::estimators::*
# With exact values only, sigma is the population spread and the observed
# information gives it a standard error of sigma/sqrt(2n).
test censored-wald-exact {the information interval of exact values is sigma/sqrt(2n) about sigma} -body {
    set values {-2.0 -1.0 0.5 1.0 1.5}
    set fit [::abmis::estimators::censored_fit [lmap value $values {list exact $value}] 0.68 wald]
    fit_values $fit {sigma sigma_low sigma_high}
} -match estimate -result [list [expr {sqrt(8.5 / 5.0)}] [expr {sqrt(8.5 / 5.0) * (1 - sqrt([::abmis::stats::chisquare_quantile 0.68 1]) / sqrt(10.0))}] \
    [expr {sqrt(8.5 / 5.0) * (1 + sqrt([::abmis::stats::chisquare_quantile 0.68 1]) / sqrt(10.0))}]]

test censored-interval-kind {an unknown interval kind fails} -body {
    ::abmis::estimators::censored_fit {{exact 1} {exact 3}} 0.68 bootstrap
} -returnCodes error -result {abmis: censored_fit: interval 'bootstrap' is neither profile nor wald}

cleanupTests
