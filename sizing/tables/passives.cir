rppd units of 10 um and 20 um at w 1 um and a 20 um by 20 um cap_cmim
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.csparam rwidth=1u
.csparam rlength=10u
.csparam rlength2=20u
.csparam cwidth=20u
.csparam clength=20u

Vr1 r1 0 dc 1
XR1 r1 0 0 rppd w=1u l=10u m=1 b=0
Vr2 r2 0 dc 1
XR2 r2 0 0 rppd w=1u l=20u m=1 b=0
Vc c 0 dc 0 ac 1
XC1 c 0 cap_cmim w=20u l=20u m=1

.control
op
let r_short = -1 / i(vr1)
let r_long = -1 / i(vr2)
set r_short = "$&r_short"
set r_long = "$&r_long"

ac lin 1 1meg 1meg
let farads = -imag(i(vc)) / (2 * pi * 1e6)

echo "table rppd" > rppd.txt
echo "w l r" >> rppd.txt
echo "$&rwidth $&rlength $r_short" >> rppd.txt
echo "$&rwidth $&rlength2 $r_long" >> rppd.txt

echo "values cmim" > cmim.txt
echo "w $&cwidth" >> cmim.txt
echo "l $&clength" >> cmim.txt
echo "c $&farads" >> cmim.txt
.endc
.end
