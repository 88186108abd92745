.subckt tspc_dff d clk q vdd vss

* INPUT STAGE
Np1 a d vdd vdd pmos_slvt l=20n nfin=2 $ two-high stack charges x within the low phase at 8 GHz
Np2 x clk a vdd pmos_slvt l=20n nfin=2 $ same as Np1
Nn3 x d vss vss nmos_slvt l=20n nfin=1 $ one fin discharges x well within the low phase

* EVALUATE STAGE
Np4 y clk vdd vdd pmos_slvt l=20n nfin=2 $ precharge within the low phase
Nn5 y x b vss nmos_slvt l=20n nfin=4 $ y must fall before the output foot opens, else q glitches
Nn6 b clk vss vss nmos_slvt l=20n nfin=4 $ same as Nn5

* OUTPUT STAGE
Np7 qb y vdd vdd pmos_slvt l=20n nfin=4 $ clock-to-q of a falling q, 12 ps at ss hot
Nn8 qb clk c vss nmos_slvt l=20n nfin=2 $ 2 fins keep the clock load low
Nn9 c y vss vss nmos_slvt l=20n nfin=2 $ with Nn8, a rising q in 11 ps at ss hot

* BUFFER
Np10 q qb vdd vdd pmos_slvt l=20n nfin=2 $ drives two flop inputs and wire
Nn10 q qb vss vss nmos_slvt l=20n nfin=2 $ with Np10, balanced output edges

* WIRE LOADS
Cwa a vss {0.15f*wire_scale} $ local wire estimate
Cwx x vss {0.15f*wire_scale} $ local wire estimate
Cwy y vss {0.15f*wire_scale} $ local wire estimate
Cwb b vss {0.15f*wire_scale} $ local wire estimate
Cwqb qb vss {0.15f*wire_scale} $ local wire estimate
Cwc c vss {0.15f*wire_scale} $ local wire estimate
Cwq q vss {0.15f*wire_scale} $ local wire estimate
.ends tspc_dff
