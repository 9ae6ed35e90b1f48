source [file join [file dirname [file normalize [info script]]] setup.tcl]

# CONFIGURATION FILES

# Each test points the package root at a scratch folder holding its own
# config/ and puts the real root back afterwards.
set project $::abmis::root

proc scratch_root {name text} {
    set ::abmis::root [makeDirectory root]
    file mkdir [file join $::abmis::root config]
    makeFile $text [file join root config $name.tcl]
}

proc restore_package_root {} {
    set ::abmis::root $::project
    removeDirectory root
}

test load-missing {a missing configuration fails naming its path} -body {
    ::abmis::config::load nothing
} -returnCodes error -match glob -result "*no configuration nothing (looked for [file join $project config nothing.tcl])"

test load-values {a configuration gives the values it sets} -setup {
    scratch_root plain "set step 0.05\nset names {a b}"
} -body {
    set values [::abmis::config::load plain]
    list [dict get $values step] [dict get $values names] [dict size $values]
} -cleanup {
    restore_package_root
} -result {0.05 {a b} 2}

test load-exec {a configuration cannot run a program} -setup {
    scratch_root listing "set files \[exec ls\]"
} -body {
    ::abmis::config::load listing
} -cleanup {
    restore_package_root
} -returnCodes error -match glob -result "*listing.tcl: invalid command name \"exec\""

test load-open {a configuration cannot open a file} -setup {
    scratch_root reader "set channel \[open settings.txt\]"
} -body {
    ::abmis::config::load reader
} -cleanup {
    restore_package_root
} -returnCodes error -match glob -result "*reader.tcl: invalid command name \"open\""

test value-missing {a key the file does not set fails} -body {
    ::abmis::config::value seeds nothing
} -returnCodes error -match glob -result "*seeds.tcl sets no nothing"

# SETTINGS CHECK

