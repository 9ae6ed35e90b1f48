source [file join [file dirname [file normalize [info script]]] setup.tcl]

# SET-UP SCRIPT

# Each case runs bin/setup with a folder of stand-in commands first on PATH.
# A stand-in hides a package or a tool, plays root or not, or plays an
# apt-get or pip that fails.
set setup_script [file join [file dirname [file normalize [info script]]] .. .. bin setup]
set real_tclsh [info nameofexecutable]

proc stand_in {folder name body} {
    set file [file join $folder $name]
    ::abmis::write_file $file "#!/bin/sh\n$body\n"
    file attributes $file -permissions 0755
}

# Restore each variable on its own, since unsetting the whole env array
# cuts its link to the process environment.
proc run_setup {part path {environment {}}} {
    global setup_script
    set saved {}
    foreach {name value} [list PATH $path {*}$environment] {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        if {$value eq {}} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        set status 0
        if {[catch {exec $setup_script {*}$part 2>@1} output options]} {
            set errorcode [dict get $options -errorcode]
            set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : $errorcode}]
        }
    } finally {
        dict for {name value} $saved {
            if {[llength $value]} {
                set ::env($name) [lindex $value 0]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    return [list $status [string trim [string map {"child process exited abnormally" {}} $output]]]
}

# A tclsh that fails to load Tclx and loads everything else
proc hide_tclx {folder} {
    global real_tclsh
    stand_in $folder tclsh "script=\$(cat)\ncase \"\$script\" in *Tclx*) exit 1 ;; esac\necho \"\$script\" | exec $real_tclsh \"\$@\""
}

proc play_user {folder id} {
    stand_in $folder id "echo $id"
}

test setup-present {with every package and tool present each part prints nothing, twice} -body {
    set results {}
    foreach part {main test signoff main} {
        lappend results [run_setup $part $env(PATH)]
    }
    set results
} -result {{0 {}} {0 {}} {0 {}} {0 {}}}

test setup-usage {an unknown part prints the usage} -body {
    run_setup lunch $env(PATH)
} -result {2 {usage: bin/setup main|test|signoff}}

test setup-hidden-user {a hidden Tclx stops a user who is not root with the apt-get line to run} -setup {
    set folder [makeDirectory fakes]
    hide_tclx $folder
    play_user $folder 1000
} -body {
    run_setup main $folder:$env(PATH)
} -cleanup {
    removeDirectory fakes
} -result {1 {abmis setup: missing Debian packages: tclx8.4; run as root: apt-get install -y tclx8.4}}

# The real tclsh reads the probe and fails to find the package itself. A
# tclsh reading its script from its input exits 0 after an error, so a probe
# that only runs package require would find every package present.
test setup-absent-package {a package the real tclsh cannot find is reported missing} -setup {
    set folder [makeDirectory fakes]
    stand_in $folder tclsh "sed s/Tclx/abmis_absent_package/ | exec $real_tclsh \"\$@\""
    play_user $folder 1000
} -body {
    run_setup main $folder:$env(PATH)
} -cleanup {
    removeDirectory fakes
} -result {1 {abmis setup: missing Debian packages: tclx8.4; run as root: apt-get install -y tclx8.4}}

test setup-hidden-root-fails {as root, an apt-get that fails stops the command with its own message} -setup {
    set folder [makeDirectory fakes]
    hide_tclx $folder
    play_user $folder 0
    stand_in $folder apt-get {case "$1" in update) exit 0 ;; esac; echo "E: Unable to locate package tclx8.4"; exit 100}
} -body {
    run_setup main $folder:$env(PATH)
} -cleanup {
    removeDirectory fakes
} -result {1 {abmis setup: installing Debian packages tclx8.4
E: Unable to locate package tclx8.4
abmis setup: apt-get could not install tclx8.4; install them by hand and run again}}

test setup-hidden-root-still {as root, an apt-get that succeeds but leaves the package hidden fails} -setup {
    set folder [makeDirectory fakes]
    hide_tclx $folder
    play_user $folder 0
    stand_in $folder apt-get {exit 0}
} -body {
    run_setup main $folder:$env(PATH)
} -cleanup {
    removeDirectory fakes
} -result {1 {abmis setup: installing Debian packages tclx8.4
abmis setup: apt-get ran, but tclx8.4 still cannot be found; install them by hand and run again}}

test setup-hidden-root-installs {as root, an apt-get that brings the package in passes, and the next run prints nothing} -setup {
    set folder [makeDirectory fakes]
    set marker [file join $folder installed]
    stand_in $folder tclsh "script=\$(cat)\nif \[ ! -e $marker \]; then case \"\$script\" in *Tclx*) exit 1 ;; esac; fi\necho \"\$script\" | exec $real_tclsh \"\$@\""
    play_user $folder 0
    stand_in $folder apt-get "case \"\$1\" in install) touch $marker ;; esac; exit 0"
} -body {
    list [run_setup main $folder:$env(PATH)] [run_setup main $folder:$env(PATH)]
} -cleanup {
    removeDirectory fakes
} -result {{0 {abmis setup: installing Debian packages tclx8.4}} {0 {}}}

# A python3 that lacks scipy until pip has run
proc python_stand_in {folder pip} {
    set marker [file join $folder installed]
    stand_in $folder python3 [string map [list MARKER $marker PIP $pip] {
case "$*" in
    *"version('scipy')"*) [ -e MARKER ] && echo 1.17.1 && exit 0; exit 1 ;;
    *"version('numpy')"*) echo 2.4.6 ;;
    *"version('pytest')"*) echo 9.2.0 ;;
    "-m pip --version") echo "pip 23.2.1" ;;
    "-m pip install"*) PIP ;;
    *) exit 1 ;;
