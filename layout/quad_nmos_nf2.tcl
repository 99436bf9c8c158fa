# Quad of sg13_hv_nmos with two fingers a unit: W = 5 um a finger, L = 1 um
source [file join [file dirname [info script]] .. matched matched.tcl]

matched::begin quad_nmos_nf2
matched::quad -kind nmos -w 5 -l 1 -nf 2 -pattern {ABCD DCBA}
matched::finish quad_nmos_nf2
