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

test command-sigma-arguments {sigma wants a cell and a corner} -body {
    abmis_run sigma sky130_fd_sc_hd__einvp_1
} -result {1 {abmis sigma: expected CELL CORNER}}

test command-response-arguments {response wants a cell and a corner, then options only} -body {
    list [abmis_run response sky130_fd_sc_hd__einvp_1] [abmis_run response sky130_fd_sc_hd__einvp_1 tt_025C_0v90 -pair A->Z -point 0 extra]
} -result {{1 {abmis response: expected CELL CORNER [-pair PAIR -point K]}} {1 {abmis response: unexpected extra; expected CELL CORNER [-pair PAIR -point K]}}}

test command-unknown-corner {an unknown corner is named} -body {
    abmis_run nldm sky130_fd_sc_hd__einvp_1 tt_025C_9v99
} -match glob -result {1 {abmis: unknown corner tt_025C_9v99 *}} -constraints kit

test command-unknown {an unknown command is named with the known ones} -body {
    abmis_run treshold
} -result {2 {abmis: unknown command treshold; known: kit, jobs, threshold, truth, pairs, methoda, structures, methodb, report, axes, closing, nldm, response, direct, liberty, merge, paths, mapping, disable, points, sigma, budget}}

# ERRORS

proc failure {script} {
    catch $script message options
    return [list $message $options]
}

test explain-permission {a permission error names its path and what to do} -body {
    lmap message {
        {couldn't open "/project/liberty/tt_025C_1v80/abmis_tt_025C_1v80.lib.partial": permission denied}
        {can't create directory "/project/build/run": permission denied}
        {error deleting "/project/build/threshold/supplies.tcl": permission denied}
    } {
        ::abmis::explain merge $message {-errorcode {POSIX EACCES {permission denied}} -errorinfo {}}
    }
} -result [list \
    {abmis merge: permission denied on /project/liberty/tt_025C_1v80/abmis_tt_025C_1v80.lib.partial; give this user write access to it and to its folder (chmod u+w), or run abmis from a clone this user owns} \
    {abmis merge: permission denied on /project/build/run; give this user write access to it and to its folder (chmod u+w), or run abmis from a clone this user owns} \
    {abmis merge: permission denied on /project/build/threshold/supplies.tcl; give this user write access to it and to its folder (chmod u+w), or run abmis from a clone this user owns}]

test explain-read-only {a read-only file system is named} -body {
    ::abmis::explain nldm {couldn't open "/project/build/nldm/x.tcl.partial": read-only file system} \
        {-errorcode {POSIX EROFS {read-only file system}} -errorinfo {}}
} -result {abmis nldm: /project/build/nldm/x.tcl.partial lies on a read-only file system; run abmis from a clone on a writable one}

test explain-ours {a message of our own passes unchanged} -body {
    lassign [failure {::abmis::config::value seeds nothing}] message options
    ::abmis::explain threshold $message $options
} -match glob -result {abmis: configuration *seeds.tcl sets no nothing}

proc square_root {value} {
    return [expr {sqrt($value)}]
}

test explain-unexpected {an error no check raised names its procedure and carries the trace} -body {
    lassign [failure {square_root -1}] message options
    split [::abmis::explain nldm $message $options] \n
} -match glob -result {{abmis nldm: unexpected error in square_root: domain error: argument not in valid range} {No check of abmis caught the value behind it; report it with this trace:} {domain error: argument not in valid range} *}

# The stage runs as another user where this one is root, since root writes
# through any permission. It cannot create build/run under a build/ that
# only root may write.
test command-permission {a build folder the user cannot write is named with what to do} -setup {
    set clone [makeDirectory clone]
    foreach folder {bin lib config decks} {
        file copy [file join $::abmis::root $folder] $clone
    }
    file mkdir [file join $clone build]
    file attributes [file join $clone build] -permissions 0555
    set user [expr {[exec id -u] == 0 ? {setpriv --reuid=65534 --regid=65534 --clear-groups} : {}}]
} -body {
    set status 0
    try {
        exec {*}$user [info nameofexecutable] [file join $clone bin abmis] threshold 2>@1
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trimright [string map [list "child process exited abnormally" {}] $output]]
} -cleanup {
    file attributes [file join $clone build] -permissions 0755
    removeDirectory clone
} -result [list 1 "abmis threshold: permission denied on [file join [temporaryDirectory] clone build run]; give this user write access to it and to its folder (chmod u+w), or run abmis from a clone this user owns"]

cleanupTests
