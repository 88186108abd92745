.subckt rx_term pad tap vdd

* SPLIT TERMINATION
Rpad pad tap {25*res_scale}
Rsupply tap vdd {25*res_scale}

* WIRE
* The cell has no vss port, so its wire load goes to global ground.
Cwtap tap 0 {0.15f*wire_scale}
.ends rx_term
