source [file join [file dirname [file normalize [info script]]] setup.tcl]

# CROSSINGS

set times {0 1e-9 2e-9 3e-9}
set values {0 1.8 0 1.8}

test crossing-rise {a rise is interpolated within its segment} -body {
    ::abmis::wave::crossing $times $values 0.45 rise
} -match close -result 0.25e-9

test crossing-fall {a fall is interpolated within its segment} -body {
    ::abmis::wave::crossing $times $values 0.45 fall
} -match close -result 1.75e-9

test crossing-after {a rise before the given time is passed over} -body {
    list [::abmis::wave::crossing $times $values 0.45 rise 0.2e-9] \
        [::abmis::wave::crossing $times $values 0.45 rise 0.3e-9]
} -match close -result {0.25e-9 2.25e-9}

test crossing-none {a level never reached fails} -body {
    ::abmis::wave::crossing $times $values 2.0 rise
} -returnCodes error -match glob -result "*no rise through 2 after -inf"

test crossing-lengths {unequal lengths fail} -body {
    ::abmis::wave::crossing $times {0 1.8 0} 0.9 rise
} -returnCodes error -match glob -result "*4 times against 3 values"

test crossing-sense {an unknown sense fails} -body {
    ::abmis::wave::crossing $times $values 0.9 up
} -returnCodes error -match glob -result "*sense 'up' is neither rise nor fall"

# INTEGRALS

# The current ramps from 0 to 2 mA over the first nanosecond and holds.
set times {0 1e-9 3e-9}
set currents {0 2e-3 2e-3}

test integral-whole {the whole record is one triangle and one rectangle} -body {
    ::abmis::wave::integral $times $currents 0 3e-9
} -match close -result 5e-12

test integral-segment {a window inside one segment} -body {
    ::abmis::wave::integral $times $currents 0.25e-9 0.75e-9
} -match close -result 0.5e-12

test integral-span {a window across a sample} -body {
    ::abmis::wave::integral $times $currents 0.5e-9 2e-9
} -match close -result 2.75e-12

test integral-outside {a window past the data fails} -body {
    ::abmis::wave::integral $times $currents 1e-9 4e-9
} -returnCodes error -match glob -result "*window 1e-9 to 4e-9 lies outside 0 to 3e-9"

cleanupTests
