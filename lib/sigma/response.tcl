namespace eval ::abmis::response {
    namespace path ::abmis
    namespace export stage template template_axes validation_points point_plan device_groups group_devices \
        device_sigma truth_sigma n_ut load_result result_file
}

# SETTINGS

proc ::abmis::response::settings {} {
    return [::abmis::config::load sigma]
}

# Rising nodes without zero
proc ::abmis::response::nodes {settings} {
    set nodes [dict get $settings nodes]
    if {[llength $nodes] < 2 || [lsort -real $nodes] ne $nodes || [llength [lsort -unique -real $nodes]] != [llength $nodes]
            || 0.0 in [lmap node $nodes {expr {double($node)}}]} {
        return -code error "abmis: config/sigma.tcl sets nodes to '$nodes'; they must rise, differ and leave out zero"
    }
    return $nodes
}

# Steps an edge at a corner
proc ::abmis::response::steps {settings corner_name} {
    if {![dict exists $settings steps $corner_name]} {
        return -code error "abmis: config/sigma.tcl sets no steps for corner $corner_name"
    }
    return [dict get $settings steps $corner_name]
}

# SIGMA TEMPLATE

# Evenly spread indices, both ends kept
proc ::abmis::response::pick {axis size label} {
    set count [llength $axis]
    if {$count < $size} {
        return -code error "abmis: sigma template: the $label axis has $count points, fewer than the template's $size"
    }
    return [lmap k [range $size] {lindex $axis [expr {round($k * ($count - 1) / double($size - 1))}]}]
}

proc ::abmis::response::template_axes {slews loads size} {
    return [dict create slews [pick $slews $size slew] loads [pick $loads $size load]]
}

proc ::abmis::response::template {corner cell} {
    set result [::abmis::nldm::load_result $corner $cell]
    return [template_axes [dict get $result slews] [dict get $result loads] [dict get [settings] template_size]]
}

# VALIDATION POINTS

# One point an arc, that is a timing group and an output edge. Within a
# class the arcs alternate between template points, inner indices first,
# and middles of template intervals, the last interval first.
proc ::abmis::response::point_plan {arcs template} {
    set slews [dict get $template slews]
    set loads [dict get $template loads]
    set size [llength $slews]
    if {$size < 2 || [llength $loads] != $size} {
        return -code error "abmis: validation points: the template has [llength $slews] slews and [llength $loads] loads"
    }
    set grid [concat [lrange [range $size] 1 end-1] 0 [expr {$size - 1}]]
    set intervals [concat [expr {$size - 2}] [lrange [range $size] 0 end-2]]
    set counts [dict create]
    set points {}
    foreach arc $arcs {
        set class [dict get $arc timing_type]
        foreach case [dict get $arc cases] {
            dict incr counts $class
            set count [expr {[dict get $counts $class] - 1}]
            if {$count % 2 == 0} {
                set index [lindex $grid [expr {($count / 2) % [llength $grid]}]]
                set slew [lindex $slews $index]
                set load [lindex $loads $index]
                set kind grid
            } else {
                set index [lindex $intervals [expr {($count / 2) % [llength $intervals]}]]
                set slew [expr {([lindex $slews $index] + [lindex $slews $index+1]) / 2.0}]
                set load [expr {([lindex $loads $index] + [lindex $loads $index+1]) / 2.0}]
                set kind between
            }
            lappend points [dict create arc [::abmis::nldm::arc_name $arc] edge [dict get $case output] slew $slew load $load \
                kind $kind class $class]
        }
    }
    return $points
}

proc ::abmis::response::validation_points {corner cell} {
    return [point_plan [::abmis::arcs::derive [::abmis::config::cell $cell]] [template $corner $cell]]
}

# DEVICE GROUPS

