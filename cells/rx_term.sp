.subckt rx_term pad tap vdd

* SPLIT TERMINATION
Rpad pad tap {25*res_scale} $ 25 ohm half of the 50 ohm termination
Rsupply tap vdd {25*res_scale} $ second 25 ohm half, tap to VDD

* WIRE
* The cell has no vss port, so its wire load goes to global ground.
Cwtap tap 0 {0.15f*wire_scale} $ local wire estimate
.ends rx_term
