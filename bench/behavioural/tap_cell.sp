.subckt tap_cell inp inn code0 code1 code2 code3 code4 sign signb foldp foldn vss nbias vdd

* CODE
* The rail is taken from the complementary sign pair.
Bw w vss V = (v(sign,vss)-v(signb,vss))/(v(sign,vss)+v(signb,vss)+1u)*(
+ (v(code0,vss) > 0.25*(v(sign,vss)+v(signb,vss)) ? 1 : 0) + (v(code1,vss) > 0.25*(v(sign,vss)+v(signb,vss)) ? 2 : 0)
+ + (v(code2,vss) > 0.25*(v(sign,vss)+v(signb,vss)) ? 4 : 0) + (v(code3,vss) > 0.25*(v(sign,vss)+v(signb,vss)) ? 8 : 0)
+ + (v(code4,vss) > 0.25*(v(sign,vss)+v(signb,vss)) ? 16 : 0))

* GILBERT OUTPUT
* Full scale is 0.45 of the through transconductor (4 mS), 58 uS a code.
Bp foldp vss I = 100u - 29u*v(w,vss)*(v(inp,vss)-v(inn,vss))
Bn foldn vss I = 100u + 29u*v(w,vss)*(v(inp,vss)-v(inn,vss))
Cinp inp vss 1f
Cinn inn vss 1f
.ends tap_cell
