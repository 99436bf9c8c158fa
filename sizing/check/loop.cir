DDA loop gain in a unity-gain follower
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dda.spice
.temp 27
.param vcm=1.1 ibias=10u

* supply, bias and common mode
Vsupply vdd 0 3.3
Ibias vdd ibias {ibias}
Vcm cm 0 {vcm}

* follower, with 1 V of AC in series between out and vnp
Xdda vdd 0 cm cm vnp cm out ibias dda
Vinject vnp out dc 0 ac 1
Cload out 0 10p

* The follower's operating point does not converge by gmin stepping at the cold
* corners; 1 Tohm from every node to ground lets source stepping finish.
.options rshunt=1e12

.control
op
let idd_ua = -1e6 * i(vsupply)
let vos_mv = 1000 * (v(out) - v(cm))
let x0_v = v(xdda.x0)
let y0_v = v(xdda.y0)
print idd_ua vos_mv x0_v y0_v

ac dec 40 1k 1g
let loop = -v(out) / v(vnp)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac ugf when loop_db=0 cross=1
meas ac ugf_phase find loop_deg when loop_db=0 cross=1
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + ugf_phase

* a loop gain that comes back up to 0 dB has a later crossing with less margin
meas ac last_phase find loop_deg when loop_db=0 cross=last
let pm_last = 180 + last_phase

* gain margin where the phase first reaches -180 degrees
meas ac gm_at find loop_db when loop_deg=-180 cross=1
let gain_margin_db = -gm_at
print dc_gain_db ugf_mhz pm_deg pm_last gain_margin_db
.endc
.end
