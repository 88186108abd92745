.subckt tx_nand3 a b c y vdd vss
Np1 y a vdd vdd pmos_slvt l=20n nfin=2 $ pull-up kept weak so that adjacent windows overlap
Np2 y b vdd vdd pmos_slvt l=20n nfin=2 $ same as Np1
Np3 y c vdd vdd pmos_slvt l=20n nfin=2 $ same as Np1
Nn1 y c mid vss nmos_slvt l=20n nfin=5 $ latest input at the top of the stack
Nn2 mid b low vss nmos_slvt l=20n nfin=5 $ three-high stack for a fast window start
Nn3 low a vss vss nmos_slvt l=20n nfin=5 $ data input, settled well before the window

* WIRE LOADS
Cwmid mid vss {0.15f*wire_scale} $ local wire estimate
Cwlow low vss {0.15f*wire_scale} $ local wire estimate
Cwy y vss {0.15f*wire_scale} $ local wire estimate
.ends tx_nand3
