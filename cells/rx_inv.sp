.subckt rx_inv a y vdd vss
Nn1 y a vss vss nmos_slvt l=20n nfin=2 $ a few TSPC inputs plus wire
Np1 y a vdd vdd pmos_slvt l=20n nfin=3 $ rise matched to fall
Cwy y vss {0.15f*wire_scale} $ local wire estimate
.ends rx_inv
