source [file join [file dirname [file normalize [info script]]] setup.tcl]

# SIZINGS

test sizings-four {every structure has four sizings from its end sizes, stages identical} -body {
    set sizings [::abmis::methodb::sizings]
    set b1 [lmap sizing $sizings {
        if {[dict get $sizing structure] ne "B1"} continue
        list [dict get $sizing sizing] [dict get $sizing n_size] [dict get $sizing p_size]
    }]
    list [llength $sizings] $b1 [lsort -unique [lmap sizing $sizings {dict get $sizing rating}]]
} -result {16 {{ns_ps {0.42 0.15} {0.42 0.15}} {ns_pl {0.42 0.15} {3.0 0.5}} {nl_ps {2.0 0.5} {0.42 0.15}} {nl_pl {2.0 0.5} {3.0 0.5}}} {1.8 5.0}}

test end-sizes-partner {a partner device takes its stated sizes, and an unknown device fails} -body {
    set settings [::abmis::methodb::settings]
    list [::abmis::methodb::end_sizes pfet_g5v0d10v5 $settings] [catch {::abmis::methodb::end_sizes pfet_nothing $settings} message] $message
} -result {{{0.42 0.5} {3.0 1.0}} 1 {abmis: method B: pfet_nothing is neither in the device set nor a partner with sizes}}

test end-sizes-orders {the smallest and largest area come out in either order} -body {
    set settings [::abmis::methodb::settings]
    lmap sizes {{{0.42 0.5} {3.0 1.0} {1.0 1.0}} {{3.0 1.0} {1.0 1.0} {0.42 0.5}}} {
        ::abmis::methodb::end_sizes pfet_g5v0d10v5 [dict replace $settings partner_sizes [list pfet_g5v0d10v5 $sizes]]
    }
} -result {{{0.42 0.5} {3.0 1.0}} {{0.42 0.5} {3.0 1.0}}}

test end-sizes-empty {a partner without sizes fails naming the setting} -body {
    ::abmis::methodb::end_sizes pfet_g5v0d10v5 [dict replace [::abmis::methodb::settings] partner_sizes {pfet_g5v0d10v5 {}}]
} -returnCodes error -result {abmis: method B: pfet_g5v0d10v5 has no size to choose from; check partner_sizes in config/methodb.tcl}

test end-sizes-garbled {a size without a length, or of no width, fails naming the setting} -body {
    lmap sizes {{{0.42 0.5} {3.0}} {{0.42 0.5} {0 1.0}} {{0.42 0.5} {wide 1.0}}} {
        catch {::abmis::methodb::end_sizes pfet_g5v0d10v5 [dict replace [::abmis::methodb::settings] partner_sizes [list pfet_g5v0d10v5 $sizes]]} message
        set message
    }
} -result {{abmis: method B: pfet_g5v0d10v5 size '3.0' is not a positive width and length; check partner_sizes in config/methodb.tcl} {abmis: method B: pfet_g5v0d10v5 size '0 1.0' is not a positive width and length; check partner_sizes in config/methodb.tcl} {abmis: method B: pfet_g5v0d10v5 size 'wide 1.0' is not a positive width and length; check partner_sizes in config/methodb.tcl}}

test jobs-sessions {samples split into sessions of at most 600 transistors with their own names} -body {
    set jobs [::abmis::methodb::jobs]
    set samples [lmap job $jobs {if {[dict get $job kind] ne "samples"} continue; dict get $job samples}]
    list [llength $jobs] [llength $samples] [tcl::mathfunc::max {*}[lmap count $samples {expr {4 * $count}}]] \
        [llength [lsort -unique [lmap job $jobs {dict get $job name}]]]
} -result {41 32 400 41}

# SUPPLIES

set thresholds {
    {device nfet_01v8 width 0.42 length 0.15 threshold 0.70}
    {device pfet_01v8_hvt width 0.42 length 0.15 threshold 0.87}
}
set sizing {name B1_ns_ps n nfet_01v8 p pfet_01v8_hvt n_size {0.42 0.15} p_size {0.42 0.15} rating 1.8}

test supplies-sum {the sweep starts at the threshold sum rounded up to its step} -body {
    ::abmis::methodb::supplies $sizing $thresholds {supply_steps {1.8 0.02}}
} -result {1.58 1.8 0.02 12}

test supplies-edge {a sum on a step stays there} -body {
    lindex [::abmis::methodb::supplies $sizing [lreplace $thresholds 1 1 {device pfet_01v8_hvt width 0.42 length 0.15 threshold 0.90}] \
        {supply_steps {1.8 0.02}}] 0
} -result 1.6

