namespace eval ::abmis::nldm {}
