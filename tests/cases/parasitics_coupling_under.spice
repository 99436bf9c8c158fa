* parasitics_coupling_under: gates couple 0.99 fF
C0 gA gB 0.99f
C1 gA vss 9.5f
C2 gB vss 9.5f
C3 dA vss 2f
C4 dB vss 2f
C5 s vss 20f
