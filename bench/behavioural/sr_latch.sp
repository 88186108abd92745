.subckt sr_latch s r q qb vdd vss

* STATE
Bset vss st I = 1m*0.5*(1+tanh(50*(v(s,vss)-0.5*v(vdd,vss))))*(v(vdd,vss)-v(st,vss))
Brst st vss I = 1m*0.5*(1+tanh(50*(v(r,vss)-0.5*v(vdd,vss))))*v(st,vss)
Cst st vss 2f
Rst st vss 1g

* OUTPUTS
Bq qx vss V = v(vdd,vss)*0.5*(1+tanh(50*(v(st,vss)-0.5*v(vdd,vss))))
Bqb qbx vss V = v(vdd,vss)*0.5*(1-tanh(50*(v(st,vss)-0.5*v(vdd,vss))))
Rq qx q 1k
Cq q vss 3f
Rqb qbx qb 1k
Cqb qb vss 3f
.ends sr_latch
