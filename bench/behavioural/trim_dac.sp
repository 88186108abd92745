.subckt trim_dac code0 code1 code2 code3 code4 code5 refp refn vdd vss

* CODE
* Two's complement, 1 mV a code on each side.
Bv val vss V = (v(code0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(code1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+ + (v(code2,vss) > 0.5*v(vdd,vss) ? 4 : 0) + (v(code3,vss) > 0.5*v(vdd,vss) ? 8 : 0)
+ + (v(code4,vss) > 0.5*v(vdd,vss) ? 16 : 0) - (v(code5,vss) > 0.5*v(vdd,vss) ? 32 : 0)

* LOADS
Bp rp vss V = 0.3 + 1m*v(val,vss)
Bn rn vss V = 0.3 - 1m*v(val,vss)
Rp rp refp 1k
Rn rn refn 1k
.ends trim_dac
