# Demo quad of sg13_hv_pmos: W = 10 um, L = 2 um a unit, rows ABCD over DCBA
source [file join [file dirname [info script]] .. matched matched.tcl]

matched::begin quad_pmos
matched::quad -kind pmos -w 10 -l 2 -pattern {ABCD DCBA}
matched::finish quad_pmos
