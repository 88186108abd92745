.subckt sst_segment in en mid level pad vdd vss

* MID SELECT
Nn1 midb mid vss vss nmos_slvt l=20n nfin=1 $ static select
Np1 midb mid vdd vdd pmos_slvt l=20n nfin=1 $ static select
Nn2 e midb in vss nmos_slvt l=20n nfin=3 $ pass gate in the data path, 3 fins for a small delay
Np2 e mid in vdd pmos_slvt l=20n nfin=3 $ same as Nn2
Nn3 e mid level vss nmos_slvt l=20n nfin=1 $ static level while mid is high
Np3 e midb level vdd pmos_slvt l=20n nfin=1 $ static level while mid is high

* ENABLE
Nn4 enb en vss vss nmos_slvt l=20n nfin=1 $ static
Np4 enb en vdd vdd pmos_slvt l=20n nfin=1 $ static

* PREDRIVER
Np5 gp e vdd vdd pmos_slvt l=20n nfin=3 $ turns the pull-up off
Np6 gp en vdd vdd pmos_slvt l=20n nfin=1 $ static enable
Nn5 gp e nand vss nmos_slvt l=20n nfin=5 $ two-high stack, sized with Np8 for equal pad edges
Nn6 nand en vss vss nmos_slvt l=20n nfin=5 $ same as Nn5
Np7 nor enb vdd vdd pmos_slvt l=20n nfin=10 $ two-high PMOS stack, twice Nn5 for the same edge
Np8 gn e nor vdd pmos_slvt l=20n nfin=10 $ same as Np7
Nn7 gn e vss vss nmos_slvt l=20n nfin=3 $ turns the pull-down off
Nn8 gn enb vss vss nmos_slvt l=20n nfin=1 $ static enable

* OUTPUT
Np9 drain gp vdd vdd pmos_slvt l=20n nfin=36 $ 150 ohm on at 50 mV across it
Nn9 drain gn vss vss nmos_slvt l=20n nfin=40 $ 150 ohm on at 50 mV across it
Rs drain pad {250*res_scale} $ series part of the 400 ohm slice, keeps the driver linear

* WIRE LOADS
Cwmidb midb vss {0.15f*wire_scale} $ local wire estimate
Cwe e vss {0.15f*wire_scale} $ local wire estimate
Cwenb enb vss {0.15f*wire_scale} $ local wire estimate
Cwgp gp vss {0.15f*wire_scale} $ local wire estimate
Cwgn gn vss {0.15f*wire_scale} $ local wire estimate
Cwnand nand vss {0.15f*wire_scale} $ local wire estimate
Cwnor nor vss {0.15f*wire_scale} $ local wire estimate
Cwdrain drain vss {0.15f*wire_scale} $ local wire estimate
Cwpad pad vss {0.15f*wire_scale} $ local wire estimate
.ends sst_segment