# Parallel transistors, named after the first member
proc ::abmis::response::group_devices {devices} {
    set groups {}
    set keys {}
    foreach transistor $devices {
        set device [dict get $transistor device]
        if {![regexp {^([np])fet} $device -> type]} {
            return -code error "abmis: device groups: transistor [dict get $transistor name] is a $device, neither nfet nor pfet"
        }
        set key [list $device [dict get $transistor w] [dict get $transistor l] [dict get $transistor gate] \
            [dict get $transistor body] [lsort [list [dict get $transistor drain] [dict get $transistor source]]]]
        set index [lsearch -exact $keys $key]
        if {$index < 0} {
            lappend keys $key
            lappend groups [dict create name [dict get $transistor name] device $device type $type \
                width [dict get $transistor w] length [dict get $transistor l] members [list [dict get $transistor name]]]
        } else {
            set group [lindex $groups $index]
            dict lappend group members [dict get $transistor name]
            lset groups $index $group
        }
    }
    if {![llength $groups]} {
        return -code error "abmis: device groups: the netlist holds no transistor"
    }
    return $groups
}

proc ::abmis::response::device_groups {kit cell} {
    return [group_devices [dict get [::abmis::kit::cell_netlist $kit $cell] devices]]
}

# DEVICE SIGMAS

proc ::abmis::response::same_size {entry device width length} {
    return [expr {[dict get $entry device] eq $device && abs([dict get $entry width] - $width) < 1e-9
        && abs([dict get $entry length] - $length) < 1e-9}]
}

# Method A's kit-referred sigma of a size from its cell run
proc ::abmis::response::cell_sigma {runs device width length} {
    dict for {run entry} $runs {
        if {[dict get $entry kind] eq "cell" && [same_size $entry $device $width $length]} {
            return [::abmis::finite [list [dict get $entry sigma_kit value]] "method A $run kit-referred sigma"]
        }
    }
    return -code error "abmis: method A has no cell run of $device $width/$length; the cell sizes of config/devices.tcl must hold it"
}

proc ::abmis::response::device_sigma {device width length} {
    return [cell_sigma [dict get [::abmis::methoda::load_result] runs] $device $width $length]
}

# The truth bench's sigma of a size
proc ::abmis::response::bench_sigma {results device width length} {
    dict for {job entry} $results {
        if {[same_size $entry $device $width $length]} {
            return [::abmis::finite [list [dict get $entry sigma]] "truth bench $job sigma"]
        }
    }
    return -code error "abmis: the truth bench has no entry of $device $width/$length"
}

proc ::abmis::response::truth_sigma {device width length} {
    return [bench_sigma [::abmis::truth::load_result] $device $width $length]
}

# n U_T of a size from the threshold stage
proc ::abmis::response::n_ut {slopes device width length} {
    foreach entry $slopes {
        if {[same_size $entry $device $width $length]} {
            return [::abmis::finite [list [dict get $entry n_ut]] "n U_T of $device $width/$length"]
        }
    }
    return -code error "abmis: [::abmis::config::supplies_file] gives no n U_T of $device $width/$length; run abmis threshold"
}

# THRESHOLD SIGN

