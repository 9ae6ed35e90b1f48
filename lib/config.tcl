namespace eval ::abmis::config {
    namespace export load value path read_values
}

# CONFIGURATION FILES

proc ::abmis::config::path {name} {
    return [file join $::abmis::root config $name.tcl]
}

# Each file under config/ is a Tcl script of plain set commands.
proc ::abmis::config::load {name} {
    set file [path $name]
    if {![file readable $file]} {
        return -code error "abmis: no configuration $name (looked for $file)"
    }
    return [read_values $file "configuration $file"]
}

# Runs a file of set commands in a safe interpreter, so that it can state
# values but never act, and returns the variables that it set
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

proc ::abmis::config::value {name key} {
    set values [load $name]
    if {![dict exists $values $key]} {
        return -code error "abmis: configuration [path $name] sets no $key"
    }
    return [dict get $values $key]
}
