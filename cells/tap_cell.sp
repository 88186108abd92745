.subckt tap_cell inp inn code0 code1 code2 code3 code4 sign signb foldp foldn vss nbias vdd

* While a bit is low its dummy tail draws the slice current from both fold nodes,
* so the fold current and the output common mode do not move with the code.
* The pairs are lvt and the quads slvt so that a pair at the shared input CM of VDD less 0.15 V keeps
* 0.17 V of Vds at ss hot. With less the pair runs near triode, its gain follows the input CM, and the
* CM swing of a neighbour's edges turns into an even-order error that no tap can cancel.

* SLICE 0
Ninvp0 codeb0 code0 vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, no speed needed
Ninvn0 codeb0 code0 vss vss nmos_rvt l=20n nfin=1 $ static inverter, no speed needed
Nbias0 gate0 code0 nbias vss nmos_slvt l=20n nfin=1 $ passes nbias, carries no DC current
Noff0 gate0 codeb0 vss vss nmos_rvt l=20n nfin=1 $ holds the tail off
Ntaila0 sa0 gate0 ra0 vss nmos_rvt l=20n nfin=8 $ unit of 16 fins over both halves
Ntailb0 sb0 gate0 rb0 vss nmos_rvt l=20n nfin=8 $ unit of 16 fins over both halves
Rtaila0 ra0 vss {7500*res_scale} $ bit 0, 1 unit, replica's 45 mV drop at tt
Rtailb0 rb0 vss {7500*res_scale} $ bit 0, 1 unit, replica's 45 mV drop at tt
Npaira0 da0 inp sa0 vss nmos_lvt l=20n nfin=2 $ lvt drops the source, keeps Vds at the input CM
Npairb0 db0 inn sb0 vss nmos_lvt l=20n nfin=2 $ lvt drops the source, keeps Vds at the input CM
Rdegen0 sa0 sb0 {25000*res_scale} $ bit 0, 1 unit, linear over +-75 mV
Nquadap0 foldn sign da0 vss nmos_slvt l=20n nfin=2 $ slvt lifts the pair drain
Nquadan0 foldp signb da0 vss nmos_slvt l=20n nfin=2 $ slvt lifts the pair drain
Nquadbp0 foldp sign db0 vss nmos_slvt l=20n nfin=2 $ slvt lifts the pair drain
Nquadbn0 foldn signb db0 vss nmos_slvt l=20n nfin=2 $ slvt lifts the pair drain
Nbiasd0 gated0 codeb0 nbias vss nmos_slvt l=20n nfin=1 $ passes nbias, carries no DC current
Noffd0 gated0 code0 vss vss nmos_rvt l=20n nfin=1 $ holds the dummy off
Ndummya0 dca0 gated0 dra0 vss nmos_rvt l=20n nfin=8 $ copy of the slice tail
Ndummyb0 dcb0 gated0 drb0 vss nmos_rvt l=20n nfin=8 $ copy of the slice tail
Rdummya0 dra0 vss {7500*res_scale} $ copy of the slice tail resistor
Rdummyb0 drb0 vss {7500*res_scale} $ copy of the slice tail resistor
Ncasca0 foldp vdd dca0 vss nmos_slvt l=20n nfin=2 $ matches the quad drain load
Ncascb0 foldn vdd dcb0 vss nmos_slvt l=20n nfin=2 $ matches the quad drain load
Cwcodeb0 codeb0 vss {0.15f*wire_scale} $ local wire estimate
Cwgate0 gate0 vss {0.15f*wire_scale} $ local wire estimate
Cwsa0 sa0 vss {0.15f*wire_scale} $ local wire estimate
Cwsb0 sb0 vss {0.15f*wire_scale} $ local wire estimate
Cwra0 ra0 vss {0.15f*wire_scale} $ local wire estimate
Cwrb0 rb0 vss {0.15f*wire_scale} $ local wire estimate
Cwda0 da0 vss {0.15f*wire_scale} $ local wire estimate
Cwdb0 db0 vss {0.15f*wire_scale} $ local wire estimate
Cwgated0 gated0 vss {0.15f*wire_scale} $ local wire estimate
Cwdca0 dca0 vss {0.15f*wire_scale} $ local wire estimate
Cwdcb0 dcb0 vss {0.15f*wire_scale} $ local wire estimate
Cwdra0 dra0 vss {0.15f*wire_scale} $ local wire estimate
Cwdrb0 drb0 vss {0.15f*wire_scale} $ local wire estimate

