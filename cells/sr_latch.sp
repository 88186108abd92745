.subckt sr_latch s r q qb vdd vss
* Cross-coupled NOR pair. Both inputs low (slicer reset) holds the state.

* SET SIDE
Nsp1 qbs s vdd vdd pmos_slvt l=20n nfin=4 $ series pull-up, twice the pull-down
Nsp2 qb q qbs vdd pmos_slvt l=20n nfin=4 $ series pull-up
Nsn1 qb s vss vss nmos_rvt l=20n nfin=2 $ rvt ignores the slicer common-mode rise
Nsn2 qb q vss vss nmos_slvt l=20n nfin=2 $ feedback pull-down

* RESET SIDE
Nrp1 qr r vdd vdd pmos_slvt l=20n nfin=4 $ series pull-up, twice the pull-down
Nrp2 q qb qr vdd pmos_slvt l=20n nfin=4 $ series pull-up
Nrn1 q r vss vss nmos_rvt l=20n nfin=2 $ rvt ignores the slicer common-mode rise
Nrn2 q qb vss vss nmos_slvt l=20n nfin=2 $ feedback pull-down

* WIRES
Cwqbs qbs vss {0.15f*wire_scale} $ local wire estimate
Cwqr qr vss {0.15f*wire_scale} $ local wire estimate
Cwq q vss {0.15f*wire_scale} $ local wire estimate
Cwqb qb vss {0.15f*wire_scale} $ local wire estimate
.ends sr_latch
