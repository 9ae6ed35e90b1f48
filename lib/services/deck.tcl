namespace eval ::abmis::deck {
    namespace export template fill header inner
}

# DECK TEMPLATES

proc ::abmis::deck::template {name} {
    set file [file join $::abmis::root decks $name.sp]
    if {![file readable $file]} {
        return -code error "abmis: no deck template $name (looked for $file)"
    }
    return [::abmis::read_file $file]
}

# Refuse a {{name}} field left unfilled, so a deck never reaches ngspice
# with a hole in it.
proc ::abmis::deck::fill {name fields} {
    set mapping {}
    dict for {key value} $fields {
        lappend mapping "{{$key}}" $value
    }
    set text [string map $mapping [template $name]]
    if {[regexp {\{\{([A-Za-z_]+)\}\}} $text -> missing]} {
        return -code error "abmis: deck $name: field $missing not filled"
    }
    return $text
}

# Session header fields
proc ::abmis::deck::header {kit mode seed temperature} {
    return [dict create \
        models [::abmis::kit::model_lines $kit $mode] \
        cells [dict get $kit cells] \
        seed $seed \
        temperature $temperature]
}

# Number for SPICE cards
proc ::abmis::deck::number {value} {
    return [format %.9g $value]
}

# Inner device of a kit FET instance, whose parameters ngspice reads as
# @m.INSTANCE.msky130_fd_pr__DEVICE[NAME]
proc ::abmis::deck::inner {instance device} {
    return "@m.$instance.msky130_fd_pr__$device"
}
