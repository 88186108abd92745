.subckt tx_ser4to1 q0 q1 q2 q3 ck0 ck90 ck180 ck270 dout doutb vdd vss

* RETIMING
* Each stream is moved onto the phase that places its change half a period away from its own window.
Xr0 q0 ck180 r0 vdd vss tspc_dff
Xr1 q1 ck270 r1 vdd vss tspc_dff
Xr2a q2 ck180 r2a vdd vss tspc_dff
Xr2 r2a ck0 r2 vdd vss tspc_dff
Xr3a q3 ck270 r3a vdd vss tspc_dff
Xr3 r3a ck90 r3 vdd vss tspc_dff

* WINDOWS
Xw0 r0 ck270 ck0 n0 vdd vss tx_nand3
Xw1 r1 ck0 ck90 n1 vdd vss tx_nand3
Xw2 r2 ck90 ck180 n2 vdd vss tx_nand3
Xw3 r3 ck180 ck270 n3 vdd vss tx_nand3

* OUTPUT
Xout n0 n1 n2 n3 dout doutb vdd vss tx_ser_out
.ends tx_ser4to1
