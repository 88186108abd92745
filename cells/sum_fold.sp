.subckt sum_fold foldp foldn outp outn vdd vss

* FOLD SOURCES
* The 22 ohm source resistors drop about 50 mV and cut the sources' share of the summing-node
* offset by about 40%. More drop pushes the sources towards triode at ss hot, where the through gain falls.
Nsrcp foldp pgate srcp vdd pmos_slvt l=20n nfin=448 $ 2.2 mA at 5 uA/fin
Nsrcn foldn pgate srcn vdd pmos_slvt l=20n nfin=448 $ 2.2 mA at 5 uA/fin
Rsrcp vdd srcp {22*res_scale} $ degeneration, gm*R near 0.5
Rsrcn vdd srcn {22*res_scale} $ degeneration, gm*R near 0.5
Ndiode pgate pgate srcd vdd pmos_slvt l=20n nfin=6 $ mirror 1:75 into the fold sources
Rsrcd vdd srcd {1643*res_scale} $ 75 times Rsrcp, so the mirror tracks
Nctl pgate sensed vss vss nmos_slvt l=20n nfin=16 $ 8 times the sense diode
Cpgate pgate vdd {400f*cap_scale} $ CM loop pole, value an estimate

* START-UP HOLD
* The fold nodes have no DC path while every device is off, and the canceller deck's operating point
* at ss_cold failed there during source stepping. The bleed is 0.5 uA against 2.2 mA.
Rholdp foldp vss {1meg*res_scale} $ start-up bleed, equal on both sides
Rholdn foldn vss {1meg*res_scale} $ start-up bleed, equal on both sides

* COMMON GATE
Ncgp outp cgate foldp vdd pmos_slvt l=20n nfin=128 $ 230 uA at 1.8 uA/fin, low Vsg gives the sources Vsd
Ncgn outn cgate foldn vdd pmos_slvt l=20n nfin=128 $ 230 uA at 1.8 uA/fin, low Vsg gives the sources Vsd

* SHARED LOAD
Rloadp outp vss {1220*res_scale} $ 230 uA sets the 0.28 V output CM
Rloadn outn vss {1220*res_scale} $ 230 uA sets the 0.28 V output CM

* REFERENCES
Rtop vdd vref {60k*res_scale} $ divider top, vref at 0.4 VDD
Rmid vref cgate {7k*res_scale} $ divider middle, 100 kohm string at 7 uA
Rbottom cgate vss {33k*res_scale} $ divider bottom, cgate at 0.33 VDD
Ccgate cgate vss {100f*cap_scale} $ cgate decoupling, value an estimate

* COMMON-MODE SENSE
* Diode loads keep every loop node at low impedance. A high-gain amplifier here left the
* operating point to gmin stepping, which failed at some codes.
Rsensep outp sense {30k*res_scale} $ CM sense, light beside the 1.22 kohm load
Rsensen outn sense {30k*res_scale} $ CM sense, light beside the 1.22 kohm load
Ramp vdd atail {27k*res_scale} $ 8 uA sense-pair tail, 4 uA a side
Nampref refd vref atail vdd pmos_slvt l=20n nfin=4 $ 4 uA each side
Nampsense sensed sense atail vdd pmos_slvt l=20n nfin=4 $ 4 uA each side
Nrefdiode refd refd vss vss nmos_slvt l=20n nfin=2 $ matches the sense diode
Nsensediode sensed sensed vss vss nmos_slvt l=20n nfin=2 $ 4 uA, mirrored 1:8 into Nctl

* WIRE LOADS
Cwfoldp foldp vss {2f*wire_scale} $ canceller-crossing wire estimate
Cwfoldn foldn vss {2f*wire_scale} $ canceller-crossing wire estimate
Cwoutp outp vss {2f*wire_scale} $ canceller-crossing wire estimate
Cwoutn outn vss {2f*wire_scale} $ canceller-crossing wire estimate
Cwpgate pgate vss {0.15f*wire_scale} $ local wire estimate
Cwsensed sensed vss {0.15f*wire_scale} $ local wire estimate
Cwcgate cgate vss {0.15f*wire_scale} $ local wire estimate
Cwsense sense vss {0.15f*wire_scale} $ local wire estimate
Cwvref vref vss {0.15f*wire_scale} $ local wire estimate
Cwatail atail vss {0.15f*wire_scale} $ local wire estimate
Cwrefd refd vss {0.15f*wire_scale} $ local wire estimate
Cwsrcp srcp vss {0.15f*wire_scale} $ local wire estimate
Cwsrcn srcn vss {0.15f*wire_scale} $ local wire estimate
Cwsrcd srcd vss {0.15f*wire_scale} $ local wire estimate

.ends sum_fold
