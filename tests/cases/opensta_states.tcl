# OpenSTA script on one committed library, sourced with library, slew and
# load set in library units. a21oi_2 has A1 and A2 tied low, so that when
# selects its B1 group of both pull-ups on, and einvp_1 has A tied high and
# drives buf_8. Each line gives a pin, a property and its value.
read_liberty $library
read_verilog [file join [file dirname [info script]] opensta_states.v]
link_design opensta_states
set_input_transition $slew [get_ports {b1 te a}]
set_load $load [get_ports y]
set_case_analysis 0 [get_ports {a1 a2}]
set_case_analysis 1 [get_ports a]

# An arrival read before any slew crashed OpenSTA 3.1, so the slews come
# first.
foreach property {slew_max_rise slew_max_fall slew_min_rise slew_min_fall arrival_max_rise arrival_max_fall} {
    foreach pin {u1/Y u2/Z} {
        puts "$pin $property [get_property [get_pins $pin] $property]"
    }
}
