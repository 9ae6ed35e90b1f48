source [file join [file dirname [info script]] setup.tcl]

testConstraint ngspice [expr {![catch {exec sh -c {command -v ngspice}}]}]

set project $::abmis::root
set cell sky130_fd_sc_hd__einvp_1
set corner tt_025C_0v90

# CELL MEMBERS

test members-einvp {einvp_1 gives its six transistors in netlist order, each with its device} -constraints kit -body {
    ::abmis::direct::members [::abmis::kit::locate] $cell
} -result {X0 pfet_01v8_hvt X1 nfet_01v8 X2 pfet_01v8_hvt X3 nfet_01v8 X4 pfet_01v8_hvt X5 nfet_01v8}

# SESSIONS AND SEEDS

proc points {count} {
    lrepeat $count {arc {A->Z combinational when TE} edge rise slew 1e-9 load 1e-15 kind grid class combinational}
}

proc job_fields {jobs keys} {
    lmap job $jobs {
        lmap key $keys {dict get $job $key}
    }
}

test plan-sessions {six points of 200 copies of a six-transistor cell take two sessions each, with job indices from 1} -body {
    set jobs [::abmis::direct::plan [points 6] 6 200]
    set seeds [lmap job $jobs {dict get $job seed}]
    list [llength $jobs] [lsort -unique [lmap job $jobs {dict get $job count}]] [lmap job $jobs {dict get $job index}] \
        [expr {[lindex $seeds 0] - [::abmis::session::seed direct 0]}] [llength [lsort -unique $seeds]] \
        [expr {[lindex $seeds end] - [lindex $seeds 0]}] [job_fields [lrange $jobs 0 1] {point first count tag}]
} -result {12 100 {1 2 3 4 5 6 7 8 9 10 11 12} 1 12 11 {{0 0 100 p0_0} {0 100 100 p0_1}}}

test plan-uneven {copies that do not divide evenly give nearly equal sessions that number every copy once} -body {
    job_fields [::abmis::direct::plan [points 1] 6 205] {first count}
} -result {{0 69} {69 68} {137 68}}

test plan-stride {the last seed index of the stride passes, one more fails before any seed is given} -body {
    set inside [llength [::abmis::direct::plan [points 1] 600 999]]
    list $inside [catch {::abmis::direct::plan [points 1] 600 1000} message] $message
} -result {999 1 {abmis: direct: 1 points of 1000 copies need 1001 sessions, more than the 1000 seed indices a stage has in config/seeds.tcl}}

test plan-large-cell {a cell of more transistors than a session holds fails} -body {
    list [llength [::abmis::direct::plan [points 1] 600 2]] [catch {::abmis::direct::plan [points 1] 601 2} message] $message
} -result {2 1 {abmis: direct: one copy holds 601 transistors, more than 600 a session}}

test plan-copies {fewer than two copies, or a count that is no whole number, fails} -body {
    lmap copies {1 2.5 many} {
        catch {::abmis::direct::plan [points 1] 6 $copies} message
        set message
    }
} -result {{abmis: direct: copies '1' is not a whole number of at least 2} {abmis: direct: copies '2.5' is not a whole number of at least 2} {abmis: direct: copies 'many' is not a whole number of at least 2}}

# READ-BACK LINES

test readback-lines {every member of every copy is read into a vector of its own, with the copy number as scale} -body {
    ::abmis::direct::readback_lines {X0 pfet_01v8_hvt X1 nfet_01v8} 2 delvto.txt
} -result {{let copy = vector(2)} {let delvto_x0 = vector(2)} {let delvto_x1 = vector(2)} {let delvto_x0[0] = @m.xg0_0.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]} {let delvto_x1[0] = @m.xg0_0.x1.msky130_fd_pr__nfet_01v8[delvto]} {let delvto_x0[1] = @m.xg0_1.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]} {let delvto_x1[1] = @m.xg0_1.x1.msky130_fd_pr__nfet_01v8[delvto]} {setscale copy} {wrdata delvto.txt delvto_x0 delvto_x1}}

# READ-BACK FILES

set members {X0 pfet_01v8_hvt X1 nfet_01v8}

proc read_back {text {count 3}} {
    set file [makeFile $text delvto.txt]
    try {
        ::abmis::direct::read_delvto direct/job $file $::members $count
    } finally {
        removeFile delvto.txt
    }
}

set header " copy            delvto_x0       delvto_x1"
set rows [list " 0.00000000e+00  1.07380638e-02 -7.35031087e-03" " 1.00000000e+00 -5.15842108e-04 -8.39167735e-03" \
    " 2.00000000e+00  2.25000000e-02  4.10000000e-03"]

