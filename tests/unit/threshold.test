source [file join [file dirname [file normalize [info script]]] setup.tcl]

# SUPPLY RULE

set rule {near_round 0.05 sub_share 0.7 sub_round 0.05}

test supplies-edge {a largest threshold on a 50 mV edge stays there} -body {
    ::abmis::threshold::supplies {0.850} $rule
} -result {0.850 0.550}

test supplies-past {just past an edge rounds up to the next} -body {
    ::abmis::threshold::supplies {0.8501} $rule
} -result {0.900 0.600}

test supplies-under {just under an edge rounds up to it} -body {
    ::abmis::threshold::supplies {0.8499} $rule
} -result {0.850 0.550}

# A near supply of 1.0 V or 0.5 V puts the sub share exactly on an edge, 0.85 V
# puts it 5 mV under one and 0.75 V puts it 25 mV past one.
test supplies-sub-edge {a sub share on an edge stays there} -body {
    list [::abmis::threshold::supplies {0.98} $rule] [::abmis::threshold::supplies {0.47} $rule]
} -result {{1.000 0.700} {0.500 0.350}}

test supplies-sub-off {a sub share off an edge rounds down} -body {
    list [::abmis::threshold::supplies {0.83} $rule] [::abmis::threshold::supplies {0.74} $rule]
} -result {{0.850 0.550} {0.750 0.500}}

test supplies-order {the largest threshold decides in either order} -body {
    list [::abmis::threshold::supplies {0.42 0.61} $rule] [::abmis::threshold::supplies {0.61 0.42} $rule]
} -result {{0.650 0.450} {0.650 0.450}}

test supplies-empty {no thresholds fail} -body {
    ::abmis::threshold::supplies {} $rule
} -returnCodes error -match glob -result "*supply rule: no thresholds"

test supplies-negative {a negative threshold fails} -body {
    ::abmis::threshold::supplies {0.42 -0.61} $rule
} -returnCodes error -match glob -result "*threshold '-0.61' is not a positive number"

test supplies-text {a word for a threshold fails} -body {
    ::abmis::threshold::supplies {0.42 high} $rule
} -returnCodes error -match glob -result "*threshold 'high' is not a positive number"

# CONSTANT-CURRENT CROSSING

# The current rises a decade each 100 mV, so 30 nA lies log10(3) of a step
# past 0.1 V. Source currents come out negative and are taken by size.
set voltages {0 0.1 0.2 0.3}
set currents {-1e-9 -1e-8 -1e-7 -1e-6}

test crossing-log {the crossing is interpolated in log current} -body {
    ::abmis::threshold::crossing $voltages $currents 3e-8
} -match close -result [expr {0.1 + 0.1 * log10(3)}]

test crossing-never {a target above the sweep fails} -body {
    ::abmis::threshold::crossing $voltages $currents 1e-5
} -returnCodes error -match glob -result "*the current never reaches 1e-05 A in the sweep"

# SUBTHRESHOLD SLOPE

# An exponential of n U_T = 40 mV on the stage's 1 mV steps, as source
# currents of either sign
proc exponential {n_ut sign} {
    set voltages {}
    set currents {}
    for {set step 0} {$step <= 900} {incr step} {
        set voltage [expr {$step * 0.001}]
        lappend voltages $voltage
        lappend currents [expr {$sign * 1e-12 * exp($voltage / $n_ut)}]
    }
    return [list $voltages $currents]
}

test slope-exponential {an exponential gives its own n U_T, of either current sign} -body {
    set results {}
    foreach sign {-1 1} {
        lassign [exponential 0.04 $sign] voltages currents
        lappend results [::abmis::threshold::slope $voltages $currents 1e-9]
    }
    set results
} -match close -result {0.04 0.04}

# The slope steepens from 60 mV to 30 mV where the current passes 1 nA.
# The target just under 1 nA reads the shallow part and just over it the
# steep part.
test slope-target {the slope is read where the current passes the target} -body {
    set voltages {}
    set currents {}
    set knee [expr {0.06 * log(1000.0)}]
    for {set step 0} {$step <= 900} {incr step} {
        set voltage [expr {$step * 0.001}]
        lappend voltages $voltage
        lappend currents [expr {$voltage <= $knee ? 1e-12 * exp($voltage / 0.06) : 1e-9 * exp(($voltage - $knee) / 0.03)}]
    }
    list [::abmis::threshold::slope $voltages $currents 0.9e-9] [::abmis::threshold::slope $voltages $currents 1.1e-9]
} -match close -result {0.06 0.03}

test slope-never {a target above the sweep fails} -body {
    lassign [exponential 0.04 1] voltages currents
    ::abmis::threshold::slope $voltages $currents 1.0
} -returnCodes error -match glob -result "*subthreshold slope: the current never reaches 1 A in the sweep"

test slope-zero {a zero current below the target fails} -body {
    ::abmis::threshold::slope {0 0.001 0.002} {0 0 1e-9} 1e-10
} -returnCodes error -match glob -result "*subthreshold slope: current 0 at 0.001 V has no logarithm"

# CORNER CHECK

set corners {
    tt_025C_1v80 {vdd 1.80 role kit}
    tt_025C_0v90 {vdd 0.90 role near_threshold}
    tt_025C_0v60 {vdd 0.60 role sub_threshold}
}

test rule_check-equal {corners on the rule give no problem} -body {
    ::abmis::threshold::rule_check 0.900 0.600 $corners
} -result {}

test rule_check-differ {a corner off the rule is named} -body {
    ::abmis::threshold::rule_check 0.900 0.550 $corners
} -result {{corner tt_025C_0v60 has vdd 0.60, the rule gives 0.550}}

test rule_check-near {a near-threshold corner off the rule is named with both values} -body {
    ::abmis::threshold::rule_check 0.950 0.600 $corners
} -result {{corner tt_025C_0v90 has vdd 0.90, the rule gives 0.950}}

# A supply within a microvolt of the rule follows it.
test rule_check-tolerance {just inside a microvolt passes, just past it fails} -body {
    list [::abmis::threshold::rule_check 0.9000009 0.600 $corners] [::abmis::threshold::rule_check 0.9000011 0.600 $corners]
} -result {{} {{corner tt_025C_0v90 has vdd 0.90, the rule gives 0.9000011}}}

cleanupTests
