.subckt tx_clkfwd ck0 ck90 pad vdd vss
Xxor ck0 ck90 fwd vdd vss tx_xor2
Xsst fwd vdd vdd vdd vdd vdd vdd vdd vdd vss pad vdd vss tx_sst
.ends tx_clkfwd
