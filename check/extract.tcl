# Extracts build/gds/$CELL.gds (or $GDS) with Magic into $OUT: a flat
# ${CELL}_flat.ext for the devices, and hierarchical/$CELL.spice with
# coupling capacitances for the parasitics report
set root [file dirname [file dirname [file normalize [info script]]]]
set cell $::env(CELL)
if {[info exists ::env(GDS)]} {
    set gds [file normalize $::env(GDS)]
} else {
    set gds [file join $root build gds $cell.gds]
}
set out [file normalize $::env(OUT)]
set hierarchical [file join $out hierarchical]

if {[catch {
    if {![file exists $gds]} {error "no layout $gds"}
    file mkdir $out $hierarchical
    file delete [file join $hierarchical $cell.spice] [file join $out ${cell}_flat.ext]
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {error "$gds holds no cell $cell"}

    # Capacitances from the cell as read, before flattening. Extracting the
    # flattened copy gives gate and drain capacitances about 100 times too
    # large, while the hierarchical run agrees with the sign-off extraction.
    cd $hierarchical
    load $cell
    extract do local
    extract do coupling
    extract all
    ext2spice cthresh 0
    ext2spice
    if {![file exists [file join $hierarchical $cell.spice]]} {error "Magic wrote no $cell.spice"}

    # Devices from a flat copy
    cd $out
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
