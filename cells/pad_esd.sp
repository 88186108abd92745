.subckt pad_esd pad vss

* ESD CLAMP
* The kit has no diode model, so a gate-grounded NMOS is the clamp. Below vss it conducts
* through its own channel.
Nesd pad vss vss vss nmos_rvt l=20n nfin=64 $ rvt for low leakage with the pad near vdd, adds 0.7 fF

* PAD
Cpad pad vss {149.3f*cap_scale} $ pad and clamp together make 150 fF
.ends pad_esd
