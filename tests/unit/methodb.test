source [file join [file dirname [file normalize [info script]]] setup.tcl]

# SIZINGS

test sizings-six {every structure has four mixed sizings from its end sizes and two isolating ones after all mixed ones} -body {
    set sizings [::abmis::methodb::sizings]
    set b1 [lmap sizing $sizings {
        if {[dict get $sizing structure] ne "B1"} continue
        list [dict get $sizing sizing] [dict get $sizing kind] [dict get $sizing n_size] [dict get $sizing p_size]
    }]
    list [llength $sizings] $b1 [lsort -unique [lmap sizing $sizings {dict get $sizing rating}]] \
        [lsort -unique [lmap sizing [lrange $sizings 0 15] {dict get $sizing kind}]]
} -result {24 {{ns_ps mixed {0.42 0.15} {0.42 0.15}} {ns_pl mixed {0.42 0.15} {3.0 0.5}} {nl_ps mixed {2.0 0.5} {0.42 0.15}} {nl_pl mixed {2.0 0.5} {3.0 0.5}} {ns_pxl isolating {0.42 0.15} {8.0 0.35}} {nxl_ps isolating {3.0 3.0} {0.42 0.15}}} {1.8 5.0} mixed}

test sizings-isolating-roles {an isolating sizing names its small device and its partner} -body {
    lmap sizing [lrange [::abmis::methodb::sizings] 16 17] {list [dict get $sizing name] [dict get $sizing small] [dict get $sizing partner]}
} -result {{B1_ns_pxl n p} {B1_nxl_ps p n}}

test sizings-isolating-missing {a structure without both partners fails naming the setting} -body {
    set settings [::abmis::methodb::settings]
    lmap partners {{} {n {3.0 3.0}}} {
        catch {::abmis::methodb::sizings [dict replace $settings isolating [dict replace [dict get $settings isolating] B3 $partners]]} message
        set message
    }
} -result {{abmis: method B: structure B3 has no nMOS and pMOS partner in isolating in config/methodb.tcl} {abmis: method B: structure B3 has no nMOS and pMOS partner in isolating in config/methodb.tcl}}

test partner-bins {every partner size falls in a model bin of the kit} -constraints kit -body {
    ::abmis::kit::check_sizes [::abmis::kit::locate] [::abmis::methodb::threshold_devices]
} -result {}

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

# The mixed jobs keep the seed index they had before the isolating
# sizings came, so B4_nl_pl's second part stays job 40.
test jobs-sessions {samples split into sessions of at most 600 transistors with their own names} -body {
    set jobs [::abmis::methodb::jobs]
    set samples [lmap job $jobs {if {[dict get $job kind] ne "samples"} continue; dict get $job samples}]
    list [llength $jobs] [llength $samples] [tcl::mathfunc::max {*}[lmap count $samples {expr {4 * $count}}]] \
        [llength [lsort -unique [lmap job $jobs {dict get $job name}]]] [lsearch -exact [lmap job $jobs {dict get $job name}] B4_nl_pl_1]
} -result {57 48 400 57 40}

test samples-deck-readback {a sample deck reads back the delvto of all four transistors of every structure} -constraints kit -body {
    set job [lindex [::abmis::methodb::jobs] 9]
    set thresholds {
        {device nfet_01v8 width 0.42 length 0.15 threshold 0.70}
        {device pfet_01v8_hvt width 0.42 length 0.15 threshold 0.87}
    }
    lassign [::abmis::methodb::samples_deck [::abmis::kit::locate] $job 1 $thresholds [::abmis::methodb::settings]] deck transistors
    list [dict get $job name] $transistors [regexp -all -line {^let delvto_(n1|p1|n2|p2)\[[0-9]+\] = } $deck] \
        [regexp -line {^let delvto_p2\[99\] = @m\.xp2_99\.msky130_fd_pr__pfet_01v8_hvt\[delvto\]$} $deck] \
        [regexp -line {^wrdata delvto\.txt delvto_n1 delvto_p1 delvto_n2 delvto_p2$} $deck]
} -result {B1_ns_ps_0 400 400 1 1}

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