* SLICE 1
Ninvp1 codeb1 code1 vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, no speed needed
Ninvn1 codeb1 code1 vss vss nmos_rvt l=20n nfin=1 $ static inverter, no speed needed
Nbias1 gate1 code1 nbias vss nmos_slvt l=20n nfin=1 $ passes nbias, carries no DC current
Noff1 gate1 codeb1 vss vss nmos_rvt l=20n nfin=1 $ holds the tail off
Ntaila1 sa1 gate1 ra1 vss nmos_rvt l=20n nfin=16 $ 2 units of 8 fins, 0.75 uA/fin at tt
Ntailb1 sb1 gate1 rb1 vss nmos_rvt l=20n nfin=16 $ 2 units of 8 fins, 0.75 uA/fin at tt
Rtaila1 ra1 vss {3750*res_scale} $ bit 1, 2 units, replica's 45 mV drop at tt
Rtailb1 rb1 vss {3750*res_scale} $ bit 1, 2 units, replica's 45 mV drop at tt
Npaira1 da1 inp sa1 vss nmos_lvt l=20n nfin=4 $ lvt drops the source, keeps Vds at the input CM
Npairb1 db1 inn sb1 vss nmos_lvt l=20n nfin=4 $ lvt drops the source, keeps Vds at the input CM
Rdegen1 sa1 sb1 {12500*res_scale} $ bit 1, 2 units, linear over +-75 mV
Nquadap1 foldn sign da1 vss nmos_slvt l=20n nfin=4 $ slvt lifts the pair drain
Nquadan1 foldp signb da1 vss nmos_slvt l=20n nfin=4 $ slvt lifts the pair drain
Nquadbp1 foldp sign db1 vss nmos_slvt l=20n nfin=4 $ slvt lifts the pair drain
Nquadbn1 foldn signb db1 vss nmos_slvt l=20n nfin=4 $ slvt lifts the pair drain
Nbiasd1 gated1 codeb1 nbias vss nmos_slvt l=20n nfin=1 $ passes nbias, carries no DC current
Noffd1 gated1 code1 vss vss nmos_rvt l=20n nfin=1 $ holds the dummy off
Ndummya1 dca1 gated1 dra1 vss nmos_rvt l=20n nfin=16 $ copy of the slice tail
Ndummyb1 dcb1 gated1 drb1 vss nmos_rvt l=20n nfin=16 $ copy of the slice tail
Rdummya1 dra1 vss {3750*res_scale} $ copy of the slice tail resistor
Rdummyb1 drb1 vss {3750*res_scale} $ copy of the slice tail resistor
Ncasca1 foldp vdd dca1 vss nmos_slvt l=20n nfin=4 $ matches the quad drain load
Ncascb1 foldn vdd dcb1 vss nmos_slvt l=20n nfin=4 $ matches the quad drain load
Cwcodeb1 codeb1 vss {0.15f*wire_scale} $ local wire estimate
Cwgate1 gate1 vss {0.15f*wire_scale} $ local wire estimate
Cwsa1 sa1 vss {0.15f*wire_scale} $ local wire estimate
Cwsb1 sb1 vss {0.15f*wire_scale} $ local wire estimate
Cwra1 ra1 vss {0.15f*wire_scale} $ local wire estimate
Cwrb1 rb1 vss {0.15f*wire_scale} $ local wire estimate
Cwda1 da1 vss {0.15f*wire_scale} $ local wire estimate
Cwdb1 db1 vss {0.15f*wire_scale} $ local wire estimate
Cwgated1 gated1 vss {0.15f*wire_scale} $ local wire estimate
Cwdca1 dca1 vss {0.15f*wire_scale} $ local wire estimate
Cwdcb1 dcb1 vss {0.15f*wire_scale} $ local wire estimate
Cwdra1 dra1 vss {0.15f*wire_scale} $ local wire estimate
Cwdrb1 drb1 vss {0.15f*wire_scale} $ local wire estimate

