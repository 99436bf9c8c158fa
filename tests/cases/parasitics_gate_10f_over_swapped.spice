* parasitics_gate_10f_over_swapped: gate totals 10.00 and 10.21 fF, 2.1 % apart, A larger
C0 gA gB 0.5f
C1 gA vss 9.71f
C2 gB vss 9.5f
C3 dA vss 2f
C4 dB vss 2f
C5 s vss 20f