# Which way a positive delvto step moves each size's threshold, from the
# threshold bench run before and after the step. A step that moves the
# threshold by less than half or more than twice itself fails, since the
# curves take delvto as a threshold shift.
proc ::abmis::response::signs {kit groups settings stage unit} {
    set step [dict get $settings sign_step]
    set devices [dict create]
    foreach group $groups {
        set device [dict get $group device]
        set size [list [dict get $group width] [dict get $group length]]
        if {![dict exists $devices $device]} {
            dict set devices $device [dict create type [dict get $group type] sizes {}]
        }
        set sizes [dict get $devices $device sizes]
        if {$size ni $sizes} {
            dict set devices $device sizes [concat $sizes [list $size]]
        }
    }
    set threshold [::abmis::config::value devices threshold]
    set sweep "dc vgate 0 [dict get $threshold sweep_stop] [dict get $threshold sweep_step]"
    set currents {}
    set stepped {}
    set alters {}
    set index 0
    dict for {device spec} $devices {
        foreach size [dict get $spec sizes] {
            set parameter "[::abmis::deck::inner xdevice_$index $device]\[delvto\]"
            lappend currents i(vdrain_$index)
            lappend stepped "let step_$index = $parameter + [::abmis::deck::number $step]"
            lappend alters "alter $parameter = step_$index"
            incr index
        }
    }
    set runs [list $sweep "wrdata nominal.txt [join $currents]" "setplot const" {*}$stepped "destroy all" {*}$alters \
        $sweep "wrdata stepped.txt [join $currents]"]
    lassign [::abmis::threshold::deck $kit $devices $threshold $runs] text count
    set here [::abmis::session::run $stage $unit/sign $text $count]

    # Thresholds before and after
    set rows [expr {int(round([dict get $threshold sweep_stop] / [dict get $threshold sweep_step])) + 1}]
    set tables [lmap name {nominal stepped} {
        ::abmis::session::read_table $stage/$unit/sign [file join $here $name.txt] -columns $count -rows $rows
    }]
    set results {}
    set index 0
    dict for {device spec} $devices {
        foreach size [dict get $spec sizes] {
            lassign $size width length
            set target [expr {[dict get $threshold current_per_square] * $width / $length}]
            lassign [lmap table $tables {
                ::abmis::threshold::crossing [::abmis::session::column $table v-sweep] [::abmis::session::column $table i(vdrain_$index)] $target
            }] before after
            lappend results [sign_of $device $width $length $before $after $step]
            incr index
        }
    }
    return $results
}

proc ::abmis::response::sign_of {device width length before after step} {
    set shift [expr {$after - $before}]
    if {abs($shift) < 0.5 * $step || abs($shift) > 2.0 * $step} {
        return -code error [format "abmis: response: a delvto step of %.4g mV moves the threshold of %s %s/%s by %.4g mV,\
            outside half to twice the step" [expr {1e3 * $step}] $device $width $length [expr {1e3 * $shift}]]
    }
    return [dict create device $device width $width length $length sign [expr {$shift > 0 ? 1 : -1}] \
        threshold $before shift $shift]
}

# JOBS

# Unshifted copy, then every group at every node
proc ::abmis::response::variants {groups nodes} {
    set variants [list {}]
    foreach group $groups {
        foreach node $nodes {
            set shifts {}
            foreach member [dict get $group members] {
                lappend shifts $member [dict get $group device] [expr {$node * [dict get $group sigma]}]
            }
            lappend variants $shifts
        }
    }
    return $variants
}

# Jobs of one point set. When the copies of one timing group do not fit a
# session, they are split by device group and each part takes an unshifted
# copy of its own, so that every step is read against a copy that shared
# its time steps.
proc ::abmis::response::jobs {cases slews loads window_loads points nodes variant_count transistors steps tag} {
    set limit $::abmis::session::limit
    set per_load [expr {$limit / ([llength $loads] * $transistors)}]
    if {$per_load < 1 + [llength $nodes]} {
        return -code error "abmis: response: [llength $loads] loads of $transistors transistors leave no room for one device\
            group's copies in a session of $limit"
    }
    set shifted [lrange [range $variant_count] 1 end]
    set parts {}
    if {$per_load >= $variant_count} {
        set parts [list [range $variant_count]]
        set per_job [expr {$per_load / $variant_count}]
    } else {
        set groups_per [expr {($per_load - 1) / [llength $nodes]}]
        set count [expr {([llength $shifted] / [llength $nodes] + $groups_per - 1) / $groups_per}]
        set size [expr {([llength $shifted] / [llength $nodes] + $count - 1) / $count * [llength $nodes]}]
        for {set first 0} {$first < [llength $shifted]} {incr first $size} {
            lappend parts [concat 0 [lrange $shifted $first [expr {$first + $size - 1}]]]
        }
        set per_job 1
    }

    set jobs {}
    foreach type {combinational three_state_enable three_state_disable} {
        set kind [lmap case $cases {
            if {[dict get $case arc timing_type] ne $type} continue
            set case
        }]
        for {set first 0} {$first < [llength $kind]} {incr first $per_job} {
            set batch [lrange $kind $first [expr {$first + $per_job - 1}]]
            foreach part $parts {
                set copies {}
                foreach load $loads load_index [range [llength $loads]] {
                    foreach variant $part {
                        lappend copies [list $load_index $variant]
                    }
                }
                lappend jobs [dict create batch $batch slews $slews loads [lmap copy $copies {lindex $loads [lindex $copy 0]}] \
                    window_loads $window_loads copies $copies points $points steps $steps tag ${tag}_[llength $jobs]]
            }
        }
    }
    return $jobs
}

