.subckt canceller vp vn ap an bp bn
+ t0_code0 t0_code1 t0_code2 t0_code3 t0_code4 t0_sign t0_signb
+ t1_code0 t1_code1 t1_code2 t1_code3 t1_code4 t1_sign t1_signb
+ t2_code0 t2_code1 t2_code2 t2_code3 t2_code4 t2_sign t2_signb
+ t3_code0 t3_code1 t3_code2 t3_code3 t3_code4 t3_sign t3_signb
+ t4_code0 t4_code1 t4_code2 t4_code3 t4_code4 t4_sign t4_signb
+ t5_code0 t5_code1 t5_code2 t5_code3 t5_code4 t5_sign t5_signb
+ sump sumn vdd vss

* DELAY LINES
* The victim's stage drives through_gm and a dummy tap at code 0, the load of a neighbour's first stage.
* The first stages take rx_input's faster edge, so their input pole is wider (dl_stage, INPUT POLE).
Xdla1 ap an a1p a1n vdd vss dl_stage cfin=62
Xdla2 a1p a1n a2p a2n vdd vss dl_stage
Xdlb1 bp bn b1p b1n vdd vss dl_stage cfin=62
Xdlb2 b1p b1n b2p b2n vdd vss dl_stage
Xdlv vp vn v1p v1n vdd vss dl_stage cfin=62

* TAP BIAS
Xbias nbias vdd vss tap_bias

* TAPS
Xtap0 ap an t0_code0 t0_code1 t0_code2 t0_code3 t0_code4 t0_sign t0_signb foldp foldn vss nbias vdd tap_cell
Xtap1 a1p a1n t1_code0 t1_code1 t1_code2 t1_code3 t1_code4 t1_sign t1_signb foldp foldn vss nbias vdd tap_cell
Xtap2 a2p a2n t2_code0 t2_code1 t2_code2 t2_code3 t2_code4 t2_sign t2_signb foldp foldn vss nbias vdd tap_cell
Xtap3 bp bn t3_code0 t3_code1 t3_code2 t3_code3 t3_code4 t3_sign t3_signb foldp foldn vss nbias vdd tap_cell
Xtap4 b1p b1n t4_code0 t4_code1 t4_code2 t4_code3 t4_code4 t4_sign t4_signb foldp foldn vss nbias vdd tap_cell
Xtap5 b2p b2n t5_code0 t5_code1 t5_code2 t5_code3 t5_code4 t5_sign t5_signb foldp foldn vss nbias vdd tap_cell

* THROUGH PATH
Xthrough v1p v1n foldp foldn vss nbias vdd through_gm
* The dummy only loads the victim's stage as a tap at code 0 loads a neighbour's, through its idle pairs. Its
* bias is tied low, so its dummy tails draw none of the 0.37 mA that a tap holds on the fold nodes at tt.
Xdummy v1p v1n vss vss vss vss vss vss vdd vdd vdd vss vss vdd tap_cell

* SUMMING NODE
Xfold foldp foldn sump sumn vdd vss sum_fold
.ends canceller
