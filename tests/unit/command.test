source [file join [file dirname [file normalize [info script]]] setup.tcl]

# COMMAND LINE

set command [file join [file dirname [file normalize [info script]]] .. .. bin abmis]

proc abmis_run {args} {
    global command
    set status 0
    try {
        set output [exec [info nameofexecutable] $command {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        set output [string trimright [string map [list "child process exited abnormally" {}] $output]]
    }
    return [list $status $output]
}

test command-usage {no command prints the usage and exits 2} -body {
    abmis_run
} -match glob -result {2 {usage: abmis COMMAND*}}

test command-unknown-option {an unknown option names itself} -body {
    abmis_run kit -colour red
} -match glob -result {1 {abmis kit: unknown or incomplete option -colour}}

test command-nokit {a kit named nokit stops with the path looked for} -body {
    abmis_run kit -kit nokit
} -match glob -result "1 {abmis: unknown kit nokit (looked for $env(PDK_ROOT)/nokit/*)}" -constraints kit

# A stage whose kit files are missing stops before its run folder is made.
test command-missing-kit-no-deck {a kit without files writes no deck} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [makeDirectory emptykit]
    set folder [::abmis::session::folder threshold nominal]
    set before [expr {[file exists $folder/deck.sp] ? [file mtime $folder/deck.sp] : {}}]
} -body {
    lassign [abmis_run threshold] status output
    set after [expr {[file exists $folder/deck.sp] ? [file mtime $folder/deck.sp] : {}}]
    list $status [string match "*has no models file (looked for *emptykit/sky130A/*)" $output] [expr {$before eq $after}]
} -cleanup {
    set env(PDK_ROOT) $saved
    removeDirectory emptykit
} -result {1 1 1}

test command-nldm-arguments {nldm wants a cell and a corner} -body {
    abmis_run nldm sky130_fd_sc_hd__einvp_1
} -result {1 {abmis nldm: expected CELL CORNER}}

test command-unknown-corner {an unknown corner is named} -body {
    abmis_run nldm sky130_fd_sc_hd__einvp_1 tt_025C_9v99
} -match glob -result {1 {abmis: unknown corner tt_025C_9v99 *}} -constraints kit

cleanupTests
