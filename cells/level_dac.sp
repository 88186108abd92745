.subckt level_dac code0 code1 code2 code3 code4 code5 code6 sign refp refn vdd vss
* Code is sign and magnitude: 0 to 127 steps of about 2.5 mV, raising the slicer threshold
* while sign is low and lowering it by the same steps while sign is high.
* A set bit sources its current into one reference node and sinks the same from the other, so
* the common mode of the trim loads stays put. A clear bit dumps both currents to the rails.

* BIAS
Rdegp vdd sbp {50k*res_scale} $ 100 mV degeneration at 16 units
Nbiasp vbp vbp sbp vdd pmos_slvt l=20n nfin=32 $ 16 units, 0.06 uA per fin
Rset vbp vss {280k*res_scale} $ bias current, 0.11 uA a unit, so the step stays under 3 mV at ss_hot with the summing node as source
Rdegm vdd sm {50k*res_scale} $ matches Rdegp for a 1:1 copy
Nmirror vbn vbp sm vdd pmos_slvt l=20n nfin=32 $ copy of Nbiasp into the sink diode
Nbiasn vbn vbn sbn vss nmos_slvt l=20n nfin=32 $ 16 units of sink
Rdegn sbn vss {25k*res_scale} $ 50 mV degeneration at 16 units

* CODE INVERTERS
Ninvp0 codeb0 code0 vdd vdd pmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvn0 codeb0 code0 vss vss nmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvp1 codeb1 code1 vdd vdd pmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvn1 codeb1 code1 vss vss nmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvp2 codeb2 code2 vdd vdd pmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvn2 codeb2 code2 vss vss nmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvp3 codeb3 code3 vdd vdd pmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvn3 codeb3 code3 vss vss nmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvp4 codeb4 code4 vdd vdd pmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvn4 codeb4 code4 vss vss nmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvp5 codeb5 code5 vdd vdd pmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvn5 codeb5 code5 vss vss nmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvp6 codeb6 code6 vdd vdd pmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvn6 codeb6 code6 vss vss nmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvps signb sign vdd vdd pmos_rvt l=20n nfin=1 $ static code, minimum size
Ninvns signb sign vss vss nmos_rvt l=20n nfin=1 $ static code, minimum size

* SOURCE BITS
Rdegp0 vdd sp0 {800k*res_scale} $ bit 0, 100 mV degeneration at 1 unit
Nsrc0 dp0 vbp sp0 vdd pmos_slvt l=20n nfin=2 $ 1 unit, 100 mV degeneration
Nswp0 busp codeb0 dp0 vdd pmos_lvt l=20n nfin=1 $ steering, sized with the bit so every unit sees the same drop
Ndmp0 vss code0 dp0 vdd pmos_lvt l=20n nfin=1 $ dump while clear
Rdegp1 vdd sp1 {400k*res_scale} $ bit 1, 100 mV degeneration at 2 units
Nsrc1 dp1 vbp sp1 vdd pmos_slvt l=20n nfin=4 $ 2 units, 100 mV degeneration
Nswp1 busp codeb1 dp1 vdd pmos_lvt l=20n nfin=1 $ steering, sized with the bit so every unit sees the same drop
Ndmp1 vss code1 dp1 vdd pmos_lvt l=20n nfin=1 $ dump while clear
Rdegp2 vdd sp2 {200k*res_scale} $ bit 2, 100 mV degeneration at 4 units
Nsrc2 dp2 vbp sp2 vdd pmos_slvt l=20n nfin=8 $ 4 units, 100 mV degeneration
Nswp2 busp codeb2 dp2 vdd pmos_lvt l=20n nfin=2 $ steering, sized with the bit so every unit sees the same drop
Ndmp2 vss code2 dp2 vdd pmos_lvt l=20n nfin=1 $ dump while clear
Rdegp3 vdd sp3 {100k*res_scale} $ bit 3, 100 mV degeneration at 8 units
Nsrc3 dp3 vbp sp3 vdd pmos_slvt l=20n nfin=16 $ 8 units, 100 mV degeneration
Nswp3 busp codeb3 dp3 vdd pmos_lvt l=20n nfin=4 $ steering, sized with the bit so every unit sees the same drop
Ndmp3 vss code3 dp3 vdd pmos_lvt l=20n nfin=1 $ dump while clear
Rdegp4 vdd sp4 {50k*res_scale} $ bit 4, 100 mV degeneration at 16 units
Nsrc4 dp4 vbp sp4 vdd pmos_slvt l=20n nfin=32 $ 16 units, 100 mV degeneration
Nswp4 busp codeb4 dp4 vdd pmos_lvt l=20n nfin=8 $ steering, sized with the bit so every unit sees the same drop
Ndmp4 vss code4 dp4 vdd pmos_lvt l=20n nfin=1 $ dump while clear
Rdegp5 vdd sp5 {25k*res_scale} $ bit 5, 100 mV degeneration at 32 units
Nsrc5 dp5 vbp sp5 vdd pmos_slvt l=20n nfin=64 $ 32 units, 100 mV degeneration
Nswp5 busp codeb5 dp5 vdd pmos_lvt l=20n nfin=16 $ steering, sized with the bit so every unit sees the same drop
Ndmp5 vss code5 dp5 vdd pmos_lvt l=20n nfin=1 $ dump while clear
Rdegp6 vdd sp6 {12.5k*res_scale} $ bit 6, 100 mV degeneration at 64 units
Nsrc6 dp6 vbp sp6 vdd pmos_slvt l=20n nfin=128 $ 64 units, 100 mV degeneration
Nswp6 busp codeb6 dp6 vdd pmos_lvt l=20n nfin=32 $ steering, sized with the bit so every unit sees the same drop
Ndmp6 vss code6 dp6 vdd pmos_lvt l=20n nfin=1 $ dump while clear