* SLICE 2
Ninvp2 codeb2 code2 vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, no speed needed
Ninvn2 codeb2 code2 vss vss nmos_rvt l=20n nfin=1 $ static inverter, no speed needed
Nbias2 gate2 code2 nbias vss nmos_slvt l=20n nfin=1 $ passes nbias, carries no DC current
Noff2 gate2 codeb2 vss vss nmos_rvt l=20n nfin=1 $ holds the tail off
Ntaila2 sa2 gate2 ra2 vss nmos_rvt l=20n nfin=32 $ 4 units of 8 fins, 0.75 uA/fin at tt
Ntailb2 sb2 gate2 rb2 vss nmos_rvt l=20n nfin=32 $ 4 units of 8 fins, 0.75 uA/fin at tt
Rtaila2 ra2 vss {1875*res_scale} $ bit 2, 4 units, replica's 45 mV drop at tt
Rtailb2 rb2 vss {1875*res_scale} $ bit 2, 4 units, replica's 45 mV drop at tt
Npaira2 da2 inp sa2 vss nmos_lvt l=20n nfin=8 $ lvt drops the source, keeps Vds at the input CM
Npairb2 db2 inn sb2 vss nmos_lvt l=20n nfin=8 $ lvt drops the source, keeps Vds at the input CM
Rdegen2 sa2 sb2 {6250*res_scale} $ bit 2, 4 units, linear over +-75 mV
Nquadap2 foldn sign da2 vss nmos_slvt l=20n nfin=8 $ slvt lifts the pair drain
Nquadan2 foldp signb da2 vss nmos_slvt l=20n nfin=8 $ slvt lifts the pair drain
Nquadbp2 foldp sign db2 vss nmos_slvt l=20n nfin=8 $ slvt lifts the pair drain
Nquadbn2 foldn signb db2 vss nmos_slvt l=20n nfin=8 $ slvt lifts the pair drain
Nbiasd2 gated2 codeb2 nbias vss nmos_slvt l=20n nfin=1 $ passes nbias, carries no DC current
Noffd2 gated2 code2 vss vss nmos_rvt l=20n nfin=1 $ holds the dummy off
Ndummya2 dca2 gated2 dra2 vss nmos_rvt l=20n nfin=32 $ copy of the slice tail
Ndummyb2 dcb2 gated2 drb2 vss nmos_rvt l=20n nfin=32 $ copy of the slice tail
Rdummya2 dra2 vss {1875*res_scale} $ copy of the slice tail resistor
Rdummyb2 drb2 vss {1875*res_scale} $ copy of the slice tail resistor
Ncasca2 foldp vdd dca2 vss nmos_slvt l=20n nfin=8 $ matches the quad drain load
Ncascb2 foldn vdd dcb2 vss nmos_slvt l=20n nfin=8 $ matches the quad drain load
Cwcodeb2 codeb2 vss {0.15f*wire_scale} $ local wire estimate
Cwgate2 gate2 vss {0.15f*wire_scale} $ local wire estimate
Cwsa2 sa2 vss {0.15f*wire_scale} $ local wire estimate
Cwsb2 sb2 vss {0.15f*wire_scale} $ local wire estimate
Cwra2 ra2 vss {0.15f*wire_scale} $ local wire estimate
Cwrb2 rb2 vss {0.15f*wire_scale} $ local wire estimate
Cwda2 da2 vss {0.15f*wire_scale} $ local wire estimate
Cwdb2 db2 vss {0.15f*wire_scale} $ local wire estimate
Cwgated2 gated2 vss {0.15f*wire_scale} $ local wire estimate
Cwdca2 dca2 vss {0.15f*wire_scale} $ local wire estimate
Cwdcb2 dcb2 vss {0.15f*wire_scale} $ local wire estimate
Cwdra2 dra2 vss {0.15f*wire_scale} $ local wire estimate
Cwdrb2 drb2 vss {0.15f*wire_scale} $ local wire estimate

