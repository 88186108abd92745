.subckt tap_bias nbias vdd vss

* REPLICA TAIL
Rset vdd nbias {19.7k*res_scale}
Nreplica nbias nbias rrep vss nmos_rvt l=20n nfin=16 $ four tail halves at 1 uA/fin
Rrep rrep vss {3.75k*res_scale}
Cdecap nbias vss {200f*cap_scale}

* WIRE LOADS
Cwnbias nbias vss {2f*wire_scale}
Cwrrep rrep vss {0.15f*wire_scale}

.ends tap_bias
