Ideal fifth-order ladder of Table 4 with every L and C scaled by the RC spread
.param k=1

* Table 4, 630 kHz, 3 kohm terminations
Vin in 0 dc 0 ac 1
R1 in n1 3k
C1 n1 0 {82.4p*k}
L2 n1 n2 {1.2m*k}
C2 n1 n2 {2.2p*k}
C3 n2 0 {133.7p*k}
L4 n2 n3 {1m*k}
C4 n2 n3 {13.8p*k}
C5 n3 0 {72.1p*k}
R2 n3 0 3k

.control
set width=160

* RC product over typ at 27 C, from case2_passives
* corners: tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
set spread = ( 1.0 0.9904 1.0206 1.1975 1.2340 0.8029 0.8274 )
set slowest = 1.2340

* nominal ladder, 1.0 dB edge
ac dec 2000 10 20meg
let loss = vdb(n3)[0] - vdb(n3)
meas ac edge when loss=1.0 cross=1
meas ac edge48 when loss=48 cross=1
let shift = edge / (630e3 * $slowest)
let moved = edge / shift
let fastest_allowed = edge48 / 1.26e6
let slowest_allowed = edge / 630e3
echo nominal 1.0 dB edge $&edge, 48 dB edge $&edge48, moved-up design scale $&shift, moved-up edge $&moved
echo scale window $&fastest_allowed to $&slowest_allowed

* untuned corners, then the moved-up nominal
* The moved-up design puts the slowest corner's 1.0 dB edge at 630 kHz.
foreach design 1 $&shift
  foreach x $spread
    let scale = $x * $design
    alterparam k = $&scale
    reset
    ac dec 2000 10 20meg
    let loss = vdb(n3)[0] - vdb(n3)
    meas ac loss_630k find loss at=630e3
    meas ac ripple max loss from=10 to=630e3
    meas ac atten min loss from=1.26e6 to=20e6
    meas ac edge when loss=1.0 cross=1
    echo row design $design spread $x edge $&edge loss_630k $&loss_630k ripple $&ripple atten $&atten
  end
end
.endc
.end
