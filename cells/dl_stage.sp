.subckt dl_stage inp inn outp outn vdd vss

* CONSTANT-GM BIAS
Nb1 nbias nbias vss vss nmos_slvt l=20n nfin=5 $ 22 uA, same fin density as N1
Nb2 pbias nbias deg vss nmos_slvt l=20n nfin=20 $ ratio 4 with Rdeg sets gm
Rdeg deg vss {3500*res_scale} $ constant-gm resistor, sets gm with Nb2
Np1 nbias pbias vdd vdd pmos_slvt l=20n nfin=8 $ 1:1 mirror, low Vsd drop
Np2 pbias pbias vdd vdd pmos_slvt l=20n nfin=8 $ diode of the mirror

* START-UP
Rstart kick vdd {200000*res_scale} $ 3.5 uA leak once biased
Ns1 kick nbias vss vss nmos_slvt l=20n nfin=4 $ holds kick low once biased
Ns2 pbias kick vss vss nmos_rvt l=20n nfin=1 $ pulls pbias down from the zero state

* INPUT POLE
* The gate RC is a third pole. With it the delay is the same for a 10 ps edge and for
* a previous stage's output, which a two-pole stage misses by about 3 ps.
Rgp inp gp {2500*res_scale} $ third pole, RC with Cgp and the gate
Rgn inn gn {2500*res_scale} $ third pole, RC with Cgn and the gate
Cgp gp vss {4.3f*cap_scale} $ third pole, sized with Rgp
Cgn gn vss {4.3f*cap_scale} $ third pole, sized with Rgn

* TRANSCONDUCTANCE STAGE
Nt1p tail1p nbias vss vss nmos_slvt l=20n nfin=40 $ 0.175 mA, 8 times Nb1
Nt1n tail1n nbias vss vss nmos_slvt l=20n nfin=40 $ matches Nt1p
N1 xn gp tail1p vss nmos_slvt l=20n nfin=40 $ same current density as Nb1
N2 xp gn tail1n vss nmos_slvt l=20n nfin=40 $ matches N1
Rs tail1p tail1n {1500*res_scale} $ source degeneration for a linear gm stage
R1p xp vdd {1140*res_scale} $ gm-stage load, 0.2 V drop at 0.175 mA
R1n xn vdd {1140*res_scale} $ gm-stage load, 0.2 V drop at 0.175 mA
C1p xp vss {6f*cap_scale} $ explicit gm-stage pole, part of the 29 ps
C1n xn vss {6f*cap_scale} $ explicit gm-stage pole, part of the 29 ps

* TRANSIMPEDANCE STAGE
Nt2 tail2 nbias vss vss nmos_slvt l=20n nfin=125 $ 0.55 mA, 25 times Nb1
N3 outp xn tail2 vss nmos_slvt l=20n nfin=90 $ 3 uA per fin, gm/I near 16 /V
N4 outn xp tail2 vss nmos_slvt l=20n nfin=90 $ matches N3
RLp outp vdd {730*res_scale} $ TIA load, 0.2 V drop at 0.275 mA
RLn outn vdd {730*res_scale} $ TIA load, 0.2 V drop at 0.275 mA
RFp outp xn {2500*res_scale} $ shunt feedback, sets the transimpedance
RFn outn xp {2500*res_scale} $ shunt feedback, sets the transimpedance
C2p outp vss {26f*cap_scale} $ sets the 29 ps delay with RLp
C2n outn vss {26f*cap_scale} $ sets the 29 ps delay with RLn

* WIRE LOADS
Cwgp gp vss {0.15f*wire_scale} $ local wire estimate
Cwgn gn vss {0.15f*wire_scale} $ local wire estimate
Cwxp xp vss {0.15f*wire_scale} $ local wire estimate
Cwxn xn vss {0.15f*wire_scale} $ local wire estimate
Cwt1p tail1p vss {0.15f*wire_scale} $ local wire estimate
Cwt1n tail1n vss {0.15f*wire_scale} $ local wire estimate
Cwt2 tail2 vss {0.15f*wire_scale} $ local wire estimate
Cwnb nbias vss {0.15f*wire_scale} $ local wire estimate
Cwpb pbias vss {0.15f*wire_scale} $ local wire estimate
Cwkick kick vss {0.15f*wire_scale} $ local wire estimate
Cwdeg deg vss {0.15f*wire_scale} $ local wire estimate
Cwoutp outp vss {2f*wire_scale} $ canceller-crossing wire estimate
Cwoutn outn vss {2f*wire_scale} $ canceller-crossing wire estimate

.ends dl_stage
