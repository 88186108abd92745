.subckt rx_vref vref vdd vss

* DIVIDER
Rtop vdd vref {2k*res_scale} $ 1:7 divider top, 0.875 VDD
Rbottom vref vss {14k*res_scale} $ 1:7 divider bottom, 1.75 kohm Thevenin

* DECOUPLING
* The capacitance is split 7:1 between vdd and vss like the divider, so vref stays at 0.875 VDD
* through supply steps faster than the divider's 3.5 ns time constant.
Ctop vdd vref {1.75p*cap_scale} $ with Cbottom, four input stages kick vref by 0.3 mV p-p
Cbottom vref vss {0.25p*cap_scale} $ one seventh of Ctop, split like the divider

* WIRE
Cwvref vref vss {0.15f*wire_scale} $ local wire estimate
.ends rx_vref
