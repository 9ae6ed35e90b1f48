source [file join [file dirname [file normalize [info script]]] setup.tcl]

set nodes {-2.8570 -1.3556 0.0 1.3556 2.8570}

# Values of f = a z + c z^2 at the nodes
proc quadratic_values {a c} {
    return [lmap z $::nodes {expr {$a * $z + $c * $z * $z}}]
}

# E[exp(k (a z + c z^2))] for a standard normal z, by completing the square
proc closed_moment {k a c} {
    return [expr {exp($k * $k * $a * $a / (2.0 * (1.0 - 2.0 * $k * $c))) / sqrt(1.0 - 2.0 * $k * $c)}]
}

# The same expectation over |z| < t only, by Simpson's rule
proc truncated_moment {k a c t} {
    set intervals 4000
    set step [expr {2.0 * $t / $intervals}]
    set sum 0.0
    for {set index 0} {$index <= $intervals} {incr index} {
        set z [expr {-$t + $index * $step}]
        set weight [expr {$index == 0 || $index == $intervals ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * exp($k * ($a * $z + $c * $z * $z) - 0.5 * $z * $z)}]
    }
    return [expr {$sum * $step / 3.0 / sqrt(2.0 * acos(-1.0))}]
}

proc raw_moments {moments} {
    return [dict get $moments exp]
}

proc relative {value reference} {
    return [expr {abs($value / $reference - 1.0)}]
}

set single {name single device nfet_01v8 width 0.42 length 0.15 members {X0} sigma 0.03}

# CURVES

test curve-quadratic {a quadratic through the nodes is the curve everywhere, inside and past both outer nodes} -body {
    set curve [::abmis::model::curve $nodes [quadratic_values 0.35 0.15]]
    lmap z {-5.0 -2.857 -1.0 0.7 2.857 4.2} {
        expr {abs([::abmis::model::evaluate $curve $z] - (0.35 * $z + 0.15 * $z * $z)) < 1e-12}
    }
} -result {1 1 1 1 1 1}

# f = z + 0.1 z^3 + 0.02 z^4: the quartic is f itself between the outer
# nodes, and past them the quadratic through 0 and the two nodes of that
# side, whose value at z follows from Lagrange's form.
proc side_value {z inner outer} {
    set f_inner [expr {$inner + 0.1 * $inner ** 3 + 0.02 * $inner ** 4}]
    set f_outer [expr {$outer + 0.1 * $outer ** 3 + 0.02 * $outer ** 4}]
    return [expr {$f_inner * $z * ($z - $outer) / ($inner * ($inner - $outer)) + $f_outer * $z * ($z - $inner) / ($outer * ($outer - $inner))}]
}

test curve-sides {inside the outer nodes the quartic, past each the quadratic of its own side} -body {
    set values [lmap z $nodes {expr {$z + 0.1 * $z ** 3 + 0.02 * $z ** 4}}]
    set curve [::abmis::model::curve $nodes $values]
    list [::abmis::model::evaluate $curve 2.0] [::abmis::model::evaluate $curve 4.0] [::abmis::model::evaluate $curve -4.0] \
        [::abmis::model::evaluate $curve 2.8570] [::abmis::model::evaluate $curve -2.8570]
} -match close -result [list [expr {2.0 + 0.8 + 0.32}] [side_value 4.0 1.3556 2.8570] [side_value -4.0 -1.3556 -2.8570] \
    [expr {2.8570 + 0.1 * 2.8570 ** 3 + 0.02 * 2.8570 ** 4}] [expr {-2.8570 - 0.1 * 2.8570 ** 3 + 0.02 * 2.8570 ** 4}]]

test curve-nodes-unordered {nodes that do not rise fail} -body {
    ::abmis::model::curve {-2.8570 0.0 -1.3556 1.3556 2.8570} {0 0 0 0 0}
} -returnCodes error -match glob -result {*curve nodes -2.8570, 0.0, -1.3556, 1.3556, 2.8570 do not rise}

