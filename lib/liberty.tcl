namespace eval ::abmis::liberty {}