esac}]
}

test setup-python-installs {a missing scipy is installed at its pinned version for python3, and the next run prints nothing} -setup {
    set folder [makeDirectory fakes]
    python_stand_in $folder "touch [file join $folder installed]"
} -body {
    set first [run_setup test $folder:$env(PATH)]
    set second [run_setup test $folder:$env(PATH)]
    list [lindex $first 0] [string match "abmis setup: installing scipy==1.17.1 for */python3" [lindex $first 1]] $second
} -cleanup {
    removeDirectory fakes
} -result {0 1 {0 {}}}

test setup-python-fails {a pip that fails stops the tests' set-up with its own message} -setup {
    set folder [makeDirectory fakes]
    python_stand_in $folder {echo "ERROR: No matching distribution found for scipy==1.17.1"; exit 1}
} -body {
    lassign [run_setup test $folder:$env(PATH)] status output
    list $status [lrange [split $output \n] 1 end]
} -cleanup {
    removeDirectory fakes
} -match glob -result {1 {{ERROR: No matching distribution found for scipy==1.17.1} {abmis setup: pip could not install scipy==1.17.1 for */python3; install them by hand and run again}}}

test setup-python-version {a numpy at another version counts as missing} -setup {
    set folder [makeDirectory fakes]
    python_stand_in $folder {exit 1}
    ::abmis::write_file [file join $folder installed] {}
    set text [::abmis::read_file [file join $folder python3]]
    ::abmis::write_file [file join $folder python3] [string map {"echo 2.4.6" "echo 2.4.5"} $text]
} -body {
    lassign [run_setup test $folder:$env(PATH)] status output
    list $status [lindex [split $output \n] 0]
} -cleanup {
    removeDirectory fakes
} -match glob -result {1 {abmis setup: installing numpy==2.4.6 for */python3}}

# TOOLS AND KIT

test setup-no-ngspice {a PATH without ngspice stops the main job's set-up with the tool named} -setup {
    set folder [makeDirectory fakes]
    set kept {}
    foreach entry [split $env(PATH) :] {
        if {![file executable [file join $entry ngspice]]} {
            lappend kept $entry
        }
    }
} -body {
    run_setup main [join [list $folder {*}$kept] :]
} -cleanup {
    removeDirectory fakes
} -result {1 {abmis setup: ngspice is not on PATH; install ngspice 45 or add its folder to PATH}}

test setup-no-kit {an unset PDK_ROOT, or one without sky130A, stops the set-up} -setup {
    set empty [makeDirectory emptykit]
} -body {
    list [run_setup main $env(PATH) {PDK_ROOT {}}] [run_setup main $env(PATH) [list PDK_ROOT $empty]]
} -cleanup {
    removeDirectory emptykit
} -match glob -result {{1 {abmis setup: PDK_ROOT is not set; set it to the folder that holds the sky130A kit}} {1 {abmis setup: PDK_ROOT is */emptykit, which holds no sky130A; set it to the folder that holds the sky130A kit}}}

test setup-no-signoff {a PATH without signoff stops the signoff set-up} -setup {
    set folder [makeDirectory fakes]
    set kept {}
    foreach entry [split $env(PATH) :] {
        if {![file executable [file join $entry signoff]]} {
            lappend kept $entry
        }
    }
} -body {
    run_setup signoff [join [list $folder {*}$kept] :]
} -cleanup {
    removeDirectory fakes
} -result {1 {abmis setup: signoff is not on PATH; it comes with the machine, so add its folder to PATH}}

cleanupTests
