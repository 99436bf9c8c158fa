HV NMOS and PMOS source followers, W/L 10u/2u, on ideal current sinks
.lib cornerMOShv.lib mos_tt
.temp 27

.csparam width=10u
.csparam length=2u

Vdd vdd 0 3.3

* NMOS with its bulk at 0 V, gate at 2.5 V, drain at vdd
Vgn gn 0 dc 2.5 ac 1
XMn vdd gn sn 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
In sn 0 1u

* PMOS in its own well, gate at 1.1 V, drain at 0 V
Vgp gp 0 dc 1.1 ac 1
XMp 0 gp sp sp sg13_hv_pmos w=10u l=2u ng=1 m=1
Ip vdd sp 1u

.control
echo "values follower_bias" > follower_nmos.txt
echo "w $&width" >> follower_nmos.txt
echo "l $&length" >> follower_nmos.txt
echo "table follower" >> follower_nmos.txt
echo "id vgs gain" >> follower_nmos.txt
echo "values follower_bias" > follower_pmos.txt
echo "w $&width" >> follower_pmos.txt
echo "l $&length" >> follower_pmos.txt
echo "table follower" >> follower_pmos.txt
echo "id vgs gain" >> follower_pmos.txt

* 10 nA to 3 uA per square
foreach current 50e-9 150e-9 500e-9 1.5e-6 5e-6 15e-6
  alter in dc = $current
  alter ip dc = $current
  op
  let vgs_n = v(gn) - v(sn)
  let vgs_p = v(sp) - v(gp)
  set vgs_n = "$&vgs_n"
  set vgs_p = "$&vgs_p"
  ac lin 1 10 10
  let gain_n = real(v(sn))
  let gain_p = real(v(sp))
  echo "$current $vgs_n $&gain_n" >> follower_nmos.txt
  echo "$current $vgs_p $&gain_p" >> follower_pmos.txt
end
.endc
.end