test curve-count {four nodes fail} -body {
    ::abmis::model::curve {-1.3556 0.0 1.3556 2.8570} {0 0 0 0}
} -returnCodes error -match glob -result {*a curve takes five nodes and five values, not 4 and 4}

test curve-garbled {a word among the values fails} -body {
    ::abmis::model::curve $nodes {0.1 0.2 0 x 0.4}
} -returnCodes error -match glob -result {*'x' is not a finite number}

# NODE VALUES

test node-values-ln {ln d(z) - ln d0 with the node at zero put in its place} -body {
    lassign [::abmis::model::node_values {-2.857 -1.3556 1.3556 2.857} {1.0 2.0 4.0 8.0} 2.0 0 unit] zs fs
    concat $zs $fs
} -match close -result [list -2.857 -1.3556 0.0 1.3556 2.857 [expr {log(0.5)}] 0.0 0.0 [expr {log(2.0)}] [expr {log(4.0)}]]

test node-values-linear {a disable curve is d(z) - d0 and keeps a negative delay} -body {
    lassign [::abmis::model::node_values {-2.857 -1.3556 1.3556 2.857} {-3e-12 -1e-12 2e-12 5e-12} -1e-12 1 unit] zs fs
    set fs
} -match close -result {-2e-12 0.0 0.0 3e-12 6e-12}

test node-values-negative {a delay of zero or less has no logarithm and fails} -body {
    ::abmis::model::node_values {-2.857 -1.3556 1.3556 2.857} {1e-9 0.0 1e-9 1e-9} 1e-9 0 "A->Z rise group X1 delay"
} -returnCodes error -match glob -result {*A->Z rise group X1 delay: a delay of 0.0 s has no logarithm}

test node-values-short {three values for four nodes fail} -body {
    ::abmis::model::node_values {-2.857 -1.3556 1.3556 2.857} {1e-9 1e-9 1e-9} 1e-9 0 unit
} -returnCodes error -match glob -result {*unit: 3 values for the 4 nodes*}

test node-values-garbled {a NaN among the delays fails} -body {
    ::abmis::model::node_values {-2.857 -1.3556 1.3556 2.857} {1e-9 NaN 1e-9 1e-9} 1e-9 0 unit
} -returnCodes error -match glob -result {*'NaN' is not a finite number}

test slope-curvature {the inner slope and curvature of a z + c z^2 are a and c} -body {
    set values [quadratic_values 0.35 0.07]
    list [::abmis::model::slope $nodes $values] [::abmis::model::curvature $nodes $values]
} -match close -result {0.35 0.07}

test curvature-asymmetric {inner nodes off symmetry fail} -body {
    ::abmis::model::curvature {-2.857 -1.3 0.0 1.3556 2.857} {0 0 0 0 0}
} -returnCodes error -match glob -result {*the inner nodes -1.3 and 1.3556 do not lie symmetric about 0}

# EQUIVALENT SHIFT

# Parallel currents in weak inversion add as exp(-dV/(s n U_T)), so n
# members at the equivalent shift carry what the members carry.
proc current_sum {shifts sign n_ut} {
    set sum 0.0
    foreach shift $shifts {
        set sum [expr {$sum + exp(-$shift / ($sign * $n_ut))}]
    }
    return $sum
}

foreach sign {1 -1} {
    test equivalent-shift-sum-$sign "the equivalent shift carries the sum of the members' currents, sign $sign, in both orders" -body {
        set shifts {0.012 -0.031 0.027 0.004}
        set forward [::abmis::model::equivalent_shift $shifts $sign 0.040]
        set backward [::abmis::model::equivalent_shift [lreverse $shifts] $sign 0.040]
        list [expr {4 * exp(-$forward / ($sign * 0.040))}] [expr {4 * exp(-$backward / ($sign * 0.040))}]
    } -match close -result [list [current_sum {0.012 -0.031 0.027 0.004} $sign 0.040] [current_sum {0.012 -0.031 0.027 0.004} $sign 0.040]]
}

