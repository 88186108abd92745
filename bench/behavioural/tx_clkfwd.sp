.subckt tx_clkfwd ck0 ck90 pad vdd vss

* XOR AND SST
Bc0 c0 vss V = 0.5*(1+tanh(50*(v(ck0,vss)-0.5*v(vdd,vss))))
Bc90 c90 vss V = 0.5*(1+tanh(50*(v(ck90,vss)-0.5*v(vdd,vss))))
Bx x vss V = v(vdd,vss)*(v(c0)+v(c90)-2*v(c0)*v(c90))
Rx x xrc 1k
Cx xrc vss 4f
Bdrv drv vss V = v(xrc,vss)
Rdrv drv pad 50
.ends tx_clkfwd
