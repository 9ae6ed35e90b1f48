namespace eval ::abmis::direct {
    namespace path ::abmis
    namespace export stage plan members readback_lines read_delvto subtract load_result result_file
}

# SETTINGS

proc ::abmis::direct::settings {} {
    return [dict create copies [::abmis::config::value sigma copies] steps [::abmis::config::value sigma steps]]
}

# CELL MEMBERS

# Cell transistors in netlist order
proc ::abmis::direct::members {kit cell} {
    set channel [open [dict get $kit cells]]
    set inside 0
    set members {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            break
        } elseif {$inside && [regexp -nocase {^[xm]} [lindex $words 0]] && [regexp {sky130_fd_pr__(\S*fet\S*)} $line -> device]} {
            dict set members [lindex $words 0] $device
        }
    }
    close $channel
    set expected [dict get [::abmis::kit::cell_netlist $kit $cell] transistors]
    if {[dict size $members] != $expected || !$expected} {
        return -code error "abmis: direct: $cell gives [dict size $members] distinct transistor names in [dict get $kit cells],\
            expected $expected"
    }
    return $members
}

# VALIDATION POINTS

# Arc and case of each point
proc ::abmis::direct::locate_points {points arcs} {
    set names [lmap arc $arcs {::abmis::nldm::arc_name $arc}]
    set located {}
    set seen {}
    foreach point $points {
        foreach key {arc edge slew load kind class} {
            if {![dict exists $point $key]} {
                return -code error "abmis: direct: validation point '$point' has no $key"
            }
        }
        set index [lsearch -exact $names [dict get $point arc]]
        if {$index < 0} {
            return -code error "abmis: direct: validation point arc '[dict get $point arc]' is none of the cell's arcs: [join $names {, }]"
        }
        set arc [lindex $arcs $index]
        set cases [lmap case [dict get $arc cases] {
            if {[dict get $case output] ne [dict get $point edge]} continue
            set case
        }]
        if {[llength $cases] != 1} {
            return -code error "abmis: direct: arc [dict get $point arc] has no output edge '[dict get $point edge]'"
        }
        ::abmis::finite [list [dict get $point slew] [dict get $point load]] "validation point of [dict get $point arc]"
        if {[list [dict get $point arc] [dict get $point edge]] in $seen} {
            return -code error "abmis: direct: arc [dict get $point arc] [dict get $point edge] has more than one validation point"
        }
        lappend seen [list [dict get $point arc] [dict get $point edge]]
        set case [lindex $cases 0]
        dict set point timing_type [dict get $arc timing_type]
        dict set point group [dict create arc $arc state [dict get $case state] case $case]
        lappend located $point
    }
    return $located
}

# A disable copy runs at the smallest load of the axes, which every table
# grid and the sigma template keep, and where its flat NLDM and sigma
# tables were measured
proc ::abmis::direct::run_load {point smallest} {
    return [expr {[dict get $point timing_type] eq "three_state_disable" ? $smallest : [dict get $point load]}]
}

# SESSIONS

# Each point's copies are split into sessions of nearly equal counts, none
# above the session limit. The nominal session takes job index 0 and the
# copies run on from 1, so every session draws with a seed of its own.
proc ::abmis::direct::plan {points transistors copies} {
    set limit $::abmis::session::limit
    if {![string is entier -strict $copies] || $copies < 2} {
        return -code error "abmis: direct: copies '$copies' is not a whole number of at least 2"
    }
    set per [expr {$limit / $transistors}]
    if {$per < 1} {
        return -code error "abmis: direct: one copy holds $transistors transistors, more than $limit a session"
    }
    set parts [expr {($copies + $per - 1) / $per}]
    set needed [expr {1 + [llength $points] * $parts}]
    set stride [::abmis::config::value seeds stride]
    if {$needed > $stride} {
        return -code error "abmis: direct: [llength $points] points of $copies copies need $needed sessions, more than the\
            $stride seed indices a stage has in config/seeds.tcl"
    }

    # Sessions in seed order
    set jobs {}
    set index 1
    foreach point $points point_index [range [llength $points]] {
        set first 0
        for {set part 0} {$part < $parts} {incr part} {
            set count [expr {$copies / $parts + ($part < $copies % $parts ? 1 : 0)}]
            lappend jobs [dict create point $point_index first $first count $count index $index \
                seed [::abmis::session::seed direct $index] tag p${point_index}_$part]
            incr first $count
            incr index
        }
    }
    return $jobs
}

