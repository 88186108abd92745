.subckt tx_inv in out vdd vss
Np1 out in vdd vdd pmos_slvt l=20n nfin=2 $ one flop input or buffer stage
Nn1 out in vss vss nmos_slvt l=20n nfin=2 $ one flop input or buffer stage

* WIRE LOADS
Cwout out vss {0.15f*wire_scale} $ local wire estimate
.ends tx_inv
