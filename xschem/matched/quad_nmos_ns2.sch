v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MDUM1a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -60 20 -30 {lab=vss}
N 20 30 20 60 {lab=nDUM1}
N -60 0 -20 0 {lab=vss}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 60 3 0 {name=l2 sig_type=std_logic lab=nDUM1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MDUM1b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 140 20 170 {lab=nDUM1}
N 20 230 20 260 {lab=vss}
N -60 200 -20 200 {lab=vss}
C {devices/lab_pin.sym} 20 140 1 0 {name=l5 sig_type=std_logic lab=nDUM1}
C {devices/lab_pin.sym} 20 260 3 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MA1a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -60 220 -30 {lab=dA}
N 220 30 220 60 {lab=nA1}
N 140 0 180 0 {lab=gA}
C {devices/lab_pin.sym} 220 -60 1 0 {name=l9 sig_type=std_logic lab=dA}
C {devices/lab_pin.sym} 220 60 3 0 {name=l10 sig_type=std_logic lab=nA1}
C {devices/lab_pin.sym} 140 0 0 0 {name=l11 sig_type=std_logic lab=gA}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MA1b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 140 220 170 {lab=nA1}
N 220 230 220 260 {lab=s}
N 140 200 180 200 {lab=gA}
C {devices/lab_pin.sym} 220 140 1 0 {name=l13 sig_type=std_logic lab=nA1}
C {devices/lab_pin.sym} 220 260 3 0 {name=l14 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 140 200 0 0 {name=l15 sig_type=std_logic lab=gA}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB1a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 -60 420 -30 {lab=dB}
N 420 30 420 60 {lab=nB1}
N 340 0 380 0 {lab=gB}
C {devices/lab_pin.sym} 420 -60 1 0 {name=l17 sig_type=std_logic lab=dB}
C {devices/lab_pin.sym} 420 60 3 0 {name=l18 sig_type=std_logic lab=nB1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l19 sig_type=std_logic lab=gB}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MB1b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 140 420 170 {lab=nB1}
N 420 230 420 260 {lab=s}
N 340 200 380 200 {lab=gB}
C {devices/lab_pin.sym} 420 140 1 0 {name=l21 sig_type=std_logic lab=nB1}
C {devices/lab_pin.sym} 420 260 3 0 {name=l22 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 340 200 0 0 {name=l23 sig_type=std_logic lab=gB}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MC1a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -60 620 -30 {lab=dC}
N 620 30 620 60 {lab=nC1}
N 540 0 580 0 {lab=gC}
C {devices/lab_pin.sym} 620 -60 1 0 {name=l25 sig_type=std_logic lab=dC}
C {devices/lab_pin.sym} 620 60 3 0 {name=l26 sig_type=std_logic lab=nC1}
C {devices/lab_pin.sym} 540 0 0 0 {name=l27 sig_type=std_logic lab=gC}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MC1b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 140 620 170 {lab=nC1}
N 620 230 620 260 {lab=s}
N 540 200 580 200 {lab=gC}
C {devices/lab_pin.sym} 620 140 1 0 {name=l29 sig_type=std_logic lab=nC1}
C {devices/lab_pin.sym} 620 260 3 0 {name=l30 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 540 200 0 0 {name=l31 sig_type=std_logic lab=gC}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MD1a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 -60 820 -30 {lab=dD}
N 820 30 820 60 {lab=nD1}
N 740 0 780 0 {lab=gD}
C {devices/lab_pin.sym} 820 -60 1 0 {name=l33 sig_type=std_logic lab=dD}
C {devices/lab_pin.sym} 820 60 3 0 {name=l34 sig_type=std_logic lab=nD1}
C {devices/lab_pin.sym} 740 0 0 0 {name=l35 sig_type=std_logic lab=gD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MD1b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 140 820 170 {lab=nD1}
N 820 230 820 260 {lab=s}
N 740 200 780 200 {lab=gD}
C {devices/lab_pin.sym} 820 140 1 0 {name=l37 sig_type=std_logic lab=nD1}
C {devices/lab_pin.sym} 820 260 3 0 {name=l38 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 740 200 0 0 {name=l39 sig_type=std_logic lab=gD}
C {devices/lab_pin.sym} 820 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MDUM2a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 -60 1020 -30 {lab=vss}
N 1020 30 1020 60 {lab=nDUM2}
N 940 0 980 0 {lab=vss}
C {devices/lab_pin.sym} 1020 -60 1 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 60 3 0 {name=l42 sig_type=std_logic lab=nDUM2}
C {devices/lab_pin.sym} 940 0 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MDUM2b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 140 1020 170 {lab=nDUM2}
N 1020 230 1020 260 {lab=vss}
N 940 200 980 200 {lab=vss}
C {devices/lab_pin.sym} 1020 140 1 0 {name=l45 sig_type=std_logic lab=nDUM2}
C {devices/lab_pin.sym} 1020 260 3 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 200 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MDUM3a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 440 20 470 {lab=vss}
N 20 530 20 560 {lab=nDUM3}
N -60 500 -20 500 {lab=vss}
C {devices/lab_pin.sym} 20 440 1 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 560 3 0 {name=l50 sig_type=std_logic lab=nDUM3}
C {devices/lab_pin.sym} -60 500 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MDUM3b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 640 20 670 {lab=nDUM3}
N 20 730 20 760 {lab=vss}
N -60 700 -20 700 {lab=vss}
C {devices/lab_pin.sym} 20 640 1 0 {name=l53 sig_type=std_logic lab=nDUM3}
C {devices/lab_pin.sym} 20 760 3 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 700 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MD2a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 440 220 470 {lab=dD}
N 220 530 220 560 {lab=nD2}
N 140 500 180 500 {lab=gD}
C {devices/lab_pin.sym} 220 440 1 0 {name=l57 sig_type=std_logic lab=dD}
C {devices/lab_pin.sym} 220 560 3 0 {name=l58 sig_type=std_logic lab=nD2}
C {devices/lab_pin.sym} 140 500 0 0 {name=l59 sig_type=std_logic lab=gD}
C {devices/lab_pin.sym} 220 500 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MD2b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 640 220 670 {lab=nD2}
N 220 730 220 760 {lab=s}
N 140 700 180 700 {lab=gD}
C {devices/lab_pin.sym} 220 640 1 0 {name=l61 sig_type=std_logic lab=nD2}
C {devices/lab_pin.sym} 220 760 3 0 {name=l62 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 140 700 0 0 {name=l63 sig_type=std_logic lab=gD}
C {devices/lab_pin.sym} 220 700 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MC2a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 440 420 470 {lab=dC}
N 420 530 420 560 {lab=nC2}
N 340 500 380 500 {lab=gC}
C {devices/lab_pin.sym} 420 440 1 0 {name=l65 sig_type=std_logic lab=dC}
C {devices/lab_pin.sym} 420 560 3 0 {name=l66 sig_type=std_logic lab=nC2}
C {devices/lab_pin.sym} 340 500 0 0 {name=l67 sig_type=std_logic lab=gC}
C {devices/lab_pin.sym} 420 500 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MC2b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 640 420 670 {lab=nC2}
N 420 730 420 760 {lab=s}
N 340 700 380 700 {lab=gC}
C {devices/lab_pin.sym} 420 640 1 0 {name=l69 sig_type=std_logic lab=nC2}
C {devices/lab_pin.sym} 420 760 3 0 {name=l70 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 340 700 0 0 {name=l71 sig_type=std_logic lab=gC}
C {devices/lab_pin.sym} 420 700 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MB2a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 440 620 470 {lab=dB}
N 620 530 620 560 {lab=nB2}
N 540 500 580 500 {lab=gB}
C {devices/lab_pin.sym} 620 440 1 0 {name=l73 sig_type=std_logic lab=dB}
C {devices/lab_pin.sym} 620 560 3 0 {name=l74 sig_type=std_logic lab=nB2}
C {devices/lab_pin.sym} 540 500 0 0 {name=l75 sig_type=std_logic lab=gB}
C {devices/lab_pin.sym} 620 500 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MB2b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 640 620 670 {lab=nB2}
N 620 730 620 760 {lab=s}
N 540 700 580 700 {lab=gB}
C {devices/lab_pin.sym} 620 640 1 0 {name=l77 sig_type=std_logic lab=nB2}
C {devices/lab_pin.sym} 620 760 3 0 {name=l78 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 540 700 0 0 {name=l79 sig_type=std_logic lab=gB}
C {devices/lab_pin.sym} 620 700 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MA2a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 440 820 470 {lab=dA}
N 820 530 820 560 {lab=nA2}
N 740 500 780 500 {lab=gA}
C {devices/lab_pin.sym} 820 440 1 0 {name=l81 sig_type=std_logic lab=dA}
C {devices/lab_pin.sym} 820 560 3 0 {name=l82 sig_type=std_logic lab=nA2}
C {devices/lab_pin.sym} 740 500 0 0 {name=l83 sig_type=std_logic lab=gA}
C {devices/lab_pin.sym} 820 500 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MA2b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 640 820 670 {lab=nA2}
N 820 730 820 760 {lab=s}
N 740 700 780 700 {lab=gA}
C {devices/lab_pin.sym} 820 640 1 0 {name=l85 sig_type=std_logic lab=nA2}
C {devices/lab_pin.sym} 820 760 3 0 {name=l86 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 740 700 0 0 {name=l87 sig_type=std_logic lab=gA}
C {devices/lab_pin.sym} 820 700 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MDUM4a
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 440 1020 470 {lab=vss}
N 1020 530 1020 560 {lab=nDUM4}
N 940 500 980 500 {lab=vss}
C {devices/lab_pin.sym} 1020 440 1 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 560 3 0 {name=l90 sig_type=std_logic lab=nDUM4}
C {devices/lab_pin.sym} 940 500 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 700 0 0 {name=MDUM4b
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 640 1020 670 {lab=nDUM4}
N 1020 730 1020 760 {lab=vss}
N 940 700 980 700 {lab=vss}
C {devices/lab_pin.sym} 1020 640 1 0 {name=l93 sig_type=std_logic lab=nDUM4}
C {devices/lab_pin.sym} 1020 760 3 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 700 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -60 0 0 {name=p1 lab=gA sim_pinnumber=1}
C {devices/iopin.sym} -400 -30 0 0 {name=p2 lab=gB sim_pinnumber=2}
C {devices/iopin.sym} -400 0 0 0 {name=p3 lab=gC sim_pinnumber=3}
C {devices/iopin.sym} -400 30 0 0 {name=p4 lab=gD sim_pinnumber=4}
C {devices/iopin.sym} -400 60 0 0 {name=p5 lab=dA sim_pinnumber=5}
C {devices/iopin.sym} -400 90 0 0 {name=p6 lab=dB sim_pinnumber=6}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=dC sim_pinnumber=7}
C {devices/iopin.sym} -400 150 0 0 {name=p8 lab=dD sim_pinnumber=8}
C {devices/iopin.sym} -400 180 0 0 {name=p9 lab=s sim_pinnumber=9}
C {devices/iopin.sym} -400 210 0 0 {name=p10 lab=vss sim_pinnumber=10}