test equivalent-shift-pull {the member that conducts most pulls the equivalent towards it} -body {
    set shifts {0.030 -0.030}
    list [expr {[::abmis::model::equivalent_shift $shifts 1 0.040] < 0}] [expr {[::abmis::model::equivalent_shift $shifts -1 0.040] > 0}]
} -result {1 1}

test equivalent-shift-single {one member is its own shift} -body {
    ::abmis::model::equivalent_shift {0.0123} 1 0.040
} -match close -result 0.0123

test equivalent-shift-far {shifts of many n U_T stay finite} -body {
    set shift [::abmis::model::equivalent_shift {-12.0 12.0} 1 0.040]
    expr {abs($shift - (-12.0 + 0.040 * log(2.0))) < 1e-9}
} -result 1

test equivalent-shift-bad {a sign other than 1 or -1, and n U_T of zero, fail} -body {
    list [catch {::abmis::model::equivalent_shift {0.01 0.02} 0 0.040} sign] $sign \
        [catch {::abmis::model::equivalent_shift {0.01 0.02} 1 0} slope] $slope
} -match glob -result {1 {*sign 0 of parallel members is neither 1 nor -1} 1 {*n U_T of '0' V is not above 0}}

# RANDOM STREAMS

# The reference outputs of xoshiro128** from the state 1, 2, 3, 4 begin
# 11520, 0, so the first pair of normals is sqrt(-2 ln(11520.5/2^32)) at
# angle zero, and the state after two steps is 12295, 1029, 1029,
# 25165824.
test normals-reference {the generator follows xoshiro128** from a known state} -body {
    set state {1 2 3 4}
    set first [::abmis::model::normals state 2]
    list {*}$first {*}$state
} -match close -result [list [expr {sqrt(-2.0 * log(11520.5 / 4294967296.0))}] 0.0 12295 1029 1029 25165824]

test stream-seeds {a seed and index give the splitmix64 state, and other indices other states} -body {
    list [::abmis::model::stream 0 0] [expr {[::abmis::model::stream 9000 3] ne [::abmis::model::stream 9000 4]}]
} -result {{2065550767 2713282036 2148091215 1917616620} 1}

test stream-bad-seed {a negative or garbled seed fails} -body {
    list [catch {::abmis::model::stream -1 0} negative] $negative [catch {::abmis::model::stream 12a 0} word] $word
} -match glob -result {1 {*seed '-1' is not a whole number from 0 to 2147483647} 1 {*seed '12a' is not*}}

# SAMPLING

test sample-bin-width {bins of 0.01 sigma move no moment by 0.1% against the same draws unbinned} -body {
    set parallel {name parallel device nfet_01v8 width 0.65 length 0.15 members {X1 X2 X3} sigma 0.03 sign 1 n_ut 0.040}
    set misses {}
    foreach group [list $single $parallel] {
        set binned [::abmis::model::sample $group {prediction 0.03 truth 0.033} 20000 5 [llength [dict get $group members]]]
        set unbinned [::abmis::model::sample $group {prediction 0.03 truth 0.033} 20000 5 [llength [dict get $group members]] 0]
        foreach key {prediction truth} {
            foreach linear {0 1} {
                set curve [::abmis::model::curve $nodes [quadratic_values 0.35 0.05]]
                set left [::abmis::model::moments 1.0 [list [::abmis::model::group_moments $curve [dict get $binned $key] $linear]] $linear]
                set right [::abmis::model::moments 1.0 [list [::abmis::model::group_moments $curve [dict get $unbinned $key] $linear]] $linear]
                dict for {name value} $right {
                    if {[relative [dict get $left $name] $value] > 1e-3} {
                        lappend misses "[dict get $group name] $key $linear $name [dict get $left $name] against $value"
                    }
                }
            }
        }
    }
    set misses
} -result {}