test read-delvto {a whole file gives each member's delvto in copy order} -body {
    read_back [join [linsert $rows 0 $header] \n]
} -result {X0 {1.07380638e-02 -5.15842108e-04 2.25000000e-02} X1 {-7.35031087e-03 -8.39167735e-03 4.10000000e-03}}

test read-delvto-garbled {a field that is no number fails with its line} -body {
    read_back [join [list $header [lindex $rows 0] " 1.00000000e+00 -5.1584210x-04 -8.39167735e-03" [lindex $rows 2]] \n]
} -returnCodes error -match glob -result {abmis: job direct/job: *delvto.txt line 3: non-numeric field '-5.1584210x-04'}

test read-delvto-nan {a NaN field fails with its line} -body {
    read_back [join [list $header [lindex $rows 0] " 1.00000000e+00 nan -8.39167735e-03" [lindex $rows 2]] \n]
} -returnCodes error -match glob -result {abmis: job direct/job: *delvto.txt line 3: non-numeric field 'nan'}

test read-delvto-missing-row {a file with a copy's row missing fails} -body {
    read_back [join [list $header [lindex $rows 0] [lindex $rows 2]] \n]
} -returnCodes error -match glob -result {abmis: job direct/job: *delvto.txt has 2 rows, expected 3}

test read-delvto-skipped-copy {rows whose copy numbers skip one fail, though the count is right} -body {
    read_back [join [list $header [lindex $rows 0] [lindex $rows 2] " 3.00000000e+00  2.25000000e-02  4.10000000e-03"] \n]
} -returnCodes error -match glob -result {abmis: job direct/job: *delvto.txt line 3: copy 2.00000000e+00 where copy 1 belongs}

test read-delvto-columns {a row with a member's column missing fails} -body {
    read_back [join [list $header [lindex $rows 0] " 1.00000000e+00 -5.15842108e-04" [lindex $rows 2]] \n]
} -returnCodes error -match glob -result {abmis: job direct/job: *delvto.txt line 3: wrong column count, expected 3}

test read-delvto-members {a file whose vectors name other members, or fewer, fails} -body {
    list [catch {read_back [join [linsert $rows 0 " copy            delvto_x1       delvto_x0"] \n]} one] $one \
        [catch {read_back [join [list " copy            delvto_x0" " 0.00000000e+00  1.07380638e-02"] \n] 1} two] $two
} -match glob -result {1 {abmis: job direct/job: *delvto.txt line 1: vectors copy delvto_x1 delvto_x0, expected copy delvto_x0 delvto_x1} 1 {abmis: job direct/job: *delvto.txt line 1: 1 vectors, expected 2}}

test read-delvto-missing-file {a session that wrote no read-back file fails} -body {
    ::abmis::direct::read_delvto direct/job [file join [temporaryDirectory] absent delvto.txt] $members 3
} -returnCodes error -match glob -result {abmis: job direct/job: no data file *absent/delvto.txt}

# NOMINAL SUBTRACTION

test subtract-nominal {each member's nominal delvto, unequal between members, comes off its own values} -body {
    set shifts [::abmis::direct::subtract {X0 {0.125 0.0625} X1 {-0.25 0.5}} {X1 0.375 X0 -0.125}]
    list [dict keys $shifts] [dict get $shifts X0] [dict get $shifts X1]
} -result {{X0 X1} {0.25 0.1875} {-0.625 0.125}}

test subtract-missing {a member without a nominal delvto fails} -body {
    ::abmis::direct::subtract {X0 {0.1} X1 {0.2}} {X0 0.1}
} -returnCodes error -result {abmis: direct: no nominal delvto of X1}

test subtract-garbled {a nominal delvto that is no finite number fails} -body {
    ::abmis::direct::subtract {X0 {0.1}} {X0 NaN}
} -returnCodes error -result {abmis: nominal delvto of X0: 'NaN' is not a finite number}

# VALIDATION POINTS

proc einvp_arcs {} {
    ::abmis::arcs::derive [::abmis::config::cell sky130_fd_sc_hd__einvp_1]
}

test locate-points {a point gets its arc's timing type and the case of its output edge} -body {
    set point [lindex [::abmis::direct::locate_points \
        {{arc {TE->Z three_state_disable when A} edge rise slew 2e-9 load 3e-15 kind between class three_state_disable}} [einvp_arcs]] 0]
    list [dict get $point timing_type] [dict get $point group case input] [dict get $point group state]
} -result {three_state_disable fall {A 1}}

