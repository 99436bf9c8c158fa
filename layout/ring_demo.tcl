# One small device in a guard ring, for ring_psub and ring_nwell
source [file join [file dirname [info script]] .. matched matched.tcl]

lassign $ring_demo cell kind device net
matched::begin $cell
set shape [matched::unit_shape $device 2 0.5 1 1]
set gate [matched::place_unit $shape 0 0 -1]

# Drain and source up, gate down, each to its port on Metal2
set drain [lindex [dict get $shape drains] 0]
set source [lindex [dict get $shape sources] 0]
foreach {port x} [list d $drain s $source] {
    matched::wire m2 0.3 $x 0 $x 2.2
    matched::port_label $port m2 $x 2.0
}
matched::wire m2 0.3 0 [lindex $gate 1] 0 -2.2
matched::port_label g m2 0 -2.0

matched::guard_ring $kind -2.0 -2.4 2.0 2.4 -net $net
matched::finish $cell
