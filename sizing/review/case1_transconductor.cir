T2 of the first sizing with NMOS and with PMOS level shifters
.lib cornerMOShv.lib mos_tt

.include quads.inc
.temp 27

* supply and inputs
Vdd vdd 0 3.3
Vcm cm 0 1.65
Vp inp cm 0
Vn inn cm 0

* bias references
Itail tailgate 0 100u
XMtailref tailgate tailgate vdd vdd sg13_hv_pmos w=80u l=2u ng=1 m=1
Isink vdd sinkgate 10u
XMsinkref sinkgate sinkgate 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
Isource sourcegate 0 10u
XMsourceref sourcegate sourcegate vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1

* outputs held near the mirror diode level
XN vdd inp inn opn onn tailgate sinkgate quad_nshift
XP vdd inp inn opp onp tailgate sourcegate quad_pshift
Vopn opn 0 1.0
Vonn onn 0 1.0
Vopp opp 0 1.0
Vonp onp 0 1.0

.control
set width=160
set height=1000

* gm at balance
dc Vp -0.01 0.01 0.01
let gm_nshift = (i(Vopn)[2] - i(Vonn)[2] - i(Vopn)[0] + i(Vonn)[0]) / 0.02
let gm_pshift = (i(Vopp)[2] - i(Vonp)[2] - i(Vopp)[0] + i(Vonp)[0]) / 0.02
print gm_nshift gm_pshift

* vnp from 0 to 3.3 V with vnn at 1.65 V
dc Vp -1.65 1.65 0.05
let vnp = v(inp)
let io_nshift = i(Vopn) - i(Vonn)
let io_pshift = i(Vopp) - i(Vonp)
print vnp io_nshift v(xn.sc) v(xn.sd) v(xn.s)
print vnp io_pshift v(xp.sc) v(xp.sd) v(xp.s)

* T1 of a follower at vpp = 1.45 V and 1.15 V is this same curve at vnp = vpp
meas dc t1_145 find io_nshift at=-0.2
meas dc t1_115 find io_nshift at=-0.5
set t1_145 = $&t1_145
set t1_115 = $&t1_115

* NMOS shifters near ground: where T2 turns, and where it first matches T1
dc Vp -1.65 -0.95 0.002
let io_nshift = i(Vopn) - i(Vonn)
meas dc turn when io_nshift=0 cross=1
meas dc meet145 when io_nshift=$t1_145 cross=1
meas dc meet115 when io_nshift=$t1_115 cross=1
meas dc at_ground find io_nshift at=-1.65
let turn_vnp = turn + 1.65
let meet145_vnp = meet145 + 1.65
let meet115_vnp = meet115 + 1.65
print at_ground turn_vnp meet145_vnp meet115_vnp

* common-mode range, 10 mV differential
alter Vp dc=0.005
alter Vn dc=-0.005
dc Vcm 0 3.3 0.05
let gmcm_nshift = (i(Vopn) - i(Vonn)) / 0.01
let gmcm_pshift = (i(Vopp) - i(Vonp)) / 0.01
let tail_nshift = 3.3 - v(xn.s)
let tail_pshift = 3.3 - v(xp.s)
print v(cm) gmcm_nshift tail_nshift gmcm_pshift tail_pshift v(xp.sc)

* PMOS shifters with vnn at 1.1 V
alter Vcm dc=1.1
alter Vp dc=0
alter Vn dc=0
dc Vp -1.1 2.2 0.05
let vnp = v(inp)
let io_pshift = i(Vopp) - i(Vonp)
print vnp io_pshift v(xp.sc) v(xp.s)
.endc
.end
