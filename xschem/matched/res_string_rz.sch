v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RDUM1
w=2u
l=18u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 -60 0 -30 {lab=vss}
N 0 30 0 60 {lab=vss}
C {devices/lab_pin.sym} 0 -60 1 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 60 3 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1
w=2u
l=18u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 200 -60 200 -30 {lab=a}
N 200 30 200 60 {lab=t1}
C {devices/lab_pin.sym} 200 -60 1 0 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 200 60 3 0 {name=l4 sig_type=std_logic lab=t1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2
w=2u
l=18u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 -60 400 -30 {lab=t1}
N 400 30 400 60 {lab=b}
C {devices/lab_pin.sym} 400 -60 1 0 {name=l5 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 400 60 3 0 {name=l6 sig_type=std_logic lab=b}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RDUM2
w=2u
l=18u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 -60 600 -30 {lab=vss}
N 600 30 600 60 {lab=vss}
C {devices/lab_pin.sym} 600 -60 1 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 60 3 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -60 0 0 {name=p1 lab=a sim_pinnumber=1}
C {devices/iopin.sym} -400 -30 0 0 {name=p2 lab=b sim_pinnumber=2}
C {devices/iopin.sym} -400 0 0 0 {name=p3 lab=t1 sim_pinnumber=3}
C {devices/iopin.sym} -400 30 0 0 {name=p4 lab=vss sim_pinnumber=4}
