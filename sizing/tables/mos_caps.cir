Gate and junction capacitances of one HV MOS by AC analysis at 1 MHz
.lib cornerMOShv.lib mos_tt
.temp 27

.param pol=1
.csparam width=10u
.csparam length=2u
.csparam vds=1.5
.csparam vjunction=1.0

* DC levels on magnitudes, each terminal with its own AC source
Vxg xg 0 0
Eg g 0 xg 0 {pol}
Vxd xd 0 1.5
Ed dr 0 xd 0 {pol}
Vxs xs 0 0
Es sr 0 xs 0 {pol}
Vgac gate g dc 0 ac 0
Vdac drain dr dc 0 ac 0
Vsac source sr dc 0 ac 0
Vb bulk 0 0
XM1 drain gate source bulk sg13_hv_nmos w=10u l=2u ng=1 m=1

.control
let omega = 2 * pi * 1e6

* bias at 1 uA per square in saturation
dc vxg 0 3.3 0.002
let id = abs(i(vdac))
let target = 1e-6 * const.width / const.length
meas dc vbias when id=$&target
set vbias = "$&vbias"
set target = "$&target"
alter vxg dc = $vbias

* cross-check of Cgd from the model's own operating point, intrinsic plus overlap
op
let cgd_op = @n.xm1.nsg13_hv_nmos[cgd] + @n.xm1.nsg13_hv_nmos[cgdol]
set cgd_op = "$&cgd_op"

alter @vgac[acmag] = 1
ac lin 1 1meg 1meg
let cgg = -imag(i(vgac)) / omega
set cgg = "$&cgg"

alter @vgac[acmag] = 0
alter @vdac[acmag] = 1
ac lin 1 1meg 1meg
let cgd = imag(i(vgac)) / omega
set cgd = "$&cgd"

alter @vdac[acmag] = 0
alter @vsac[acmag] = 1
ac lin 1 1meg 1meg
let cgs = imag(i(vgac)) / omega
set cgs = "$&cgs"

* junctions with the channel off, drain and then source at vjunction from the bulk
alter vxg dc = 0
alter vxd dc = vjunction
alter @vsac[acmag] = 0
alter @vdac[acmag] = 1
ac lin 1 1meg 1meg
let cdb = imag(i(vb)) / omega
set cdb = "$&cdb"

alter vxg dc = vjunction
alter vxs dc = vjunction
alter @vdac[acmag] = 0
alter @vsac[acmag] = 1
ac lin 1 1meg 1meg
let csb = imag(i(vb)) / omega
set csb = "$&csb"

echo "values caps" > caps.txt
echo "w $&width" >> caps.txt
echo "l $&length" >> caps.txt
echo "vds $&vds" >> caps.txt
echo "vgs $vbias" >> caps.txt
echo "id $target" >> caps.txt
echo "vjunction $&vjunction" >> caps.txt
echo "cgg $cgg" >> caps.txt
echo "cgs $cgs" >> caps.txt
echo "cgd $cgd" >> caps.txt
echo "cgd_op $cgd_op" >> caps.txt
echo "cdb $cdb" >> caps.txt
echo "csb $csb" >> caps.txt
.endc
.end
