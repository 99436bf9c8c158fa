* parasitics_gate_2f_under_swapped: gate totals 2.00 and 2.09 fF, 0.09 fF apart, A larger
C0 gA gB 0.5f
C1 gA vss 1.59f
C2 gB vss 1.5f
C3 dA vss 2f
C4 dB vss 2f
C5 s vss 20f
