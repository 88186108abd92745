.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck0_in ck90_in ck180_in ck270_in seg_en0 seg_en1 seg_en2 seg_en3
+ seg_en4 seg_en5 seg_en6 seg_en7 mid pad clk2g vdd vss ck0 ck90
Xclk ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 vdd vss tx_clkbuf

* DIVIDER
Xdiv divd ck0 clk2g vdd vss tspc_dff
Xdivinv clk2g divd vdd vss tx_inv
* The dummy flop gives ck90 the same two flop loads as the other phases.
Xdummy vss ck90 dummy vdd vss tspc_dff

* DATA PATH
Xmux d0 d1 d2 d3 d4 d5 d6 d7 clk2g q0 q1 q2 q3 vdd vss tx_mux8to4
Xser q0 q1 q2 q3 ck0 ck90 ck180 ck270 dout doutb vdd vss tx_ser4to1
Xsst dout seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 seg_en7 mid pad vdd vss tx_sst
.ends tx_lane