# Each case sets one setting of a file's values just past its limit, where
# the check must fail naming the setting and its file, and just inside,
# where it must pass. Ranges are tried at both ends. A value just inside
# also meets the other settings' rules, so study_pairs and samples stay at
# least jackknife_groups and least_inside, and limit half the three-state
# bound.
set cases {
    cells {disable_check width} 0 1e-3
    cells {disable_check length} 0 1e-3
    cells {disable_check limit} 0 1e-3
    corners {corners tt_025C_0v90 vdd} 0 1e-3
    corners {corners tt_025C_1v80 temperature} warm -40
    devices {cell_devices nfet_01v8 sizes} {{0.42 0}} {{0.42 1e-3}}
    devices {cell_devices pfet_01v8_hvt sizes} {{0.42}} {{0.42 0.15}}
    devices {threshold vds} 0 1e-3
    devices {threshold current_per_square} 0 1e-12
    devices {threshold sweep_step} 0 1e-6
    devices {threshold sweep_stop} 0 0.002
    devices {threshold sweep_step} 1.8 1.79
    devices {supplies near_round} 0 1e-3
    devices {supplies sub_share} 0 1e-3
    devices {supplies sub_share} 1 0.999
    devices {supplies sub_round} 0 1e-3
    devices {device_set nfet_01v8 rating} 0 0.1
    devices {device_set nfet_01v8_lvt sizes} {{0 0.15}} {{1e-3 0.15}}
    methoda study_pairs 1 10
    methoda cell_pairs 1 2
    methoda session_pairs 0 1
    methoda session_pairs 301 300
    methoda gate_step 0 1e-4
    methoda {biases 1.8} {{vds 0 vsb 0}} {{vds 1e-3 vsb 0}}
    methoda {biases 5.0} {{vds 2.5 vsb -1e-3}} {{vds 2.5 vsb 0}}
    methoda reference_current 0 1e-15
    methoda kappa_step 0 1e-4
    methoda leakage_share 0 0.01
    methoda leakage_share 1 0.99
    methoda jackknife_groups 1 2
    methoda jackknife_groups 201 200
    methoda truth_level 0 0.5
    methoda truth_level 1 0.9999
    methoda gm_id_limit 0 1e-3
    methoda {paper corner_low} 0 1e-9
    methoda {paper corner_high} 0 0.2e-6
    methoda {paper corner_low} 2e-6 1.9e-6
    methoda {paper body_ratio} 0 0.1
    methoda {paper area_slope} steep -0.5
    methodb {partner_sizes pfet_g5v0d10v5} {{0.42 0}} {{0.42 0.5}}
    methodb {isolating B1 n} {3.0 0} {3.0 1e-3}
    methodb {isolating B4 p} 4.0 {4.0 5.0}
    methodb partner_share 0 0.01
    methodb partner_share 1 0.99
    methodb samples 1 20
    methodb session_structures 0 1
    methodb session_structures 151 150
    methodb {supply_steps 1.8} 0 1e-3
    methodb {input_steps 5.0} 0 1e-3
    methodb {report_steps 1.8} 0 0.01
    methodb rail_share 0 0.01
    methodb rail_share 0.5 0.49
    methodb central_share 0 0.01
    methodb central_share 0.5 0.49
    methodb clip_limit 0 0.01
    methodb clip_limit 1 0.99
    methodb least_inside 0 1
    methodb least_inside 201 200
    methodb weight_step 0 1e-4
    methodb beta_overdrive 0 1e-3
    methodb finding_level 0 1e-3
    methodb gain_limit 0 1e-3
    methodb half_normal_limit 0 1e-3
    methodb mean_level 0 0.5
    methodb mean_level 1 0.999
    nldm points 1 2
    nldm slew_low 0 0.01
    nldm slew_high 0 0.2
    nldm slew_low 10.0 9.9
    nldm load_low -1e-15 1e-18
    nldm load_low 0 1e-18
    nldm load_transition 1 1.01
    nldm far_fanout 4 5
    nldm {steps tt_025C_0v60} 0 1
    nldm {cell_steps tt_025C_0v90 sky130_fd_sc_hd__a21oi_2} 0 1
    nldm step_check_factor 1 2
    nldm step_check_limit 0 1e-4
    nldm edge_steps 0 1
    nldm between_limit 0 1e-3
    nldm between_limit_s 0 1e-15
    nldm between_rounds -1 0
    nldm disable_rounds -1 0
    nldm disable_ramp_runs -1 0
    nldm disable_swing 0 0.01
    nldm disable_swing 1 0.99
    nldm disable_drive_ratio 1 1.01
    nldm enable_pull_transitions 0 0.1
    nldm disable_settle 0 0.01
    nldm settle_transitions 0 0.1
    nldm {settle_cells sky130_fd_sc_hd__fa_1} 0 0.1
    nldm window_retries -1 0
    nldm {chain_window tt_025C_0v60} 0 1e-12
    nldm chain_retries -1 0
    nldm load_band_ratio 1 1.01
    nldm closing_rounds 0 1
    nldm closing_tolerance 0 1e-4
    nldm closing_headroom -1e-3 0
    nldm {limits max_transition} 0 1e-12
    paths {chains mixed stages} {{cell sky130_fd_sc_hd__nand3_1 pin A output Y ties {B 1 C 1} load -1e-18 wire 0}}
        {{cell sky130_fd_sc_hd__nand3_1 pin A output Y ties {B 1 C 1} load 0 wire 0}}
    paths {chains adder stages} {{cell sky130_fd_sc_hd__fa_1 pin A output SUM ties {B 0 CIN 0} load 0 wire -1e-18}}
        {{cell sky130_fd_sc_hd__fa_1 pin A output SUM ties {B 0 CIN 0} load 0 wire 0}}
    paths {input_transition tt_025C_0v90} 0 1e-12
    paths limit 0 0.09
    paths {three_state_bound limit} 0 1e-3
    paths {three_state_bound limit} 0.2001 0.2
    paths steps 0 1
    seeds base -1 0
    seeds stride 0 1
    seeds {offsets nldm} -1 0
    sigma nodes {-2.857 x 1.3556 2.857} {-2.857 -1.3556 1.3556 2.857}
    sigma template_size 1 2
    sigma {steps tt_025C_0v90} 0 1
    sigma step_check_factor 1 2
    sigma step_check_limit 0 1e-4
    sigma sign_step 0 1e-4
    sigma draws 1 2
    sigma sampling_seed -1 0
    sigma curvature_limit 0 1e-3
    sigma copies 1 2
    sigma gate_level 0 0.5
    sigma gate_level 1 0.999
    truth study_instances 1 2
    truth cell_instances 1 2
    truth session_instances 0 1
    truth session_instances 601 600
    truth {partners pfet_g5v0d10v5 rating} 0 1e-3
    truth {partners pfet_g5v0d10v5 sizes} {{0.42 0}} {{0.42 1e-3}}
    truth interval_level 0 0.5
    truth interval_level 1 0.99
}

test settings-committed {every committed configuration passes the check} -body {
    ::abmis::config::check_all
} -result {}

set index 0
foreach {name path bad good} $cases {
    incr index
    test settings-$name-$index "config/$name.tcl: [join $path] '$bad' fails and '$good' passes" -body {
        set values [::abmis::config::load $name]
        dict set values {*}$path $bad
        set failed [catch {::abmis::config::check $name $values} message]
        dict set values {*}$path $good
        list $failed [string match "abmis: config/$name.tcl sets [join $path]* to '*'; it must be *" $message] \
            [catch {::abmis::config::check $name $values}]
    } -result {1 1 0}
}
unset index name path bad good

test settings-missing {a setting the file lacks is named} -body {
    ::abmis::config::check nldm [dict remove [::abmis::config::load nldm] steps]
} -returnCodes error -result {abmis: config/nldm.tcl sets no steps}

test settings-not-a-dictionary {a nested setting that is no list of names and values fails} -body {
    ::abmis::config::check devices [dict replace [::abmis::config::load devices] threshold {vds}]
} -returnCodes error -result {abmis: config/devices.tcl sets threshold to 'vds', which is no list of names and values}

test settings-optional {the three-state bound may be left out, and its rules with it} -body {
    dict size [::abmis::config::check paths [dict remove [::abmis::config::load paths] three_state_bound]]
} -result 4

test settings-infinite {nan and inf are refused as numbers} -body {
    lmap value {nan inf -Inf} {
        catch {::abmis::config::check nldm [dict replace [::abmis::config::load nldm] slew_high $value]}
    }
} -result {1 1 1}

cleanupTests