test locate-twice {a second point of the same arc and edge fails} -body {
    ::abmis::direct::locate_points {
        {arc {A->Z combinational when TE} edge rise slew 1e-9 load 1e-15 kind grid class combinational}
        {arc {A->Z combinational when TE} edge fall slew 1e-9 load 1e-15 kind between class combinational}
        {arc {A->Z combinational when TE} edge rise slew 2e-9 load 1e-15 kind between class combinational}
    } [einvp_arcs]
} -returnCodes error -result {abmis: direct: arc A->Z combinational when TE rise has more than one validation point}

test locate-unknown {an arc the cell lacks, an edge the arc lacks, a missing key or a garbled slew fails} -body {
    lmap point {
        {arc {B->Z combinational} edge rise slew 1e-9 load 1e-15 kind grid class combinational}
        {arc {TE->Z three_state_disable when A} edge fall slew 1e-9 load 1e-15 kind grid class three_state_disable}
        {arc {A->Z combinational when TE} edge rise slew 1e-9 kind grid class combinational}
        {arc {A->Z combinational when TE} edge rise slew 1e-9x load 1e-15 kind grid class combinational}
    } {
        catch {::abmis::direct::locate_points [list $point] [einvp_arcs]} message
        set message
    }
} -match glob -result {{abmis: direct: validation point arc 'B->Z combinational' is none of the cell's arcs: A->Z combinational when TE, *} {abmis: direct: arc TE->Z three_state_disable when A has no output edge 'fall'} {abmis: direct: validation point '*' has no load} {abmis: validation point of A->Z combinational when TE: '1e-9x' is not a finite number}}

test run-load-disable {a disable point runs at the smallest template load and a driven point at its own} -body {
    lmap point [::abmis::direct::locate_points {
        {arc {TE->Z three_state_disable when A} edge rise slew 2e-9 load 3e-14 kind between class three_state_disable}
        {arc {A->Z combinational when TE} edge rise slew 2e-9 load 3e-14 kind between class combinational}
    } [einvp_arcs]] {::abmis::direct::run_load $point 5e-16}
} -result {5e-16 3e-14}

# COPY NAMES

test name-copies {a measurement error names each copy it met by its number over the point's sessions} -body {
    set jobs [::abmis::direct::plan {{arc {A->Z combinational when TE} edge fall} {arc {TE->Z three_state_enable when A} edge fall}} 6 200]
    ::abmis::direct::name_copies "abmis: direct sky130_fd_sc_hd__einvp_1 tt_025C_0v90: /build/run/direct/tt_025C_0v90/sky130_fd_sc_hd__einvp_1/p1_1/run_0.txt: v(out_0_7): abmis: crossing: no fall through 0.45 after 1e-09 after 4 windows" \
        $jobs {{arc {A->Z combinational when TE} edge fall} {arc {TE->Z three_state_enable when A} edge fall}}
} -match glob -result {abmis: direct: copy 107 of TE->Z three_state_enable when A fall failed: abmis: direct *p1_1/run_0.txt: v(out_0_7): *}

test name-copies-none {an error that names no copy passes unchanged} -body {
    ::abmis::direct::name_copies "abmis: job direct/x/p0_0: ngspice exited 1 (log ngspice.log)" [::abmis::direct::plan [points 1] 6 4] [points 1]
} -result {abmis: job direct/x/p0_0: ngspice exited 1 (log ngspice.log)}

# DIRECT STAGE

# The response stage's validation points as sigma_design.md gives them, on
# a template taken from the cell's axes: four slews and four loads with
# both ends kept, points of a class alternating grid and between in NLDM
# order, grid points stepping through (1,1), (2,2), (0,0), (3,3), between
# points starting in the last interval of both axes.
proc stand_in_points {corner cell} {
    set axes [dict get [::abmis::nldm::load_axes $corner $cell] axes]
    set template {}
    foreach name {slews loads} {
        set axis [dict get $axes $name]
        dict set template $name [lmap k {0 1 2 3} {lindex $axis [expr {round($k * ([llength $axis] - 1) / 3.0)}]}]
    }
    set counts {}
    set points {}
    foreach arc [::abmis::arcs::derive [::abmis::config::cell $cell]] {
        set class [dict get $arc timing_type]
        foreach case [dict get $arc cases] {
            set order [expr {[dict exists $counts $class] ? [dict get $counts $class] : 0}]
            dict incr counts $class
            set point [dict create arc [::abmis::nldm::arc_name $arc] edge [dict get $case output] class $class]
            if {$order % 2 == 0} {
                set index [lindex {1 2 0 3} [expr {($order / 2) % 4}]]
                dict set point kind grid
                foreach name {slews loads} key {slew load} {
                    dict set point $key [lindex [dict get $template $name] $index]
                }
            } else {
                set index [lindex {2 0 1} [expr {($order / 2) % 3}]]
                dict set point kind between
                foreach name {slews loads} key {slew load} {
                    dict set point $key [expr {([lindex [dict get $template $name] $index] + [lindex [dict get $template $name] $index+1]) / 2.0}]
                }
            }
            lappend points $point
        }
    }
    return $points
}

proc install_stand_in {} {
    namespace eval ::abmis::response {}
    if {[llength [info commands ::abmis::response::validation_points]]} {
        rename ::abmis::response::validation_points ::abmis::response::validation_points_kept
    }
    proc ::abmis::response::validation_points {corner cell} {
        stand_in_points $corner $cell
    }
}

proc remove_stand_in {} {
    rename ::abmis::response::validation_points {}
    if {[llength [info commands ::abmis::response::validation_points_kept]]} {
        rename ::abmis::response::validation_points_kept ::abmis::response::validation_points
    }
}

proc scratch_project {} {
    set root [makeDirectory project]
    foreach folder {config decks} {
        file copy [file join $::project $folder] $root
    }
    set ::abmis::root $root
    ::abmis::write_file [::abmis::config::supplies_file] "[list set thresholds {}]\nset near 0.900\nset sub 0.600\n"
    file mkdir [file join $root build axes $::corner]
    file copy [file join $::project tests cases axes_einvp_1_tt_025C_0v90.tcl] [file join $root build axes $::corner $::cell.tcl]
    return $root
}

proc restore_project {} {
    ::abmis::session::release
    set ::abmis::root $::project
    removeDirectory project
}

test stand-in-points {the stand-in gives einvp_1 six points, alternating within each class} -setup {
    scratch_project
} -body {
    lmap point [stand_in_points $corner $cell] {list [dict get $point arc] [dict get $point edge] [dict get $point kind]}
} -cleanup {
    restore_project
} -result {{{A->Z combinational when TE} fall grid} {{A->Z combinational when TE} rise between} {{TE->Z three_state_enable when !A} rise grid} {{TE->Z three_state_disable when !A} fall grid} {{TE->Z three_state_enable when A} fall between} {{TE->Z three_state_disable when A} rise between}}

test stage-kit-corner {a corner that writes no sigma tables stops the stage before it claims its folder} -constraints ngspice -setup {
    scratch_project
} -body {
    list [catch {::abmis::direct::stage {} $cell tt_025C_1v80 {copies 4 steps {tt_025C_0v90 1000}}} message] $message \
        [file exists [file join $::abmis::root build run direct]]
} -cleanup {
    restore_project
} -result {1 {abmis: direct: corner tt_025C_1v80 writes no sigma tables (sigma 0 in config/corners.tcl)} 0}

# Four copies a point prove the stage end to end in seven short sessions.
test stage-einvp {einvp_1 at four copies a point gives every point's delays, transitions and shifts from nominal} -constraints {kit ngspice} -setup {
    scratch_project
    install_stand_in
} -body {
    set result [::abmis::direct::stage [::abmis::kit::locate] $cell $corner {copies 4 steps {tt_025C_0v90 1000}}]
    set stored [::abmis::direct::load_result $corner $cell]
    set points [dict get $result points]
    set shifts [concat {*}[lmap point $points {concat {*}[dict values [dict get $point shifts]]}]]
    list [expr {$stored eq $result}] [llength $points] [dict get $result copies] \
        [lsort -unique [lmap point $points {llength [dict get $point delays]}]] \
        [lmap point $points {expr {[dict exists $point transitions] ? [llength [dict get $point transitions]] : "none"}}] \
        [lsort -unique [lmap point $points {dict keys [dict get $point shifts]}]] [llength $shifts] [llength [lsort -unique $shifts]] \
        [expr {abs([::math::statistics::mean $shifts]) < 0.01 && [::abmis::stats::sigma $shifts] > 0.01}] \
        [lmap point $points {expr {[::abmis::stats::sigma [dict get $point delays]] > 0}}] \
        [lmap point $points {expr {[lindex [dict get $point seeds] 0] - [::abmis::session::seed direct 0]}}]
} -cleanup {
    remove_stand_in
    restore_project
} -match glob -output * -result {1 6 4 4 {4 4 4 none 4 none} {{X0 X1 X2 X3 X4 X5}} 144 144 1 {1 1 1 1 1 1} {1 2 3 4 5 6}}

cleanupTests
