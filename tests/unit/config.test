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

cleanupTests