# READ-BACK

proc ::abmis::direct::vector_name {member} {
    return delvto_[string tolower $member]
}

# Every member's delvto in every copy, read in the constant plot before the
# first transient. The draws are fixed when the deck is parsed, so the
# read-back needs no analysis.
proc ::abmis::direct::readback_lines {members count file} {
    set lines [list "let copy = vector($count)"]
    dict for {member device} $members {
        lappend lines "let [vector_name $member] = vector($count)"
    }
    for {set copy 0} {$copy < $count} {incr copy} {
        dict for {member device} $members {
            set path [::abmis::deck::inner x[::abmis::nldm::copy_name 0 $copy].[string tolower $member] $device]
            lappend lines "let [vector_name $member]\[$copy\] = $path\[delvto\]"
        }
    }
    lappend lines "setscale copy" "wrdata $file [join [lmap member [dict keys $members] {vector_name $member}]]"
    return $lines
}

# One row a copy, one column a member
proc ::abmis::direct::read_delvto {job file members count} {
    set table [::abmis::session::read_table $job $file -columns [dict size $members] -rows $count]
    set expected [list copy {*}[lmap member [dict keys $members] {vector_name $member}]]
    set names [list {*}[dict get $table names]]
    if {$names ne $expected} {
        return -code error "abmis: job $job: $file line 1: vectors $names, expected $expected"
    }
    foreach value [::abmis::session::column $table copy] row [range $count] {
        if {$value != $row} {
            return -code error "abmis: job $job: $file line [expr {$row + 2}]: copy $value where copy $row belongs"
        }
    }
    set values [dict create]
    dict for {member device} $members {
        dict set values $member [::abmis::session::column $table [vector_name $member]]
    }
    return $values
}

# Shifts from nominal
proc ::abmis::direct::subtract {values nominal} {
    set shifts [dict create]
    dict for {member list} $values {
        if {![dict exists $nominal $member]} {
            return -code error "abmis: direct: no nominal delvto of $member"
        }
        set base [dict get $nominal $member]
        ::abmis::finite [list $base] "nominal delvto of $member"
        dict set shifts $member [lmap value $list {expr {$value - $base}}]
    }
    return $shifts
}

# NOMINAL DELVTO

# One nominal copy, inputs low
proc ::abmis::direct::nominal {kit cell corner_name corner members} {
    set connections {}
    foreach pin [dict get [::abmis::config::cell $cell] inputs] {
        dict set connections $pin 0
    }
    set fields [::abmis::nldm::fields $kit nominal_delvto $cell $corner_name $corner nominal [::abmis::session::seed direct 0]]
    dict set fields instances [::abmis::nldm::instance $kit $cell [::abmis::nldm::copy_name 0 0] $connections]
    dict set fields runs [join [readback_lines $members 1 delvto.txt] \n]
    set job $corner_name/$cell/nominal
    set folder [::abmis::session::run direct $job [::abmis::deck::fill cell_transient $fields] [dict size $members]]
    set values [read_delvto direct/$job [file join $folder delvto.txt] $members 1]
    return [dict map {member list} $values {lindex $list 0}]
}

# COPIES

# Copy numbers in a measurement error
proc ::abmis::direct::name_copies {message jobs points} {
    set named {}
    foreach job $jobs {
        set point [lindex $points [dict get $job point]]
        foreach {- index} [regexp -all -inline "/[dict get $job tag]/run_\[0-9\]+\\.txt: v\\(out_0_(\[0-9\]+)\\)" $message] {
            lappend named "copy [expr {[dict get $job first] + $index}] of [dict get $point arc] [dict get $point edge]"
        }
    }
    if {![llength $named]} {
        return $message
    }
    return "abmis: direct: [join [lsort -unique $named] {, }] failed: $message"
}

# DIRECT STAGE