* SLICE 3
Ninvp3 codeb3 code3 vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, no speed needed
Ninvn3 codeb3 code3 vss vss nmos_rvt l=20n nfin=1 $ static inverter, no speed needed
Nbias3 gate3 code3 nbias vss nmos_slvt l=20n nfin=1 $ passes nbias, carries no DC current
Noff3 gate3 codeb3 vss vss nmos_rvt l=20n nfin=1 $ holds the tail off
Ntaila3 sa3 gate3 ra3 vss nmos_rvt l=20n nfin=64 $ 8 units of 8 fins, 0.75 uA/fin at tt
Ntailb3 sb3 gate3 rb3 vss nmos_rvt l=20n nfin=64 $ 8 units of 8 fins, 0.75 uA/fin at tt
Rtaila3 ra3 vss {937.5*res_scale} $ bit 3, 8 units, replica's 45 mV drop at tt
Rtailb3 rb3 vss {937.5*res_scale} $ bit 3, 8 units, replica's 45 mV drop at tt
Npaira3 da3 inp sa3 vss nmos_lvt l=20n nfin=16 $ lvt drops the source, keeps Vds at the input CM
Npairb3 db3 inn sb3 vss nmos_lvt l=20n nfin=16 $ lvt drops the source, keeps Vds at the input CM
Rdegen3 sa3 sb3 {3125*res_scale} $ bit 3, 8 units, linear over +-75 mV
Nquadap3 foldn sign da3 vss nmos_slvt l=20n nfin=16 $ slvt lifts the pair drain
Nquadan3 foldp signb da3 vss nmos_slvt l=20n nfin=16 $ slvt lifts the pair drain
Nquadbp3 foldp sign db3 vss nmos_slvt l=20n nfin=16 $ slvt lifts the pair drain
Nquadbn3 foldn signb db3 vss nmos_slvt l=20n nfin=16 $ slvt lifts the pair drain
Nbiasd3 gated3 codeb3 nbias vss nmos_slvt l=20n nfin=1 $ passes nbias, carries no DC current
Noffd3 gated3 code3 vss vss nmos_rvt l=20n nfin=1 $ holds the dummy off
Ndummya3 dca3 gated3 dra3 vss nmos_rvt l=20n nfin=64 $ copy of the slice tail
Ndummyb3 dcb3 gated3 drb3 vss nmos_rvt l=20n nfin=64 $ copy of the slice tail
Rdummya3 dra3 vss {937.5*res_scale} $ copy of the slice tail resistor
Rdummyb3 drb3 vss {937.5*res_scale} $ copy of the slice tail resistor
Ncasca3 foldp vdd dca3 vss nmos_slvt l=20n nfin=16 $ matches the quad drain load
Ncascb3 foldn vdd dcb3 vss nmos_slvt l=20n nfin=16 $ matches the quad drain load
Cwcodeb3 codeb3 vss {0.15f*wire_scale} $ local wire estimate
Cwgate3 gate3 vss {0.15f*wire_scale} $ local wire estimate
Cwsa3 sa3 vss {0.15f*wire_scale} $ local wire estimate
Cwsb3 sb3 vss {0.15f*wire_scale} $ local wire estimate
Cwra3 ra3 vss {0.15f*wire_scale} $ local wire estimate
Cwrb3 rb3 vss {0.15f*wire_scale} $ local wire estimate
Cwda3 da3 vss {0.15f*wire_scale} $ local wire estimate
Cwdb3 db3 vss {0.15f*wire_scale} $ local wire estimate
Cwgated3 gated3 vss {0.15f*wire_scale} $ local wire estimate
Cwdca3 dca3 vss {0.15f*wire_scale} $ local wire estimate
Cwdcb3 dcb3 vss {0.15f*wire_scale} $ local wire estimate
Cwdra3 dra3 vss {0.15f*wire_scale} $ local wire estimate
Cwdrb3 drb3 vss {0.15f*wire_scale} $ local wire estimate

