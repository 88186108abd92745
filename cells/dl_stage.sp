.subckt dl_stage inp inn outp outn vdd vss params: cfin=38
* cfin is the fin count of the input-pole capacitor: 38 behind another stage, and 62 on the canceller's first
* stages, which rx_input drives (see INPUT POLE).

* CAPACITORS
* The input and output poles take slvt gate capacitors in inversion, 0.065 fF a fin at tt with the gate near
* 0.55 V. Their value falls at ss (0.054 fF at ss_hot) and rises at ff (0.080 fF at ff_cold) against the
* resistors, so those RCs hold within 3 % over the corners, where plain capacitors move with the resistors,
* 1.44 times from tt to ss. The gm-stage pole keeps a plain capacitor, so the delay still grows a little at ss
* and shrinks at ff (about 1.1 and 0.9 times tt). The canceller needs that: with every pole on gate capacitors
* its taps stood too far apart for the crosstalk at ff_cold, and with none at ss_hot (note on the delay stage
* on the lane's edges).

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
* The stage is a low-pass, so its delay falls as its input edge gets faster. At tt rx_input's edge takes 17 to
* 20 ps from 10 to 90 % and a first stage's output 35 to 40 ps. The wider pole of a first stage slows
* rx_input's edge about as a stage's output is slowed, so every stage delays the lane's edge alike.
* The input, gm-stage and output poles are near equal (10, 13 and 10 ps behind a stage at tt): near-equal
* poles give more delay on a fast edge for the same loss at 8 GHz than one dominant pole.
Rgp inp gp {2500*res_scale} $ input pole, RC with Cgp and the gate
Rgn inn gn {2500*res_scale} $ input pole, RC with Cgn and the gate
Ncgp vss gp vss vss nmos_slvt l=20n nfin={cfin} $ input pole, 2.5 fF behind a stage, 4 fF behind rx_input
Ncgn vss gn vss vss nmos_slvt l=20n nfin={cfin} $ input pole, matches Ncgp

* TRANSCONDUCTANCE STAGE
Nt1p tail1p nbias vss vss nmos_slvt l=20n nfin=40 $ 0.175 mA, 8 times Nb1
Nt1n tail1n nbias vss vss nmos_slvt l=20n nfin=40 $ matches Nt1p
N1 xn gp tail1p vss nmos_slvt l=20n nfin=40 $ same current density as Nb1
N2 xp gn tail1n vss nmos_slvt l=20n nfin=40 $ matches N1
Rs tail1p tail1n {1500*res_scale} $ source degeneration for a linear gm stage
R1p xp vdd {860*res_scale} $ gm-stage load, 0.2 V drop at ss hot
R1n xn vdd {860*res_scale} $ gm-stage load, 0.2 V drop at ss hot
C1p xp vss {12f*cap_scale} $ gm-stage pole, near equal to the other two, a plain capacitor (see CAPACITORS)
C1n xn vss {12f*cap_scale} $ matches C1p

* TRANSIMPEDANCE STAGE
Nt2 tail2 nbias vss vss nmos_slvt l=20n nfin=128 $ 0.56 mA, 25.6 times Nb1
N3 outp xn tail2 vss nmos_slvt l=20n nfin=88 $ 3 uA per fin, gm/I near 16 /V
N4 outn xp tail2 vss nmos_slvt l=20n nfin=88 $ matches N3
RLp outp ltop {320*res_scale} $ TIA load, 0.12 V drop at ss hot
RLn outn ltop {320*res_scale} $ TIA load, 0.12 V drop at ss hot
RFp outp xn {16k*res_scale} $ shunt feedback, sets the transimpedance
RFn outn xp {16k*res_scale} $ shunt feedback, sets the transimpedance
Nc2p vss outp vss vss nmos_slvt l=20n nfin=462 $ output pole, 30 fF at tt with RLp
Nc2n vss outn vss vss nmos_slvt l=20n nfin=462 $ matches Nc2p

* LOAD TOP
* The loads hang from a node that carries only common-mode current, so the output common mode is set
* without a device across the differential load.
Ntop ltop topgate vdd vdd pmos_slvt l=20n nfin=768 $ triode, 25 mV at ss hot with its gate near 0.4 V

* COMMON-MODE TARGET
Rtop vdd target {30k*res_scale} $ target at 11/14 of VDD, VDD less 0.15 V at 0.70 V
Rbottom target vss {110k*res_scale} $ 5 uA divider
Ctarget target vss {20f*cap_scale} $ holds the target against the gate kick

* COMMON-MODE SENSE
Rsensep outp sense {80k*res_scale} $ CM sense, 0.4 % of gain beside RL
Rsensen outn sense {80k*res_scale} $ CM sense, 0.4 % of gain beside RL

* COMMON-MODE AMPLIFIER
* Two stages, because the top gate sits too low for the pair of a single stage to stay saturated.
* The second stage copies the mirror's current density, so the amplifier has no built-in offset.
Nat atail nbias vss vss nmos_slvt l=20n nfin=2 $ 9 uA tail
Nasense sensed sense atail vss nmos_lvt l=20n nfin=32 $ lvt leaves the tail 0.27 V or more
Naref amirror target atail vss nmos_lvt l=20n nfin=32 $ matches Nasense
Nadiode amirror amirror vdd vdd pmos_slvt l=20n nfin=32 $ weak inversion, high drain for the pair
Namirror sensed amirror vdd vdd pmos_slvt l=20n nfin=32 $ matches Nadiode
Ngain topgate sensed vdd vdd pmos_slvt l=20n nfin=64 $ twice Nadiode at twice its current
Nsink topgate nbias vss vss nmos_slvt l=20n nfin=2 $ 9 uA, the same as Nat
Rzero sensed miller {10k*res_scale} $ moves the Miller zero off the right half plane
Cmiller miller topgate {40f*cap_scale} $ splits the poles of the two stages, damped at ff cold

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
Cwtarget target vss {0.15f*wire_scale} $ local wire estimate
Cwltop ltop vss {0.15f*wire_scale} $ local wire estimate
Cwsense sense vss {0.15f*wire_scale} $ local wire estimate
Cwatail atail vss {0.15f*wire_scale} $ local wire estimate
Cwamirror amirror vss {0.15f*wire_scale} $ local wire estimate
Cwsensed sensed vss {0.15f*wire_scale} $ local wire estimate
Cwmiller miller vss {0.15f*wire_scale} $ local wire estimate
Cwtopgate topgate vss {0.15f*wire_scale} $ local wire estimate
Cwoutp outp vss {2f*wire_scale} $ canceller-crossing wire estimate
Cwoutn outn vss {2f*wire_scale} $ canceller-crossing wire estimate

.ends dl_stage
