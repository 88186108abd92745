.subckt tx_mux8to4 d0 d1 d2 d3 d4 d5 d6 d7 clk2g q0 q1 q2 q3 vdd vss
Xclk clk2g ck vdd vss tx_buf

* WORD CAPTURE
Xf0 d0 ck f0 vdd vss tspc_dff
Xf1 d1 ck f1 vdd vss tspc_dff
Xf2 d2 ck f2 vdd vss tspc_dff
Xf3 d3 ck f3 vdd vss tspc_dff
Xf4 d4 ck f4 vdd vss tspc_dff
Xf5 d5 ck f5 vdd vss tspc_dff
Xf6 d6 ck f6 vdd vss tspc_dff
Xf7 d7 ck f7 vdd vss tspc_dff

* HALF SELECT
* The upper nibble is read while ck is low, a half period after its capture, so it needs no retiming.
Xm0 f0 f4 ck q0 vdd vss tx_mux2
Xm1 f1 f5 ck q1 vdd vss tx_mux2
Xm2 f2 f6 ck q2 vdd vss tx_mux2
Xm3 f3 f7 ck q3 vdd vss tx_mux2
.ends tx_mux8to4
