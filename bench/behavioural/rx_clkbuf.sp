.subckt rx_clkbuf ck ckp ckn vdd vss

* BUFFERS
Bp px vss V = v(vdd,vss)*0.5*(1+tanh(50*(v(ck,vss)-0.5*v(vdd,vss))))
Bn nx vss V = v(vdd,vss)*0.5*(1-tanh(50*(v(ck,vss)-0.5*v(vdd,vss))))
Rp px ckp 1k
Cp ckp vss 4f
Rn nx ckn 1k
Cn ckn vss 4f
Cin ck vss 1f
.ends rx_clkbuf
