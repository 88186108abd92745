.subckt demux1to4 d clk4g clk2g q0 q1 q2 q3 vdd vss

* LOCAL INVERTED CLOCKS
Xinv4 clk4g clk4gb vdd vss rx_inv
Xinv2 clk2g clk2gb vdd vss rx_inv

* 1:2 AT 4 GHZ
Xrise d clk4g early vdd vss tspc_dff
Xfall d clk4gb late vdd vss tspc_dff
Xalign early clk4gb early2 vdd vss tspc_dff

* 2:4 AT 2 GHZ
Xhold0 early2 clk2gb mid0 vdd vss tspc_dff
Xhold1 late clk2gb mid1 vdd vss tspc_dff
Xout0 mid0 clk2g q0 vdd vss tspc_dff
Xout1 mid1 clk2g q1 vdd vss tspc_dff
Xout2 early2 clk2g q2 vdd vss tspc_dff
Xout3 late clk2g q3 vdd vss tspc_dff
.ends demux1to4
