.subckt dl_stage inp inn outp outn vdd vss

* CONSTANT-GM BIAS
Nb1 nbias nbias vss vss nmos_slvt l=20n nfin=5 $ 22 uA, same fin density as N1
Nb2 pbias nbias deg vss nmos_slvt l=20n nfin=20 $ ratio 4 with Rdeg sets gm
Rdeg deg vss {3500*res_scale}
Np1 nbias pbias vdd vdd pmos_slvt l=20n nfin=8 $ 1:1 mirror, low Vsd drop
Np2 pbias pbias vdd vdd pmos_slvt l=20n nfin=8 $ diode of the mirror

* START-UP
Rstart kick vdd {200000*res_scale}
Ns1 kick nbias vss vss nmos_slvt l=20n nfin=4 $ holds kick low once biased
Ns2 pbias kick vss vss nmos_rvt l=20n nfin=1 $ pulls pbias down from the zero state

* INPUT POLE
* The gate RC is a third pole. With it the delay is the same for a 10 ps edge and for
* a previous stage's output, which a two-pole stage misses by about 3 ps.
Rgp inp gp {2500*res_scale}
Rgn inn gn {2500*res_scale}
Cgp gp vss {4.3f*cap_scale}
Cgn gn vss {4.3f*cap_scale}

* TRANSCONDUCTANCE STAGE
Nt1p tail1p nbias vss vss nmos_slvt l=20n nfin=40 $ 0.175 mA, 8 times Nb1
Nt1n tail1n nbias vss vss nmos_slvt l=20n nfin=40 $ matches Nt1p
N1 xn gp tail1p vss nmos_slvt l=20n nfin=40 $ same current density as Nb1
N2 xp gn tail1n vss nmos_slvt l=20n nfin=40 $ matches N1
Rs tail1p tail1n {1500*res_scale}
R1p xp vdd {1140*res_scale}
R1n xn vdd {1140*res_scale}
C1p xp vss {6f*cap_scale}
C1n xn vss {6f*cap_scale}

* TRANSIMPEDANCE STAGE
Nt2 tail2 nbias vss vss nmos_slvt l=20n nfin=125 $ 0.55 mA, 25 times Nb1
N3 outp xn tail2 vss nmos_slvt l=20n nfin=90 $ 3 uA per fin, gm/I near 16 /V
N4 outn xp tail2 vss nmos_slvt l=20n nfin=90 $ matches N3
RLp outp vdd {730*res_scale}
RLn outn vdd {730*res_scale}
RFp outp xn {2500*res_scale}
RFn outn xp {2500*res_scale}
C2p outp vss {26f*cap_scale}
C2n outn vss {26f*cap_scale}

* WIRE LOADS
Cwgp gp vss {0.15f*wire_scale}
Cwgn gn vss {0.15f*wire_scale}
Cwxp xp vss {0.15f*wire_scale}
Cwxn xn vss {0.15f*wire_scale}
Cwt1p tail1p vss {0.15f*wire_scale}
Cwt1n tail1n vss {0.15f*wire_scale}
Cwt2 tail2 vss {0.15f*wire_scale}
Cwnb nbias vss {0.15f*wire_scale}
Cwpb pbias vss {0.15f*wire_scale}
Cwkick kick vss {0.15f*wire_scale}
Cwdeg deg vss {0.15f*wire_scale}
Cwoutp outp vss {2f*wire_scale}
Cwoutn outn vss {2f*wire_scale}

.ends dl_stage
