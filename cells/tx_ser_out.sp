.subckt tx_ser_out a b c d dout doutb vdd vss

* WINDOW OR
Np1 sum a vdd vdd pmos_slvt l=20n nfin=5 $ any open window with a one pulls sum high
Np2 sum b vdd vdd pmos_slvt l=20n nfin=5 $ same as Np1
Np3 sum c vdd vdd pmos_slvt l=20n nfin=5 $ same as Np1
Np4 sum d vdd vdd pmos_slvt l=20n nfin=5 $ same as Np1
Nn1 sum a s1 vss nmos_slvt l=20n nfin=10 $ four-high stack, twice Np1 for equal edges
Nn2 s1 b s2 vss nmos_slvt l=20n nfin=10 $ same as Nn1
Nn3 s2 c s3 vss nmos_slvt l=20n nfin=10 $ same as Nn1
Nn4 s3 d vss vss nmos_slvt l=20n nfin=10 $ same as Nn1

* OUTPUT DRIVERS
Np5 doutb sum vdd vdd pmos_slvt l=20n nfin=8 $ fanout 4 into the final stage
Nn5 doutb sum vss vss nmos_slvt l=20n nfin=6 $ balanced with Np5
Np6 dout doutb vdd vdd pmos_slvt l=20n nfin=28 $ eight SST segment inputs and their pass gates
Nn6 dout doutb vss vss nmos_slvt l=20n nfin=21 $ balanced with Np6

* WIRE LOADS
Cwsum sum vss {0.15f*wire_scale} $ local wire estimate
Cws1 s1 vss {0.15f*wire_scale} $ local wire estimate
Cws2 s2 vss {0.15f*wire_scale} $ local wire estimate
Cws3 s3 vss {0.15f*wire_scale} $ local wire estimate
Cwdoutb doutb vss {0.15f*wire_scale} $ local wire estimate
Cwdout dout vss {0.15f*wire_scale} $ local wire estimate
.ends tx_ser_out
