.subckt through_gm inp inn foldp foldn vss nbias vdd

* FIXED SLICE
* The pair drains go straight to the fold nodes. The through path never changes sign, and a cascode with its
* gate at vdd left the pair with 0.17 V of Vds and itself in triode at ss hot, which cost 8 % of the through gain.
Ntaila sa nbias ra vss nmos_rvt l=20n nfin=544 $ 68 tap units of 8 fins, 2.2 times a tap's full scale
Ntailb sb nbias rb vss nmos_rvt l=20n nfin=544 $ 68 tap units of 8 fins, 2.2 times a tap's full scale
Rtaila ra vss {110.3*res_scale} $ 68 units, replica's 45 mV drop at tt
Rtailb rb vss {110.3*res_scale} $ 68 units, replica's 45 mV drop at tt
Npaira foldn inp sa vss nmos_lvt l=20n nfin=136 $ lvt like the tap pairs
Npairb foldp inn sb vss nmos_lvt l=20n nfin=136 $ lvt like the tap pairs
Rdegen sa sb {367.6*res_scale} $ 68 units, linear over +-75 mV
Cwsa sa vss {0.15f*wire_scale} $ local wire estimate
Cwsb sb vss {0.15f*wire_scale} $ local wire estimate
Cwra ra vss {0.15f*wire_scale} $ local wire estimate
Cwrb rb vss {0.15f*wire_scale} $ local wire estimate

.ends through_gm