# Shifts of every copy of a job
proc ::abmis::response::job_shifts {job variants} {
    return [lmap copy [dict get $job copies] {lindex $variants [lindex $copy 1]}]
}

# Run jobs and read back every step
proc ::abmis::response::run_jobs {kit cell corner_name corner jobs cases variants context} {
    foreach job $jobs index [range [llength $jobs]] {
        lset jobs $index [dict set job shifts [job_shifts $job $variants]]
    }
    set results [::abmis::nldm::grids $kit $cell $corner_name $corner $jobs $context]
    set parts [dict create]
    set readings {}
    foreach job $jobs result $results {
        set name [dict get $context prefix]/[dict get $job tag]
        set stage [dict get $context stage]
        lappend readings {*}[read_back $stage/$name [::abmis::session::folder $stage $name] [llength [dict get $job batch]] \
            [dict get $job shifts]]
        foreach case [dict get $job batch] measured $result {
            set case_index [lsearch -exact $cases $case]
            set edge [dict get $case case output]
            foreach copy [dict get $job copies] copy_index [range [llength [dict get $job copies]]] {
                lassign $copy load_index variant
                foreach slew_index [range [llength [dict get $job slews]]] {
                    set point [lindex [dict get $job points] $slew_index $load_index]
                    set delay [lindex [dict get $measured $edge delay $slew_index] $copy_index]
                    set transition [lindex [dict get $measured $edge transition $slew_index] $copy_index]
                    dict set parts [list $case_index $point] [dict get $job tag] $variant [list $delay $transition]
                }
            }
        }
    }
    return [dict create values [dict map {key point_parts} $parts {merge_parts $point_parts}] readings $readings]
}

# A later part's step enters as its change from its own unshifted copy,
# added to the first part's unshifted values.
proc ::abmis::response::merge_parts {parts} {
    set merged {}
    dict for {tag part} $parts {
        set own [dict get $part 0]
        if {![llength $merged]} {
            set merged $part
            set reference $own
            continue
        }
        dict for {variant measured} [dict remove $part 0] {
            dict set merged $variant [lmap value $measured base $own first $reference {
                expr {$value eq {} ? {} : $value - $base + $first}
            }]
        }
    }
    return $merged
}

# Every step read back as set
proc ::abmis::response::read_back {job here groups shifts} {
    set expected {}
    foreach index [range $groups] {
        foreach copy_shifts $shifts copy [range [llength $shifts]] {
            foreach {member device step} $copy_shifts {
                lappend expected [list $index $copy $member $step]
            }
        }
    }
    if {![llength $expected]} {
        return {}
    }
    set file [file join $here delvto.txt]
    set table [::abmis::session::read_table $job $file -columns 2 -rows [llength $expected]]
    set readings {}
    foreach entry $expected nominal [::abmis::session::column $table nominal] shifted [::abmis::session::column $table shifted] {
        lassign $entry index copy member step
        if {abs($shifted - $nominal - $step) > 1e-6} {
            return -code error [format "abmis: job %s: %s: %s of copy g%d_%d reads delvto %.9g V after a step of %.6g V from %.9g V" \
                $job $file $member $index $copy $shifted $step $nominal]
        }
        lappend readings $member [expr {double($nominal)}]
    }
    return $readings
}

# CHECKS