test sample-parallel {unbinned draws of parallel members are the equivalent shifts of the stream's normals} -body {
    set parallel {name parallel members {X1 X2 X3} sigma 0.025 sign -1 n_ut 0.040}
    set drawn [dict get [::abmis::model::sample $parallel {prediction 0.03} 4 7 2 0] prediction z]
    set state [::abmis::model::stream 7 2]
    set normals [::abmis::model::normals state 12]
    set expected [lmap first {0 3 6 9} {
        expr {[::abmis::model::equivalent_shift [lmap u [lrange $normals $first $first+2] {expr {0.03 * $u}}] -1 0.040] / 0.025}
    }]
    expr {[llength $drawn] == 4 && [close_numbers $expected $drawn]}
} -result 1

test sample-draws {every draw lands in a bin, and a single member's draws serve every sigma} -body {
    set distributions [::abmis::model::sample $single {prediction 0.03 truth 0.06} 1000 3 0]
    set sums [lmap key {prediction truth} {tcl::mathfunc::round [expr {1000 * [::tcl::mathop::+ {*}[dict get $distributions $key weights]]}]}]
    set scaled [expr {[lmap z [dict get $distributions prediction z] {expr {2 * $z}}] eq [dict get $distributions truth z]}]
    list {*}$sums $scaled [dict get $distributions truth ratio]
} -result {1000 1000 1 2.0}

test sample-bad {one draw, a negative bin width and a step sigma of zero fail} -body {
    list [catch {::abmis::model::sample $single {p 0.03} 1 3 0} one] $one \
        [catch {::abmis::model::sample $single {p 0.03} 100 3 0 -0.01} width] $width \
        [catch {::abmis::model::sample [dict replace $single sigma 0] {p 0.03} 100 3 0} step] $step
} -match glob -result {1 {*1 draws; at least two are needed} 1 {*bin width '-0.01' is not*} 1 {*group single step sigma: 0 is not positive}}

# SAMPLED MOMENTS AGAINST THE CLOSED FORM

# One million draws, as the stage takes, serve both curvatures. The sample
# mean of exp(k f) has the variance E[exp(2k f)] - E[exp(k f)]^2, finite
# for c below 1/(4k), and each estimate must lie within five of its
# standard errors. At c = 0.05 every k up to 3 qualifies.
set million [::abmis::model::sample $single {prediction 0.03} 1000000 11 0]

test moments-closed-c005 {at c = 0.05 the sampled E[exp(k f)], k = 1 to 3, and sigma of f lie within five standard errors} -body {
    set curve [::abmis::model::curve $nodes [quadratic_values 0.35 0.05]]
    set moments [::abmis::model::group_moments $curve [dict get $million prediction] 0]
    set misses {}
    foreach k {1 2 3} sampled [raw_moments $moments] {
        set closed [closed_moment $k 0.35 0.05]
        set error [expr {sqrt(([closed_moment [expr {2 * $k}] 0.35 0.05] - $closed ** 2) / 1e6)}]
        if {abs($sampled - $closed) > 5 * $error} {
            lappend misses "k $k: $sampled against $closed +- $error"
        }
    }

    # var f = a^2 + 2 c^2, and the sample variance of f has the variance
    # (mu4 - var^2)/N, with mu4 = 3 a^4 + 60 a^2 c^2 + 60 c^4 about the mean
    set variance [expr {0.35 ** 2 + 2 * 0.05 ** 2}]
    set fourth [expr {3 * 0.35 ** 4 + 60 * 0.35 ** 2 * 0.05 ** 2 + 60 * 0.05 ** 4}]
    set error [expr {sqrt(($fourth - $variance ** 2) / 1e6)}]
    if {abs([dict get $moments second] - $variance) > 5 * $error} {
        lappend misses "variance [dict get $moments second] against $variance +- $error"
    }
    set misses
} -result {}