# A linear stage two of gain -10 about 0.5 V, g^-1(y) = 0.5 - (y - 0.5)/10.
# A sample with V1 at 0.51 V and V2 at 0.30 V has u = 0.520 - 0.499 =
# 0.021 V. V2 at 1.65 V with V1 at 0.49 V is above the window of a 1.8 V
# supply, so u is below g^-1(1.62) - g^-1(0.49) = 0.388 - 0.501 = -0.113 V.
test input-offsets-hand {offsets are referred through the curve and clipped samples censored} -body {
    set inputs [lmap index [::abmis::range 301] {expr {0.35 + 0.001 * $index}}]
    set outputs [lmap x $inputs {expr {0.5 - 10.0 * ($x - 0.5)}}]
    set curve [::abmis::methodb::referral_curve $inputs $outputs 0.0 1.8]
    set observations [::abmis::methodb::input_offsets 1.8 {0.51 0.49} {0.30 1.65} $curve {rail_share 0.1}]
    list [lindex $observations 0 0] [format %.6f [lindex $observations 0 1]] [lindex $observations 1 0] [format %.6f [lindex $observations 1 1]]
} -result {exact 0.021000 below -0.113000}

# A stage two with soft rails, g(x) = 0.9 - 0.9 tanh(8 (x - 0.9)), on a
# 1.8 V supply, tabled every 0.1 mV like a transfer run. Its slope is -7.2
# at the fixed point and -2.6 at the 90% window edge. V1 sits 30 mV off the
# fixed point, where solving g(V* + u) - V* = V2 - V1 reads 0.126 V for the
# 0.133 V of the inverse.
proc soft_rail {y} {
    set z [expr {(0.9 - $y) / 0.9}]
    expr {0.9 + 0.5 * log((1 + $z) / (1 - $z)) / 8.0}
}

proc soft_rail_curve {} {
    set inputs [lmap index [::abmis::range 8001] {expr {0.5 + 1e-4 * $index}}]
    set outputs [lmap x $inputs {expr {0.9 - 0.9 * tanh(8.0 * ($x - 0.9))}}]
    return [::abmis::methodb::referral_curve $inputs $outputs 0.036 1.764]
}