# The finer run holds the first point of each set alone but in the window
# of its whole set, so that it meets the stage's own values on the same
# window.
proc ::abmis::response::step_check {kit cell corner_name corner cases point_sets values nodes variants transistors steps settings context} {
    set fine [expr {$steps * [dict get $settings step_check_factor]}]
    set jobs {}
    foreach point_set $point_sets index [range [llength $point_sets]] {
        set point [lindex [dict get $point_set points] 0 0]
        lappend jobs {*}[jobs [dict get $point_set cases] [lrange [dict get $point_set slews] 0 0] [lrange [dict get $point_set loads] 0 0] \
            [dict get $point_set loads] [list [list $point]] $nodes [llength $variants] $transistors $fine check_$index]
    }
    set finer [dict get [run_jobs $kit $cell $corner_name $corner $jobs $cases $variants $context] values]
    set check [::abmis::nldm::largest_difference [comparisons $cases $values $finer]]
    dict set check copy [copy_name [lindex $variants [dict get $check variant]]]
    dict set check steps $steps
    dict set check fine_steps $fine
    foreach point_set $point_sets {
        if {[dict get $check arc] in [lmap case [dict get $point_set cases] {::abmis::nldm::arc_name [dict get $case arc]}]} {
            dict set check slew [lindex [dict get $point_set slews] 0]
            dict set check load [lindex [dict get $point_set loads] 0]
            break
        }
    }
    return [verdict $check [dict get $settings step_check_limit]]
}

# Coarser and finer value pairs
proc ::abmis::response::comparisons {cases values finer} {
    set compared {}
    dict for {key copies} $finer {
        lassign $key case_index point
        set case [lindex $cases $case_index]
        set name "[::abmis::nldm::arc_name [dict get $case arc]] [dict get $case case output]"
        dict for {variant fine_values} $copies {
            if {![dict exists $values $key $variant]} {
                return -code error "abmis: response: step check: the stage's runs hold no copy $variant of $name at [join $point]"
            }
            foreach quantity {delay transition} value [dict get $values $key $variant] fine_value $fine_values {
                if {$value ne {} || $fine_value ne {}} {
                    lappend compared [dict create arc [::abmis::nldm::arc_name [dict get $case arc]] edge [dict get $case case output] \
                        variant $variant quantity $quantity value $value fine_value $fine_value]
                }
            }
        }
    }
    return $compared
}

proc ::abmis::response::copy_name {shifts} {
    if {![llength $shifts]} {
        return "the unshifted copy"
    }
    set members [join [lmap {member device step} $shifts {set member}] +]
    return [format "%s stepped by %+.2f mV" $members [expr {1e3 * [lindex $shifts 2]}]]
}

proc ::abmis::response::verdict {check limit} {
    dict set check limit $limit
    dict set check passed [expr {[dict get $check difference] <= $limit}]
    return $check
}

# STAGE

# Cases of the selected pin pair, or of every pair
proc ::abmis::response::cases {arcs pair} {
    set cases [::abmis::nldm::groups_of $arcs]
    if {$pair eq {}} {
        return $cases
    }
    set kept [lmap case $cases {
        if {[::abmis::nldm::pair [dict get $case arc]] ne $pair} continue
        set case
    }]
    if {![llength $kept]} {
        return -code error "abmis: response: no timing group of pin pair $pair; the cell has\
            [join [lsort -unique [lmap case $cases {::abmis::nldm::pair [dict get $case arc]}]] {, }]"
    }
    return $kept
}

