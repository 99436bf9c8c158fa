* Transconductors of the first sizing (PMOS quad, W/L = 10.3/2, 100 uA tail)

.param wquad=10.3u lquad=2u

* PMOS quad, c and d through NMOS followers in the substrate (first sizing)
.subckt quad_nshift vdd inp inn op on tailgate sinkgate
XMa op inp s s sg13_hv_pmos w={wquad} l={lquad} ng=1 m=1
XMb on inn s s sg13_hv_pmos w={wquad} l={lquad} ng=1 m=1
XMc on sc s s sg13_hv_pmos w={wquad} l={lquad} ng=1 m=1
XMd op sd s s sg13_hv_pmos w={wquad} l={lquad} ng=1 m=1
XMtail s tailgate vdd vdd sg13_hv_pmos w=80u l=2u ng=1 m=1
XMfp vdd inp sc 0 sg13_hv_nmos w=100u l=2u ng=1 m=1
XMfn vdd inn sd 0 sg13_hv_nmos w=100u l=2u ng=1 m=1
XMsp sc sinkgate 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
XMsn sd sinkgate 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
.ends

* same quad, c and d through PMOS followers in their own wells
* The shift is upward here, so a and b carry the large current and the
* output pins swap to keep Io = gm (inp - inn).
.subckt quad_pshift vdd inp inn op on tailgate sourcegate
XMa on inp s s sg13_hv_pmos w={wquad} l={lquad} ng=1 m=1
XMb op inn s s sg13_hv_pmos w={wquad} l={lquad} ng=1 m=1
XMc op sc s s sg13_hv_pmos w={wquad} l={lquad} ng=1 m=1
XMd on sd s s sg13_hv_pmos w={wquad} l={lquad} ng=1 m=1
XMtail s tailgate vdd vdd sg13_hv_pmos w=80u l=2u ng=1 m=1
XMfp 0 inp sc sc sg13_hv_pmos w=100u l=2u ng=1 m=1
XMfn 0 inn sd sd sg13_hv_pmos w=100u l=2u ng=1 m=1
XMsp sc sourcegate vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XMsn sd sourcegate vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
.ends
