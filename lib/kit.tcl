namespace eval ::abmis::kit {
    namespace export locate section
    variable known {sky130A}
}

# KIT LAYER

# Every file of the kit is checked before anything is written, so a wrong
# kit name or a partial install stops the tool with the path it looked for.
proc ::abmis::kit::locate {{name {}}} {
    variable known
    set settings [::abmis::config::load kit]
    if {$name eq {}} {
        set name [dict get $settings kit]
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        return -code error "abmis: kit $name: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $name]

    set kit [dict create name $name root $root sections [dict get $settings sections]]
    foreach part {models cells lef header} {
        set file [file join $root [dict get $settings $part]]
        if {$name ni $known} {
            return -code error "abmis: unknown kit $name (looked for $file)"
        }
        if {![file readable $file]} {
            return -code error "abmis: kit $name has no $part file (looked for $file)"
        }
        dict set kit $part $file
    }
    return $kit
}

proc ::abmis::kit::section {kit mode} {
    set sections [dict get $kit sections]
    if {![dict exists $sections $mode]} {
        return -code error "abmis: kit [dict get $kit name] has no $mode library section"
    }
    return [dict get $sections $mode]
}
