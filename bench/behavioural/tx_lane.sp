.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck0_in ck90_in ck180_in ck270_in seg_en0 seg_en1 seg_en2 seg_en3
+ seg_en4 seg_en5 seg_en6 seg_en7 mid pad clk2g vdd vss ck0 ck90

* CLOCK LEVELS
Bc0 c0 vss V = 0.5*(1+tanh(50*(v(ck0_in,vss)-0.5*v(vdd,vss))))
Bc90 c90 vss V = 0.5*(1+tanh(50*(v(ck90_in,vss)-0.5*v(vdd,vss))))

* BUFFERED CLOCKS
Bb0 b0 vss V = v(vdd,vss)*v(c0)
Rb0 b0 ck0 1k
Cb0 ck0 vss 3f
Bb90 b90 vss V = v(vdd,vss)*v(c90)
Rb90 b90 ck90 1k
Cb90 ck90 vss 3f

* DIVIDER
* Master-slave toggle on the rising ck0 edge. The leak resistors give a defined start with clk2g low.
Bdm vss dm I = 1m*(1-v(c0))*(v(vdd,vss)-v(dq,vss)-v(dm,vss))
Cdm dm vss 1f
Rdm dm vss 1g
Bds vss dq I = 1m*v(c0)*(v(dm,vss)-v(dq,vss))
Cds dq vss 1f
Rds dq vss 1g
Rdo dq clk2g 1k
Cdo clk2g vss 3f
Bc2 c2 vss V = 0.5*(1+tanh(50*(v(clk2g,vss)-0.5*v(vdd,vss))))

* WORD REGISTER
* Each bit is a master-slave flop on the rising clk2g edge.
Bm0 vss m0 I = 1m*(1-v(c2))*(v(d0,vss)-v(m0,vss))
Cm0 m0 vss 1f
Rm0 m0 vss 1g
Bs0 vss s0 I = 1m*v(c2)*(v(m0,vss)-v(s0,vss))
Cs0 s0 vss 1f
Rs0 s0 vss 1g
Bm1 vss m1 I = 1m*(1-v(c2))*(v(d1,vss)-v(m1,vss))
Cm1 m1 vss 1f
Rm1 m1 vss 1g
Bs1 vss s1 I = 1m*v(c2)*(v(m1,vss)-v(s1,vss))
Cs1 s1 vss 1f
Rs1 s1 vss 1g
Bm2 vss m2 I = 1m*(1-v(c2))*(v(d2,vss)-v(m2,vss))
Cm2 m2 vss 1f
Rm2 m2 vss 1g
Bs2 vss s2 I = 1m*v(c2)*(v(m2,vss)-v(s2,vss))
Cs2 s2 vss 1f
Rs2 s2 vss 1g
Bm3 vss m3 I = 1m*(1-v(c2))*(v(d3,vss)-v(m3,vss))
Cm3 m3 vss 1f
Rm3 m3 vss 1g
Bs3 vss s3 I = 1m*v(c2)*(v(m3,vss)-v(s3,vss))
Cs3 s3 vss 1f
Rs3 s3 vss 1g
Bm4 vss m4 I = 1m*(1-v(c2))*(v(d4,vss)-v(m4,vss))
Cm4 m4 vss 1f
Rm4 m4 vss 1g
Bs4 vss s4 I = 1m*v(c2)*(v(m4,vss)-v(s4,vss))
Cs4 s4 vss 1f
Rs4 s4 vss 1g
Bm5 vss m5 I = 1m*(1-v(c2))*(v(d5,vss)-v(m5,vss))
Cm5 m5 vss 1f
Rm5 m5 vss 1g
Bs5 vss s5 I = 1m*v(c2)*(v(m5,vss)-v(s5,vss))
Cs5 s5 vss 1f
Rs5 s5 vss 1g
Bm6 vss m6 I = 1m*(1-v(c2))*(v(d6,vss)-v(m6,vss))
Cm6 m6 vss 1f
Rm6 m6 vss 1g
Bs6 vss s6 I = 1m*v(c2)*(v(m6,vss)-v(s6,vss))
Cs6 s6 vss 1f
Rs6 s6 vss 1g
Bm7 vss m7 I = 1m*(1-v(c2))*(v(d7,vss)-v(m7,vss))
Cm7 m7 vss 1f
Rm7 m7 vss 1g
Bs7 vss s7 I = 1m*v(c2)*(v(m7,vss)-v(s7,vss))
Cs7 s7 vss 1f
Rs7 s7 vss 1g

* SLOT SELECT
* Slot k of the word lasts from the k-th quadrature edge after the clk2g rise, d0 first.
Bsel sel vss V = v(c2)*(v(c0)*(1-v(c90))*v(s0,vss) + v(c0)*v(c90)*v(s1,vss) + (1-v(c0))*v(c90)*v(s2,vss)
+ + (1-v(c0))*(1-v(c90))*v(s3,vss)) + (1-v(c2))*(v(c0)*(1-v(c90))*v(s4,vss) + v(c0)*v(c90)*v(s5,vss)
+ + (1-v(c0))*v(c90)*v(s6,vss) + (1-v(c0))*(1-v(c90))*v(s7,vss))
Rsel sel selrc 1k
Csel selrc vss 4f

* SST OUTPUT
Bmid mi vss V = 0.5*(1+tanh(50*(v(mid,vss)-0.5*v(vdd,vss))))
Bdrv drv vss V = v(vdd,vss)*((1-v(mi))*(0.5*(1+tanh(20*(v(selrc,vss)-0.5*v(vdd,vss))))) + 0.5*v(mi))
Rdrv drv pad 50
.ends tx_lane
