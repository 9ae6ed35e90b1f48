source [file join [file dirname [file normalize [info script]]] setup.tcl]

# HAND VALUE

# At 0.9 V the threshold of 0.694 V lies above half the supply, so the
# device lets go before the enable ramp reaches its middle and the release
# term is negative. Z then charges 11.5 fF through 1 Mohm from 40 mV to
# 90 mV. A factor of two on either term, or the release term with its sign
# turned, moves the sum far past the match.
test hand_value-point {the hand value is the release time plus the charge time} -body {
    ::abmis::disable::hand_value 0.9 100e-12 1.0 0.6 0.694 1e6 10e-15 1.5e-15 0.04 0.1
} -match close -result [expr {(0.5 - 0.694 / 0.9) * 100e-12 / 0.6 + 1e6 * 11.5e-15 * log((0.9 - 0.04) / (0.9 - 0.09))}]

test hand_value-start {a start past the swing fails} -body {
    ::abmis::disable::hand_value 0.9 100e-12 1.0 0.6 0.694 1e6 10e-15 1.5e-15 0.1 0.1
} -returnCodes error -match glob -result "*Z starts at 0.1 V, past the 0.09* V it is timed to"

# LEAST ENTRY

test least-entry-orders {the least entry and its axes are found wherever it lies} -body {
    list [::abmis::disable::least_entry {1 2} {10 20} {{5 -3} {4 6}}] \
        [::abmis::disable::least_entry {1 2} {10 20} {{5 4} {-3 6}}]
} -result {{-3 1 20} {-3 2 10}}

test least-entry-garbled {a non-numeric entry fails} -body {
    ::abmis::disable::least_entry {1} {10} {{x}}
} -returnCodes error -result {abmis: least entry: 'x' is not a number}

cleanupTests
