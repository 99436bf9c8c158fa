Drain current of six HV MOS lengths at W 10u, 10 mV either side of Vds 1 V and of twelve Vds from 0.05 V to 2 V
.lib cornerMOShv.lib mos_tt
.temp 27

.param pol=1
.csparam width=10u
.csparam vds_low=0.99
.csparam vds_high=1.01

Vxg xg 0 0
Eg g 0 xg 0 {pol}
Vxd xd 0 0.99
Ed d 0 xd 0 {pol}
Vm1 d d1 0
XM1 d1 g 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=1
Vm2 d d2 0
XM2 d2 g 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
Vm3 d d3 0
XM3 d3 g 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Vm4 d d4 0
XM4 d4 g 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
Vm5 d d5 0
XM5 d5 g 0 0 sg13_hv_nmos w=10u l=8u ng=1 m=1
Vm6 d d6 0
XM6 d6 g 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1

.control
set lengths = ( 0.5 1 2 4 8 10 )
echo "values gds_bias" > gds.txt
echo "w $&width" >> gds.txt
echo "table gds" >> gds.txt

* dc1 at the lower drain voltage, dc2 at the upper
dc vxg 0 3.3 0.002
alter vxd dc = vds_high
dc vxg 0 3.3 0.002

set wr_singlescale
set wr_vecnames
set appendwrite
foreach k 1 2 3 4 5 6
  let vgs = v(xg)
  let l_um = vgs * 0 + $lengths[$k]
  let vds_lo = vgs * 0 + const.vds_low
  let vds_hi = vgs * 0 + const.vds_high
  let id_lo = abs(dc1.i(vm$k))
  let id_hi = abs(i(vm$k))
  wrdata gds.txt l_um vgs vds_lo id_lo vds_hi id_hi
  unset wr_vecnames
end

* gds against Vds
set steps = ( 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.7 1.0 1.5 2.0 )
echo "table gds_vds" >> gds.txt
set wr_vecnames
foreach vds $steps
  let drain = $vds - 0.01
  set drain_low = "$&drain"
  let drain = $vds + 0.01
  set drain_high = "$&drain"
  alter vxd dc = $drain_low
  dc vxg 0 3.3 0.002
  set low = $curplot
  alter vxd dc = $drain_high
  dc vxg 0 3.3 0.002

  foreach k 1 2 3 4 5 6
    let vgs = v(xg)
    let l_um = vgs * 0 + $lengths[$k]
    let vds = vgs * 0 + $vds
    let vds_lo = vgs * 0 + $drain_low
    let id_lo = abs({$low}.i(vm$k))
    let vds_hi = vgs * 0 + $drain_high
    let id_hi = abs(i(vm$k))
    wrdata gds.txt l_um vds vgs vds_lo id_lo vds_hi id_hi
    unset wr_vecnames
  end
end
.endc
.end
