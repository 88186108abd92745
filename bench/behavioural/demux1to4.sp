.subckt demux1to4 d clk4g clk2g q0 q1 q2 q3 vdd vss

* CLOCK LEVELS
Bc4 c4 vss V = 0.5*(1+tanh(50*(v(clk4g,vss)-0.5*v(vdd,vss))))
Bc2 c2 vss V = 0.5*(1+tanh(50*(v(clk2g,vss)-0.5*v(vdd,vss))))

* 4 GB/S STREAMS
* a on the rising and b on the falling clk4g edge, each through a 5 ps output pole.
Bam vss am I = 1m*(1-v(c4))*(v(d,vss)-v(am,vss))
Cam am vss 1f
Ram am vss 1g
Bas vss as I = 1m*v(c4)*(v(am,vss)-v(as,vss))
Cas as vss 1f
Ras as vss 1g
Rao as a 1k
Cao a vss 5f
Bbm vss bm I = 1m*v(c4)*(v(d,vss)-v(bm,vss))
Cbm bm vss 1f
Rbm bm vss 1g
Bbs vss bs I = 1m*(1-v(c4))*(v(bm,vss)-v(bs,vss))
Cbs bs vss 1f
Rbs bs vss 1g
Rbo bs b 1k
Cbo b vss 5f

* FIRST HALF ON THE FALLING CLK2G EDGE
Bem vss em I = 1m*v(c2)*(v(a,vss)-v(em,vss))
Cem em vss 1f
Rem em vss 1g
Bes vss es I = 1m*(1-v(c2))*(v(em,vss)-v(es,vss))
Ces es vss 1f
Res es vss 1g
Reo es e 1k
Ceo e vss 5f
Bfm vss fm I = 1m*v(c2)*(v(b,vss)-v(fm,vss))
Cfm fm vss 1f
Rfm fm vss 1g
Bfs vss fs I = 1m*(1-v(c2))*(v(fm,vss)-v(fs,vss))
Cfs fs vss 1f
Rfs fs vss 1g
Rfo fs f 1k
Cfo f vss 5f

* WORD ON THE RISING CLK2G EDGE
* q0 holds the earliest bit.
B0m vss o0m I = 1m*(1-v(c2))*(v(e,vss)-v(o0m,vss))
C0m o0m vss 1f
R0m o0m vss 1g
B0s vss q0 I = 1m*v(c2)*(v(o0m,vss)-v(q0,vss))
C0s q0 vss 3f
R0s q0 vss 1g
B1m vss o1m I = 1m*(1-v(c2))*(v(f,vss)-v(o1m,vss))
C1m o1m vss 1f
R1m o1m vss 1g
B1s vss q1 I = 1m*v(c2)*(v(o1m,vss)-v(q1,vss))
C1s q1 vss 3f
R1s q1 vss 1g
B2m vss o2m I = 1m*(1-v(c2))*(v(a,vss)-v(o2m,vss))
C2m o2m vss 1f
R2m o2m vss 1g
B2s vss q2 I = 1m*v(c2)*(v(o2m,vss)-v(q2,vss))
C2s q2 vss 3f
R2s q2 vss 1g
B3m vss o3m I = 1m*(1-v(c2))*(v(b,vss)-v(o3m,vss))
C3m o3m vss 1f
R3m o3m vss 1g
B3s vss q3 I = 1m*v(c2)*(v(o3m,vss)-v(q3,vss))
C3s q3 vss 3f
R3s q3 vss 1g
.ends demux1to4