test supplies-missing {a device the threshold bench did not measure fails} -body {
    ::abmis::methodb::supplies $sizing [lrange $thresholds 0 0] {supply_steps {1.8 0.02}}
} -returnCodes error -result {abmis: method B: no threshold of pfet_01v8_hvt 0.42/0.15}

# TRANSFER CURVE

# A falling cubic through 0.5 V at 0.5 V with slope -20 there
proc cubic_curve {step} {
    set inputs {}
    set outputs {}
    for {set x 0.40} {$x <= 0.6000001} {set x [expr {$x + $step}]} {
        lappend inputs $x
        lappend outputs [expr {0.5 - 20.0 * ($x - 0.5) + 300.0 * ($x - 0.5) ** 3}]
    }
    return [list $inputs $outputs]
}

test fixed-point-cubic {the fixed point and the gain of a cubic curve are exact off the grid} -body {
    lassign [cubic_curve 0.003] inputs outputs
    set point [::abmis::methodb::fixed_point $inputs $outputs]
    list [dict get $point fixed] [dict get $point gain]
} -match close -result {0.5 -20.0}

test cubic-slope-hand {the cubic through four points gives its own slope} -body {
    ::abmis::methodb::cubic_slope {0 1 2 3} {1 2 9 28} 1.5
} -match close -result 6.75

test fixed-point-none {a curve that never crosses its input fails} -body {
    ::abmis::methodb::fixed_point {0 0.1 0.2 0.3 0.4} {0.9 0.8 0.7 0.6 0.5}
} -returnCodes error -match glob -result {*never crosses its input*}

test referral-curve-rising {a curve that rises inside the window fails} -body {
    ::abmis::methodb::referral_curve {0 0.1 0.2 0.3} {1.0 0.5 0.6 0.1} 0.05 0.95
} -returnCodes error -match glob -result {*does not fall at input 0.2*}

test refer-inside {an output is referred by interpolation, and past the curve fails or clamps} -body {
    set curve [::abmis::methodb::referral_curve {0.4 0.5 0.6} {0.9 0.5 0.1} 0.05 0.95]
    list [::abmis::methodb::refer $curve 0.3] [catch {::abmis::methodb::refer $curve 0.95}] [::abmis::methodb::refer $curve 0.95 1]
} -match close -result {0.55 1 0.4}

# OFFSETS

# A linear stage two of gain -10 about 0.5 V. A sample with V1 at 0.51 V and
# V2 at 0.30 V has dV = -0.21 V, whose output 0.29 V on the curve lies at
# an input of 0.521 V, so u = 0.021 V. V2 at 1.65 V with V1 at 0.49 V is
# above the window of a 1.8 V supply: its bound is referred from 1.62 V
# less 0.49 V plus 0.5 V, 1.63 V at 0.387 V, so u is below -0.113 V.
test input-offsets-hand {offsets are referred through the curve and clipped samples censored} -body {
    set inputs [lmap index [::abmis::range 301] {expr {0.35 + 0.001 * $index}}]
    set outputs [lmap x $inputs {expr {0.5 - 10.0 * ($x - 0.5)}}]
    set curve [::abmis::methodb::referral_curve $inputs $outputs 0.0 1.8]
    set observations [::abmis::methodb::input_offsets 1.8 {0.51 0.49} {0.30 1.65} $curve 0.5 {rail_share 0.1}]
    list [lindex $observations 0 0] [format %.6f [lindex $observations 0 1]] [lindex $observations 1 0] [format %.6f [lindex $observations 1 1]]
} -result {exact 0.021000 below -0.113000}

# INVERSION

# Exact rows from known variances over the supplies of four sizings: the
# fit gives them back to far better than 1%, including a beta set to zero.
test inversion-synthetic {known sigmas come back from exact data} -body {
    set truth {nA 0.030 nB 0.005 pA 0.020 pB 0.004}
    set sizings {}
    foreach {sizing n p wn wp} {ns_ps nA pA 0.60 0.35 ns_pl nA pB 0.45 0.50 nl_ps nB pA 0.70 0.25 nl_pl nB pB 0.55 0.42} {
        set points {}
        foreach supply {1.2 1.4 1.6 1.8} {
            set gain 20.0
            set variance [expr {($wn * [dict get $truth $n]) ** 2 + ($wp * [dict get $truth $p]) ** 2}]
            set sigma [expr {sqrt($variance * 2.0 * ($gain + 1.0) ** 2 / $gain ** 2)}]
            lappend points [dict create supply $supply gain -$gain weight_n1 $wn weight_p1 $wp overdrive [expr {$supply - 1.0}] \
                exact 100 censored [dict create sigma $sigma sigma_low [expr {0.95 * $sigma}] sigma_high [expr {1.05 * $sigma}]]]
        }
        lappend sizings [dict create sizing $sizing n dev_n n_size [list $n 1] p dev_p p_size [list $p 1] points $points]
    }
    set inversion [::abmis::methodb::inversion $sizings {least_inside 20}]
    set recovered [dict get $inversion sigmas]
    list {*}[lmap label {"dev_n nA/1" "dev_n nB/1" "dev_p pA/1" "dev_p pB/1"} key {nA nB pA pB} {
        expr {abs([dict get $recovered $label sigma] / [dict get $truth $key] - 1) < 1e-3}
    }] [expr {[dict get $recovered "beta ns_ps" sigma] < 1e-6}]
} -result {1 1 1 1 1}

