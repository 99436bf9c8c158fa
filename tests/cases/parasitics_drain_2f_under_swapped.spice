* parasitics_drain_2f_under_swapped: drain totals 2.00 and 2.09 fF, 0.09 fF apart, A larger
C0 gA gB 0.5f
C1 gA vss 9.5f
C2 gB vss 9.5f
C3 dA vss 2.09f
C4 dB vss 2f
C5 s vss 20f
