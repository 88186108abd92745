.subckt trim_dac code0 code1 code2 code3 code4 code5 refp refn vdd vss
* Code is two's complement, code5 the sign: -32 to +31 steps, 0 is no trim.
* A positive code raises the slicer threshold on v(inp)-v(inn) by about 2 mV a step.
* Offset binary inside: a bit steers its current to refp when set, and the sign bit
* steers to refp when clear. The spare unit on refn removes the half-step of offset binary.

* LOADS
* The 100 fF caps hold the kickback of a decision below 0.2 mV at the next sample.
Rupp vdd refp {28.3k*res_scale} $ divider top, 10 kohm Thevenin
Rdnp refp vss {15.5k*res_scale} $ divider bottom, 0.28 V with the units
Rupn vdd refn {28.3k*res_scale} $ divider top, 10 kohm Thevenin
Rdnn refn vss {15.5k*res_scale} $ divider bottom, 0.28 V with the units
Cfp refp vss {100f*cap_scale} $ decision kick below 0.2 mV at next sample
Cfn refn vss {100f*cap_scale} $ decision kick below 0.2 mV at next sample

* BIAS
Rdegb vdd sb {93.75k*res_scale} $ 150 mV degeneration at 16 units
Nbias vb vb sb vdd pmos_slvt l=20n nfin=32 $ 16 units, 0.05 uA per fin
Rset vb vss {275k*res_scale} $ bias current, 0.1 uA a unit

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

* SPARE UNIT
Rdegz vdd sz {1.5meg*res_scale} $ 150 mV degeneration at 1 unit
Nunitz refn vb sz vdd pmos_slvt l=20n nfin=2 $ one unit, 0.1 uA

* CURRENT BITS
Rdeg0 vdd s0 {1500k*res_scale} $ bit 0, 150 mV degeneration at 1 unit
Nunit0 d0 vb s0 vdd pmos_slvt l=20n nfin=2 $ 1 unit, 150 mV degeneration for matching
Nswp0 refp codeb0 d0 vdd pmos_lvt l=20n nfin=1 $ steering, sized with the bit so every unit sees the same drop
Nswn0 refn code0 d0 vdd pmos_lvt l=20n nfin=1 $ steering, sized with the bit so every unit sees the same drop
Rdeg1 vdd s1 {750k*res_scale} $ bit 1, 150 mV degeneration at 2 units
Nunit1 d1 vb s1 vdd pmos_slvt l=20n nfin=4 $ 2 units, 150 mV degeneration for matching
Nswp1 refp codeb1 d1 vdd pmos_lvt l=20n nfin=2 $ steering, sized with the bit so every unit sees the same drop
Nswn1 refn code1 d1 vdd pmos_lvt l=20n nfin=2 $ steering, sized with the bit so every unit sees the same drop
Rdeg2 vdd s2 {375k*res_scale} $ bit 2, 150 mV degeneration at 4 units
Nunit2 d2 vb s2 vdd pmos_slvt l=20n nfin=8 $ 4 units, 150 mV degeneration for matching
Nswp2 refp codeb2 d2 vdd pmos_lvt l=20n nfin=4 $ steering, sized with the bit so every unit sees the same drop
Nswn2 refn code2 d2 vdd pmos_lvt l=20n nfin=4 $ steering, sized with the bit so every unit sees the same drop
Rdeg3 vdd s3 {187.5k*res_scale} $ bit 3, 150 mV degeneration at 8 units
Nunit3 d3 vb s3 vdd pmos_slvt l=20n nfin=16 $ 8 units, 150 mV degeneration for matching
Nswp3 refp codeb3 d3 vdd pmos_lvt l=20n nfin=8 $ steering, sized with the bit so every unit sees the same drop
Nswn3 refn code3 d3 vdd pmos_lvt l=20n nfin=8 $ steering, sized with the bit so every unit sees the same drop
Rdeg4 vdd s4 {93.75k*res_scale} $ bit 4, 150 mV degeneration at 16 units
Nunit4 d4 vb s4 vdd pmos_slvt l=20n nfin=32 $ 16 units, 150 mV degeneration for matching
Nswp4 refp codeb4 d4 vdd pmos_lvt l=20n nfin=16 $ steering, sized with the bit so every unit sees the same drop
Nswn4 refn code4 d4 vdd pmos_lvt l=20n nfin=16 $ steering, sized with the bit so every unit sees the same drop
Rdeg5 vdd s5 {46.875k*res_scale} $ bit 5, 150 mV degeneration at 32 units
Nunit5 d5 vb s5 vdd pmos_slvt l=20n nfin=64 $ 32 units, 150 mV degeneration for matching
Nswp5 refp code5 d5 vdd pmos_lvt l=20n nfin=32 $ steering, sized with the bit so every unit sees the same drop
Nswn5 refn codeb5 d5 vdd pmos_lvt l=20n nfin=32 $ steering, sized with the bit so every unit sees the same drop

* WIRES
Cwsb sb vss {0.15f*wire_scale} $ local wire estimate
Cwvb vb vss {0.15f*wire_scale} $ local wire estimate
Cwsz sz vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb0 codeb0 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb1 codeb1 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb2 codeb2 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb3 codeb3 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb4 codeb4 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb5 codeb5 vss {0.15f*wire_scale} $ local wire estimate
Cws0 s0 vss {0.15f*wire_scale} $ local wire estimate
Cws1 s1 vss {0.15f*wire_scale} $ local wire estimate
Cws2 s2 vss {0.15f*wire_scale} $ local wire estimate
Cws3 s3 vss {0.15f*wire_scale} $ local wire estimate
Cws4 s4 vss {0.15f*wire_scale} $ local wire estimate
Cws5 s5 vss {0.15f*wire_scale} $ local wire estimate
Cwd0 d0 vss {0.15f*wire_scale} $ local wire estimate
Cwd1 d1 vss {0.15f*wire_scale} $ local wire estimate
Cwd2 d2 vss {0.15f*wire_scale} $ local wire estimate
Cwd3 d3 vss {0.15f*wire_scale} $ local wire estimate
Cwd4 d4 vss {0.15f*wire_scale} $ local wire estimate
Cwd5 d5 vss {0.15f*wire_scale} $ local wire estimate
Cwrefp refp vss {0.15f*wire_scale} $ local wire estimate
Cwrefn refn vss {0.15f*wire_scale} $ local wire estimate
.ends trim_dac
