.subckt cml2cmos inp inn ck ckb vdd vss

* AC COUPLING AND SELF-BIAS
C1p inp gp {20f*cap_scale} $ AC coupling, large against the 8-fin gate
C1n inn gn {20f*cap_scale} $ AC coupling, large against the 8-fin gate
R1p gp x1p {100k*res_scale} $ trip-point feedback, 2 ns RC with C1p
R1n gn x1n {100k*res_scale} $ trip-point feedback, 2 ns RC with C1n

* FIRST GAIN STAGE
Nn1p x1p gp vss vss nmos_slvt l=20n nfin=4 $ R1p holds it at its own trip point
Np1p x1p gp vdd vdd pmos_slvt l=20n nfin=4 $ equal to the n side, trip point near vdd/2
Nn1n x1n gn vss vss nmos_slvt l=20n nfin=4 $ mirror of the p side
Np1n x1n gn vdd vdd pmos_slvt l=20n nfin=4 $ mirror of the p side

* SECOND GAIN STAGE
Nn2p x2p x1p vss vss nmos_slvt l=20n nfin=4 $ same ratio as stage 1, so it sits at the same trip point
Np2p x2p x1p vdd vdd pmos_slvt l=20n nfin=4 $ same ratio as stage 1
Nn2n x2n x1n vss vss nmos_slvt l=20n nfin=4 $ mirror of the p side
Np2n x2n x1n vdd vdd pmos_slvt l=20n nfin=4 $ mirror of the p side

* CROSS COUPLING
Nn3p x2n x2p vss vss nmos_slvt l=20n nfin=1 $ weak beside the 4-fin stage, aligns the halves
Np3p x2n x2p vdd vdd pmos_slvt l=20n nfin=1 $ weak beside the 4-fin stage, aligns the halves
Nn3n x2p x2n vss vss nmos_slvt l=20n nfin=1 $ weak beside the 4-fin stage, aligns the halves
Np3n x2p x2n vdd vdd pmos_slvt l=20n nfin=1 $ weak beside the 4-fin stage, aligns the halves

* OUTPUT DRIVERS
Nn4p ckb x2p vss vss nmos_slvt l=20n nfin=4 $ clk_delay input and wire
Np4p ckb x2p vdd vdd pmos_slvt l=20n nfin=4 $ clk_delay input and wire
Nn4n ck x2n vss vss nmos_slvt l=20n nfin=4 $ clk_delay input and wire
Np4n ck x2n vdd vdd pmos_slvt l=20n nfin=4 $ clk_delay input and wire

* WIRE LOADS
Cwgp gp vss {0.15f*wire_scale} $ local wire estimate
Cwgn gn vss {0.15f*wire_scale} $ local wire estimate
Cwx1p x1p vss {0.15f*wire_scale} $ local wire estimate
Cwx1n x1n vss {0.15f*wire_scale} $ local wire estimate
Cwx2p x2p vss {0.15f*wire_scale} $ local wire estimate
Cwx2n x2n vss {0.15f*wire_scale} $ local wire estimate
Cwck ck vss {0.15f*wire_scale} $ local wire estimate
Cwckb ckb vss {0.15f*wire_scale} $ local wire estimate
.ends cml2cmos