# Template bands and validation points, or one template point. Disable
# groups run at the smallest template load alone, as their NLDM tables do,
# and their sigma repeats along the load axis.
proc ::abmis::response::point_sets {cases template validation point band_ratio} {
    set slews [dict get $template slews]
    set loads [dict get $template loads]
    set size [llength $slews]
    set smallest [lindex $loads 0]
    lassign [::abmis::nldm::split_disable $cases] driven disabled
    if {$point ne {}} {
        if {![string is integer -strict $point] || $point < 0 || $point >= $size * $size} {
            return -code error "abmis: response: template point '$point' is not a whole number from 0 to [expr {$size * $size - 1}]"
        }
        set slew_index [expr {$point / $size}]
        set load_index [expr {$point % $size}]
        set sets {}
        foreach kind [list $driven $disabled] load [list [lindex $loads $load_index] $smallest] {
            if {[llength $kind]} {
                lappend sets [dict create cases $kind slews [list [lindex $slews $slew_index]] loads [list $load] \
                    points [list [list [list template $slew_index $load_index]]]]
            }
        }
        return $sets
    }
    set sets {}
    if {[llength $driven]} {
        foreach band [::abmis::nldm::bands $loads $band_ratio] {
            set points [lmap slew_index [range $size] {
                lmap load_index $band {list template $slew_index $load_index}
            }]
            lappend sets [dict create cases $driven slews $slews loads [lmap index $band {lindex $loads $index}] points $points]
        }
    }
    if {[llength $disabled]} {
        set points [lmap slew_index [range $size] {list [list template $slew_index 0]}]
        lappend sets [dict create cases $disabled slews $slews loads [list $smallest] points $points]
    }
    foreach entry $validation index [range [llength $validation]] {
        set own [lmap case $cases {
            if {[::abmis::nldm::arc_name [dict get $case arc]] ne [dict get $entry arc] || [dict get $case case output] ne [dict get $entry edge]} {
                continue
            }
            set case
        }]
        if {[llength $own] != 1} {
            return -code error "abmis: response: validation point [expr {$index + 1}] names [dict get $entry arc] [dict get $entry edge],\
                which [llength $own] timing groups match"
        }
        set load [expr {[dict get [lindex $own 0] arc timing_type] eq "three_state_disable" ? $smallest : [dict get $entry load]}]
        lappend sets [dict create cases $own slews [list [dict get $entry slew]] loads [list $load] \
            points [list [list [list validation $index]]]]
    }
    return $sets
}

# The first template set of each kind, driven and disabled, for the step check
proc ::abmis::response::check_sets {sets} {
    set chosen {}
    set kinds {}
    foreach point_set $sets {
        if {[lindex [dict get $point_set points] 0 0 0] ne "template"} {
            continue
        }
        set kind [expr {[dict get [lindex [dict get $point_set cases] 0] arc timing_type] eq "three_state_disable"}]
        if {$kind ni $kinds} {
            lappend kinds $kind
            lappend chosen $point_set
        }
    }
    return $chosen
}

proc ::abmis::response::result_file {corner cell {selection {}}} {
    set name $cell
    if {[dict size $selection]} {
        append name .[string map {-> _} [dict get $selection pair]].point[dict get $selection point]
    }
    return [file join $::abmis::root build response $corner $name.tcl]
}

proc ::abmis::response::load_result {corner cell} {
    return [::abmis::nldm::load_stored [result_file $corner $cell] $corner "response of $cell at $corner" "response $cell $corner"]
}

