* parasitics_balanced: gate totals 10 fF, drain totals 2 fF
C0 gA gB 0.5f
C1 gA vss 9.5f
C2 gB vss 9.5f
C3 dA vss 2f
C4 dB vss 2f
C5 s vss 20f
