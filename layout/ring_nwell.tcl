# Demo n-well ring around one sg13_hv_pmos (W = 2 um, L = 0.5 um)
set ring_demo {ring_nwell nwell pmos vdd}
source [file join [file dirname [info script]] ring_demo.tcl]
