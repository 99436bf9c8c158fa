# Quad of sg13_hv_nmos with two devices in series a unit: W = 4 um, L = 6 um each, 12 um in all
source [file join [file dirname [info script]] .. matched matched.tcl]

matched::begin quad_nmos_ns2
matched::quad -kind nmos -w 4 -l 6 -ns 2 -pattern {ABCD DCBA}
matched::finish quad_nmos_ns2
