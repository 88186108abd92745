.subckt tx_mux2 a b s y vdd vss

* SELECT
Np1 sb s vdd vdd pmos_slvt l=20n nfin=1 $ static within a half period of clk2g
Nn1 sb s vss vss nmos_slvt l=20n nfin=1 $ static within a half period of clk2g

* AND-OR-INVERT
Np2 top a vdd vdd pmos_slvt l=20n nfin=2 $ minimum stack, output settles long before retiming
Np3 top s vdd vdd pmos_slvt l=20n nfin=2 $ same as Np2
Np4 yb b top vdd pmos_slvt l=20n nfin=2 $ same as Np2
Np5 yb sb top vdd pmos_slvt l=20n nfin=2 $ same as Np2
Nn2 yb s left vss nmos_slvt l=20n nfin=2 $ same as Np2
Nn3 left a vss vss nmos_slvt l=20n nfin=2 $ same as Np2
Nn4 yb sb right vss nmos_slvt l=20n nfin=2 $ same as Np2
Nn5 right b vss vss nmos_slvt l=20n nfin=2 $ same as Np2

* OUTPUT
Np6 y yb vdd vdd pmos_slvt l=20n nfin=2 $ drives one or two flop inputs
Nn6 y yb vss vss nmos_slvt l=20n nfin=2 $ same as Np6

* WIRE LOADS
Cwsb sb vss {0.15f*wire_scale} $ local wire estimate
Cwtop top vss {0.15f*wire_scale} $ local wire estimate
Cwyb yb vss {0.15f*wire_scale} $ local wire estimate
Cwleft left vss {0.15f*wire_scale} $ local wire estimate
Cwright right vss {0.15f*wire_scale} $ local wire estimate
Cwy y vss {0.15f*wire_scale} $ local wire estimate
.ends tx_mux2
