.subckt tx_buf in out vdd vss
Np1 mid in vdd vdd pmos_slvt l=20n nfin=2 $ fanout 4 into the second stage
Nn1 mid in vss vss nmos_slvt l=20n nfin=2 $ fanout 4 into the second stage
Np2 out mid vdd vdd pmos_slvt l=20n nfin=8 $ eight flop clocks and four selects
Nn2 out mid vss vss nmos_slvt l=20n nfin=6 $ balanced with Np2

* WIRE LOADS
Cwmid mid vss {0.15f*wire_scale} $ local wire estimate
Cwout out vss {0.15f*wire_scale} $ local wire estimate
.ends tx_buf
