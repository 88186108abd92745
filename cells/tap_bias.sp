.subckt tap_bias nbias vdd vss

* CONSTANT-GM CORE
* The core devices are lvt at the tap pairs' 3 uA/fin, so the pairs' gm follows Rcore over temperature.
Ncore1 corebias corebias vss vss nmos_lvt l=20n nfin=4 $ 12 uA at 3 uA/fin at tt, the tap pairs' density
Ncore2 coregate corebias coredeg vss nmos_lvt l=20n nfin=16 $ ratio 4 with Rcore sets gm
Rcore coredeg vss {6200*res_scale} $ constant-gm resistor, sets gm with Ncore2 and the taps' current for the energy
Nmirror1 corebias coregate vdd vdd pmos_slvt l=20n nfin=8 $ 1:1 mirror, low Vsd drop
Nmirror2 coregate coregate vdd vdd pmos_slvt l=20n nfin=8 $ diode of the mirror

* START-UP
Rstart kick vdd {200000*res_scale} $ 3.5 uA leak once biased
Nstart1 kick corebias vss vss nmos_slvt l=20n nfin=4 $ holds kick low once biased
Nstart2 coregate kick vss vss nmos_rvt l=20n nfin=1 $ pulls coregate down from the zero state

* REPLICA TAIL
Nout nbias coregate vdd vdd pmos_slvt l=20n nfin=8 $ core current into the replica
Nreplica nbias nbias rrep vss nmos_rvt l=20n nfin=16 $ four tail halves at 0.75 uA/fin at tt
Rrep rrep vss {3.75k*res_scale} $ same as a 16-fin tap tail half
Cdecap nbias vss {200f*cap_scale} $ nbias decoupling, value an estimate

* WIRE LOADS
Cwnbias nbias vss {2f*wire_scale} $ canceller-crossing wire estimate
Cwrrep rrep vss {0.15f*wire_scale} $ local wire estimate
Cwcorebias corebias vss {0.15f*wire_scale} $ local wire estimate
Cwcoregate coregate vss {0.15f*wire_scale} $ local wire estimate
Cwcoredeg coredeg vss {0.15f*wire_scale} $ local wire estimate
Cwkick kick vss {0.15f*wire_scale} $ local wire estimate

.ends tap_bias
