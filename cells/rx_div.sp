.subckt rx_div ck8g clk4g clk2g vdd vss

* DIVIDE TO 4 GHZ
Xflop4 next4 ck8g state4 vdd vss tspc_dff
Xfeed4 state4 next4 vdd vss rx_inv
Xdrive4 next4 clk4g vdd vss rx_inv4

* DIVIDE TO 2 GHZ
Xflop2 next2 clk4g state2 vdd vss tspc_dff
Xfeed2 state2 next2 vdd vss rx_inv
Xdrive2 next2 clk2g vdd vss rx_inv4
.ends rx_div