# At c = 0.15 the sample mean of exp(2 f) has no finite variance (c lies
# past 1/8), and the draws miss the part of it beyond the largest draw,
# where exp(2 f) weighted by the normal density still has 2% of its mass.
# Over |z| up to that draw the variance is finite, so the sample must
# lie within five standard errors of the truncated expectation, which
# holds the linear sigma within 5% of the closed form.
#
# Listed miss: the draws of seed 11 reach 5.55 sigma, and that one draw
# puts the sampled E[exp(2 f)] at 3.357 against 2.894 truncated (five
# standard errors are 0.460) and the linear sigma 17% above the closed
# form. Past c = 1/8 the linear sigma has no estimate of finite variance
# either, which moments-convex-seeds shows over a list of seeds.
test moments-closed-c015 {at c = 0.15 the sampled moments follow the expectation truncated at the largest draw} -constraints knownMiss -body {
    set distribution [dict get $million prediction]
    set curve [::abmis::model::curve $nodes [quadratic_values 0.35 0.15]]
    lassign [raw_moments [::abmis::model::group_moments $curve $distribution 0]] first second
    set reach [tcl::mathfunc::max {*}[lmap z [dict get $distribution z] {expr {abs($z)}}]]
    set truncated [truncated_moment 2 0.35 0.15 $reach]
    set error [expr {sqrt(([truncated_moment 4 0.35 0.15 $reach] - $truncated ** 2) / 1e6)}]
    set closed_first [closed_moment 1 0.35 0.15]
    set first_error [expr {sqrt(([closed_moment 2 0.35 0.15] - $closed_first ** 2) / 1e6)}]
    set sampled [expr {sqrt($second - $first ** 2)}]
    set closed [expr {sqrt([closed_moment 2 0.35 0.15] - $closed_first ** 2)}]
    list [expr {abs($first - $closed_first) < 5 * $first_error}] [expr {abs($second - $truncated) < 5 * $error}] \
        [expr {[relative $sampled $closed] < 0.05}]
} -result {1 1 1}

# Five-point Gauss-Hermite quadrature on the probabilists' weights puts
# most of E[exp(2 f)] of a convex curve beyond its outer node.
#
# Listed miss: quadrature gives 11.2% low, but seed 11's draws give the
# linear sigma 17% high, as in moments-closed-c015.
test moments-quadrature-convex {on f = 0.35 z + 0.15 z^2 quadrature gives the linear sigma 11% low, the draws within 5%} -constraints knownMiss -body {
    set root [expr {sqrt(10.0)}]
    set weights [list [expr {(7 - 2 * $root) / 60}] [expr {(7 + 2 * $root) / 60}] [expr {8 / 15.0}] \
        [expr {(7 + 2 * $root) / 60}] [expr {(7 - 2 * $root) / 60}]]
    set points [list [expr {-sqrt(5 + $root)}] [expr {-sqrt(5 - $root)}] 0.0 [expr {sqrt(5 - $root)}] [expr {sqrt(5 + $root)}]]
    foreach k {1 2} {
        set quadrature($k) 0.0
        foreach weight $weights z $points {
            set quadrature($k) [expr {$quadrature($k) + $weight * exp($k * (0.35 * $z + 0.15 * $z * $z))}]
        }
    }
    set closed [expr {sqrt([closed_moment 2 0.35 0.15] - [closed_moment 1 0.35 0.15] ** 2)}]
    set curve [::abmis::model::curve $nodes [quadratic_values 0.35 0.15]]
    set sampled [dict get [::abmis::model::moments 1.0 [list [::abmis::model::group_moments $curve [dict get $million prediction] 0]] 0] sigma]
    set low [expr {1.0 - sqrt($quadrature(2) - $quadrature(1) ** 2) / $closed}]
    list [format %.3f $low] [expr {[relative $sampled $closed] < 0.05}]
} -result {0.112 1}

