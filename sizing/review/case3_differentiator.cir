DDA differentiator of the leapfrog mapping, two-pole DDA macromodel, loop gain and step
.param a0=1000 f1=24.44k f2=28.49meg f3=1e15
.param rf=20k cf=2.06p rd=0

* DDA macromodel, 60 dB, 20 MHz unity gain, 55 degrees as a follower
.subckt dda_macro vpp vpn vnp vnn out
Bgain g 0 V = a0 * ((v(vpp) - v(vpn)) - (v(vnp) - v(vnn)))
R1 g p1 1k
C1 p1 0 {1 / (6.2832 * 1k * f1)}
E1 b1 0 p1 0 1
R2 b1 p2 1k
C2 p2 0 {1 / (6.2832 * 1k * f2)}
E2 b2 0 p2 0 1
R3 b2 p3 1k
C3 p3 0 {1 / (6.2832 * 1k * f3)}
E3 out 0 p3 0 1
.ends

* closed loop, out = (1 + s (rf + rd) cf) / (1 + s rd cf) * vin
Vin in 0 dc 0 ac 1 pulse(0 10m 100n 20n 20n 10u 20u)
XD in 0 fb 0 out dda_macro
Rf out fb {rf}
Rd fb m {rd + 1m}
Cf m 0 {cf}

* loop broken at vnp, exact because the DDA input draws no current
Vtest t 0 dc 0 ac 1
XL 0 0 t 0 loop dda_macro
Rfl loop fbl {rf}
Rdl fbl ml {rd + 1m}
Cfl ml 0 {cf}

* ladder of Table 4 with the damping mapped back as resistors in series with C2 and C4
* A damped differentiator gives s tau / (1 + s rd ca), which is C in series with rd ca / C.
.param r2=1m r4=1m
Vl lin 0 dc 0 ac 1
Rl1 lin n1 3k
Cl1 n1 0 82.4p
Ll2 n1 n2 1.2m
Cl2 n1 x2 2.2p
Rl2 x2 n2 {r2}
Cl3 n2 0 133.7p
Ll4 n2 n3 1m
Cl4 n2 x4 13.8p
Rl4 x4 n3 {r4}
Cl5 n3 0 72.1p
Rl5 n3 0 3k

.control
set width=160

* case: the case's 2 MHz differentiator on 20 kohm
* c4 and c2: Ra6, Ca6 (3.86 MHz) and Ra3, Ca3 (23.7 MHz) of Table 4
* pole3: the case's differentiator with one more DDA pole at 60 MHz
set labels = ( case case case case c4 c4 c4 c4 c2 c2 c2 c2 pole3 pole3 )
set rfs = ( 20k 20k 20k 20k 20k 20k 20k 20k 3k 3k 3k 3k 20k 20k )
set cfs = ( 3.979p 3.979p 3.979p 3.979p 2.06p 2.06p 2.06p 2.06p 2.24p 2.24p 2.24p 2.24p 3.979p 3.979p )
set rds = ( 0 4k 8k 16k 0 4k 8k 16k 0 600 1.2k 2.4k 0 8k )
set f3s = ( 1e15 1e15 1e15 1e15 1e15 1e15 1e15 1e15 1e15 1e15 1e15 1e15 60meg 60meg )

foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alterparam rf = $rfs[$run]
  alterparam cf = $cfs[$run]
  alterparam rd = $rds[$run]
  alterparam f3 = $f3s[$run]
  reset

  * loop gain and closed-loop error against the ideal response
  ac dec 200 10k 1g
  let loopgain = -v(fbl)
  let loopdb = db(loopgain)
  let loopdeg = 180 / pi * cph(loopgain)
  meas ac ugf when loopdb=0 fall=1
  meas ac crossing find loopdeg when loopdb=0 fall=1
  let pm = 180 + crossing
  let omega = 2 * pi * frequency
  let ideal = (1 + j(omega) * ($rfs[$run] + $rds[$run]) * $cfs[$run]) / (1 + j(omega) * $rds[$run] * $cfs[$run])
  let error = db(v(out) / ideal)
  meas ac peaking max error from=10k to=1g
  echo row $labels[$run] rf $rfs[$run] cf $cfs[$run] rd $rds[$run] f3 $f3s[$run] ugf $&ugf pm $&pm peaking_db $&peaking

  * step, ringing left in four windows
  tran 0.2n 4u
  let deviation = abs(v(out) - 0.01 * 1000 / 1001)
  meas tran ring1 max deviation from=0.3u to=0.6u
  meas tran ring2 max deviation from=1u to=1.5u
  meas tran ring3 max deviation from=2u to=2.5u
  meas tran ring4 max deviation from=3.5u to=4u
  echo ring $labels[$run] rd $rds[$run] volts $&ring1 $&ring2 $&ring3 $&ring4
end

* filter cost of the damping, rd on Ra6 Ca6 and on Ra3 Ca3
set rd6s = ( 0 8k 16k )
set rd3s = ( 0 1.2k 2.4k )
foreach pair 1 2 3
  let r4 = $rd6s[$pair] * 2.06p / 13.8p + 1m
  let r2 = $rd3s[$pair] * 2.24p / 2.2p + 1m
  alterparam r4 = $&r4
  alterparam r2 = $&r2
  reset
  ac dec 2000 10k 20meg
  let loss = vdb(n3)[0] - vdb(n3)
  meas ac loss_630k find loss at=630e3
  meas ac ripple max loss from=10k to=630e3
  meas ac atten min loss from=1.26e6 to=20e6
  meas ac notch4 max loss from=1.2e6 to=1.5e6
  meas ac notch2 max loss from=2.8e6 to=3.4e6
  echo ladder rd6 $rd6s[$pair] rd3 $rd3s[$pair] loss_630k $&loss_630k ripple $&ripple atten $&atten notch4 $&notch4 notch2 $&notch2
end
.endc
.end
