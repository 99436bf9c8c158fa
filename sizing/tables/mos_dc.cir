Drain current against gate voltage of one HV MOS at five source-bulk voltages
.lib cornerMOShv.lib mos_tt
.temp 27

* pol is 1 for the NMOS and -1 for the PMOS; sweeps run on magnitudes
.param pol=1
.csparam width=10u
.csparam length=2u
.csparam vds=1.5

Vxg xg 0 0
Eg g 0 xg 0 {pol}
Vxb xb 0 0
Eb b 0 xb 0 {-pol}
Vd d 0 {1.5*pol}
XM1 d g 0 b sg13_hv_nmos w=10u l=2u ng=1 m=1

.control
echo "values idvg_bias" > idvg.txt
echo "w $&width" >> idvg.txt
echo "l $&length" >> idvg.txt
echo "vds $&vds" >> idvg.txt
echo "table idvg" >> idvg.txt

set wr_singlescale
set wr_vecnames
set appendwrite
foreach vsb 0 0.5 1.0 1.5 2.0
  alter vxb dc = $vsb
  dc vxg 0 3.3 0.002
  let vgs = v(xg)
  let id = abs(i(vd))
  let vsb = vgs * 0 + $vsb
  wrdata idvg.txt vgs id vsb
  unset wr_vecnames
end
.endc
.end