# A selection of a pin pair and a template point runs that pair at that
# point alone and writes a result of its own.
proc ::abmis::response::stage {kit cell corner_name {selection {}}} {
    ::abmis::session::ready ngspice
    set entry [::abmis::config::corner_entry $corner_name]
    if {![dict get $entry sigma]} {
        return -code error "abmis: response: corner $corner_name carries no sigma tables (sigma 0 in config/corners.tcl)"
    }
    set corner [::abmis::config::corner $corner_name]
    set settings [settings]
    set nodes [nodes $settings]
    set steps [steps $settings $corner_name]
    set pair [expr {[dict exists $selection pair] ? [dict get $selection pair] : {}}]
    set point [expr {[dict exists $selection point] ? [dict get $selection point] : {}}]
    if {($pair eq {}) != ($point eq {})} {
        return -code error "abmis: response: a pin pair and a template point go together"
    }
    set spec [::abmis::config::cell $cell]
    set arcs [::abmis::arcs::derive $spec]
    set cases [cases $arcs $pair]
    set nldm [::abmis::nldm::load_result $corner_name $cell]
    set template [template_axes [dict get $nldm slews] [dict get $nldm loads] [dict get $settings template_size]]
    set validation [expr {$pair eq {} ? [point_plan $arcs $template] : {}}]
    set nldm_settings [::abmis::nldm::settings]
    set sets [point_sets $cases $template $validation $point [dict get $nldm_settings load_band_ratio]]
    set supplies [::abmis::config::supplies]
    if {![dict exists $supplies slopes]} {
        return -code error "abmis: [::abmis::config::supplies_file] sets no slopes; run abmis threshold"
    }

    # Device groups and their sigmas
    set groups {}
    foreach group [device_groups $kit $cell] {
        dict set group sigma [device_sigma [dict get $group device] [dict get $group width] [dict get $group length]]
        dict set group n_ut [n_ut [dict get $supplies slopes] [dict get $group device] [dict get $group width] [dict get $group length]]
        lappend groups $group
    }
    set variants [variants $groups $nodes]
    set transistors [dict get [::abmis::kit::cell_netlist $kit $cell] transistors]

    set unit $corner_name/[file rootname [file tail [result_file $corner_name $cell $selection]]]
    set here [::abmis::session::claim response $unit]
    file delete [result_file $corner_name $cell $selection]
    set context [::abmis::nldm::context [::abmis::nldm::load_axes $corner_name $cell] $nldm_settings \
        [::abmis::kit::thresholds $kit] response]
    dict set context prefix $unit
    dict set context seed [::abmis::session::seed response 0]

    # Signs
    set signs [signs $kit $groups $settings response $unit]
    foreach group $groups index [range [llength $groups]] {
        foreach sign $signs {
            if {[same_size $sign [dict get $group device] [dict get $group width] [dict get $group length]]} {
                lset groups $index [dict set group sign [dict get $sign sign]]
            }
        }
    }

    # Curves
    set jobs {}
    foreach point_set $sets index [range [llength $sets]] {
        lappend jobs {*}[jobs [dict get $point_set cases] [dict get $point_set slews] [dict get $point_set loads] \
            [dict get $point_set loads] [dict get $point_set points] $nodes [llength $variants] $transistors $steps points$index]
    }
    set run [run_jobs $kit $cell $corner_name $corner $jobs $cases $variants $context]
    set nominal [nominal_delvto $groups [dict get $run readings]]
    foreach group $groups index [range [llength $groups]] {
        lset groups $index [dict set group nominal_delvto [dict get $nominal [dict get $group name]]]
    }

    # Step check at the first point of each kind
    set check [step_check $kit $cell $corner_name $corner $cases [check_sets $sets] [dict get $run values] $nodes $variants $transistors \
        $steps $settings $context]
    set result [dict create cell $cell corner $corner_name vdd [dict get $corner vdd] template $template groups $groups \
        nodes $nodes signs $signs steps_check $check points [points $cases $template $validation [dict get $run values] $groups $nodes]]
    if {$pair ne {}} {
        dict set result selection $selection
    }
    if {![dict get $check passed]} {
        return -code error -errorcode [list ABMIS CHECKS $result] [format "abmis response: %s %s: %d steps give a %s of %.6g s\
            against %.6g s at %d steps, %.3f%% apart (limit %.2f%%)" $cell $corner_name $steps [dict get $check quantity] \
            [dict get $check value] [dict get $check fine_value] [dict get $check fine_steps] [expr {100 * [dict get $check difference]}] \
            [expr {100 * [dict get $check limit]}]]
    }
    ::abmis::publish [result_file $corner_name $cell $selection] "[list set result $result]\n"
    print_parts $here
    ::abmis::session::print_minutes $here "response $cell $corner_name[expr {$pair eq {} ? {} : " $pair point $point"}]"
    ::abmis::session::complete $here
    return $result
}

