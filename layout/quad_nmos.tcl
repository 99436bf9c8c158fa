# Demo quad of sg13_hv_nmos: W = 10 um, L = 2 um a unit, rows ABCD over DCBA
source [file join [file dirname [info script]] .. matched matched.tcl]

matched::begin quad_nmos
matched::quad -kind nmos -w 10 -l 2 -pattern {ABCD DCBA}
matched::finish quad_nmos
