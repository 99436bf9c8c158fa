* parasitics_coupling_over: gates couple 1.01 fF through two capacitors
C0 gA gB 0.6f
C1 gB gA 0.41f
C2 gA vss 9.5f
C3 gB vss 9.5f
C4 dA vss 2f
C5 dB vss 2f
C6 s vss 20f
