namespace eval ::abmis::config {
    namespace export load value path read_values read_result corner_entry corner cell supplies supplies_file \
        check check_all
}

# CONFIGURATION FILES

proc ::abmis::config::path {name} {
    return [file join $::abmis::root config $name.tcl]
}

# Load by name
proc ::abmis::config::load {name} {
    set file [path $name]
    if {![file readable $file]} {
        return -code error "abmis: no configuration $name (looked for $file)"
    }
    return [read_values $file "configuration $file"]
}

# Read in a safe interpreter, so a configuration file can set values but
# never act.
proc ::abmis::config::read_values {file label} {
    set text [::abmis::read_file $file]

    set reader [interp create -safe]
    try {
        set before [$reader eval {info vars}]
        $reader eval $text
        set values [dict create]
        foreach variable [$reader eval {info vars}] {
            if {$variable in $before} {
                continue
            }
            dict set values $variable [$reader eval [list set $variable]]
        }
    } on error message {
        return -code error "abmis: $label: $message"
    } finally {
        interp delete $reader
    }
    return $values
}

# A stage's stored result
proc ::abmis::config::read_result {file name what command} {
    if {![file readable $file]} {
        return -code error "abmis: no $what (looked for $file); run abmis $command"
    }
    set values [read_values $file $file]
    if {![dict exists $values $name]} {
        return -code error "abmis: $file sets no $name"
    }
    return [dict get $values $name]
}

proc ::abmis::config::value {name key} {
    set values [load $name]
    if {![dict exists $values $key]} {
        return -code error "abmis: configuration [path $name] sets no $key"
    }
    return [dict get $values $key]
}

# CORNERS AND CELLS

