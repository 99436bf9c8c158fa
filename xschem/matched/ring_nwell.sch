v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -60 20 -30 {lab=s}
N 20 30 20 60 {lab=d}
N -60 0 -20 0 {lab=g}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 60 3 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p1 lab=g sim_pinnumber=1}
C {devices/iopin.sym} -400 -30 0 0 {name=p2 lab=d sim_pinnumber=2}
C {devices/iopin.sym} -400 0 0 0 {name=p3 lab=s sim_pinnumber=3}
C {devices/iopin.sym} -400 30 0 0 {name=p4 lab=vdd sim_pinnumber=4}