* SLICE 4
Ninvp4 codeb4 code4 vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, no speed needed
Ninvn4 codeb4 code4 vss vss nmos_rvt l=20n nfin=1 $ static inverter, no speed needed
Nbias4 gate4 code4 nbias vss nmos_slvt l=20n nfin=1 $ passes nbias, carries no DC current
Noff4 gate4 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds the tail off
Ntaila4 sa4 gate4 ra4 vss nmos_rvt l=20n nfin=128 $ 16 units of 8 fins, 0.75 uA/fin at tt
Ntailb4 sb4 gate4 rb4 vss nmos_rvt l=20n nfin=128 $ 16 units of 8 fins, 0.75 uA/fin at tt
Rtaila4 ra4 vss {468.75*res_scale} $ bit 4, 16 units, replica's 45 mV drop at tt
Rtailb4 rb4 vss {468.75*res_scale} $ bit 4, 16 units, replica's 45 mV drop at tt
Npaira4 da4 inp sa4 vss nmos_lvt l=20n nfin=32 $ lvt drops the source, keeps Vds at the input CM
Npairb4 db4 inn sb4 vss nmos_lvt l=20n nfin=32 $ lvt drops the source, keeps Vds at the input CM
Rdegen4 sa4 sb4 {1562.5*res_scale} $ bit 4, 16 units, linear over +-75 mV
Nquadap4 foldn sign da4 vss nmos_slvt l=20n nfin=32 $ slvt lifts the pair drain
Nquadan4 foldp signb da4 vss nmos_slvt l=20n nfin=32 $ slvt lifts the pair drain
Nquadbp4 foldp sign db4 vss nmos_slvt l=20n nfin=32 $ slvt lifts the pair drain
Nquadbn4 foldn signb db4 vss nmos_slvt l=20n nfin=32 $ slvt lifts the pair drain
Nbiasd4 gated4 codeb4 nbias vss nmos_slvt l=20n nfin=1 $ passes nbias, carries no DC current
Noffd4 gated4 code4 vss vss nmos_rvt l=20n nfin=1 $ holds the dummy off
Ndummya4 dca4 gated4 dra4 vss nmos_rvt l=20n nfin=128 $ copy of the slice tail
Ndummyb4 dcb4 gated4 drb4 vss nmos_rvt l=20n nfin=128 $ copy of the slice tail
Rdummya4 dra4 vss {468.75*res_scale} $ copy of the slice tail resistor
Rdummyb4 drb4 vss {468.75*res_scale} $ copy of the slice tail resistor
Ncasca4 foldp vdd dca4 vss nmos_slvt l=20n nfin=32 $ matches the quad drain load
Ncascb4 foldn vdd dcb4 vss nmos_slvt l=20n nfin=32 $ matches the quad drain load
Cwcodeb4 codeb4 vss {0.15f*wire_scale} $ local wire estimate
Cwgate4 gate4 vss {0.15f*wire_scale} $ local wire estimate
Cwsa4 sa4 vss {0.15f*wire_scale} $ local wire estimate
Cwsb4 sb4 vss {0.15f*wire_scale} $ local wire estimate
Cwra4 ra4 vss {0.15f*wire_scale} $ local wire estimate
Cwrb4 rb4 vss {0.15f*wire_scale} $ local wire estimate
Cwda4 da4 vss {0.15f*wire_scale} $ local wire estimate
Cwdb4 db4 vss {0.15f*wire_scale} $ local wire estimate
Cwgated4 gated4 vss {0.15f*wire_scale} $ local wire estimate
Cwdca4 dca4 vss {0.15f*wire_scale} $ local wire estimate
Cwdcb4 dcb4 vss {0.15f*wire_scale} $ local wire estimate
Cwdra4 dra4 vss {0.15f*wire_scale} $ local wire estimate
Cwdrb4 drb4 vss {0.15f*wire_scale} $ local wire estimate

.ends tap_cell
