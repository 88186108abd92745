.subckt slicer_sa inp inn refp refn clk q qb vdd vss

* DECISION
* Evaluation starts on the falling clk edge, as with a PMOS tail driven by clk. The master tracks
* the sign while clk is high and holds it from the falling edge. q is high when v(inp)-v(inn)
* exceeds v(refp)-v(refn).
Bck ce vss V = 0.5*(1+tanh(50*(v(clk,vss)-0.5*v(vdd,vss))))
Bsg sg vss V = 0.5*(1+tanh(2000*(v(inp,vss)-v(inn,vss)-v(refp,vss)+v(refn,vss))))
Bm vss m I = 1m*v(ce)*(v(sg,vss)-v(m,vss))
Cm m vss 1f
Rm m vss 1g

* OUTPUTS
* Both outputs rest low during reset.
Bq qx vss V = v(vdd,vss)*(1-v(ce))*0.5*(1+tanh(50*(v(m,vss)-0.5)))
Bqb qbx vss V = v(vdd,vss)*(1-v(ce))*0.5*(1-tanh(50*(v(m,vss)-0.5)))
Rq qx q 1k
Cq q vss 6f
Rqb qbx qb 1k
Cqb qb vss 6f
Cinp inp vss 1f
Cinn inn vss 1f
.ends slicer_sa
