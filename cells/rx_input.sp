.subckt rx_input in vref outp outn vdd vss

* CONSTANT-GM CORE
Ncore ngate ngate vss vss nmos_rvt l=20n nfin=12 $ the pair's current per fin, tails carry 16 times the core
Nwide pgate ngate cdeg vss nmos_rvt l=20n nfin=48 $ ratio 4 with Rcore sets gm
Rcore cdeg vss {5.2k*res_scale} $ pair gm near 3.4 mS at ss, tracks the loads and Rdegen
Nfeed ngate pgate vdd vdd pmos_lvt l=20n nfin=8 $ 1:1 mirror into Ncore
Ndiode pgate pgate vdd vdd pmos_lvt l=20n nfin=8 $ diode of the mirror

* START-UP
Rstart kick vdd {200k*res_scale} $ about 3 uA, small against the 10 uA core
Nhold kick ngate vss vss nmos_rvt l=20n nfin=8 $ holds kick low once biased
Nkick pgate kick vss vss nmos_rvt l=20n nfin=1 $ pulls pgate down from the zero state

* TAIL MIRROR
Ncopy nmirror pgate vdd vdd pmos_lvt l=20n nfin=8 $ copies the core current
Nmirror nmirror nmirror vss vss nmos_rvt l=20n nfin=16 $ tail density, ratio 1:16
Ntailn sn nmirror vss vss nmos_rvt l=20n nfin=256 $ wide so its current holds down to 0.15 V
Ntailp sp nmirror vss vss nmos_rvt l=20n nfin=256 $ matches Ntailn

* DEGENERATED PAIR
Nline outn in sn vss nmos_rvt l=20n nfin=192 $ rvt for Vgd at the top of the swing, 192 fins near weak inversion
Nvref outp vref sp vss nmos_rvt l=20n nfin=192 $ matches Nline
Rdegen sn sp {3.4k*res_scale} $ degeneration for gain 0.5 to 0.7
* Cpeak puts a zero near 2 GHz that equalises the 5 dB channel and the roll-off of the delay stage
* and the summing side. The neighbours and the clock use this cell too, so they see the same filter.
Cpeak sn sp {22f*cap_scale} $ equaliser zero with Rdegen

* LOADS
* At ss_cold the tails carry only about 10 uA above the loads' share, and the bleeds cannot go below
* zero. Lower loads therefore need a larger core current, or the common mode leaves the loop's control.
Rloadp vdd outp {1220*res_scale} $ carries a fixed 0.15 V drop
Rloadn vdd outn {1220*res_scale} $ carries a fixed 0.15 V drop
Nbleedp outp bgate vdd vdd pmos_lvt l=20n nfin=96 $ takes the tail current above the load's share
Nbleedn outn bgate vdd vdd pmos_lvt l=20n nfin=96 $ matches Nbleedp

* COMMON-MODE REPLICA
* One sixteenth of a half circuit at the quiet level. The amplifier sets the bleeds so that the
* replica output sits at the reference, and the outputs then sit there too.
Nreptail rtail nmirror vss vss nmos_rvt l=20n nfin=16 $ one sixteenth of a tail
Nreppair rout vref rtail vss nmos_rvt l=20n nfin=12 $ one sixteenth of Nvref
Rrepload vdd rout {19.52k*res_scale} $ sixteen times a load
Nrepbleed rout bgate vdd vdd pmos_lvt l=20n nfin=6 $ one sixteenth of a bleed

* COMMON-MODE REFERENCE
* The reference is a fixed fraction of VDD, so the outputs sit up to 8 mV from VDD - 0.15 V at the
* ss and ff supplies. The ratio is set a little above 0.15/0.70 to centre the amplifier's offset.
Rreftop vdd cmref {60k*res_scale} $ cmref at 0.783 VDD, 2.5 uA at tt
Rrefbottom cmref vss {217k*res_scale} $ ratio for 0.152 V below VDD at 0.70 V

* COMMON-MODE AMPLIFIER
Namptail atail nmirror vss vss nmos_rvt l=20n nfin=8 $ half the core current
Nampsense adiode rout atail vss nmos_rvt l=20n nfin=4 $ replica output
Nampref bgate cmref atail vss nmos_rvt l=20n nfin=4 $ matches Nampsense
Nampload adiode adiode vdd vdd pmos_lvt l=20n nfin=3 $ near the bleeds' current per fin, offset under 2 mV
Nampmirror bgate adiode vdd vdd pmos_lvt l=20n nfin=3 $ matches Nampload
Ccomp bgate vdd {20f*cap_scale} $ dominant pole of the replica loop

* WIRE
Cwngate ngate vss {0.15f*wire_scale} $ local wire estimate
Cwpgate pgate vss {0.15f*wire_scale} $ local wire estimate
Cwcdeg cdeg vss {0.15f*wire_scale} $ local wire estimate
Cwkick kick vss {0.15f*wire_scale} $ local wire estimate
Cwnmirror nmirror vss {0.15f*wire_scale} $ local wire estimate
Cwsn sn vss {0.15f*wire_scale} $ local wire estimate
Cwsp sp vss {0.15f*wire_scale} $ local wire estimate
Cwbgate bgate vss {0.15f*wire_scale} $ local wire estimate
Cwrtail rtail vss {0.15f*wire_scale} $ local wire estimate
Cwrout rout vss {0.15f*wire_scale} $ local wire estimate
Cwcmref cmref vss {0.15f*wire_scale} $ local wire estimate
Cwatail atail vss {0.15f*wire_scale} $ local wire estimate
Cwadiode adiode vss {0.15f*wire_scale} $ local wire estimate
Cwoutp outp vss {2f*wire_scale} $ canceller-crossing wire estimate
Cwoutn outn vss {2f*wire_scale} $ canceller-crossing wire estimate
.ends rx_input