proc ::abmis::config::corner_entry {name} {
    set corners [value corners corners]
    if {![dict exists $corners $name]} {
        return -code error "abmis: unknown corner $name (config/corners.tcl has [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# Corner with measured supply
proc ::abmis::config::corner {name} {
    set corner [corner_entry $name]
    set role [dict get $corner role]
    if {$role in {near_threshold sub_threshold}} {
        set measured [supplies]
        set supply [dict get $measured [expr {$role eq "near_threshold" ? "near" : "sub"}]]
        if {abs($supply - [dict get $corner vdd]) > 1e-6} {
            return -code error "abmis: corner $name has vdd [dict get $corner vdd], the threshold stage measured $supply"
        }
        dict set corner vdd $supply
    }
    return $corner
}

proc ::abmis::config::cell {name} {
    set cells [value cells cells]
    if {![dict exists $cells $name]} {
        return -code error "abmis: unknown cell $name (config/cells.tcl has [dict keys $cells])"
    }
    return [dict get $cells $name]
}

# MEASURED SUPPLIES

proc ::abmis::config::supplies_file {} {
    return [file join $::abmis::root build threshold supplies.tcl]
}

proc ::abmis::config::supplies {} {
    set file [supplies_file]
    if {![file readable $file]} {
        return -code error "abmis: no measured supplies (looked for $file); run abmis threshold"
    }
    set values [read_values $file $file]
    foreach name {thresholds near sub} {
        if {![dict exists $values $name]} {
            return -code error "abmis: $file sets no $name"
        }
    }
    return $values
}

# SETTINGS CHECK

# Every numeric setting a stage reads, by file. A path steps into a value
# by name, * takes every name at its level and # every item of a list.
namespace eval ::abmis::config {
    variable rules {
        cells {
            {disable_check width} {above 0}
            {disable_check length} {above 0}
            {disable_check limit} {above 0}
        }
        corners {
            {corners * vdd} {above 0}
            {corners * temperature} {number}
        }
        devices {
            {cell_devices * sizes #} {size}
            {threshold vds} {above 0}
            {threshold current_per_square} {above 0}
            {threshold sweep_step} {above 0}
            {threshold sweep_stop} {above 0}
            {threshold sweep_step} {below {threshold sweep_stop}}
            {supplies near_round} {above 0}
            {supplies sub_share} {inside 0 1}
            {supplies sub_round} {above 0}
            {device_set * rating} {above 0}
            {device_set * sizes #} {size}
        }
        kit {}
        methoda {
            study_pairs {whole 2}
            cell_pairs {whole 2}
            session_pairs {whole 1 300}
            gate_step {above 0}
            {biases * # vds} {above 0}
            {biases * # vsb} {from 0}
            reference_current {above 0}
            kappa_step {above 0}
            leakage_share {inside 0 1}
            jackknife_groups {whole 2}
            jackknife_groups {most study_pairs}
            truth_level {inside 0 1}
            gm_id_limit {above 0}
            {paper corner_low} {above 0}
            {paper corner_high} {above 0}
            {paper corner_low} {below {paper corner_high}}
            {paper body_ratio} {above 0}
            {paper area_slope} {number}
        }
        methodb {
            {partner_sizes * #} {size}
            {isolating * n} {size}
            {isolating * p} {size}
            partner_share {inside 0 1}
            samples {whole 2}
            session_structures {whole 1 150}
            {supply_steps *} {above 0}
            {input_steps *} {above 0}
            {report_steps *} {above 0}
            rail_share {inside 0 0.5}
            central_share {inside 0 0.5}
            clip_limit {inside 0 1}
            least_inside {whole 1}
            least_inside {most samples}
            weight_step {above 0}
            beta_overdrive {above 0}
            finding_level {above 0}
            gain_limit {above 0}
            half_normal_limit {above 0}
            mean_level {inside 0 1}
        }
        nldm {
            points {whole 2}
            slew_low {above 0}
            slew_high {above 0}
            slew_low {below slew_high}
            load_low {above 0}
            load_transition {above 1}
            far_fanout {whole 5}
            {steps *} {whole 1}
            {cell_steps * *} {whole 1}
            step_check_factor {whole 2}
            step_check_limit {above 0}
            edge_steps {whole 1}
            between_limit {above 0}
            between_limit_s {above 0}
            between_rounds {whole 0}
            disable_rounds {whole 0}
            disable_ramp_runs {whole 0}
            disable_swing {inside 0 1}
            disable_drive_ratio {above 1}
            enable_pull_transitions {above 0}
            disable_settle {above 0}
            disable_reltol {inside 0 1}
            disable_abstol {above 0}
            settle_transitions {above 0}
            {settle_cells *} {above 0}
            window_retries {whole 0}
            {chain_window *} {above 0}
            chain_retries {whole 0}
            load_band_ratio {above 1}
            closing_rounds {whole 1}
            closing_tolerance {above 0}
            closing_headroom {from 0}
            {limits max_transition} {above 0}
        }
        paths {
            {chains * stages # load} {from 0}
            {chains * stages # wire} {from 0}
            {input_transition *} {above 0}
            limit {above 0}
            {three_state_bound limit} {above 0}
            {three_state_bound limit} {most limit 2}
            steps {whole 1}
        }
        seeds {
            base {whole 0}
            stride {whole 1}
            {offsets *} {whole 0}
        }
        sigma {
            {nodes #} {number}
            template_size {whole 2}
            {steps *} {whole 1}
            step_check_factor {whole 2}
            step_check_limit {above 0}
            sign_step {above 0}
            draws {whole 2}
            sampling_seed {whole 0}
            curvature_limit {above 0}
            copies {whole 2}
            gate_level {inside 0 1}
        }
        truth {
            study_instances {whole 2}
            cell_instances {whole 2}
            session_instances {whole 1 600}
            {partners * rating} {above 0}
            {partners * sizes #} {size}
            interval_level {inside 0 1}
        }
    }

    # Settings a file may leave out, with every rule below them
    variable optional {paths three_state_bound}
}

# Check every configuration file
proc ::abmis::config::check_all {} {
    variable rules
    foreach name [dict keys $rules] {
        check $name
    }
}

# Check one configuration, read from its file unless given
proc ::abmis::config::check {name {values {}}} {
    variable rules
    variable optional
    if {$values eq {}} {
        set values [load $name]
    }
    set file config/$name.tcl
    foreach {path rule} [dict get $rules $name] {
        set top [lindex $path 0]
        if {![dict exists $values $top] && [dict exists $optional $name] && $top in [dict get $optional $name]} {
            continue
        }
        foreach {label value} [settings_at $file $values $path {}] {
            set problem [judge $values $value $rule]
            if {$problem ne {}} {
                return -code error "abmis: $file sets $label to '$value'; it must be $problem"
            }
        }
    }
    return $values
}

# Name and value of every setting a path reaches
proc ::abmis::config::settings_at {file value path label} {
    if {![llength $path]} {
        return [list $label $value]
    }
    set rest [lassign $path step]
    set found {}
    switch -- $step {
        * {
            if {[catch {dict keys $value} keys]} {
                return -code error "abmis: $file sets $label to '$value', which is no list of names and values"
            }
            foreach key $keys {
                lappend found {*}[settings_at $file [dict get $value $key] $rest [string trim "$label $key"]]
            }
        }
        # {
            if {[catch {llength $value} count]} {
                return -code error "abmis: $file sets $label to '$value', which is no list"
            }
            foreach item $value index [::abmis::range $count] {
                lappend found {*}[settings_at $file $item $rest "$label item [expr {$index + 1}]"]
            }
        }
        default {
            set next [string trim "$label $step"]
            if {[catch {dict size $value}]} {
                return -code error "abmis: $file sets $label to '$value', which is no list of names and values"
            }
            if {![dict exists $value $step]} {
                return -code error "abmis: $file sets no $next"
            }
            lappend found {*}[settings_at $file [dict get $value $step] $rest $next]
        }
    }
    return $found
}

# What a value must be, or nothing when it is
proc ::abmis::config::judge {values value rule} {
    set arguments [lassign $rule kind]
    set number [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
    switch -- $kind {
        number {
            if {!$number} {
                return "a number"
            }
        }
        above {
            if {!$number || $value <= [lindex $arguments 0]} {
                return "a number above [lindex $arguments 0]"
            }
        }
        from {
            if {!$number || $value < [lindex $arguments 0]} {
                return "a number of at least [lindex $arguments 0]"
            }
        }
        inside {
            lassign $arguments low high
            if {!$number || $value <= $low || $value >= $high} {
                return "a number between $low and $high, both ends excluded"
            }
        }
        whole {
            lassign $arguments least most
            set text [expr {$most eq {} ? "a whole number of at least $least" : "a whole number from $least to $most"}]
            if {![string is entier -strict $value] || $value < $least || ($most ne {} && $value > $most)} {
                return $text
            }
        }
        size {
            if {[catch {llength $value} count] || $count != 2} {
                return "a width and a length in um, each above 0"
            }
            foreach part $value {
                if {[judge $values $part {above 0}] ne {}} {
                    return "a width and a length in um, each above 0"
                }
            }
        }
        below - most {
            lassign $arguments other factor
            if {$factor eq {}} {
                set factor 1
            }
            set limit [dict get $values {*}$other]
            if {[judge $values $limit number] ne {}} {
                return "a number, with $other a number too"
            }
            set bound [expr {$factor * $limit}]
            if {!$number || ($kind eq "below" && $value >= $bound) || ($kind eq "most" && $value > $bound)} {
                set times [expr {$factor == 1 ? "" : "$factor times "}]
                return [expr {$kind eq "below" ? "a number below $times$other ($limit)" : "a number of at most $times$other ($limit)"}]
            }
        }
        default {
            return -code error "abmis: settings check: unknown rule $kind"
        }
    }
    return {}
}
