source [file join [file dirname [file normalize [info script]]] setup.tcl]
namespace import ::abmis::stats::*

# Fitted values are found to a part in a billion in their own search
# variable, which leaves a part in a million on what is read from them.
proc near_numbers {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($want - $have) > 1e-6 * max(abs($want), abs($have))} {
            return 0
        }
    }
    return 1
}
customMatch near near_numbers

# FINITE VALUES

# Tcl parses 1e309 and 1e999 to infinity without complaint.
test finite-overflow {1e308 of either sign passes, 1e309 and 1e999 fail} -body {
    list [::abmis::finite {1e308 -1e308} unit] [catch {::abmis::finite {1 1e309} unit} over] $over \
        [catch {::abmis::finite {-1e999} unit} far] $far
} -result {{1e308 -1e308} 1 {abmis: unit: '1e309' is not a finite number} 1 {abmis: unit: '-1e999' is not a finite number}}

# SAMPLE SIGMA

test sigma-hand {the sample sigma of 1 to 4 divides by three, in either order} -body {
    list [sigma {1 2 3 4}] [sigma {4 3 2 1}]
} -match close -result [list [expr {sqrt(5 / 3.0)}] [expr {sqrt(5 / 3.0)}]]

test sigma-single {one value fails} -body {
    sigma {1.5}
} -returnCodes error -match glob -result "*sigma: 1 value, at least two are needed"

test sigma-garbled {a word, a NaN or no values fail} -body {
    list [catch {sigma {1 two 3}} word] $word [catch {sigma {1 NaN 3}} nan] $nan [catch {sigma {}} empty] $empty
} -match glob -result {1 {*'two' is not a finite number} 1 {*'NaN' is not a finite number} 1 {*sigma: no values}}

# QUANTILES

# Chi-squared with two degrees of freedom has cdf 1 - exp(-x/2), and with
# one it is 1 exactly at erf(1/sqrt(2)), the probability within one normal
# sigma, which expr lacks and is written out here.
test chisquare-two {two degrees of freedom invert in closed form} -body {
    list [chisquare_quantile 0.5 2] [chisquare_quantile 0.9995 2]
} -match close -result [list [expr {2 * log(2)}] [expr {-2 * log(0.0005)}]]

test chisquare-one {one degree of freedom gives 1 at one normal sigma} -body {
    chisquare_quantile 0.6826894921370859 1
} -match close -result 1.0

test chisquare-probability {a probability at or past 0 or 1 fails} -body {
    lmap probability {0 1 1.5 -0.1} {catch {chisquare_quantile $probability 5}}
} -result {1 1 1 1}

test chisquare-probability-message {the message names the probability} -body {
    chisquare_quantile 1 5
} -returnCodes error -match glob -result "*probability 1 lies outside (0, 1)"

test chisquare-freedom {zero, fractional, negative or garbled degrees of freedom fail} -body {
    list [catch {chisquare_quantile 0.5 0} zero] $zero [lmap df {2.5 -1 many} {catch {chisquare_quantile 0.5 $df}}]
} -match glob -result {1 {*0 is not a whole number of at least 1} {1 1 1}}

test chisquare-underflow {a probability whose quantile lies below every double fails} -body {
    chisquare_quantile 1e-320 1
} -returnCodes error -match glob -result "*closer than doubles resolve"

# F(2, 2) has cdf x/(1 + x) and F(1, 1) has cdf 2 atan(sqrt(x))/pi.
test f-hand {F(2, 2) and F(1, 1) invert in closed form, far tails included} -body {
    list [f_quantile 0.75 2 2] [f_quantile 0.9995 2 2] [f_quantile 0.5 1 1] [f_quantile 1e-6 1 1]
} -match close -result [list 3.0 1999.0 1.0 [expr {tan(1e-6 * acos(-1) / 2) ** 2}]]

# tcllib's cdf-F is wrong in this upper tail, so this case fails if
# f_quantile is moved onto it.
test f-reciprocal {the upper tail of F(199, 399) is the reciprocal of the lower tail of F(399, 199)} -body {
    expr {[f_quantile 0.9995 199 399] * [f_quantile 0.0005 399 199]}
} -match close -result 1.0

test f-freedom {either degrees of freedom not a whole positive number fails} -body {
    list [catch {f_quantile 0.5 0 4}] [catch {f_quantile 0.5 4 1.5}] [catch {f_quantile 0.5 4 {}}]
} -result {1 1 1}

