namespace eval ::abmis::sigma {
    namespace path ::abmis
}
