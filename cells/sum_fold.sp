.subckt sum_fold foldp foldn outp outn vdd vss

* FOLD SOURCES
Nsrcp foldp pgate vdd vdd pmos_slvt l=20n nfin=224 $ 1.2 mA at 5 uA/fin, Vsd 0.2 V
Nsrcn foldn pgate vdd vdd pmos_slvt l=20n nfin=224 $ 1.2 mA at 5 uA/fin, Vsd 0.2 V
Ndiode pgate pgate vdd vdd pmos_slvt l=20n nfin=6 $ mirror 1:37 into the fold sources
Nctl pgate ctl vss vss nmos_slvt l=20n nfin=24 $ 65 uA with ctl near 0.25 V

* COMMON GATE
Ncgp outp cgate foldp vdd pmos_slvt l=20n nfin=64 $ 175 uA at 2.7 uA/fin for high gm/I
Ncgn outn cgate foldn vdd pmos_slvt l=20n nfin=64 $ 175 uA at 2.7 uA/fin for high gm/I

* SHARED LOAD
Rloadp outp vss {1220*res_scale}
Rloadn outn vss {1220*res_scale}

* REFERENCES
Rtop vdd vref {60k*res_scale}
Rmid vref cgate {7k*res_scale}
Rbottom cgate vss {33k*res_scale}
Ccgate cgate vss {100f*cap_scale}

* COMMON-MODE AMPLIFIER
Rsensep outp sense {30k*res_scale}
Rsensen outn sense {30k*res_scale}
Ramp vdd atail {20k*res_scale}
Nampref adiode vref atail vdd pmos_slvt l=20n nfin=4 $ 5 uA each side
Nampsense ctl sense atail vdd pmos_slvt l=20n nfin=4 $ 5 uA each side
Nampdiode adiode adiode vss vss nmos_slvt l=20n nfin=2 $ mirror load
Nampout ctl adiode vss vss nmos_slvt l=20n nfin=2 $ mirror load
Ccomp ctl vss {500f*cap_scale}

* WIRE LOADS
Cwfoldp foldp vss {2f*wire_scale}
Cwfoldn foldn vss {2f*wire_scale}
Cwoutp outp vss {2f*wire_scale}
Cwoutn outn vss {2f*wire_scale}
Cwpgate pgate vss {0.15f*wire_scale}
Cwctl ctl vss {0.15f*wire_scale}
Cwcgate cgate vss {0.15f*wire_scale}
Cwsense sense vss {0.15f*wire_scale}
Cwvref vref vss {0.15f*wire_scale}
Cwatail atail vss {0.15f*wire_scale}
Cwadiode adiode vss {0.15f*wire_scale}

.ends sum_fold
