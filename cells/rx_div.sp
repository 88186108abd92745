.subckt rx_div ck8g clk4g clk2g vdd vss

* SAMPLING DELAY
* Eleven inverters make the divider toggle about 65 ps after each falling edge of ck8g. The demuxes
* then sample 120 to 130 ps after an even decision, between the odd and the next even latch edges,
* so each word holds an even bit and the odd bit decided after it.
Xlag1 ck8g lag1 vdd vss rx_inv
Xlag2 lag1 lag2 vdd vss rx_inv
Xlag3 lag2 lag3 vdd vss rx_inv
Xlag4 lag3 lag4 vdd vss rx_inv
Xlag5 lag4 lag5 vdd vss rx_inv
Xlag6 lag5 lag6 vdd vss rx_inv
Xlag7 lag6 lag7 vdd vss rx_inv
Xlag8 lag7 lag8 vdd vss rx_inv
Xlag9 lag8 lag9 vdd vss rx_inv
Xlag10 lag9 lag10 vdd vss rx_inv
Xlag11 lag10 lag11 vdd vss rx_inv

* DIVIDE TO 4 GHZ
Xflop4 next4 lag11 state4 vdd vss tspc_dff
Xfeed4 state4 next4 vdd vss rx_inv
Xdrive4 next4 clk4g vdd vss rx_inv4

* DIVIDE TO 2 GHZ
Xflop2 next2 clk4g state2 vdd vss tspc_dff
Xfeed2 state2 next2 vdd vss rx_inv
Xdrive2 next2 clk2g vdd vss rx_inv4
.ends rx_div
