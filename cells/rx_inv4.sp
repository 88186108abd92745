.subckt rx_inv4 a y vdd vss
Nn1 y a vss vss nmos_slvt l=20n nfin=6 $ clock fan-out of about 16 TSPC clock inputs
Np1 y a vdd vdd pmos_slvt l=20n nfin=8 $ rise matched to fall
Cwy y vss {0.15f*wire_scale} $ local wire estimate
.ends rx_inv4