* SIGN
* The buses carry up to 127 units, so each crossbar switch has twice the fins of the bit 6 switch and
* drops about as much. Low sign sends the source bus to refp and sinks refn.
Nxpp refp sign busp vdd pmos_lvt l=20n nfin=64 $ 127 units, same drop as the bit 6 switch
Nxpn refn signb busp vdd pmos_lvt l=20n nfin=64 $ matched to Nxpp for an equal step either way
Nxnn refn signb busn vss nmos_lvt l=20n nfin=64 $ 127 units, same drop as the bit 6 switch
Nxnp refp sign busn vss nmos_lvt l=20n nfin=64 $ matched to Nxnn for an equal step either way

* SINK BITS
Rdegn0 sn0 vss {400k*res_scale} $ bit 0, 50 mV degeneration at 1 unit
Nsnk0 dn0 vbn sn0 vss nmos_slvt l=20n nfin=2 $ 1 unit, 50 mV degeneration
Nswn0 busn code0 dn0 vss nmos_lvt l=20n nfin=1 $ steering, sized with the bit so every unit sees the same drop
Ndmn0 vdd codeb0 dn0 vss nmos_lvt l=20n nfin=1 $ dump while clear
Rdegn1 sn1 vss {200k*res_scale} $ bit 1, 50 mV degeneration at 2 units
Nsnk1 dn1 vbn sn1 vss nmos_slvt l=20n nfin=4 $ 2 units, 50 mV degeneration
Nswn1 busn code1 dn1 vss nmos_lvt l=20n nfin=1 $ steering, sized with the bit so every unit sees the same drop
Ndmn1 vdd codeb1 dn1 vss nmos_lvt l=20n nfin=1 $ dump while clear
Rdegn2 sn2 vss {100k*res_scale} $ bit 2, 50 mV degeneration at 4 units
Nsnk2 dn2 vbn sn2 vss nmos_slvt l=20n nfin=8 $ 4 units, 50 mV degeneration
Nswn2 busn code2 dn2 vss nmos_lvt l=20n nfin=2 $ steering, sized with the bit so every unit sees the same drop
Ndmn2 vdd codeb2 dn2 vss nmos_lvt l=20n nfin=1 $ dump while clear
Rdegn3 sn3 vss {50k*res_scale} $ bit 3, 50 mV degeneration at 8 units
Nsnk3 dn3 vbn sn3 vss nmos_slvt l=20n nfin=16 $ 8 units, 50 mV degeneration
Nswn3 busn code3 dn3 vss nmos_lvt l=20n nfin=4 $ steering, sized with the bit so every unit sees the same drop
Ndmn3 vdd codeb3 dn3 vss nmos_lvt l=20n nfin=1 $ dump while clear
Rdegn4 sn4 vss {25k*res_scale} $ bit 4, 50 mV degeneration at 16 units
Nsnk4 dn4 vbn sn4 vss nmos_slvt l=20n nfin=32 $ 16 units, 50 mV degeneration
Nswn4 busn code4 dn4 vss nmos_lvt l=20n nfin=8 $ steering, sized with the bit so every unit sees the same drop
Ndmn4 vdd codeb4 dn4 vss nmos_lvt l=20n nfin=1 $ dump while clear
Rdegn5 sn5 vss {12.5k*res_scale} $ bit 5, 50 mV degeneration at 32 units
Nsnk5 dn5 vbn sn5 vss nmos_slvt l=20n nfin=64 $ 32 units, 50 mV degeneration
Nswn5 busn code5 dn5 vss nmos_lvt l=20n nfin=16 $ steering, sized with the bit so every unit sees the same drop
Ndmn5 vdd codeb5 dn5 vss nmos_lvt l=20n nfin=1 $ dump while clear
Rdegn6 sn6 vss {6.25k*res_scale} $ bit 6, 50 mV degeneration at 64 units
Nsnk6 dn6 vbn sn6 vss nmos_slvt l=20n nfin=128 $ 64 units, 50 mV degeneration
Nswn6 busn code6 dn6 vss nmos_lvt l=20n nfin=32 $ steering, sized with the bit so every unit sees the same drop
Ndmn6 vdd codeb6 dn6 vss nmos_lvt l=20n nfin=1 $ dump while clear

