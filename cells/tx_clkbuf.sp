.subckt tx_clkbuf ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 vdd vss

* PHASE 0
Np1 ck0_b ck0_in vdd vdd pmos_slvt l=20n nfin=3 $ light load on the 50 ohm source
Nn1 ck0_b ck0_in vss vss nmos_slvt l=20n nfin=2 $ light load on the 50 ohm source
Np2 ck0 ck0_b vdd vdd pmos_slvt l=20n nfin=10 $ two flops, two window gates and wire
Nn2 ck0 ck0_b vss vss nmos_slvt l=20n nfin=7 $ balanced with Np2

* PHASE 90
Np3 ck90_b ck90_in vdd vdd pmos_slvt l=20n nfin=3 $ same as phase 0
Nn3 ck90_b ck90_in vss vss nmos_slvt l=20n nfin=2 $ same as phase 0
Np4 ck90 ck90_b vdd vdd pmos_slvt l=20n nfin=10 $ same as phase 0
Nn4 ck90 ck90_b vss vss nmos_slvt l=20n nfin=7 $ same as phase 0

* PHASE 180
Np5 ck180_b ck180_in vdd vdd pmos_slvt l=20n nfin=3 $ same as phase 0
Nn5 ck180_b ck180_in vss vss nmos_slvt l=20n nfin=2 $ same as phase 0
Np6 ck180 ck180_b vdd vdd pmos_slvt l=20n nfin=10 $ same as phase 0
Nn6 ck180 ck180_b vss vss nmos_slvt l=20n nfin=7 $ same as phase 0

* PHASE 270
Np7 ck270_b ck270_in vdd vdd pmos_slvt l=20n nfin=3 $ same as phase 0
Nn7 ck270_b ck270_in vss vss nmos_slvt l=20n nfin=2 $ same as phase 0
Np8 ck270 ck270_b vdd vdd pmos_slvt l=20n nfin=10 $ same as phase 0
Nn8 ck270 ck270_b vss vss nmos_slvt l=20n nfin=7 $ same as phase 0

* WIRE LOADS
Cwck0b ck0_b vss {0.15f*wire_scale} $ local wire estimate
Cwck90b ck90_b vss {0.15f*wire_scale} $ local wire estimate
Cwck180b ck180_b vss {0.15f*wire_scale} $ local wire estimate
Cwck270b ck270_b vss {0.15f*wire_scale} $ local wire estimate
Cwck0 ck0 vss {0.15f*wire_scale} $ local wire estimate
Cwck90 ck90 vss {0.15f*wire_scale} $ local wire estimate
Cwck180 ck180 vss {0.15f*wire_scale} $ local wire estimate
Cwck270 ck270 vss {0.15f*wire_scale} $ local wire estimate
.ends tx_clkbuf
