* parasitics_no_capacitor: devices only
X0 s gA dA vss sg13_hv_nmos w=10u l=2u
X1 s gB dB vss sg13_hv_nmos w=10u l=2u