# Core-minutes of the sign session, the step check and the curves, retried
# attempts included
proc ::abmis::response::part_minutes {here} {
    set parts [dict create]
    foreach {label pattern} {sign sign "step check" check_* curves points*} {
        set seconds 0.0
        foreach job [glob -nocomplain -directory $here -types d $pattern] {
            foreach record [::abmis::session::job_records $job] {
                set seconds [expr {$seconds + [lindex $record 0]}]
            }
        }
        dict set parts $label [expr {$seconds / 60.0}]
    }
    return $parts
}

proc ::abmis::response::print_parts {here} {
    puts "  core-minutes by part: [join [lmap {label minutes} [part_minutes $here] {format "%s %.2f" $label $minutes}] {, }]"
}

# One nominal delvto a member, the same in every copy
proc ::abmis::response::nominal_delvto {groups readings} {
    set found [dict create]
    foreach {member value} $readings {
        if {[dict exists $found $member] && abs([dict get $found $member] - $value) > 1e-9} {
            return -code error "abmis: response: $member reads a nominal delvto of [dict get $found $member] V in one copy and $value V in another"
        }
        dict set found $member $value
    }
    set nominal [dict create]
    foreach group $groups {
        set values [dict create]
        foreach member [dict get $group members] {
            if {![dict exists $found $member]} {
                return -code error "abmis: response: no copy read back the nominal delvto of $member"
            }
            dict set values $member [dict get $found $member]
        }
        dict set nominal [dict get $group name] $values
    }
    return $nominal
}

# Result points in NLDM order
proc ::abmis::response::points {cases template validation values groups nodes} {
    set size [llength [dict get $template slews]]
    set keys {}
    foreach case $cases case_index [range [llength $cases]] {
        set disable [expr {[dict get $case arc timing_type] eq "three_state_disable"}]
        foreach slew_index [range $size] {
            foreach load_index [range $size] {
                set point [list template $slew_index $load_index]
                if {![dict exists $values [list $case_index $point]] && $disable} {
                    set point [list template $slew_index 0]
                }
                if {[dict exists $values [list $case_index $point]]} {
                    lappend keys [list $case_index $point [lindex [dict get $template slews] $slew_index] \
                        [lindex [dict get $template loads] $load_index] {}]
                }
            }
        }
    }
    foreach entry $validation index [range [llength $validation]] {
        foreach case $cases case_index [range [llength $cases]] {
            if {[::abmis::nldm::arc_name [dict get $case arc]] eq [dict get $entry arc] && [dict get $case case output] eq [dict get $entry edge]} {
                lappend keys [list $case_index [list validation $index] [dict get $entry slew] [dict get $entry load] $entry]
            }
        }
    }
    set points {}
    foreach key $keys {
        lassign $key case_index point slew load entry
        set case [lindex $cases $case_index]
        set disable [expr {[dict get $case arc timing_type] eq "three_state_disable"}]
        set copies [dict get $values [list $case_index $point]]
        lassign [dict get $copies 0] delay transition
        set record [dict create arc [::abmis::nldm::arc_name [dict get $case arc]] timing_type [dict get $case arc timing_type] \
            edge [dict get $case case output] slew $slew load $load role [lindex $point 0] delay $delay]
        if {!$disable} {
            dict set record transition $transition
        }
        if {[lindex $point 0] eq "validation"} {
            dict set record kind [dict get $entry kind]
            dict set record class [dict get $entry class]
        }
        set curves [dict create]
        foreach group $groups group_index [range [llength $groups]] {
            set delays {}
            set transitions {}
            foreach node_index [range [llength $nodes]] {
                lassign [dict get $copies [expr {1 + $group_index * [llength $nodes] + $node_index}]] shifted_delay shifted_transition
                lappend delays $shifted_delay
                lappend transitions $shifted_transition
            }
            dict set curves [dict get $group name] delay $delays
            if {!$disable} {
                dict set curves [dict get $group name] transition $transitions
            }
        }
        dict set record steps $curves
        lappend points $record
    }
    return $points
}
