* parasitics_missing_net: no capacitor on dB
C0 gA gB 0.5f
C1 gA vss 9.5f
C2 gB vss 9.5f
C3 dA vss 2f
C4 s vss 20f
