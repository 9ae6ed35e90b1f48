namespace eval ::abmis::model {
    namespace path ::abmis
}
