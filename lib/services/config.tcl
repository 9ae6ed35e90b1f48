namespace eval ::abmis::config {
    namespace export load value path read_values read_result corner_entry corner cell supplies supplies_file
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
