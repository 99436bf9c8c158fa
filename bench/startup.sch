v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {dda/dda.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -120 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 120 1 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 40 120 1 0 {name=l8 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -500 170 3 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 230 1 0 {name=l10 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -350 170 3 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -350 230 1 0 {name=l12 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} -200 200 0 0 {name=Vcm value="dc \{vcm\}"}
C {devices/lab_pin.sym} -200 170 3 0 {name=l13 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -200 230 1 0 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} -50 200 0 0 {name=Vin value="dc \{vcm + shift\}"}
C {devices/lab_pin.sym} -50 170 3 0 {name=l15 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -50 230 1 0 {name=l16 sig_type=std_logic lab=0}
C {devices/res.sym} -500 -200 0 0 {name=Rin value=10k m=1}
C {devices/lab_pin.sym} -500 -230 3 0 {name=l21 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -500 -170 1 0 {name=l22 sig_type=std_logic lab=vpp}
C {devices/res.sym} -400 -200 0 0 {name=Rcmp value=1k m=1}
C {devices/lab_pin.sym} -400 -230 3 0 {name=l23 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -400 -170 1 0 {name=l24 sig_type=std_logic lab=vpn}
C {devices/res.sym} -300 -200 0 0 {name=Rcmn value=1k m=1}
C {devices/lab_pin.sym} -300 -230 3 0 {name=l25 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -300 -170 1 0 {name=l26 sig_type=std_logic lab=vnn}
C {devices/capa.sym} 600 100 0 0 {name=Cload value=10p m=1}
C {devices/lab_pin.sym} 600 70 3 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 130 1 0 {name=l20 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l3 sig_type=std_logic lab=vpp}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l4 sig_type=std_logic lab=vpn}
C {devices/lab_pin.sym} -140 20 0 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -140 60 0 0 {name=l6 sig_type=std_logic lab=vnn}
T {startup: the unity-gain follower with vpp driven from Vin through 10 kohm, at vcm - 0.45 V, vcm and vcm + 0.45 V. Each level runs three transients from 0 V.} -400 -520 0 0 0.4 0.4 {}
T {The first ramps the supply and ibias over 10 us, then holds out at vdd from 20 us to 22 us and at ground from 32 us to 34 us through 10 ohm and releases it.} -400 -480 0 0 0.4 0.4 {}
T {The second ramps them over 100 ns. The third ramps the supply over 20 us and brings ibias in at 30 us over 100 ns.} -400 -440 0 0 0.4 0.4 {}
T {Each reading 10 us after an event is compared with the operating point of its level, and that operating point with vin. settle_mv is the worst of all.} -400 -400 0 0 0.4 0.4 {}
C {devices/vsource.sym} -500 200 0 0 {name=Vsupply value="dc \{vdd\} pwl(0 0 \{ramp\} \{vdd\})"}
C {devices/isource.sym} -350 200 0 0 {name=Ibias value="tcleval(dc [dda_value ibias] pwl(\{arrive\} 0 \{arrive + rise\} [dda_value ibias]))"}
C {devices/switch_ngspice.sym} 300 -300 0 0 {name=Shigh model=hold
device_model=".model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12"}
C {devices/lab_pin.sym} 300 -330 3 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -270 1 0 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l32 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 260 -280 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 500 -300 0 0 {name=Slow model=hold}
C {devices/lab_pin.sym} 500 -330 3 0 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 -270 1 0 {name=l35 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l36 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 460 -280 0 0 {name=l37 sig_type=std_logic lab=0}
C {devices/vsource.sym} 700 -300 0 0 {name=Vhigh value="dc 0 pwl(0 0 \{hold_time\} 0 \{hold_time + 10n\} 1 \{hold_time + 2u\} 1 \{hold_time + 2u + 100n\} 0)"}
C {devices/lab_pin.sym} 700 -330 3 0 {name=l38 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 700 -270 1 0 {name=l39 sig_type=std_logic lab=0}
C {devices/vsource.sym} 850 -300 0 0 {name=Vlow value="dc 0 pwl(0 0 \{hold_time + 12u\} 0 \{hold_time + 12u + 10n\} 1 \{hold_time + 14u\} 1 \{hold_time + 14u + 100n\} 0)"}
C {devices/lab_pin.sym} 850 -330 3 0 {name=l40 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 850 -270 1 0 {name=l41 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 700 350 0 0 {name=parameters only_toplevel=true value="tcleval(
.param vcm=[dda_value vcm] shift=0
.param ramp=10u arrive=0 rise=10u hold_time=20u
)"}
C {devices/code_shown.sym} -400 350 0 0 {name=control only_toplevel=true value="
* rshunt as in the loop bench. The cold corners stall at the release from ground and at
* the late ibias (timestep too small at ibias) with trapezoidal steps and 10 ns edges, so
* the bench integrates by Gear and the switches open over 100 ns.
.options rshunt=1e12 method=gear
.control
set num_threads=1
set worst_op = 0
set worst_ramp = 0
set worst_high = 0
set worst_low = 0
set worst_fast = 0
set worst_late = 0

foreach shift -0.45 0 0.45
  alterparam shift = $shift
  alterparam ramp = 10u
  alterparam arrive = 0
  alterparam rise = 10u
  alterparam hold_time = 20u
  reset

  * operating point with the supply on
  * meas rounds to seven digits, so out is read against in to keep the sub-microvolt errors
  op
  let level = v(in)
  let offset = v(out) - v(in)
  let error_op = 1000 * abs(offset)
  set level = $&level
  set error_op = $&error_op
  set op_plot = $curplot

  * ramp over 10 us, then release from vdd at 22 us and from ground at 34 us
  tran 10n 45u uic
  let offset = v(out) - v(in)
  meas tran offset_ramp find offset at=20u
  meas tran held_high find v(out) at=21.9u
  meas tran offset_high find offset at=32u
  meas tran held_low find v(out) at=33.9u
  meas tran offset_low find offset at=44u
  let error_ramp = 1000 * abs(offset_ramp - \{$op_plot\}.offset)
  let error_high = 1000 * abs(offset_high - \{$op_plot\}.offset)
  let error_low = 1000 * abs(offset_low - \{$op_plot\}.offset)
  set held_high = $&held_high
  set held_low = $&held_low
  set error_ramp = $&error_ramp
  set error_high = $&error_high
  set error_low = $&error_low

  * supply and ibias in 100 ns
  alterparam ramp = 100n
  alterparam rise = 100n
  alterparam hold_time = 1
  reset
  tran 10n 10.2u uic
  let offset = v(out) - v(in)
  meas tran offset_fast find offset at=10.1u
  let error_fast = 1000 * abs(offset_fast - \{$op_plot\}.offset)
  set error_fast = $&error_fast

  * ibias late, 10 us after the supply has settled
  alterparam ramp = 20u
  alterparam arrive = 30u
  reset
  tran 10n 40.2u uic
  let offset = v(out) - v(in)
  meas tran offset_late find offset at=40.1u
  let error_late = 1000 * abs(offset_late - \{$op_plot\}.offset)
  set error_late = $&error_late

  echo settling in mV at $level V: op $error_op ramp $error_ramp high $error_high low $error_low fast $error_fast late $error_late

  * worst over the levels
  if $error_op > $worst_op
    set worst_op = $error_op
  end
  if $error_ramp > $worst_ramp
    set worst_ramp = $error_ramp
  end
  if $error_high > $worst_high
    set worst_high = $error_high
  end
  if $error_low > $worst_low
    set worst_low = $error_low
  end
  if $error_fast > $worst_fast
    set worst_fast = $error_fast
  end
  if $error_late > $worst_late
    set worst_late = $error_late
  end
end

let held_high_v = $held_high
let held_low_v = $held_low
let settle_ramp_mv = $worst_ramp
let settle_high_mv = $worst_high
let settle_low_mv = $worst_low
let settle_fast_mv = $worst_fast
let settle_late_mv = $worst_late
let settle_op_mv = $worst_op
let settle_mv = settle_op_mv
foreach figure settle_ramp_mv settle_high_mv settle_low_mv settle_fast_mv settle_late_mv
  if $figure > settle_mv
    let settle_mv = $figure
  end
end
print held_high_v held_low_v
print settle_ramp_mv settle_high_mv settle_low_mv settle_fast_mv settle_late_mv settle_op_mv settle_mv
.endc
"}