# INTERVALS

# Two degrees of freedom (three samples) give closed forms at level 0.5.
test sampling-hand {three samples at level 0.5 give the closed form} -body {
    sampling_interval 3 0.5
} -match close -result [list [expr {sqrt(-log(0.75))}] [expr {sqrt(log(4))}]]

test sampling-200 {200 samples at 95% give 0.902 to 1.098} -body {
    lmap end [sampling_interval 200] {format %.3f $end}
} -result {0.902 1.098}

test sigma-interval-hand {three samples at level 0.5 give the closed form} -body {
    sigma_interval 2.0 3 0.5
} -match close -result [list [expr {2.0 / sqrt(log(4))}] [expr {2.0 / sqrt(-log(0.75))}]]

test sigma-interval-mirror {the parent interval is the sample sigma over the sampling interval reversed} -body {
    lassign [sampling_interval 200 0.68] low high
    lassign [sigma_interval 0.5 200] parent_low parent_high
    list [expr {$parent_low * $high}] [expr {$parent_high * $low}]
} -match close -result {0.5 0.5}

test sigma-interval-differs {at 200 samples and 95% the two intervals differ} -body {
    expr {[sigma_interval 1.0 200 0.95] ne [sampling_interval 200 0.95]}
} -result 1

test sigma-interval-limits {a negative sigma, one sample or a level of 1 fail} -body {
    list [catch {sigma_interval -1 200} negative] $negative [catch {sigma_interval 1 1}] [catch {sigma_interval 1 200 1}]
} -match glob -result {1 {*sample sigma -1 is negative} 1 1}

test gate-200 {200 samples at 95% give 9.82%} -body {
    format %.4f [gate_bound 200]
} -result 0.0982

# At 95% the lower end lies farther from 1; at 99% and 1000 samples the
# upper end does.
test gate-sides {the bound takes whichever end lies farther from 1} -body {
    lassign [sampling_interval 200] low
    lassign [sampling_interval 1000 0.99] - high
    list [expr {[gate_bound 200] - (1 - $low)}] [expr {[gate_bound 1000 0.99] - ($high - 1)}]
} -result {0.0 0.0}

test gate-last-fail {192 samples, the most that leave a bound above 10%, fail} -body {
    gate_bound 192
} -returnCodes error -match glob -result "*192 samples leave a sampling bound of 0.1003, above 0.1*"

test gate-first-pass {193 samples pass} -body {
    expr {[gate_bound 193] < 0.10}
} -result 1

test gate-alone {the gate does not call sigma_interval} -setup {
    rename ::abmis::stats::sigma_interval ::abmis::stats::sigma_interval_kept
    proc ::abmis::stats::sigma_interval {args} {
        error "sigma_interval called"
    }
} -body {
    format %.4f [gate_bound 200]
} -cleanup {
    rename ::abmis::stats::sigma_interval {}
    rename ::abmis::stats::sigma_interval_kept ::abmis::stats::sigma_interval
} -result 0.0982

test ratio-200-400 {200 against 400 samples at 99.9% give 0.812 to 1.218} -body {
    lmap end [ratio_interval 200 400] {format %.3f $end}
} -result {0.812 1.218}

# F(2, 2) has quantiles 1/3 and 3 at 25% and 75%.
test ratio-hand {three against three samples at level 0.5 give 1/sqrt(3) to sqrt(3)} -body {
    ratio_interval 3 3 0.5
} -match close -result [list [expr {1 / sqrt(3)}] [expr {sqrt(3)}]]

test ratio-swapped {swapping the samples turns the interval over} -body {
    lassign [ratio_interval 200 400] low high
    lassign [ratio_interval 400 200] swapped_low swapped_high
    list [expr {$low * $swapped_high}] [expr {$high * $swapped_low}]
} -match close -result {1.0 1.0}

test ratio-limits {one sample or a garbled level fail} -body {
    list [catch {ratio_interval 1 400}] [catch {ratio_interval 200 400 high}]
} -result {1 1}

# SWEEPS

set voltages {0.1 0.15 0.2 0.25 0.3}

