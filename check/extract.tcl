# Flattens build/gds/$CELL.gds and writes $OUT/${CELL}_flat.ext with Magic
set root [file dirname [file dirname [file normalize [info script]]]]
set cell $::env(CELL)
set gds [file join $root build gds $cell.gds]
set out [file normalize $::env(OUT)]

if {[catch {
    if {![file exists $gds]} {error "no layout $gds"}
    file mkdir $out
    cd $out
    gds readonly true
    gds read $gds
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    extract no all
    extract do local
    extract all
    if {![file exists [file join $out ${cell}_flat.ext]]} {error "Magic wrote no ${cell}_flat.ext"}
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
