# Runs layout/$CELL.tcl under Magic; any error ends Magic with status 1
set script [file join [file dirname [file normalize [info script]]] $::env(CELL).tcl]
if {[catch {source $script} message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