test log-derivative-exponential {exp(aV) gives a at every point, ends included} -body {
    log_derivative $voltages [lmap voltage $voltages {expr {2e-9 * exp(23 * $voltage)}}]
} -match close -result {23 23 23 23 23}

test log-derivative-quadratic {a quadratic in ln I is followed exactly, ends included} -body {
    log_derivative $voltages [lmap voltage $voltages {expr {exp(-20 + 30 * $voltage - 40 * $voltage ** 2)}}]
} -match close -result [lmap voltage $voltages {expr {30 - 80 * $voltage}}]

test log-derivative-sign {a negative current and a falling sweep give the same slopes} -body {
    set currents [lmap voltage $voltages {expr {-exp(-20 + 30 * $voltage - 40 * $voltage ** 2)}}]
    lreverse [log_derivative [lreverse $voltages] [lreverse $currents]]
} -match close -result [lmap voltage $voltages {expr {30 - 80 * $voltage}}]

# The middle point moves by just over and just under a millionth of the
# step, so two steps differ from the mean by that much.
test log-derivative-uneven {a grid off uniform by more than 1e-6 of a step fails} -body {
    log_derivative [lreplace $voltages 2 2 [expr {0.2 + 0.051e-6}]] {1 2 3 4 5}
} -returnCodes error -match glob -result "*the step from 0.15 to 0.200000051 differs from the mean step*"

test log-derivative-even {a grid off uniform by less than 1e-6 of a step passes} -body {
    llength [log_derivative [lreplace $voltages 2 2 [expr {0.2 + 0.049e-6}]] {1 2 3 4 5}]
} -result 5

test log-derivative-limits {two points, unequal lengths, a zero current or a word fail} -body {
    list [catch {log_derivative {0 0.1} {1 2}} two] $two \
        [catch {log_derivative $voltages {1 2 3 4}} lengths] $lengths \
        [catch {log_derivative $voltages {1 2 0 4 5}} zero] $zero \
        [catch {log_derivative $voltages {1 2 amps 4 5}} word] $word
} -match glob -result {1 {*2 points, at least three are needed} 1 {*5 values against 4} 1 {*current at 0.2 is zero} 1 {*'amps' is not a finite number}}

# LOW-PASS FIT

set currents [lmap exponent {-10 -9.5 -9 -8.5 -8 -7.5 -7 -6.5 -6 -5.5 -5} {expr {10.0 ** $exponent}}]

proc lowpass {sigma0 corner currents} {
    return [lmap current $currents {expr {$sigma0 / sqrt(1 + $current / $corner)}}]
}

test lowpass-exact {exact data give back sigma0 and the corner, in either order} -body {
    set sigmas [lowpass 2e-3 3e-8 $currents]
    set rising [lowpass_fit $currents $sigmas]
    set falling [lowpass_fit [lreverse $currents] [lreverse $sigmas]]
    concat [dict get $rising sigma0] [dict get $rising corner] [dict get $falling sigma0] [dict get $falling corner]
} -match near -result {2e-3 3e-8 2e-3 3e-8}

test lowpass-inside {a corner inside the bracket is not at an edge and leaves no residual} -body {
    set fit [lowpass_fit $currents [lowpass 2e-3 3e-8 $currents]]
    list [dict get $fit at_edge] [dict get $fit points] [expr {[dict get $fit rss] < 1e-20}]
} -result {0 11 1}

# Flat data want I0 beyond the largest current and data falling as
# I^(-1/2) want it below the smallest, so each fit stops at one end.
test lowpass-edges {a fit that wants I0 past either end reports that end, in either order} -body {
    set flat [lmap current $currents {expr {1e-3}}]
    set falling [lmap current $currents {expr {1e-7 / sqrt($current)}}]
    set outcomes [lmap pair [list [list $currents $flat] [list [lreverse $currents] $flat] \
            [list $currents $falling] [list [lreverse $currents] [lreverse $falling]]] {
        set fit [lowpass_fit {*}$pair]
        list [dict get $fit at_edge] [dict get $fit corner]
    }]
    concat {*}$outcomes
} -match near -result {1 1e-3 1 1e-3 1 1e-10 1 1e-10}

