.subckt sum_fold foldp foldn outp outn vdd vss

* FOLD SOURCES
Nsrcp foldp pgate vdd vdd pmos_slvt l=20n nfin=224 $ 1.2 mA at 5.4 uA/fin, saturated at Vsd 0.2 V
Nsrcn foldn pgate vdd vdd pmos_slvt l=20n nfin=224 $ 1.2 mA at 5.4 uA/fin, saturated at Vsd 0.2 V
Ndiode pgate pgate vdd vdd pmos_slvt l=20n nfin=6 $ mirror 1:37 into the fold sources
Nctl pgate sensed vss vss nmos_slvt l=20n nfin=16 $ 8 times the sense diode
Cpgate pgate vdd {400f*cap_scale} $ CM loop pole, value an estimate

* COMMON GATE
Ncgp outp cgate foldp vdd pmos_slvt l=20n nfin=64 $ 225 uA at 3.5 uA/fin, gm well above the source gds
Ncgn outn cgate foldn vdd pmos_slvt l=20n nfin=64 $ 225 uA at 3.5 uA/fin, gm well above the source gds

* SHARED LOAD
Rloadp outp vss {1220*res_scale} $ 225 uA sets the 0.275 V output CM
Rloadn outn vss {1220*res_scale} $ 225 uA sets the 0.275 V output CM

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

.ends sum_fold
