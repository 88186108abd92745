.subckt err_capture d_even d_odd clk4g clk2g err_even err_odd vdd vss

* LOCAL INVERTED CLOCK
Xinv4 clk4g clk4gb vdd vss rx_inv

* EVEN ERROR BIT
Xeven1 d_even clk4g even1 vdd vss tspc_dff
Xeven2 even1 clk4gb even2 vdd vss tspc_dff
Xeven3 even2 clk2g err_even vdd vss tspc_dff

* ODD ERROR BIT
Xodd1 d_odd clk4g odd1 vdd vss tspc_dff
Xodd2 odd1 clk4gb odd2 vdd vss tspc_dff
Xodd3 odd2 clk2g err_odd vdd vss tspc_dff
.ends err_capture
