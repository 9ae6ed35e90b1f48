namespace eval ::abmis::arcs {}
