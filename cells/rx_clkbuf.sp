.subckt rx_clkbuf ck ckp ckn vdd vss

* COMPLEMENT PATH
Nna1 a1 ck vss vss nmos_slvt l=20n nfin=2 $ first of three inversions to ckn
Npa1 a1 ck vdd vdd pmos_slvt l=20n nfin=3 $ rise matched to fall
Nna2 a2 a1 vss vss nmos_slvt l=20n nfin=3 $ predriver
Npa2 a2 a1 vdd vdd pmos_slvt l=20n nfin=4 $ predriver

* TRUE PATH
Ntg b0 vdd ck vss nmos_slvt l=20n nfin=2 $ always-on pass pair stands in for one inversion delay
Nug b0 vss ck vdd pmos_slvt l=20n nfin=2 $ always-on pass pair stands in for one inversion delay
Nnb1 b1 b0 vss vss nmos_slvt l=20n nfin=3 $ predriver
Npb1 b1 b0 vdd vdd pmos_slvt l=20n nfin=4 $ predriver

* CROSS COUPLING
Nnx1 b0 a1 vss vss nmos_slvt l=20n nfin=1 $ weak, aligns the first pair
Npx1 b0 a1 vdd vdd pmos_slvt l=20n nfin=1 $ weak, aligns the first pair
Nnx2 a1 b0 vss vss nmos_slvt l=20n nfin=1 $ weak, aligns the first pair
Npx2 a1 b0 vdd vdd pmos_slvt l=20n nfin=1 $ weak, aligns the first pair
Nnx3 b1 a2 vss vss nmos_slvt l=20n nfin=1 $ weak, aligns the predrivers
Npx3 b1 a2 vdd vdd pmos_slvt l=20n nfin=1 $ weak, aligns the predrivers
Nnx4 a2 b1 vss vss nmos_slvt l=20n nfin=1 $ weak, aligns the predrivers
Npx4 a2 b1 vdd vdd pmos_slvt l=20n nfin=1 $ weak, aligns the predrivers

* OUTPUT DRIVERS
Nnp ckp b1 vss vss nmos_slvt l=20n nfin=8 $ two slicer tails, rx_div and wire
Npp ckp b1 vdd vdd pmos_slvt l=20n nfin=10 $ rise matched to fall
Nnn ckn a2 vss vss nmos_slvt l=20n nfin=8 $ two slicer tails and wire
Npn ckn a2 vdd vdd pmos_slvt l=20n nfin=10 $ rise matched to fall

* WIRE LOADS
Cwa1 a1 vss {0.15f*wire_scale} $ local wire estimate
Cwa2 a2 vss {0.15f*wire_scale} $ local wire estimate
Cwb0 b0 vss {0.15f*wire_scale} $ local wire estimate
Cwb1 b1 vss {0.15f*wire_scale} $ local wire estimate
Cwckp ckp vss {0.15f*wire_scale} $ local wire estimate
Cwckn ckn vss {0.15f*wire_scale} $ local wire estimate
.ends rx_clkbuf
