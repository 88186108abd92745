.subckt rx_input in vref outp outn vdd vss

* BIAS CORE
* The core current is Vgs(Nref)/Rbias rather than a supply-over-resistor current, so the load drop
* follows Vth. That lifts the output common mode at typical and fast corners, where the line device
* would otherwise leave saturation at the top of the swing.
Rbias vgsref vss {22k*res_scale} $ 11 uA from Vgs near 0.24 V, lifts the output CM for the gain match
Nref sense vgsref vss vss nmos_slvt l=20n nfin=5 $ Vgs near 0.24 V at 11 uA
Nfollow mirror sense vgsref vss nmos_slvt l=20n nfin=8 $ drives Rbias, low Vgs leaves Vds for the mirror
Nmirror mirror mirror vdd vdd pmos_slvt l=20n nfin=4 $ 11 uA, Vsd near 0.27 V
Nfeed sense mirror vdd vdd pmos_slvt l=20n nfin=4 $ matches Nmirror
* Start-up leak of about 0.5 uA, small against the 11 uA core
Rstart vdd sense {500k*res_scale} $ start-up leak, small against the 11 uA core

* TAIL MIRROR
Nsource nbias mirror vdd vdd pmos_slvt l=20n nfin=4 $ copies the core current
Nbias nbias nbias vss vss nmos_rvt l=20n nfin=20 $ rvt like the tails, ratio 1:12.8
Ntailn sn nbias vss vss nmos_rvt l=20n nfin=256 $ 150 uA, wide so its current holds down to 0.15 V
Ntailp sp nbias vss vss nmos_rvt l=20n nfin=256 $ matches Ntailn

* DEGENERATED PAIR
Nline outn in sn vss nmos_rvt l=20n nfin=128 $ rvt keeps Vgd below Vth at the top of the swing
Nvref outp vref sp vss nmos_rvt l=20n nfin=128 $ matches Nline
Rdegen sn sp {3.4k*res_scale} $ degeneration for gain 0.5 to 0.7
* Cpeak puts a zero near 2 GHz that equalises the 5 dB channel and the roll-off of the delay stage
* and the summing side. The neighbours and the clock use this cell too, so they see the same filter.
Cpeak sn sp {22f*cap_scale} $ equaliser zero with Rdegen

* LOADS
Rloadp vdd outp {1100*res_scale} $ output CM and gain with Rdegen
Rloadn vdd outn {1100*res_scale} $ output CM and gain with Rdegen

* WIRE
Cwvgsref vgsref vss {0.15f*wire_scale} $ local wire estimate
Cwsense sense vss {0.15f*wire_scale} $ local wire estimate
Cwmirror mirror vss {0.15f*wire_scale} $ local wire estimate
Cwnbias nbias vss {0.15f*wire_scale} $ local wire estimate
Cwsn sn vss {0.15f*wire_scale} $ local wire estimate
Cwsp sp vss {0.15f*wire_scale} $ local wire estimate
Cwoutp outp vss {2f*wire_scale} $ canceller-crossing wire estimate
Cwoutn outn vss {2f*wire_scale} $ canceller-crossing wire estimate
.ends rx_input
