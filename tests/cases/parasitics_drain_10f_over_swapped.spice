* parasitics_drain_10f_over_swapped: drain totals 10.00 and 10.21 fF, 2.1 % apart, A larger
C0 gA gB 0.5f
C1 gA vss 9.5f
C2 gB vss 9.5f
C3 dA vss 10.21f
C4 dB vss 10f
C5 s vss 20f
