.subckt slicer_sa inp inn refp refn clk q qb vdd vss
* Evaluation starts on the falling edge of clk (PMOS tails on while clk is low).
* While clk is high, xa, xb, q and qb are held at vss, so the latch that follows must hold.
* The decision is q high when v(inp)-v(inn) > v(refp)-v(refn).

* TAILS
Ntail tail clk vdd vdd pmos_slvt l=20n nfin=8 $ main pair current, 5 mV decided in 13 ps
Ntailr tailr clk vdd vdd pmos_slvt l=20n nfin=8 $ same as main tail so the ref pair gain is 1

* INPUT PAIR
Ninp xa inp tail vdd pmos_slvt l=20n nfin=6 $ 10 mV/sqrt(6) offset per device, gm for 5 mV
Ninn xb inn tail vdd pmos_slvt l=20n nfin=6 $ matched to Ninp

* REFERENCE PAIR
Nrefn xa refn tailr vdd pmos_slvt l=20n nfin=6 $ copy of main pair, threshold equals refp-refn
Nrefp xb refp tailr vdd pmos_slvt l=20n nfin=6 $ matched to Nrefn

* NEUTRALISATION
* Each input is coupled to the opposite drain node, so that the charge the drain nodes throw back at
* evaluation and reset reaches both inputs alike. These are metal caps, not transistors with drain and
* source tied, because such a device leaves its internal nodes without a DC path and the operating point
* fails at ss with a cold die.
Cntp inp xb {0.16f*cap_scale} $ least quiet-lane kickback of 0.08, 0.12 and 0.16 fF at tt
Cntn inn xa {0.16f*cap_scale} $ matched to Cntp

* LATCH
Nlpa qb q xa vdd pmos_slvt l=20n nfin=4 $ regeneration, kept below pair size
Nlpb q qb xb vdd pmos_slvt l=20n nfin=4 $ matched to Nlpa
Nlna qb q vss vss nmos_slvt l=20n nfin=4 $ regeneration pull-down
Nlnb q qb vss vss nmos_slvt l=20n nfin=4 $ matched to Nlna

* RESET
Nrxa xa clk vss vss nmos_slvt l=20n nfin=2 $ clears xa in 20 ps
Nrxb xb clk vss vss nmos_slvt l=20n nfin=2 $ clears xb in 20 ps
Nrqa qb clk vss vss nmos_slvt l=20n nfin=2 $ clears qb in 20 ps
Nrqb q clk vss vss nmos_slvt l=20n nfin=2 $ clears q in 20 ps

* WIRES
Cwtail tail vss {0.15f*wire_scale} $ local wire estimate
Cwtailr tailr vss {0.15f*wire_scale} $ local wire estimate
Cwxa xa vss {0.15f*wire_scale} $ local wire estimate
Cwxb xb vss {0.15f*wire_scale} $ local wire estimate
Cwq q vss {0.15f*wire_scale} $ local wire estimate
Cwqb qb vss {0.15f*wire_scale} $ local wire estimate
.ends slicer_sa
