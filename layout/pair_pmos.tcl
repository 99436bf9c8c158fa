# Pair of sg13_hv_pmos in AB over BA: W = 6 um, L = 1 um a unit
source [file join [file dirname [info script]] .. matched matched.tcl]

matched::begin pair_pmos
matched::quad -kind pmos -w 6 -l 1 -pattern {AB BA}
matched::finish pair_pmos
