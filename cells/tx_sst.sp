.subckt tx_sst din seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 seg_en5 seg_en6 seg_en7 mid pad vdd vss

* HIGH WHILE MID IS ASSERTED
Xs0 din seg_en0 mid vdd pad vdd vss sst_segment
Xs1 din seg_en1 mid vdd pad vdd vss sst_segment
Xs2 din seg_en2 mid vdd pad vdd vss sst_segment
Xs3 din seg_en3 mid vdd pad vdd vss sst_segment

* LOW WHILE MID IS ASSERTED
Xs4 din seg_en4 mid vss pad vdd vss sst_segment
Xs5 din seg_en5 mid vss pad vdd vss sst_segment
Xs6 din seg_en6 mid vss pad vdd vss sst_segment
Xs7 din seg_en7 mid vss pad vdd vss sst_segment
.ends tx_sst
