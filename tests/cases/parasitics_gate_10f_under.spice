* parasitics_gate_10f_under: gate totals 10.00 and 10.19 fF, 1.9 % apart, B larger
C0 gA gB 0.5f
C1 gA vss 9.5f
C2 gB vss 9.69f
C3 dA vss 2f
C4 dB vss 2f
C5 s vss 20f
