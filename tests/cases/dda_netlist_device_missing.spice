* Case: the DDA netlist of the schematic without the source of follower c on the vnn side
.subckt dda vdd vss vpp vpn vnp vnn out ibias
*.PININFO vdd:B vss:B vpp:I vpn:I vnp:I vnn:I out:O ibias:I
XMB ibias ibias vss vss sg13_hv_nmos w=10u l=4u ng=1 m=1
XMB2 vbp ibias vss vss sg13_hv_nmos w=10u l=4u ng=1 m=1
XMBP vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMBC vbnc vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMBC1 vbnc vbnc nc1 vss sg13_hv_nmos w=10u l=1u ng=1 m=1
XMBC2 nc1 nc1 vss vss sg13_hv_nmos w=20u l=1u ng=1 m=1
XMT1 s1 vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=1 m=1
XMFASp1 fap1 vbp vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=1
XMFAp1 vss vpp fap1 fap1 sg13_hv_pmos w=200u l=4u ng=1 m=1
XCBAp1 vpp fap1 cap_cmim w=29.5u l=29.5u m=1
XMFCSp1 fcp1 vbp vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=1
XMFCp1 vss vpp fcp1 fcp1 sg13_hv_pmos w=17u l=10u ng=1 m=1
XMFASn1 fan1 vbp vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=1
XMFAn1 vss vpn fan1 fan1 sg13_hv_pmos w=200u l=4u ng=1 m=1
XCBAn1 vpn fan1 cap_cmim w=29.5u l=29.5u m=1
XMFCSn1 fcn1 vbp vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=1
XMFCn1 vss vpn fcn1 fcn1 sg13_hv_pmos w=17u l=10u ng=1 m=1
XMQA1 y0 fap1 s1 s1 sg13_hv_pmos w=48u l=3u ng=1 m=1
XMQB1 x0 fan1 s1 s1 sg13_hv_pmos w=48u l=3u ng=1 m=1
XMQC1 x0 fcp1 s1 s1 sg13_hv_pmos w=48u l=3u ng=1 m=1
XMQD1 y0 fcn1 s1 s1 sg13_hv_pmos w=48u l=3u ng=1 m=1
XMT2 s2 vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=1 m=1
XMFASp2 fap2 vbp vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=1
XMFAp2 vss vnp fap2 fap2 sg13_hv_pmos w=200u l=4u ng=1 m=1
XCBAp2 vnp fap2 cap_cmim w=29.5u l=29.5u m=1
XMFCSp2 fcp2 vbp vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=1
XMFCp2 vss vnp fcp2 fcp2 sg13_hv_pmos w=17u l=10u ng=1 m=1
XMFASn2 fan2 vbp vdd vdd sg13_hv_pmos w=4u l=10u ng=1 m=1
XMFAn2 vss vnn fan2 fan2 sg13_hv_pmos w=200u l=4u ng=1 m=1
XCBAn2 vnn fan2 cap_cmim w=29.5u l=29.5u m=1
XMFCn2 vss vnn fcn2 fcn2 sg13_hv_pmos w=17u l=10u ng=1 m=1
XMQA2 x0 fap2 s2 s2 sg13_hv_pmos w=48u l=3u ng=1 m=1
XMQB2 y0 fan2 s2 s2 sg13_hv_pmos w=48u l=3u ng=1 m=1
XMQC2 y0 fcp2 s2 s2 sg13_hv_pmos w=48u l=3u ng=1 m=1
XMQD2 x0 fcn2 s2 s2 sg13_hv_pmos w=48u l=3u ng=1 m=1
XMPC1 x nc1 x0 x0 sg13_hv_pmos w=40u l=0.5u ng=1 m=1
XMPC2 y nc1 y0 y0 sg13_hv_pmos w=40u l=0.5u ng=1 m=1
XMMC1 x vbnc x1 vss sg13_hv_nmos w=40u l=1u ng=1 m=1
XMMC2 y vbnc y1 vss sg13_hv_nmos w=40u l=1u ng=1 m=1
XMMM1 x1 x xs vss sg13_hv_nmos w=139.2u l=3.5u ng=1 m=1
XMMM2 y1 x ys vss sg13_hv_nmos w=139.2u l=3.5u ng=1 m=1
XRD1 xs vss vss rppd w=4u l=30.5u m=1 b=0
XRD2 ys vss vss rppd w=4u l=30.5u m=1 b=0
XMML out vbp vdd vdd sg13_hv_pmos w=60u l=2u ng=1 m=1
XMM2 out y vss vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XCC out cz cap_cmim w=22.5u l=22.5u m=1
XRZ cz y1 vss rppd w=2u l=36u m=1 b=0
XCNC nc1 vss cap_cmim w=18u l=18u m=1
.ends
