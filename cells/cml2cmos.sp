.subckt cml2cmos inp inn ck ckb vdd vss

* AC COUPLING AND SELF-BIAS
C1p inp gp {20f*cap_scale}
C1n inn gn {20f*cap_scale}
R1p gp x1p {100k*res_scale}
R1n gn x1n {100k*res_scale}

* FIRST GAIN STAGE
Nn1p x1p gp vss vss nmos_slvt l=20n nfin=4 $ held at its own trip point by R1
Np1p x1p gp vdd vdd pmos_slvt l=20n nfin=4 $ gain near 10 at 8 GHz with 20 fF coupling
Nn1n x1n gn vss vss nmos_slvt l=20n nfin=4 $ mirror of the p side
Np1n x1n gn vdd vdd pmos_slvt l=20n nfin=4 $ mirror of the p side

* SECOND GAIN STAGE
Nn2p x2p x1p vss vss nmos_slvt l=20n nfin=4 $ same ratio as stage 1, so biased at its trip point
Np2p x2p x1p vdd vdd pmos_slvt l=20n nfin=4 $ same ratio as stage 1
Nn2n x2n x1n vss vss nmos_slvt l=20n nfin=4 $ mirror of the p side
Np2n x2n x1n vdd vdd pmos_slvt l=20n nfin=4 $ mirror of the p side

* CROSS COUPLING
Nn3p x2n x2p vss vss nmos_slvt l=20n nfin=1 $ weak, pulls the halves into antiphase
Np3p x2n x2p vdd vdd pmos_slvt l=20n nfin=1 $ weak, pulls the halves into antiphase
Nn3n x2p x2n vss vss nmos_slvt l=20n nfin=1 $ weak, pulls the halves into antiphase
Np3n x2p x2n vdd vdd pmos_slvt l=20n nfin=1 $ weak, pulls the halves into antiphase

* OUTPUT DRIVERS
Nn4p ckb x2p vss vss nmos_slvt l=20n nfin=4 $ drives clk_delay input and wire
Np4p ckb x2p vdd vdd pmos_slvt l=20n nfin=4 $ drives clk_delay input and wire
Nn4n ck x2n vss vss nmos_slvt l=20n nfin=4 $ drives clk_delay input and wire
Np4n ck x2n vdd vdd pmos_slvt l=20n nfin=4 $ drives clk_delay input and wire

* WIRE LOADS
Cwgp gp vss {0.15f*wire_scale}
Cwgn gn vss {0.15f*wire_scale}
Cwx1p x1p vss {0.15f*wire_scale}
Cwx1n x1n vss {0.15f*wire_scale}
Cwx2p x2p vss {0.15f*wire_scale}
Cwx2n x2n vss {0.15f*wire_scale}
Cwck ck vss {0.15f*wire_scale}
Cwckb ckb vss {0.15f*wire_scale}
.ends cml2cmos
