* parasitics_drain_2f_over: drain totals 2.00 and 2.11 fF, 0.11 fF apart, B larger
C0 gA gB 0.5f
C1 gA vss 9.5f
C2 gB vss 9.5f
C3 dA vss 2f
C4 dB vss 2.11f
C5 s vss 20f