proc offsets_near {expected actual} {
    foreach want $expected have $actual {
        if {[lindex $want 0] ne [lindex $have 0] || abs([lindex $want 1] - [lindex $have 1]) > 2e-6} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}
customMatch offsets offsets_near

test input-offsets-soft-rails {samples just inside and just past both window edges follow g^-1(V2) - g^-1(V1)} -body {
    set v1 0.93
    ::abmis::methodb::input_offsets 1.8 [lrepeat 4 $v1] {1.6199 1.6201 0.1801 0.1799} [soft_rail_curve] {rail_share 0.1}
} -match offsets -result [list \
    [list exact [expr {[soft_rail 1.6199] - [soft_rail 0.93]}]] \
    [list below [expr {[soft_rail 1.62] - [soft_rail 0.93]}]] \
    [list exact [expr {[soft_rail 0.1801] - [soft_rail 0.93]}]] \
    [list above [expr {[soft_rail 0.18] - [soft_rail 0.93]}]]]

test input-offsets-slope-referral {referring V2 - V1 through the curve about its fixed point misses the inverse on soft rails} -body {
    set curve [soft_rail_curve]
    set inverse [expr {[::abmis::methodb::refer $curve 1.6199] - [::abmis::methodb::refer $curve 0.93]}]
    set about [expr {[::abmis::methodb::refer $curve [expr {1.6199 - 0.93 + 0.9}]] - 0.9}]
    list [format %.3f $inverse] [format %.3f $about]
} -result {-0.133 -0.126}

test central-windows-soft-rails {the central windows are the inverse at the quarter points less g^-1(V1)} -body {
    lassign [::abmis::methodb::central_windows 1.8 {0.93 0.93} {1.3499 0.4499} [soft_rail_curve] {central_share 0.25}] inside windows
    list $inside [offsets_near [list [list w [expr {[soft_rail 1.35] - [soft_rail 0.93]}]] [list w [expr {[soft_rail 0.45] - [soft_rail 0.93]}]]] \
        [list [list w [lindex $windows 0 0]] [list w [lindex $windows 0 1]]]]
} -result {1 1}

test input-offsets-v1-outside {a V1 that the curve does not reach fails} -body {
    ::abmis::methodb::input_offsets 1.8 {1.79} {0.9} [soft_rail_curve] {rail_share 0.1}
} -returnCodes error -match glob -result {*output 1.79 V lies outside the referral curve*}

test offsets-all {the plain estimators refer every sample, and one past the curve fails} -body {
    set curve [soft_rail_curve]
    list [offsets_near [list [list u [expr {[soft_rail 1.7] - [soft_rail 0.9]}]]] \
            [list [list u [lindex [::abmis::methodb::offsets {0.9} {1.7} $curve] 0]]]] \
        [catch {::abmis::methodb::offsets {0.9} {1.79} $curve}]
} -result {1 1}

# LINEAR OFFSETS

# With |AV| = 4 the factor is 5/4. Slopes 0.6 and -0.3 on delvto
# differences 10 mV and 20 mV give 1.25 (0.006 - 0.006) = 0, and on -10 mV
# and 10 mV give 1.25 (-0.006 - 0.003) = -0.01125 V.
test linear-offsets-hand {the linear offset is (|AV| + 1)/|AV| times the signed weighted delvto differences} -body {
    ::abmis::methodb::linear_offsets -4.0 {slope_n 0.6 slope_p -0.3 n {0.010 -0.010} p {0.020 0.010}}
} -match close -result {0.0 -0.01125}

test referral-slope-hand {the slope of u on its prediction uses the samples inside the window only} -body {
    ::abmis::methodb::referral_slope {{exact 0.2} {exact 0.4} {below -9} {exact 0.6}} {0.1 0.2 0.5 0.3}
} -match close -result 2.0

test referral-slope-short {a single sample inside the window gives no slope} -body {
    ::abmis::methodb::referral_slope {{exact 0.2} {below -9}} {0.1 0.5}
} -returnCodes error -match glob -result {*1 samples inside the window, too few for the referral slope}

# INVERSION

set inversion_settings {least_inside 20 beta_overdrive 1.0}

proc inversion_point {supply overdrive wn wp sigma {exact 100}} {
    dict create supply $supply gain -20.0 weight_n1 $wn weight_p1 $wp overdrive $overdrive exact $exact \
        censored [dict create sigma $sigma sigma_low [expr {0.95 * $sigma}] sigma_high [expr {1.05 * $sigma}]]
}

# Exact rows from known variances over the supplies of four sizings: the
# fit gives them back to far better than 1%.
test inversion-synthetic {known sigmas come back from exact data} -body {
    set truth {nA 0.030 nB 0.005 pA 0.020 pB 0.004}
    set sizings {}
    foreach {sizing n p wn wp} {ns_ps nA pA 0.60 0.35 ns_pl nA pB 0.45 0.50 nl_ps nB pA 0.70 0.25 nl_pl nB pB 0.55 0.42} {
        set points {}
        foreach supply {1.2 1.4 1.6 1.8} {
            set gain 20.0
            set variance [expr {($wn * [dict get $truth $n]) ** 2 + ($wp * [dict get $truth $p]) ** 2}]
            set sigma [expr {sqrt($variance * 2.0 * ($gain + 1.0) ** 2 / $gain ** 2)}]
            lappend points [inversion_point $supply [expr {$supply - 1.0}] $wn $wp $sigma]
        }
        lappend sizings [dict create sizing $sizing kind mixed n dev_n n_size [list $n 1] p dev_p p_size [list $p 1] points $points]
    }
    set inversion [::abmis::methodb::inversion $sizings $inversion_settings]
    set recovered [dict get $inversion sigmas]
    list {*}[lmap label {"dev_n nA/1" "dev_n nB/1" "dev_p pA/1" "dev_p pB/1"} key {nA nB pA pB} {
        expr {abs([dict get $recovered $label sigma] / [dict get $truth $key] - 1) < 1e-3}
    }] [dict get $inversion unknowns]
} -result {1 1 1 1 {{dev_n nA/1} {dev_p pA/1} {dev_p pB/1} {dev_n nB/1}}}

# Section IV's condition VDD > VT0n + VT0p + 1 V is an overdrive above
# beta_overdrive. A sizing whose supplies all sit just below it keeps no
# beta unknown and names the overdrive it reached. Just above, the beta
# column enters at that supply only.
test inversion-beta-condition {the beta term enters just above 1 V of overdrive and is held at zero just below} -body {
    lmap top {0.9999 1.0001} {
        set points [list [inversion_point 1.7 [expr {$top - 0.2}] 0.6 0.4 0.03] [inversion_point 1.8 [expr {$top - 0.1}] 0.6 0.4 0.031] \
            [inversion_point 1.9 $top 0.6 0.4 0.032]]
        set sizing [dict create sizing ns_ps kind mixed n a n_size {1 1} p b p_size {1 1} points $points]
        set inversion [::abmis::methodb::inversion [list $sizing] $inversion_settings]
        list [dict get $inversion unknowns] [dict get $inversion beta_held]
    }
} -result {{{{a 1/1} {b 1/1}} {ns_ps 0.9999}} {{{a 1/1} {b 1/1} {beta ns_ps}} {}}}

test inversion-beta-greatest {a held sizing names its greatest overdrive, in either order of its supplies} -body {
    set points [list [inversion_point 1.7 0.7 0.6 0.4 0.03] [inversion_point 1.8 0.9 0.5 0.4 0.031] [inversion_point 1.75 0.8 0.55 0.4 0.03]]
    lmap order [list $points [lreverse $points]] {
        set sizing [dict create sizing ns_ps kind mixed n a n_size {1 1} p b p_size {1 1} points $order]
        dict get [::abmis::methodb::inversion [list $sizing] $inversion_settings] beta_held
    }
} -result {{ns_ps 0.9} {ns_ps 0.9}}

test inversion-beta-rows {only a supply past the condition carries the beta column} -body {
    set points [list [inversion_point 4.0 0.9999 0.6 0.4 0.03] [inversion_point 4.1 1.0001 0.5 0.4 0.03] \
        [inversion_point 4.2 1.0002 0.45 0.4 0.03] [inversion_point 4.3 1.0003 0.4 0.45 0.03]]
    set sizing [dict create sizing ns_ps kind mixed n a n_size {1 1} p b p_size {1 1} points $points]
    set inversion [::abmis::methodb::inversion [list $sizing] $inversion_settings]
    list [dict get $inversion rows] [dict get $inversion unknowns] [dict get $inversion beta_held]
} -result {4 {{a 1/1} {b 1/1} {beta ns_ps}} {}}

test inversion-isolating {an isolating sizing carries its small device only} -body {
    set points [list [inversion_point 1.7 0.5 0.5 0.45 0.03] [inversion_point 1.8 0.6 0.5 0.45 0.03]]
    set sizing [dict create sizing ns_pxl kind isolating small n partner p n a n_size {1 1} p b p_size {9 9} points $points]
    set inversion [::abmis::methodb::inversion [list $sizing] $inversion_settings]
    set expected [expr {0.03 * 20.0 / (sqrt(2.0) * 21.0 * 0.5)}]
    list [dict get $inversion unknowns] [expr {abs([dict get $inversion sigmas {a 1/1} sigma] / $expected - 1) < 1e-9}]
} -result {{{a 1/1}} 1}

test inversion-kind {a sizing of unknown kind fails} -body {
    ::abmis::methodb::inversion [list [dict create name B1_x sizing x kind odd n a n_size {1 1} p b p_size {1 1} points {}]] $inversion_settings
} -returnCodes error -result {abmis: method B B1_x: unknown kind 'odd' of sizing}

test inversion-short {fewer usable supplies than unknowns give a reason, not a fit} -body {
    set point [inversion_point 1.8 0.5 0.5 0.5 0.01 5]
    dict get [::abmis::methodb::inversion [list [dict create sizing ns_ps kind mixed n a n_size {1 1} p b p_size {1 1} points [list $point]]] \
        $inversion_settings] reason
} -result {0 usable supplies for 2 unknowns}

test inversion-uncovered {a size that no usable supply carries gives a reason} -body {
    set good [list [inversion_point 1.7 0.5 0.5 0.5 0.01] [inversion_point 1.8 0.6 0.5 0.5 0.01] [inversion_point 1.9 0.7 0.5 0.5 0.01]]
    set sizings [list [dict create sizing ns_ps kind mixed n a n_size {1 1} p b p_size {1 1} points $good] \
        [dict create sizing nl_ps kind mixed n c n_size {1 1} p b p_size {1 1} points [list [inversion_point 1.8 0.6 0.5 0.5 0.01 5]]]]
    dict get [::abmis::methodb::inversion $sizings $inversion_settings] reason
} -result {no usable supply carries c 1/1}

# ISOLATING SIZINGS

# Weights 0.5 and 0.4 on read-back sigmas of 50 and 5 mV: the partner holds
# 4/(625 + 4) = 0.64% of the variance.
test partner-shares-hand {the partner's share comes from the weights and the read-back sigmas} -body {
    set sizing [dict create small n partner p readback {n 0.050 p 0.005} points [list \
        [dict create supply 1.8 exact 100 censored {sigma 0.01} weight_n1 0.5 weight_p1 0.4] \
        [dict create supply 1.7 exact 5 censored {sigma 0.01} weight_n1 0.5 weight_p1 0.9]]]
    concat {*}[::abmis::methodb::partner_shares $sizing {least_inside 20}]
} -match close -result [list 1.8 [expr {4.0 / 629.0}]]

# Shares of 0.64% at 1.8 V and 3.14% at 1.7 V, in either order of the points:
# the largest is kept with its supply.
test isolate-largest-share {an isolating sizing keeps its partner's largest share, in either order} -body {
    set first [dict merge [inversion_point 1.8 0.6 0.5 0.4 0.03] {weight_n1 0.5 weight_p1 0.4}]
    set second [dict merge [inversion_point 1.7 0.5 0.5 0.9 0.03] {weight_n1 0.5 weight_p1 0.9}]
    lmap points [list [list $first $second] [list $second $first]] {
        set sizing [dict create name B1_ns_pxl structure B1 sizing ns_pxl kind isolating small n partner p n a n_size {1 1} \
            p b p_size {9 9} readback {n 0.050 p 0.005} points $points]
        set isolation [::abmis::methodb::isolate $sizing $inversion_settings]
        list [dict get $isolation share_supply] [format %.5f [dict get $isolation share]] [dict get $isolation label] \
            [dict exists $isolation recovered]
    }
} -result {{1.7 0.03138 {a 1/1} 1} {1.7 0.03138 {a 1/1} 1}}

test isolate-unusable {an isolating sizing without a usable supply gives a reason} -body {
    set sizing [dict create name B1_ns_pxl structure B1 sizing ns_pxl kind isolating small n partner p n a n_size {1 1} \
        p b p_size {9 9} readback {n 0.050 p 0.005} points [list [inversion_point 1.8 0.6 0.5 0.4 0.03 5]]]
    dict get [::abmis::methodb::isolate $sizing $inversion_settings] reason
} -result {no usable supply}

# METHOD A AND THE TRUTH BENCH

set methoda_result {runs {
    study_dev_0.42_0.15 {sigma_kit {value 0.052} pairs 200}
    cell_dev_0.42_0.15 {sigma_kit {value 0.054} pairs 1000}
    study_dev_2.0_0.5 {sigma_kit {value 0.004} pairs 200}
}}

test method-a-cell-first {the 1000-pair cell run is taken where it exists, the study run elsewhere} -body {
    list [::abmis::methodb::method_a_sigma $methoda_result dev {0.42 0.15}] [::abmis::methodb::method_a_sigma $methoda_result dev {2.0 0.5}] \
        [::abmis::methodb::method_a_sigma $methoda_result dev {1.0 0.15}]
} -result [list [list sigma 0.054 error [expr {0.054 / sqrt(1998.0)}] count 1000 run cell_dev_0.42_0.15] \
    [list sigma 0.004 error [expr {0.004 / sqrt(398.0)}] count 200 run study_dev_2.0_0.5] {}]

test truth-sigma-count {the truth bench's error follows its own count} -body {
    list [::abmis::methodb::truth_sigma {dev_0.42_0.15 {sigma 0.055 count 4000}} dev {0.42 0.15}] \
        [::abmis::methodb::truth_sigma {dev_0.42_0.15 {sigma 0.055 count 4000}} dev {0.65 0.15}]
} -result [list [list sigma 0.055 error [expr {0.055 / sqrt(7998.0)}] count 4000] {}]

# wn 0.6 and wp 0.4 on 30 and 20 mV give sqrt(0.0324 + 0.0064) = 19.70 mV a
# stage, times sqrt(2) 21/20. The error follows from the first derivatives.
test predicted-offset-hand {the offset predicted from device sigmas follows equation (9), with its error} -body {
    set point {gain -20.0 weight_n1 0.6 weight_p1 0.4}
    set predicted [::abmis::methodb::predicted_offset $point {sigma 0.030 error 0.002} {sigma 0.020 error 0.001}]
    list [dict get $predicted sigma] [dict get $predicted error]
} -match close -result [list [expr {sqrt(2.0) * 21.0 / 20.0 * sqrt((0.6 * 0.030) ** 2 + (0.4 * 0.020) ** 2)}] \
    [expr {sqrt(2.0) * 21.0 / 20.0 * sqrt((0.36 * 0.030 * 0.002) ** 2 + (0.16 * 0.020 * 0.001) ** 2) / sqrt((0.6 * 0.030) ** 2 + (0.4 * 0.020) ** 2)}]]

# A measured 1.0 with a 68% interval 0.9 to 1.1 against an expected value of
# no error: z is just under and just over 2 on either side.
test difference-edges {a difference just under two standard errors is no finding and just over is, in both signs} -body {
    lmap expected {0.8001 0.7999 1.1999 1.2001} {
        set comparison [::abmis::methodb::difference {sigma 1.0 low 0.9 high 1.1} $expected 0.0 2.0]
        list [format %+.3f [dict get $comparison z]] [dict get $comparison finding]
    }
} -result {{+1.999 0} {+2.001 1} {-1.999 0} {-2.001 1}}

# The measured side facing the expected value is 0.3 below and 0.2 above;
# with an expected error of 0.4 the combined errors are 0.5 and 0.447.
test difference-sides {the measured error is the side of its interval that faces the other value} -body {
    list [dict get [::abmis::methodb::difference {sigma 1.0 low 0.7 high 1.2} 0.0 0.4 2.0] combined] \
        [dict get [::abmis::methodb::difference {sigma 1.0 low 0.7 high 1.2} 2.0 0.4 2.0] combined]
} -match close -result [list 0.5 [expr {sqrt(0.2)}]]

test difference-no-error {a difference with no standard error fails} -body {
    ::abmis::methodb::difference {sigma 1.0 low 1.0 high 1.0} 0.5 0.0 2.0
} -returnCodes error -match glob -result {*with no standard error}

test cause-furthest {the factor furthest from one in log is the cause, in either order} -body {
    set low {name low ratio 0.80 text low}
    set high {name high ratio 1.20 text high}
    list [dict get [::abmis::methodb::cause [list $low $high]] name] [dict get [::abmis::methodb::cause [list $high $low]] name] \
        [dict get [::abmis::methodb::cause [list {name a ratio 1.3} {name b ratio 0.75}]] name] \
        [dict get [::abmis::methodb::cause [list {name b ratio 0.75} {name a ratio 1.3}]] name]
} -result {low low b b}

# Method A's prediction at 0.95 of the population, 1.0 combined standard
# error below, draws at 1.10, 2.0 standard errors of 200 samples above,
# slope 1.01, and a fit 1.02 over slope times linear sigma, 2.0 of the
# fit's lower side above.
test offset-factors-hand {the offset factors split method B over method A into four ratios} -body {
    set point {count 200 clipped 0.25 linear {sigma 0.0110 slope 1.01}}
    set measured [expr {1.02 * 1.01 * 0.0110}]
    set factors [::abmis::methodb::offset_factors $point \
        [dict create sigma $measured low [expr {$measured - 0.0001111}] high [expr {$measured + 0.0002}]] \
        {sigma 0.0095 error 0.0003} {sigma 0.0100 error 0.0004}]
    lmap factor $factors {list [dict get $factor name] [format %.4f [dict get $factor ratio]] [regexp -inline {[-0-9.]+ (of its own )?standard errors} [dict get $factor text]]}
} -result {{{method A} 0.9500 {{-1.0 standard errors} {}}} {draws 1.1000 {{2.0 standard errors} {}}} {referral 1.0100 {}} {censoring 1.0200 {{2.0 of its own standard errors} {of its own }}}}

# CHECKS

set limits {gain_limit 0.05 clip_limit 0.02 half_normal_limit 0.1 mean_level 0.999 partner_share 0.05}

proc b4 {args} {
    set point [dict merge {supply 3.0 gain -40.0 gain_operating -40.0 gain_difference 0.0 clipped 0.0 count 200
        plain {sigma 0.010 mean 0.0 half_normal 0.010}} $args]
    return [list [dict create name B4_nl_pl structure B4 points [list $point]]]
}

proc plain {args} {
    dict merge {sigma 0.010 mean 0.0 half_normal 0.010} $args
}

test failures-clean {a clean B4 point passes} -body {
    ::abmis::methodb::failures [b4] {} $limits
} -result {}

test failures-gain {a gain just past 5% from its operating point fails} -body {
    list [llength [::abmis::methodb::failures [b4 gain_difference 0.05] {} $limits]] \
        [llength [::abmis::methodb::failures [b4 gain_difference 0.0501] {} $limits]]
} -result {0 1}

test failures-half-normal {half-normal of u just inside 10% of its sample sigma passes, just past fails, on either side} -body {
    list [llength [::abmis::methodb::failures [b4 plain [plain half_normal 0.010999]] {} $limits]] \
        [llength [::abmis::methodb::failures [b4 plain [plain half_normal 0.011001]] {} $limits]] \
        [llength [::abmis::methodb::failures [b4 plain [plain half_normal 0.008999]] {} $limits]]
} -result {0 1 1}

# The 99.9% bound of the mean of 200 offsets of 10 mV is 3.340 x 0.010/sqrt(200) = 2.362 mV.
test failures-mean {a mean u just inside its bound passes and just past fails, on either side} -body {
    list [llength [::abmis::methodb::failures [b4 plain [plain mean 0.002361]] {} $limits]] \
        [llength [::abmis::methodb::failures [b4 plain [plain mean 0.002363]] {} $limits]] \
        [llength [::abmis::methodb::failures [b4 plain [plain mean -0.002363]] {} $limits]]
} -result {0 1 1}

test failures-mean-message {the mean check names u and its interval} -body {
    ::abmis::methodb::failures [b4 plain [plain mean 0.003]] {} $limits
} -match glob -result {{B4_nl_pl at 3.000 V: mean u 0.003 V lies past its 99.9% interval of +-0.00236* V about zero}}

test failures-clipped {with every B4 supply clipped the checks cannot run, which fails} -body {
    ::abmis::methodb::failures [b4 clipped 0.02] {} $limits
} -result {{B4 has no supply where fewer than 2% of samples clip, so the half-normal and mean checks cannot run}}

test failures-no-offsets {an unclipped B4 supply whose offsets cannot be formed fails} -body {
    ::abmis::methodb::failures [b4 plain {reason {output 4.9 V lies outside the referral curve}}] {} $limits
} -match glob -result {{B4_nl_pl at 3.000 V: the offsets of the half-normal and mean checks cannot be formed: output 4.9 V*} {B4 has no supply*}}

test failures-partner {a partner's share just under 5% passes and just over fails} -body {
    lmap share {0.0499 0.0501} {
        ::abmis::methodb::failures [b4] [list [dict create name B1_ns_pxl partner {pfet_01v8_hvt 8.0/0.35} share $share share_supply 1.8]] $limits
    }
} -result {{} {{B1_ns_pxl: the partner pfet_01v8_hvt 8.0/0.35 carries 5.0% of the offset variance at 1.800 V (limit 5%)}}}

test failures-partner-unchecked {an isolating sizing without a share fails, since its partner check cannot run} -body {
    ::abmis::methodb::failures [b4] [list [dict create name B1_ns_pxl reason "no usable supply"]] $limits
} -result {{B1_ns_pxl: no usable supply, so its partner's share cannot be checked}}

test finding-no-factor {a finding with no factor to name its cause fails} -body {
    ::abmis::methodb::finding_text B1_ns_ps 0.06 {sigma 0.05 error 0.001 source {from method A}} {z 3.0} {}
} -returnCodes error -result {abmis: method B: B1_ns_ps has no factor to name the cause of its finding}

# A finding reads as sentences that give both values, the distance in
# standard errors and the cause.
test finding-text {a finding names both values, its distance and the furthest factor} -body {
    ::abmis::methodb::finding_text "B3_ns_ps at 1.80 V" 0.026 {sigma 0.02216 error 0.00096 source {predicted from method A's 200 pairs}} \
        {z 2.38} [list {name draws ratio 1.113 text {sampling of these structures}} {name referral ratio 0.997 text {the referral}}]
} -result {B3_ns_ps at 1.80 V reads 26.00 mV against 22.16 +- 0.96 mV predicted from method A's 200 pairs, 2.4 standard errors above. The cause is sampling of these structures. The ratio splits into draws 1.113 and referral 0.997.}

# READING

# A scratch project with one complete part of B1_ns_ps holds the sweeps of
# 100 samples and, unless told otherwise, their read-back delvto.
set project $::abmis::root

proc sample_project {delvto} {
    set root [makeDirectory project]
    file copy [file join $::project config] $root
    set ::abmis::root $root
    foreach part {0 1} {
        set here [file join [::abmis::session::folder methodb B1_ns_ps_$part] session]
        file mkdir $here
        ::abmis::write_file [file join [file dirname $here] complete] "run\n"
        set vectors {}
        for {set index 0} {$index < 100} {incr index} {
            lappend vectors v(v1_$index) v(v2_$index)
        }
        foreach {first} {0 100} chunk {0 1} {
            set names [lrange $vectors $first [expr {$first + 99}]]
            set lines [list "v-sweep [join $names]"]
            foreach supply {1.78 1.8} {
                lappend lines "$supply [join [lrepeat 50 0.8 0.9]]"
            }
            ::abmis::write_file [file join $here samples_$chunk.txt] [join $lines \n]\n
        }
        if {$delvto ne "none"} {
            set lines [list "sample delvto_n1 delvto_p1 delvto_n2 delvto_p2"]
            for {set index 0} {$index < 100} {incr index} {
                lappend lines "$index $delvto 0.01 -0.02 0.03"
            }
            ::abmis::write_file [file join $here delvto.txt] [join $lines \n]\n
        }
    }
}

proc restore_project {} {
    set ::abmis::root $::project
    removeDirectory project
}

set sample_thresholds {
    {device nfet_01v8 width 0.42 length 0.15 threshold 0.70}
    {device pfet_01v8_hvt width 0.42 length 0.15 threshold 1.07}
}

test read-samples-delvto {the read-back delvto of both parts comes back by transistor} -setup {
    sample_project 0.005
} -body {
    set samples [::abmis::methodb::read_samples B1_ns_ps $sample_thresholds [::abmis::methodb::settings]]
    list [llength [dict get $samples v1]] [dict get $samples supplies] [llength [dict get $samples delvto n1]] \
        [lsort -unique [dict get $samples delvto p2]]
} -cleanup {
    restore_project
} -result {200 {1.78 1.8} 200 0.03}

test read-samples-no-delvto {a part without its read-back file fails naming it} -setup {
    sample_project none
} -body {
    ::abmis::methodb::read_samples B1_ns_ps $sample_thresholds [::abmis::methodb::settings]
} -cleanup {
    restore_project
} -returnCodes error -match glob -result {abmis: job methodb/B1_ns_ps_0: no data file */delvto.txt}

test read-samples-garbled-delvto {a read-back file with a word among its numbers fails naming its line} -setup {
    sample_project drawn
} -body {
    ::abmis::methodb::read_samples B1_ns_ps $sample_thresholds [::abmis::methodb::settings]
} -cleanup {
    restore_project
} -returnCodes error -match glob -result {abmis: job methodb/B1_ns_ps_0: */delvto.txt line 2: non-numeric field 'drawn'}

cleanupTests
