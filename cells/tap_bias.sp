.subckt tap_bias nbias vdd vss

* REPLICA TAIL
Rset vdd nbias {19.7k*res_scale} $ 16 uA replica current, 1 uA/fin
Nreplica nbias nbias rrep vss nmos_rvt l=20n nfin=16 $ four tail halves at 1 uA/fin
Rrep rrep vss {3.75k*res_scale} $ same as a 16-fin tap tail half
Cdecap nbias vss {200f*cap_scale} $ nbias decoupling, value an estimate

* WIRE LOADS
Cwnbias nbias vss {2f*wire_scale} $ canceller-crossing wire estimate
Cwrrep rrep vss {0.15f*wire_scale} $ local wire estimate

.ends tap_bias
