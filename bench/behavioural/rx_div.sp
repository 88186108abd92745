.subckt rx_div ck8g clk4g clk2g vdd vss

* FIRST TOGGLE
Bc8 c8 vss V = 0.5*(1+tanh(50*(v(ck8g,vss)-0.5*v(vdd,vss))))
Bam vss am I = 1m*(1-v(c8))*(v(vdd,vss)-v(clk4g,vss)-v(am,vss))
Cam am vss 1f
Ram am vss 1g
Bas vss as I = 1m*v(c8)*(v(am,vss)-v(as,vss))
Cas as vss 1f
Ras as vss 1g
Rao as clk4g 1k
Cao clk4g vss 3f

* SECOND TOGGLE
Bc4 c4 vss V = 0.5*(1+tanh(50*(v(clk4g,vss)-0.5*v(vdd,vss))))
Bbm vss bm I = 1m*(1-v(c4))*(v(vdd,vss)-v(clk2g,vss)-v(bm,vss))
Cbm bm vss 1f
Rbm bm vss 1g
Bbs vss bs I = 1m*v(c4)*(v(bm,vss)-v(bs,vss))
Cbs bs vss 1f
Rbs bs vss 1g
Rbo bs clk2g 1k
Cbo clk2g vss 3f
.ends rx_div
