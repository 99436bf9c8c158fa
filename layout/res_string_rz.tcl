# String of rppd near the DDA's nulling resistor: two units of W = 2 um, L = 18 um
source [file join [file dirname [info script]] .. matched matched.tcl]

matched::begin res_string_rz
matched::resistor_string -w 2 -l 18 -units 2
matched::finish res_string_rz
