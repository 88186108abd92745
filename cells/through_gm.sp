.subckt through_gm inp inn foldp foldn vss nbias vdd

* FIXED SLICE
Ntaila sa nbias ra vss nmos_rvt l=20n nfin=272 $ 68 tap units, 2.2 times a tap's full scale
Ntailb sb nbias rb vss nmos_rvt l=20n nfin=272 $ 68 tap units, 2.2 times a tap's full scale
Rtaila ra vss {220.59*res_scale}
Rtailb rb vss {220.59*res_scale}
Npaira da inp sa vss nmos_slvt l=20n nfin=68 $ 4 uA/fin, linear over +-75 mV with degeneration
Npairb db inn sb vss nmos_slvt l=20n nfin=68 $ 4 uA/fin, linear over +-75 mV with degeneration
Rdegen sa sb {735.29*res_scale}
Nquadap foldn vdd da vss nmos_lvt l=20n nfin=68 $ lvt lowers the pair drain, both saturate
Nquadbp foldp vdd db vss nmos_lvt l=20n nfin=68 $ lvt lowers the pair drain, both saturate
Cwsa sa vss {0.15f*wire_scale}
Cwsb sb vss {0.15f*wire_scale}
Cwra ra vss {0.15f*wire_scale}
Cwrb rb vss {0.15f*wire_scale}
Cwda da vss {0.15f*wire_scale}
Cwdb db vss {0.15f*wire_scale}

.ends through_gm