# Over twelve seeds of 200000 draws the sampled linear sigma of f = 0.35
# z + 0.15 z^2 scatters from 7% below the closed form to 9% above it, and
# so has no finite variance, but every seed lies above the quadrature's
# 0.888 and the median within 3% of the closed form.
test moments-convex-seeds {on f = 0.35 z + 0.15 z^2 every seed's sampled sigma lies above quadrature's, the median near the closed form} -body {
    set curve [::abmis::model::curve $nodes [quadratic_values 0.35 0.15]]
    set closed [expr {sqrt([closed_moment 2 0.35 0.15] - [closed_moment 1 0.35 0.15] ** 2)}]
    set shares [lsort -real [lmap seed {1 2 3 4 5 6 7 8 9 10 11 12} {
        set distribution [dict get [::abmis::model::sample $single {prediction 0.03} 200000 $seed 0] prediction]
        expr {[dict get [::abmis::model::moments 1.0 [list [::abmis::model::group_moments $curve $distribution 0]] 0] sigma] / $closed}
    }]]
    set median [expr {0.5 * ([lindex $shares 5] + [lindex $shares 6])}]
    list [expr {[lindex $shares 0] > 0.888}] [expr {abs($median - 1) < 0.03}] [expr {[lindex $shares end] - [lindex $shares 0] > 0.1}]
} -result {1 1 1}

# The third moment needs E[exp(6 f)], finite only for c below 1/12. At
# 100000 draws and c = 0.05 its standard error is 2.4%, so eight seeds lie
# within 12% of the closed form. At c = 0.15 the estimate is no estimate:
# exp(3 f) weighted by the normal density peaks at z = 10.5, far past any
# draw, and the seeds give a small share of the closed form that varies
# from seed to seed by more than a factor of two.
test moments-third-unstable {the third moment holds across seeds at c = 0.05 and not at c = 0.15} -body {
    set shares [dict create]
    foreach seed {1 2 3 4 5 6 7 8} {
        set distribution [dict get [::abmis::model::sample $single {prediction 0.03} 100000 $seed 0] prediction]
        foreach c {0.05 0.15} {
            set curve [::abmis::model::curve $nodes [quadratic_values 0.35 $c]]
            dict lappend shares $c [expr {[lindex [raw_moments [::abmis::model::group_moments $curve $distribution 0]] 2] / [closed_moment 3 0.35 $c]}]
        }
    }
    set stable [expr {[tcl::mathfunc::max {*}[lmap share [dict get $shares 0.05] {expr {abs($share - 1)}}]] < 0.12}]
    set high [dict get $shares 0.15]
    list $stable [expr {[tcl::mathfunc::max {*}$high] < 0.5}] [expr {[tcl::mathfunc::max {*}$high] > 2 * [tcl::mathfunc::min {*}$high]}]
} -result {1 1 1}

# MOMENTS OF A DELAY

# Two groups with f = a z each make ln d normal with variance a1^2 + a2^2,
# whose log-normal moments are known.
test moments-log-normal {the groups' exponential means combine to the log-normal's sigma, mean shift and skewness} -body {
    set parts [lmap a {0.2 0.3} {
        dict create mean 0.0 second [expr {$a * $a}] third 0.0 exp [lmap k {1 2 3} {expr {exp($k * $k * $a * $a / 2.0)}}]
    }]
    set moments [::abmis::model::moments 2e-9 $parts 0]
    list [dict get $moments sigma] [dict get $moments sigma_ln] [dict get $moments mean_shift] [dict get $moments skewness]
} -match close -result [list [expr {2e-9 * sqrt(exp(0.13) * (exp(0.13) - 1))}] [expr {sqrt(0.13)}] \
    [expr {2e-9 * (exp(0.065) - 1)}] [expr {(exp(0.13) + 2) * sqrt(exp(0.13) - 1)}]]

test moments-linear {a disable delay adds the groups' cumulants} -body {
    set parts [list {mean 1e-12 second 4e-24 third 2e-36} {mean -3e-12 second 5e-24 third 1e-36}]
    set moments [::abmis::model::moments -1e-10 $parts 1]
    list [dict get $moments sigma] [dict get $moments mean_shift] [dict get $moments skewness]
} -match close -result [list 3e-12 -2e-12 [expr {3e-36 / 27e-36}]]

test first-order {slopes scale with the sampling sigma and with 1/sqrt(n) for n parallel members} -body {
    ::abmis::model::first_order {0.3 0.4 0.2} {1.0 1.0 2.0} {1 1 4}
} -match close -result [expr {sqrt(0.09 + 0.16 + 0.16 / 4)}]

# SKEWNESS RULE

