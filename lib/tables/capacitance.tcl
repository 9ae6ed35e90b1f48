# PIN CAPACITANCE

# Charge over swing, less the steady current of the plateau that follows
# each edge. A three-state output is driven in a copy whose driver is off.
proc ::abmis::nldm::capacitance {kit cell corner_name corner spec arcs slew thresholds settings} {
    set vdd [dict get $corner vdd]
    set copies {}
    foreach pin [dict get $spec inputs] {
        set state {}
        foreach arc $arcs {
            if {[dict get $arc related] eq $pin && [dict get $arc timing_type] ne "three_state_disable"} {
                set state [dict get [lindex [dict get $arc cases] 0] state]
                break
            }
        }
        lappend copies $pin $state
    }
    dict for {output pin} [dict get $spec outputs] {
        if {[dict exists $pin three_state]} {
            foreach arc $arcs {
                if {[dict get $arc output] eq $output && [dict get $arc timing_type] eq "three_state_disable"} {
                    set case [lindex [dict get $arc cases] 0]
                    set off [expr {[dict get $case input] eq "rise" ? 1 : 0}]
                    lappend copies $output [dict merge [dict get $case state] [list [dict get $arc related] $off]]
                    break
                }
            }
        }
    }

    lassign [ramp rise $slew $vdd 0 $thresholds] full
    set half [expr {$full + 20 * $slew}]
    set window [expr {2 * $half}]
    set start [expr {0.1 * $half}]
    set middle [expr {$half + $start}]
    set points [list 0 0 $start 0 [expr {$start + $full}] $vdd $middle $vdd [expr {$middle + $full}] 0]

    set sources {}
    set instances {}
    set vectors {}
    set index 0
    foreach {pin state} $copies {
        lappend sources "vpin_$index pin_$index 0 pwl([pwl $points])"
        lappend instances [instance $kit $cell cap_$index [dict merge [side_nodes $state] [list $pin pin_$index]]]
        lappend vectors i(vpin_$index)
        incr index
    }
    set fields [fields $kit capacitance $cell $corner_name $corner]
    dict set fields sources [join $sources \n]
    dict set fields instances [join $instances \n]
    dict set fields runs [join [run_lines {} $window [expr {$window / [step_count $settings $corner_name]}] capacitance.txt $vectors] \n]
    set transistors [expr {$index * [dict get [::abmis::kit::cell_netlist $kit $cell] transistors]}]
    set here [::abmis::session::run axes $corner_name/$cell/capacitance [::abmis::deck::fill cell_transient $fields] $transistors]

    set table [::abmis::session::read_table axes/capacitance [file join $here capacitance.txt] -columns $index -until $window]
    set times [::abmis::session::column $table time]
    set result {}
    set index 0
    foreach {pin state} $copies {
        set currents [::abmis::session::column $table i(vpin_$index)]
        set steady [steady_current $times $currents [expr {0.5 * ($start + $full + $middle)}] $middle]
        set rise [expr {-([::abmis::wave::integral $times $currents 0 $middle] - $steady * $middle) / $vdd}]
        set steady [steady_current $times $currents [expr {0.5 * ($middle + $full + $window)}] $window]
        set fall [expr {([::abmis::wave::integral $times $currents $middle $window] - $steady * ($window - $middle)) / $vdd}]
        dict set result $pin [dict create rise $rise fall $fall capacitance [expr {($rise + $fall) / 2.0}]]
        incr index
    }
    return $result
}

# Mean current over the second half of a plateau, as charge over time. The
# trapezoidal integration of ngspice leaves the current of a settled pin
# alternating by up to 10^-10 A from one step to the next, so one sample
# would take that swing as leakage, 26% of nand3_1's B rise capacitance
# at 0.60 V.
proc ::abmis::nldm::steady_current {times currents from to} {
    return [expr {[::abmis::wave::integral $times $currents $from $to] / ($to - $from)}]
}
