.subckt tx_xor2 a b y vdd vss

* PHASE SPLIT
* The true phases pass an always-on transmission gate sized to match the inverter delay. Either
* input edge then reaches the core equally late, which keeps the 8 GHz duty cycle at 50%.
Np1 ab a vdd vdd pmos_slvt l=20n nfin=2 $ drives one PMOS and one NMOS gate of the core
Nn1 ab a vss vss nmos_slvt l=20n nfin=2 $ same as Np1
Nn2 a vdd at vss nmos_slvt l=20n nfin=1 $ delay matched to Np1 and Nn1
Np2 a vss at vdd pmos_slvt l=20n nfin=1 $ delay matched to Np1 and Nn1
Np3 bb b vdd vdd pmos_slvt l=20n nfin=2 $ same as Np1
Nn3 bb b vss vss nmos_slvt l=20n nfin=2 $ same as Np1
Nn4 b vdd bt vss nmos_slvt l=20n nfin=1 $ delay matched to Np3 and Nn3
Np4 b vss bt vdd pmos_slvt l=20n nfin=1 $ delay matched to Np3 and Nn3

* XOR CORE
Np5 up1 at vdd vdd pmos_slvt l=20n nfin=4 $ two-high PMOS stack, 4 fins match the NMOS edges
Np6 x bb up1 vdd pmos_slvt l=20n nfin=4 $ same as Np5
Np7 up2 ab vdd vdd pmos_slvt l=20n nfin=4 $ same as Np5
Np8 x bt up2 vdd pmos_slvt l=20n nfin=4 $ same as Np5
Nn5 x at dn1 vss nmos_slvt l=20n nfin=3 $ two-high stack into the 9-fin driver stage
Nn6 dn1 bt vss vss nmos_slvt l=20n nfin=3 $ same as Nn5
Nn7 x ab dn2 vss nmos_slvt l=20n nfin=3 $ same as Nn5
Nn8 dn2 bb vss vss nmos_slvt l=20n nfin=3 $ same as Nn5

* OUTPUT DRIVERS
Np9 xb x vdd vdd pmos_slvt l=20n nfin=5 $ fanout 4 into the final stage
Nn9 xb x vss vss nmos_slvt l=20n nfin=4 $ balanced with Np9
Np10 y xb vdd vdd pmos_slvt l=20n nfin=18 $ eight SST segment inputs, same as the data path
Nn10 y xb vss vss nmos_slvt l=20n nfin=14 $ balanced with Np10

* WIRE LOADS
Cwab ab vss {0.15f*wire_scale} $ local wire estimate
Cwat at vss {0.15f*wire_scale} $ local wire estimate
Cwbb bb vss {0.15f*wire_scale} $ local wire estimate
Cwbt bt vss {0.15f*wire_scale} $ local wire estimate
Cwup1 up1 vss {0.15f*wire_scale} $ local wire estimate
Cwup2 up2 vss {0.15f*wire_scale} $ local wire estimate
Cwdn1 dn1 vss {0.15f*wire_scale} $ local wire estimate
Cwdn2 dn2 vss {0.15f*wire_scale} $ local wire estimate
Cwx x vss {0.15f*wire_scale} $ local wire estimate
Cwxb xb vss {0.15f*wire_scale} $ local wire estimate
Cwy y vss {0.15f*wire_scale} $ local wire estimate
.ends tx_xor2