test skewness-rule {every curvature below 1/12 keeps the skewness; at 1/12 and just past it, it goes, in either order} -body {
    set limit [expr {1.0 / 12}]
    list [::abmis::model::skewness_rule [list 0.01 [expr {$limit - 1e-9}]] $limit] \
        [::abmis::model::skewness_rule [list [expr {$limit - 1e-9}] 0.01] $limit] \
        [::abmis::model::skewness_rule [list 0.01 $limit] $limit] \
        [::abmis::model::skewness_rule [list [expr {$limit + 1e-9}] 0.01] $limit] \
        [::abmis::model::skewness_rule [list 0.01 [expr {$limit + 1e-9}]] $limit] \
        [::abmis::model::skewness_rule [list -0.2 0.01] $limit]
} -result {1 1 0 0 0 1}

test skewness-rule-garbled {a garbled curvature fails} -body {
    ::abmis::model::skewness_rule {0.01 high} 0.0833
} -returnCodes error -match glob -result {*'high' is not a finite number}

# SIGMA TABLE INTERPOLATION

# Every corner of every interval differs, so a wrong interval or a swapped
# axis shows.
set slews {1e-10 3e-10 9e-10 2.7e-9}
set loads {1e-15 3e-15 1e-14 4e-14}
set table {
    {1.0 2.0 4.0 7.0}
    {1.5 2.9 5.1 8.8}
    {2.4 4.1 6.9 11.6}
    {4.0 6.3 9.8 15.9}
}

proc by_hand {row column slew load} {
    set s0 [lindex $::slews $row]
    set s1 [lindex $::slews $row+1]
    set l0 [lindex $::loads $column]
    set l1 [lindex $::loads $column+1]
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $l0) / ($l1 - $l0)}]
    return [expr {(1 - $u) * (1 - $v) * [lindex $::table $row $column] + (1 - $u) * $v * [lindex $::table $row $column+1]
        + $u * (1 - $v) * [lindex $::table $row+1 $column] + $u * $v * [lindex $::table $row+1 $column+1]}]
}

test interpolate-last {off the grid in both axes, in the last interval of each} -body {
    ::abmis::model::interpolate $slews $loads $table 1.8e-9 2.5e-14
} -match close -result [by_hand 2 2 1.8e-9 2.5e-14]

test interpolate-inner {off the grid in both axes, in a first and a middle interval} -body {
    list [::abmis::model::interpolate $slews $loads $table 2e-10 6e-15] [::abmis::model::interpolate $slews $loads $table 5e-10 2e-15]
} -match close -result [list [by_hand 0 1 2e-10 6e-15] [by_hand 1 0 5e-10 2e-15]]

test interpolate-grid {on grid points and ends the table value itself} -body {
    list [::abmis::model::interpolate $slews $loads $table 3e-10 1e-14] [::abmis::model::interpolate $slews $loads $table 2.7e-9 4e-14] \
        [::abmis::model::interpolate $slews $loads $table 1e-10 1e-15] [::abmis::model::interpolate $slews $loads $table 2.7e-9 1e-15]
} -match close -result {5.1 15.9 1.0 4.0}

test interpolate-edge {off the grid in slew on a grid load, and the reverse} -body {
    list [::abmis::model::interpolate $slews $loads $table 6e-10 4e-14] [::abmis::model::interpolate $slews $loads $table 9e-10 2e-15]
} -match close -result [list [by_hand 1 2 6e-10 4e-14] [by_hand 2 0 9e-10 2e-15]]

test interpolate-outside {a point past the axis fails} -body {
    ::abmis::model::interpolate $slews $loads $table 3e-9 1e-14
} -returnCodes error -match glob -result {*slew 3e-9 lies outside the axis 1e-10 to 2.7e-9}

test interpolate-short-row {a table with a short row fails} -body {
    ::abmis::model::interpolate $slews $loads [lreplace $table 1 1 {1.5 2.9 5.1}] 2e-10 2e-15
} -returnCodes error -match glob -result {*row 2 has 3 values for 4 loads}

unset million
cleanupTests