proc ::abmis::direct::stage {kit cell corner_name {settings {}}} {
    ::abmis::session::ready ngspice
    set corner [::abmis::config::corner $corner_name]
    if {![dict exists $corner sigma] || ![dict get $corner sigma]} {
        return -code error "abmis: direct: corner $corner_name writes no sigma tables (sigma 0 in config/corners.tcl)"
    }
    if {$settings eq {}} {
        set settings [settings]
    }
    set thresholds [::abmis::kit::thresholds $kit]
    set arcs [::abmis::arcs::derive [::abmis::config::cell $cell]]
    set axes [::abmis::nldm::load_axes $corner_name $cell]
    set points [locate_points [::abmis::response::validation_points $corner_name $cell] $arcs]
    set members [members $kit $cell]
    set copies [dict get $settings copies]
    set steps [::abmis::response::steps $settings $corner_name]
    set jobs [plan $points [dict size $members] $copies]
    set here [::abmis::session::claim direct $corner_name/$cell]
    file delete [result_file $corner_name $cell]

    # Nominal delvto
    set nominal [nominal $kit $cell $corner_name $corner $members]

    # Copies with mismatch on
    set context [::abmis::nldm::context $axes [::abmis::nldm::settings] $thresholds direct]
    set smallest [lindex [dict get $axes axes loads] 0]
    set runs [lmap job $jobs {
        set point [lindex $points [dict get $job point]]
        dict create batch [list [dict get $point group]] slews [list [dict get $point slew]] \
            loads [lrepeat [dict get $job count] [run_load $point $smallest]] tag [dict get $job tag] steps $steps \
            session [dict create mode statistical seed [dict get $job seed] \
                before [readback_lines $members [dict get $job count] delvto.txt]]
    }]
    try {
        set measured [::abmis::nldm::grids $kit $cell $corner_name $corner $runs $context]
    } on error {message options} {
        return -code error -errorcode [dict get $options -errorcode] [name_copies $message $jobs $points]
    }

    # Delays and shifts by point
    set gathered [lrepeat [llength $points] {}]
    foreach job $jobs results $measured {
        set index [dict get $job point]
        set point [lindex $points $index]
        set edge [dict get $point edge]
        set name direct/$corner_name/$cell/[dict get $job tag]
        set folder [::abmis::session::folder direct $corner_name/$cell/[dict get $job tag]]
        set values [dict get [lindex $results 0] $edge]
        set entry [lindex $gathered $index]
        dict lappend entry delays {*}[dict get $values delay 0]
        if {[dict get $point timing_type] ne "three_state_disable"} {
            dict lappend entry transitions {*}[dict get $values transition 0]
        }
        set shifts [subtract [read_delvto $name [file join $folder delvto.txt] $members [dict get $job count]] $nominal]
        dict for {member list} $shifts {
            dict set entry shifts $member [concat [expr {[dict exists $entry shifts $member] ? [dict get $entry shifts $member] : {}}] $list]
        }
        dict lappend entry seeds [dict get $job seed]
        lset gathered $index $entry
    }

    # Store
    set stored {}
    foreach point $points entry $gathered {
        ::abmis::finite [dict get $entry delays] "direct $cell [dict get $point arc] [dict get $point edge] delays"
        if {[llength [dict get $entry delays]] != $copies} {
            return -code error "abmis: direct: [dict get $point arc] [dict get $point edge] gave [llength [dict get $entry delays]] delays for $copies copies"
        }
        set kept [dict create arc [dict get $point arc] timing_type [dict get $point timing_type] edge [dict get $point edge] \
            slew [dict get $point slew] load [dict get $point load] kind [dict get $point kind] class [dict get $point class] \
            seeds [dict get $entry seeds] delays [dict get $entry delays]]
        if {[dict exists $entry transitions]} {
            dict set kept transitions [dict get $entry transitions]
        }
        dict set kept shifts [dict get $entry shifts]
        lappend stored $kept
    }
    set result [dict create cell $cell corner $corner_name vdd [dict get $corner vdd] copies $copies \
        steps $steps nominal $nominal points $stored]
    ::abmis::publish [result_file $corner_name $cell] "[list set result $result]\n"
    ::abmis::session::print_minutes $here "direct $cell $corner_name"
    ::abmis::session::complete $here
    return $result
}

# RESULTS

proc ::abmis::direct::result_file {corner cell} {
    return [file join $::abmis::root build direct $corner $cell.tcl]
}

proc ::abmis::direct::load_result {corner cell} {
    return [::abmis::nldm::load_stored [result_file $corner $cell] $corner "direct Monte Carlo of $cell at $corner" "direct $cell $corner"]
}
