* parasitics_gate_10f_under_swapped: gate totals 10.00 and 10.19 fF, 1.9 % apart, A larger
C0 gA gB 0.5f
C1 gA vss 9.69f
C2 gB vss 9.5f
C3 dA vss 2f
C4 dB vss 2f
C5 s vss 20f
