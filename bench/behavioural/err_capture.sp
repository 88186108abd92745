.subckt err_capture d_even d_odd clk4g clk2g err_even err_odd vdd vss

* FLOPS ON THE RISING CLK2G EDGE
Bc2 c2 vss V = 0.5*(1+tanh(50*(v(clk2g,vss)-0.5*v(vdd,vss))))
Bem vss em I = 1m*(1-v(c2))*(v(d_even,vss)-v(em,vss))
Cem em vss 1f
Rem em vss 1g
Bes vss err_even I = 1m*v(c2)*(v(em,vss)-v(err_even,vss))
Ces err_even vss 3f
Res err_even vss 1g
Bom vss om I = 1m*(1-v(c2))*(v(d_odd,vss)-v(om,vss))
Com om vss 1f
Rom om vss 1g
Bos vss err_odd I = 1m*v(c2)*(v(om,vss)-v(err_odd,vss))
Cos err_odd vss 3f
Ros err_odd vss 1g
.ends err_capture
