.subckt sum_fold foldp foldn outp outn vdd vss

* FOLD SOURCES
* The 22 ohm source resistors drop about 50 mV and cut the sources' share of the summing-node
* offset by about 40%. More drop pushes the sources towards triode at ss hot, where the through gain falls.
Nsrcp foldp pgate srcp vdd pmos_slvt l=20n nfin=896 $ 1.9 mA at 2.1 uA/fin at tt, twice the fins halves gds
Nsrcn foldn pgate srcn vdd pmos_slvt l=20n nfin=896 $ 1.9 mA at 2.1 uA/fin at tt, twice the fins halves gds
Rsrcp vdd srcp {22*res_scale} $ degeneration, gm*R near 0.6
Rsrcn vdd srcn {22*res_scale} $ degeneration, gm*R near 0.6
Ndiode pgate pgate srcd vdd pmos_slvt l=20n nfin=12 $ mirror 1:75 into the fold sources
Rsrcd vdd srcd {1643*res_scale} $ 75 times Rsrcp, so the mirror tracks
Nctl pgate sensed vss vss nmos_slvt l=20n nfin=16 $ 8 times the sense diode
Cpgate pgate vdd {400f*cap_scale} $ CM loop pole, value an estimate

* START-UP HOLD
* The fold nodes have no DC path while every device is off, and the canceller deck's operating point
* at ss_cold failed there during source stepping. The bleed is 0.5 uA against 1.9 mA.
Rholdp foldp vss {1meg*res_scale} $ start-up bleed, equal on both sides
Rholdn foldn vss {1meg*res_scale} $ start-up bleed, equal on both sides

* COMMON GATE
Ncgp outp cgatep foldp vdd pmos_slvt l=20n nfin=320 $ 0.3 mA at 1 uA/fin, weak inversion for Vsd at ss hot
Ncgn outn cgaten foldn vdd pmos_slvt l=20n nfin=320 $ 0.3 mA at 1 uA/fin, weak inversion for Vsd at ss hot

* GAIN BOOST
* Each common gate's gate is driven from its own fold node, which multiplies its input conductance
* by about 4 so that the fold sources and taps take under a tenth of the signal current. The gain is
* gm/I times the resistor drop, so it holds over temperature without a reference.
Nboostp cgatep foldp vss vss nmos_rvt l=20n nfin=48 $ 4.6 uA/fin puts Vgs, so the fold node, near 0.42 V
Nboostn cgaten foldn vss vss nmos_rvt l=20n nfin=48 $ 4.6 uA/fin puts Vgs, so the fold node, near 0.42 V
Rboostp vdd cgatep {1600*res_scale} $ booster load, 0.3 mA at tt, gain about 4
Rboostn vdd cgaten {1600*res_scale} $ booster load, 0.3 mA at tt, gain about 4

* SHARED LOAD
Rloadp outp vss {725*res_scale} $ 0.38 mA at tt sets the 0.275 V output CM, through gain near 2
Rloadn outn vss {725*res_scale} $ 0.38 mA at tt sets the 0.275 V output CM, through gain near 2

* REFERENCE
Rtop vdd vref {62k*res_scale} $ divider top, vref at 0.38 VDD
Rbottom vref vss {38k*res_scale} $ divider bottom, 100 kohm string at 7 uA

* COMMON-MODE SENSE
* Diode loads keep every loop node at low impedance. A high-gain amplifier here left the
* operating point to gmin stepping, which failed at some codes.
Rsensep outp sense {30k*res_scale} $ CM sense, light beside the 725 ohm load
Rsensen outn sense {30k*res_scale} $ CM sense, light beside the 725 ohm load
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
Cwcgatep cgatep vss {0.15f*wire_scale} $ local wire estimate
Cwcgaten cgaten vss {0.15f*wire_scale} $ local wire estimate
Cwsense sense vss {0.15f*wire_scale} $ local wire estimate
Cwvref vref vss {0.15f*wire_scale} $ local wire estimate
Cwatail atail vss {0.15f*wire_scale} $ local wire estimate
Cwrefd refd vss {0.15f*wire_scale} $ local wire estimate
Cwsrcp srcp vss {0.15f*wire_scale} $ local wire estimate
Cwsrcn srcn vss {0.15f*wire_scale} $ local wire estimate
Cwsrcd srcd vss {0.15f*wire_scale} $ local wire estimate

.ends sum_fold
