source [file join [file dirname [file normalize [info script]]] setup.tcl]

# KIT LOCATION

proc save_pdk_root {} {
    global env saved_root
    set saved_root [expr {[info exists env(PDK_ROOT)] ? [list $env(PDK_ROOT)] : {}}]
}

proc restore_pdk_root {} {
    global env saved_root
    if {[llength $saved_root]} {
        set env(PDK_ROOT) [lindex $saved_root 0]
    } else {
        unset -nocomplain env(PDK_ROOT)
    }
}

test locate-unknown {an unknown kit fails naming the path looked for} -setup {
    save_pdk_root
    set env(PDK_ROOT) [makeDirectory kits]
} -body {
    ::abmis::kit::locate nokit
} -cleanup {
    restore_pdk_root
    removeDirectory kits
} -returnCodes error -match glob -result "*unknown kit nokit (looked for [file join [temporaryDirectory] kits nokit]/*)"

test locate-partial {a kit folder without models fails naming the models file} -setup {
    save_pdk_root
    set env(PDK_ROOT) [makeDirectory kits]
} -body {
    ::abmis::kit::locate sky130A
} -cleanup {
    restore_pdk_root
    removeDirectory kits
} -returnCodes error -match glob \
    -result "*kit sky130A has no models file (looked for [file join [temporaryDirectory] kits sky130A libs.tech combined sky130.lib.spice])"

test locate-unset {an unset PDK_ROOT fails} -setup {
    save_pdk_root
    unset -nocomplain env(PDK_ROOT)
} -body {
    ::abmis::kit::locate sky130A
} -cleanup {
    restore_pdk_root
} -returnCodes error -match glob -result "*kit sky130A: PDK_ROOT is not set"

test locate-installed {the installed kit gives every file} -constraints kit -body {
    set kit [::abmis::kit::locate]
    list [dict get $kit name] [expr {[dict get $kit root] eq [file join $env(PDK_ROOT) sky130A]}] \
        [lmap part {models cells lef header} {file readable [dict get $kit $part]}]
} -result {sky130A 1 {1 1 1 1}}

# LIBRARY SECTIONS

set kit [dict create name sky130A sections [::abmis::config::value kit sections]]

test section-modes {nominal and statistical map to their sections} -body {
    list [::abmis::kit::section $kit nominal] [::abmis::kit::section $kit statistical]
} -result {tt tt_mm}

test section-unknown {an unknown mode fails} -body {
    ::abmis::kit::section $kit corner
} -returnCodes error -match glob -result "*kit sky130A has no corner library section"


# MODEL CARDS OF A SECTION

proc models_file {text} {
    set file [makeFile $text models.spice]
    return [dict create name sky130A models $file sections {nominal tt statistical tt_mm}]
}

set section_text {* models
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.endl tt
.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm
}

test model-lines-switch {tt and tt_mm keep their own mismatch switch and drop other models} -body {
    set kit [models_file $section_text]
    set nominal [::abmis::kit::model_lines $kit nominal]
    set statistical [::abmis::kit::model_lines $kit statistical]
    list [lindex [split $nominal \n] 0] [lindex [split $statistical \n] 0] \
        [regexp {models_bjt} $nominal] [llength [regexp -all -inline {\.include} $nominal]]
} -cleanup {
    removeFile models.spice
} -result {{.param MC_MM_SWITCH=0} {.param MC_MM_SWITCH=1} 0 3}

test model-lines-missing-section {a file without the section fails} -body {
    ::abmis::kit::model_lines [models_file [string map {tt_mm tt_other} $section_text]] statistical
} -cleanup {
    removeFile models.spice
} -returnCodes error -match glob -result {*has no section tt_mm in *}

test model-lines-missing-fet {a section without the FET models fails} -body {
    ::abmis::kit::model_lines [models_file [string map {models_fet models_other} $section_text]] nominal
} -cleanup {
    removeFile models.spice
} -returnCodes error -match glob -result {*includes no continuous/models_fet.spice}

test model-lines-nested {a section that calls another section fails} -body {
    ::abmis::kit::model_lines [models_file [string map {{.param MC_MM_SWITCH=0} {.lib other.spice tt}} $section_text]] nominal
} -cleanup {
    removeFile models.spice
} -returnCodes error -match glob -result {*calls another section*}

test model-lines-kit {the kit's own tt section loads parameters, globals and FETs} -constraints kit -body {
    set lines [::abmis::kit::model_lines [::abmis::kit::locate] nominal]
    list [llength [regexp -all -inline {\.include} $lines]] [regexp {MC_MM_SWITCH=0} $lines]
} -result {5 1}

cleanupTests
