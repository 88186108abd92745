.subckt through_gm inp inn foldp foldn vss nbias vdd

* TRANSCONDUCTOR
Bp foldp vss I = 500u - 2m*(v(inp,vss)-v(inn,vss))
Bn foldn vss I = 500u + 2m*(v(inp,vss)-v(inn,vss))
Cinp inp vss 2f
Cinn inn vss 2f
.ends through_gm
