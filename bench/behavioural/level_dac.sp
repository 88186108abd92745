.subckt level_dac code0 code1 code2 code3 code4 code5 code6 sign refp refn vdd vss

* CODE
Bv val vss V = (v(code0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(code1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+ + (v(code2,vss) > 0.5*v(vdd,vss) ? 4 : 0) + (v(code3,vss) > 0.5*v(vdd,vss) ? 8 : 0)
+ + (v(code4,vss) > 0.5*v(vdd,vss) ? 16 : 0) + (v(code5,vss) > 0.5*v(vdd,vss) ? 32 : 0)
+ + (v(code6,vss) > 0.5*v(vdd,vss) ? 64 : 0)
Bs direction vss V = v(sign,vss) > 0.5*v(vdd,vss) ? -1 : 1

* CURRENT INTO THE TRIM LOADS
* 1.25 uA a code into 1 kohm on each side gives 2.5 mV a code.
Bp refp vss I = 1.25u*v(val,vss)*v(direction,vss)
Bn vss refn I = 1.25u*v(val,vss)*v(direction,vss)
.ends level_dac
