rppd and cap_cmim units at one passive corner, -40 C, 27 C and 125 C
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* 26 kohm rppd unit and 0.6 pF cmim unit
Vr r 0 dc 1
XR r 0 0 rppd w=1u l=100u m=1 b=0
Vc c 0 dc 0 ac 1
XC c 0 cap_cmim w=20u l=20u m=1

.control
foreach celsius -40 27 125
  option temp=$celsius
  echo temp $celsius
  op
  let ohms = -1 / i(Vr)
  print ohms
  ac lin 1 1meg 1meg
  let farads = -imag(i(Vc)) / (2 * pi * 1e6)
  print farads
end
.endc
.end