test lowpass-limits {two points, a zero current, a negative sigma or one current fail} -body {
    list [catch {lowpass_fit {1e-9 1e-8} {1 1}} two] $two \
        [catch {lowpass_fit {0 1e-8 1e-7} {1 1 1}} zero] $zero \
        [catch {lowpass_fit {1e-9 1e-8 1e-7} {1 -1 1}} negative] $negative \
        [catch {lowpass_fit {1e-9 1e-9 1e-9} {1 2 3}} same] $same
} -match glob -result {1 {*2 points, at least three are needed} 1 {*0 is not positive} 1 {*-1 is not positive} 1 {*every point is at current 1e-9*}}

test lowpass-garbled {a word among the sigmas fails} -body {
    lowpass_fit {1e-9 1e-8 1e-7} {1 one 1}
} -returnCodes error -match glob -result "*'one' is not a finite number"

# STRAIGHT LINE

# Slope 3/2 and intercept -1/6, residuals 1/6, -1/3, 1/6 and a slope
# error of sqrt((1/6) / 1 / 2)
test slope-hand {three points give the hand slope, intercept, error and residuals} -body {
    set fit [slope_fit {0 1 2} {0 1 3}]
    concat [dict get $fit slope] [dict get $fit intercept] [dict get $fit slope_error] [dict get $fit residuals]
} -match close -result [list 1.5 [expr {-1 / 6.0}] [expr {sqrt(1 / 12.0)}] [expr {1 / 6.0}] [expr {-1 / 3.0}] [expr {1 / 6.0}]]

test slope-exact {points on a line leave no error} -body {
    set fit [slope_fit {8 4 2 1} {-2 0 1 1.5}]
    concat [dict get $fit slope] [dict get $fit intercept] [dict get $fit slope_error] [dict get $fit residuals]
} -result {-0.5 2.0 0.0 0.0 0.0 0.0 0.0}

test slope-limits {two points, equal x or a word fail} -body {
    list [catch {slope_fit {1 2} {1 2}} two] $two [catch {slope_fit {3 3 3} {1 2 3}} same] $same \
        [catch {slope_fit {1 2 x} {1 2 3}} word] $word
} -match glob -result {1 {*2 points, at least three are needed} 1 {*every x is 3} 1 {*'x' is not a finite number}}

# JACKKNIFE

test jackknife-hand {three estimates 1, 2, 3 give sqrt(2/3 * 2)} -body {
    jackknife {1 2 3} 2
} -match close -result [expr {sqrt(4 / 3.0)}]

test jackknife-limits {one group, a garbled estimate or a NaN full estimate fail} -body {
    list [catch {jackknife {1} 1} one] $one [catch {jackknife {1 x} 1}] [catch {jackknife {1 2} NaN} nan] $nan
} -match glob -result {1 {*1 group, at least two are needed} 1 1 {*'NaN' is not a finite number}}

# INTERPOLATION

set axis {1e-9 1e-8 1e-7}
set readings {3 5 11}

test log-interpolate-first {a point off the grid in the first interval is linear in ln(x)} -body {
    log_interpolate $axis $readings 2e-9
} -match close -result [expr {3 + 2 * log(2) / log(10)}]

test log-interpolate-last {a point off the grid in the last interval is linear in ln(x)} -body {
    log_interpolate $axis $readings 5e-8
} -match close -result [expr {5 + 6 * log(5) / log(10)}]

test log-interpolate-grid {grid points give their readings, the last included} -body {
    lmap x $axis {log_interpolate $axis $readings $x}
} -match close -result {3 5 11}

test log-interpolate-outside {a point past either end fails naming it and the range} -body {
    list [catch {log_interpolate $axis $readings 5e-10} below] $below [catch {log_interpolate $axis $readings 2e-7} above] $above
} -match glob -result {1 {*5e-10 lies outside 1e-9 to 1e-7} 1 {*2e-7 lies outside 1e-9 to 1e-7}}

test log-interpolate-order {an axis that does not rise strictly fails} -body {
    list [catch {log_interpolate {1e-9 1e-9 1e-7} $readings 5e-8} repeated] $repeated [catch {log_interpolate {1e-7 1e-8 1e-9} $readings 5e-8}]
} -match glob -result {1 {*x axis does not rise at 1e-9, 1e-9} 1}

test log-interpolate-garbled {a word in the readings or no axis fails} -body {
    list [catch {log_interpolate $axis {3 five 11} 5e-8}] [catch {log_interpolate {} {} 5e-8}]
} -result {1 1}

namespace forget ::abmis::stats::*
cleanupTests