test inversion-short {fewer usable supplies than unknowns give a reason, not a fit} -body {
    set point [dict create supply 1.8 gain -20 weight_n1 0.5 weight_p1 0.5 overdrive 0.5 exact 5 \
        censored {sigma 0.01 sigma_low 0.009 sigma_high 0.011}]
    dict get [::abmis::methodb::inversion [list [dict create sizing ns_ps n a n_size {1 1} p b p_size {1 1} points [list $point]]] \
        {least_inside 20}] reason
} -result {0 usable supplies for 3 unknowns}

# COMPARISON

# wn 0.6 and wp 0.4 on 30 and 20 mV give sqrt(0.0324 + 0.0064) = 19.70 mV a
# stage, times sqrt(2) 21/20.
test predicted-offset-hand {the offset predicted from method A follows equation (9)} -body {
    set point {gain -20.0 weight_n1 0.6 weight_p1 0.4}
    dict get [::abmis::methodb::predicted_offset $point {sigma 0.030 low 0.029 high 0.031} {sigma 0.020 low 0.019 high 0.021}] sigma
} -match close -result [expr {sqrt(2.0) * 21.0 / 20.0 * sqrt((0.6 * 0.030) ** 2 + (0.4 * 0.020) ** 2)}]

test overlap-edges {touching intervals overlap and separate ones do not, in either order} -body {
    list [::abmis::methodb::overlap {low 1 high 2} {low 2 high 3}] [::abmis::methodb::overlap {low 2 high 3} {low 1 high 2}] \
        [::abmis::methodb::overlap {low 1 high 2} {low 2.001 high 3}] [::abmis::methodb::overlap {low 2.001 high 3} {low 1 high 2}]
} -result {1 1 0 0}

# CHECKS

set limits {gain_limit 0.05 clip_limit 0.02 half_normal_limit 0.1 mean_level 0.999}

proc b4 {args} {
    set point [dict merge {supply 3.0 gain -40.0 gain_operating -40.0 gain_difference 0.0 clipped 0.0 count 200
        half_normal 0.30 sigma_dv 0.30 mean_dv 0.0} $args]
    return [list [dict create name B4_nl_pl structure B4 points [list $point]]]
}

test failures-clean {a clean B4 point passes} -body {
    ::abmis::methodb::failures [b4] $limits
} -result {}

test failures-gain {a gain just past 5% from its operating point fails} -body {
    list [llength [::abmis::methodb::failures [b4 gain_difference 0.05] $limits]] \
        [llength [::abmis::methodb::failures [b4 gain_difference 0.0501] $limits]]
} -result {0 1}

test failures-half-normal {half-normal just inside 10% of sample sigma passes, just past fails, on either side} -body {
    list [llength [::abmis::methodb::failures [b4 half_normal 0.3299] $limits]] \
        [llength [::abmis::methodb::failures [b4 half_normal 0.3301] $limits]] \
        [llength [::abmis::methodb::failures [b4 half_normal 0.2699] $limits]]
} -result {0 1 1}

# The 99.9% bound of the mean of 200 samples of 0.30 V is 3.340 x 0.30/sqrt(200) = 70.85 mV.
test failures-mean {a mean dV just inside its bound passes and just past fails, on either side} -body {
    list [llength [::abmis::methodb::failures [b4 mean_dv 0.0708] $limits]] \
        [llength [::abmis::methodb::failures [b4 mean_dv 0.0709] $limits]] \
        [llength [::abmis::methodb::failures [b4 mean_dv -0.0709] $limits]]
} -result {0 1 1}

test failures-clipped {with every B4 supply clipped the checks cannot run, which fails} -body {
    ::abmis::methodb::failures [b4 clipped 0.02] $limits
} -result {{B4 has no supply where fewer than 2% of samples clip, so the half-normal and mean checks cannot run}}

cleanupTests
