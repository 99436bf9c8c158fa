* parasitics_quad: gate gC 3 % under the others, gA and gD couple 1.01 fF
C0 gA gB 0.3f
C1 gB gC 0.3f
C2 gC gD 0.3f
C3 gA gD 1.01f
C4 gA vss 8.69f
C5 gB vss 9.4f
C6 gC vss 9.1f
C7 gD vss 8.69f
C8 dA vss 2f
C9 dB vss 2f
C10 dC vss 2f
C11 dD vss 2f
C12 s vss 20f