* WIRES
Cwsbp sbp vss {0.15f*wire_scale} $ local wire estimate
Cwvbp vbp vss {0.15f*wire_scale} $ local wire estimate
Cwsm sm vss {0.15f*wire_scale} $ local wire estimate
Cwvbn vbn vss {0.15f*wire_scale} $ local wire estimate
Cwsbn sbn vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb0 codeb0 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb1 codeb1 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb2 codeb2 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb3 codeb3 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb4 codeb4 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb5 codeb5 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb6 codeb6 vss {0.15f*wire_scale} $ local wire estimate
Cwsp0 sp0 vss {0.15f*wire_scale} $ local wire estimate
Cwsp1 sp1 vss {0.15f*wire_scale} $ local wire estimate
Cwsp2 sp2 vss {0.15f*wire_scale} $ local wire estimate
Cwsp3 sp3 vss {0.15f*wire_scale} $ local wire estimate
Cwsp4 sp4 vss {0.15f*wire_scale} $ local wire estimate
Cwsp5 sp5 vss {0.15f*wire_scale} $ local wire estimate
Cwsp6 sp6 vss {0.15f*wire_scale} $ local wire estimate
Cwdp0 dp0 vss {0.15f*wire_scale} $ local wire estimate
Cwdp1 dp1 vss {0.15f*wire_scale} $ local wire estimate
Cwdp2 dp2 vss {0.15f*wire_scale} $ local wire estimate
Cwdp3 dp3 vss {0.15f*wire_scale} $ local wire estimate
Cwdp4 dp4 vss {0.15f*wire_scale} $ local wire estimate
Cwdp5 dp5 vss {0.15f*wire_scale} $ local wire estimate
Cwdp6 dp6 vss {0.15f*wire_scale} $ local wire estimate
Cwsn0 sn0 vss {0.15f*wire_scale} $ local wire estimate
Cwsn1 sn1 vss {0.15f*wire_scale} $ local wire estimate
Cwsn2 sn2 vss {0.15f*wire_scale} $ local wire estimate
Cwsn3 sn3 vss {0.15f*wire_scale} $ local wire estimate
Cwsn4 sn4 vss {0.15f*wire_scale} $ local wire estimate
Cwsn5 sn5 vss {0.15f*wire_scale} $ local wire estimate
Cwsn6 sn6 vss {0.15f*wire_scale} $ local wire estimate
Cwdn0 dn0 vss {0.15f*wire_scale} $ local wire estimate
Cwdn1 dn1 vss {0.15f*wire_scale} $ local wire estimate
Cwdn2 dn2 vss {0.15f*wire_scale} $ local wire estimate
Cwdn3 dn3 vss {0.15f*wire_scale} $ local wire estimate
Cwdn4 dn4 vss {0.15f*wire_scale} $ local wire estimate
Cwdn5 dn5 vss {0.15f*wire_scale} $ local wire estimate
Cwdn6 dn6 vss {0.15f*wire_scale} $ local wire estimate
Cwsignb signb vss {0.15f*wire_scale} $ local wire estimate
Cwbusp busp vss {0.15f*wire_scale} $ local wire estimate
Cwbusn busn vss {0.15f*wire_scale} $ local wire estimate
Cwrefp refp vss {0.15f*wire_scale} $ local wire estimate
Cwrefn refn vss {0.15f*wire_scale} $ local wire estimate
.ends level_dac
