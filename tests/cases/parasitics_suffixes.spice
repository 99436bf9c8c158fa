* parasitics_suffixes: the balanced deck in every accepted notation
X0 s gA dA vss sg13_hv_nmos w=10u l=2u
X1 s gB dB vss sg13_hv_nmos w=10u l=2u
C0 gA gB 5e-13m
C1 gA vss 9500a
C2 gB vss 0.0095P
c3 dA vss 2e-15
C4 dB vss 0.000002n **FLOATING
C5 s vss
+ 0.00000002u
