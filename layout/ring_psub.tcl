# Demo substrate ring around one sg13_hv_nmos (W = 2 um, L = 0.5 um)
set ring_demo {ring_psub psub nmos vss}
source [file join [file dirname [info script]] ring_demo.tcl]
