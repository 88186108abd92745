.subckt rx_lane pad_v pad_a pad_b pad_ck
+ t0_code0 t0_code1 t0_code2 t0_code3 t0_code4 t0_sign t0_signb
+ t1_code0 t1_code1 t1_code2 t1_code3 t1_code4 t1_sign t1_signb
+ t2_code0 t2_code1 t2_code2 t2_code3 t2_code4 t2_sign t2_signb
+ t3_code0 t3_code1 t3_code2 t3_code3 t3_code4 t3_sign t3_signb
+ t4_code0 t4_code1 t4_code2 t4_code3 t4_code4 t4_sign t4_signb
+ t5_code0 t5_code1 t5_code2 t5_code3 t5_code4 t5_sign t5_signb
+ de_trim0 de_trim1 de_trim2 de_trim3 de_trim4 de_trim5
+ do_trim0 do_trim1 do_trim2 do_trim3 do_trim4 do_trim5
+ ee_trim0 ee_trim1 ee_trim2 ee_trim3 ee_trim4 ee_trim5
+ eo_trim0 eo_trim1 eo_trim2 eo_trim3 eo_trim4 eo_trim5
+ ee_level0 ee_level1 ee_level2 ee_level3 ee_level4 ee_level5 ee_level6 ee_level_sign
+ eo_level0 eo_level1 eo_level2 eo_level3 eo_level4 eo_level5 eo_level6 eo_level_sign
+ delay0 delay1 delay2 delay3 delay4 delay5
+ d0 d1 d2 d3 d4 d5 d6 d7 err_even err_odd clk2g sump sumn ck_even ck_odd vdd vss

* PADS AND TERMINATIONS
Xpadv pad_v vss pad_esd
Xpada pad_a vss pad_esd
Xpadb pad_b vss pad_esd
Xpadck pad_ck vss pad_esd
Xtermv pad_v tap_v vdd rx_term
Xterma pad_a tap_a vdd rx_term
Xtermb pad_b tap_b vdd rx_term
Xtermck pad_ck tap_ck vdd rx_term

* INPUT STAGES
Xvref vref vdd vss rx_vref
Xinv tap_v vref vp vn vdd vss rx_input
Xina tap_a vref ap an vdd vss rx_input
Xinb tap_b vref bp bn vdd vss rx_input
Xinck tap_ck vref ckp_in ckn_in vdd vss rx_input

* CANCELLER
Xcanceller vp vn ap an bp bn
+ t0_code0 t0_code1 t0_code2 t0_code3 t0_code4 t0_sign t0_signb
+ t1_code0 t1_code1 t1_code2 t1_code3 t1_code4 t1_sign t1_signb
+ t2_code0 t2_code1 t2_code2 t2_code3 t2_code4 t2_sign t2_signb
+ t3_code0 t3_code1 t3_code2 t3_code3 t3_code4 t3_sign t3_signb
+ t4_code0 t4_code1 t4_code2 t4_code3 t4_code4 t4_sign t4_signb
+ t5_code0 t5_code1 t5_code2 t5_code3 t5_code4 t5_sign t5_signb
+ sump sumn vdd vss canceller

* CLOCK PATH
* Even slicers evaluate on the falling edge of ck_even, which is the rising edge of the 8 GHz clock.
Xcml ckp_in ckn_in ck8 ck8b vdd vss cml2cmos
Xdelay ck8 delay0 delay1 delay2 delay3 delay4 delay5 ck8d vdd vss clk_delay
Xclkbuf ck8d ck_odd ck_even vdd vss rx_clkbuf
Xdiv ck_odd clk4g clk2g vdd vss rx_div

* DATA SLICERS
Xtrimde de_trim0 de_trim1 de_trim2 de_trim3 de_trim4 de_trim5 de_refp de_refn vdd vss trim_dac
Xsade sump sumn de_refp de_refn ck_even de_q de_qb vdd vss slicer_sa
Xsrde de_q de_qb de_bit de_bitb vdd vss sr_latch
Xtrimdo do_trim0 do_trim1 do_trim2 do_trim3 do_trim4 do_trim5 do_refp do_refn vdd vss trim_dac
Xsado sump sumn do_refp do_refn ck_odd do_q do_qb vdd vss slicer_sa
Xsrdo do_q do_qb do_bit do_bitb vdd vss sr_latch

* ERROR SLICERS
Xtrimee ee_trim0 ee_trim1 ee_trim2 ee_trim3 ee_trim4 ee_trim5 ee_refp ee_refn vdd vss trim_dac
Xlevelee ee_level0 ee_level1 ee_level2 ee_level3 ee_level4 ee_level5 ee_level6 ee_level_sign ee_refp ee_refn vdd vss level_dac
Xsaee sump sumn ee_refp ee_refn ck_even ee_q ee_qb vdd vss slicer_sa
Xsree ee_q ee_qb ee_bit ee_bitb vdd vss sr_latch
Xtrimeo eo_trim0 eo_trim1 eo_trim2 eo_trim3 eo_trim4 eo_trim5 eo_refp eo_refn vdd vss trim_dac
Xleveleo eo_level0 eo_level1 eo_level2 eo_level3 eo_level4 eo_level5 eo_level6 eo_level_sign eo_refp eo_refn vdd vss level_dac
Xsaeo sump sumn eo_refp eo_refn ck_odd eo_q eo_qb vdd vss slicer_sa
Xsreo eo_q eo_qb eo_bit eo_bitb vdd vss sr_latch

* WORD
Xdmxe de_bit clk4g clk2g d0 d2 d4 d6 vdd vss demux1to4
Xdmxo do_bit clk4g clk2g d1 d3 d5 d7 vdd vss demux1to4
Xerr ee_bit eo_bit clk4g clk2g err_even err_odd vdd vss err_capture
.ends rx_lane
