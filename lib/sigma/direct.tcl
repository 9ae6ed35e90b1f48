namespace eval ::abmis::direct {
    namespace path ::abmis
}
