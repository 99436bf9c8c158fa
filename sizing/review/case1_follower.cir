Unity-gain follower around the first-sizing transconductors, power-up and release from the rails
.lib cornerMOShv.lib mos_tt

.include quads.inc
.temp 27

* two-stage DDA, T1 on (vpp, vpn), T2 on (vnp, vnn)
* The mirror diode takes T1 op and T2 on, so the second-stage gate y
* falls when (vpp - vpn) - (vnp - vnn) rises. The bias currents follow
* vdd up to 3.3 V, because an ideal source would pull its diode beyond
* the rails while vdd is still low.
.subckt dda_nshift vdd vpp vpn vnp vnn out
Btail tailgate 0 I = 100u*min(max(v(vdd),0)/3.3, 1)
XMtailref tailgate tailgate vdd vdd sg13_hv_pmos w=80u l=2u ng=1 m=1
Bsink vdd sinkgate I = 10u*min(max(v(vdd),0)/3.3, 1)
XMsinkref sinkgate sinkgate 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
XT1 vdd vpp vpn x y tailgate sinkgate quad_nshift
XT2 vdd vnp vnn y x tailgate sinkgate quad_nshift
XMdiode x x 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XMmirror y x 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XMstage out y 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XMload out tailgate vdd vdd sg13_hv_pmos w=80u l=2u ng=1 m=1
Rz y z 2k
Cc z out 4p
.ends

.subckt dda_pshift vdd vpp vpn vnp vnn out
Btail tailgate 0 I = 100u*min(max(v(vdd),0)/3.3, 1)
XMtailref tailgate tailgate vdd vdd sg13_hv_pmos w=80u l=2u ng=1 m=1
Bsource sourcegate 0 I = 10u*min(max(v(vdd),0)/3.3, 1)
XMsourceref sourcegate sourcegate vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XT1 vdd vpp vpn x y tailgate sourcegate quad_pshift
XT2 vdd vnp vnn y x tailgate sourcegate quad_pshift
XMdiode x x 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XMmirror y x 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XMstage out y 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XMload out tailgate vdd vdd sg13_hv_pmos w=80u l=2u ng=1 m=1
Rz y z 2k
Cc z out 4p
.ends

* follower benches with rail clamps
.subckt bench_nshift vdd vin vcm out low high
XD vdd vin vcm out vcm out dda_nshift
CL out 0 10p
Slow out 0 low 0 clamp
Shigh out vdd high 0 clamp
.ends

.subckt bench_pshift vdd vin vcm out low high
XD vdd vin vcm out vcm out dda_pshift
CL out 0 10p
Slow out 0 low 0 clamp
Shigh out vdd high 0 clamp
.ends

.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12

* supplies, common modes, inputs
Vramp ramp 0 pwl(0 0 10u 3.3)
Vdd vdd 0 3.3
Vrelease hold 0 pwl(0 1 2u 1 2.01u 0)
Vcm165 cm165 0 1.65
V115 in115 0 1.15
V125 in125 0 1.25
V135 in135 0 1.35
V145 in145 0 1.45
V185 in185 0 1.85
V215 in215 0 2.15
Vcm110 cm110 0 1.1
V060 in060 0 0.6
V090 in090 0 0.9
V130 in130 0 1.3
V160 in160 0 1.6
Vstepn stepn 0 pulse(1.45 1.55 20u 10n 10n 40u 80u)
Vstepq stepq 0 pulse(0.9 1.0 20u 10n 10n 40u 80u)

* NMOS shifters at vcm = 1.65 V
XN1 ramp in145 cm165 n_ramp_145 0 0 bench_nshift
XN2 ramp in115 cm165 n_ramp_115 0 0 bench_nshift
XN3 vdd in145 cm165 n_low_145 hold 0 bench_nshift
XN4 vdd in115 cm165 n_low_115 hold 0 bench_nshift
XN5 vdd in185 cm165 n_high_185 0 hold bench_nshift
XN6 vdd in215 cm165 n_high_215 0 hold bench_nshift
XN7 vdd in125 cm165 n_low_125 hold 0 bench_nshift
XN8 vdd in135 cm165 n_low_135 hold 0 bench_nshift

* PMOS shifters at vcm = 1.65 V
XP1 ramp in145 cm165 p_ramp_145 0 0 bench_pshift
XP2 ramp in115 cm165 p_ramp_115 0 0 bench_pshift
XP3 vdd in145 cm165 p_low_145 hold 0 bench_pshift
XP4 vdd in115 cm165 p_low_115 hold 0 bench_pshift
XP5 vdd in185 cm165 p_high_185 0 hold bench_pshift
XP6 vdd in215 cm165 p_high_215 0 hold bench_pshift

* PMOS shifters at vcm = 1.1 V
XQ1 ramp in090 cm110 q_ramp_090 0 0 bench_pshift
XQ2 ramp in060 cm110 q_ramp_060 0 0 bench_pshift
XQ3 vdd in090 cm110 q_low_090 hold 0 bench_pshift
XQ4 vdd in060 cm110 q_low_060 hold 0 bench_pshift
XQ5 vdd in130 cm110 q_high_130 0 hold bench_pshift
XQ6 vdd in160 cm110 q_high_160 0 hold bench_pshift

* 100 mV steps for overshoot
XS1 vdd stepn cm165 n_step 0 0 bench_nshift
XS2 vdd stepq cm110 q_step 0 0 bench_pshift

.control
set width=160
tran 10n 40u
foreach node n_ramp_145 n_ramp_115 n_low_145 n_low_135 n_low_125 n_low_115 n_high_185 n_high_215 p_ramp_145 p_ramp_115 p_low_145 p_low_115 p_high_185 p_high_215 q_ramp_090 q_ramp_060 q_low_090 q_low_060 q_high_130 q_high_160
  meas tran end_$node find v($node) at=40u
end
meas tran peak_n_step max v(n_step) from=20u to=25u
meas tran peak_q_step max v(q_step) from=20u to=25u
.endc
.end
