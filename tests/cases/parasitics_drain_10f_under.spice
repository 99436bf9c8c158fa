* parasitics_drain_10f_under: drain totals 10.00 and 10.19 fF, 1.9 % apart, B larger
C0 gA gB 0.5f
C1 gA vss 9.5f
C2 gB vss 9.5f
C3 dA vss 10f
C4 dB vss 10.19f
C5 s vss 20f
