.subckt clk_delay ck code0 code1 code2 code3 code4 code5 cko vdd vss

* CODE INVERTERS
Ncn0 codeb0 code0 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Ncp0 codeb0 code0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Ncn1 codeb1 code1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Ncp1 codeb1 code1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Ncn2 codeb2 code2 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Ncp2 codeb2 code2 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Ncn3 codeb3 code3 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Ncp3 codeb3 code3 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Ncn4 codeb4 code4 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Ncp4 codeb4 code4 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Ncn5 codeb5 code5 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Ncp5 codeb5 code5 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum

* INPUT BUFFER
Nn0 n1 ck vss vss nmos_slvt l=20n nfin=4 $ same drive as every loaded stage
Np0 n1 ck vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 1
Nt1_5_1 n1 code5 s1_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu1_5_1 n1 codeb5 s1_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr1_5_1 s1_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C1_5_1 s1_5_1 vss {0.08f*cap_scale}
Nt1_5_2 n1 code5 s1_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu1_5_2 n1 codeb5 s1_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr1_5_2 s1_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C1_5_2 s1_5_2 vss {0.08f*cap_scale}
Nt1_5_3 n1 code5 s1_5_3 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu1_5_3 n1 codeb5 s1_5_3 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr1_5_3 s1_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C1_5_3 s1_5_3 vss {0.08f*cap_scale}
Nt1_4_1 n1 code4 s1_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu1_4_1 n1 codeb4 s1_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr1_4_1 s1_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C1_4_1 s1_4_1 vss {0.08f*cap_scale}
Nt1_3_1 n1 code3 s1_3_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu1_3_1 n1 codeb3 s1_3_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr1_3_1 s1_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C1_3_1 s1_3_1 vss {0.08f*cap_scale}
Nt1_1_1 n1 code1 s1_1_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu1_1_1 n1 codeb1 s1_1_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr1_1_1 s1_1_1 codeb1 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C1_1_1 s1_1_1 vss {0.08f*cap_scale}
Nn1 n2 n1 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np1 n2 n1 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 2
Nt2_5_1 n2 code5 s2_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu2_5_1 n2 codeb5 s2_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr2_5_1 s2_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C2_5_1 s2_5_1 vss {0.08f*cap_scale}
Nt2_5_2 n2 code5 s2_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu2_5_2 n2 codeb5 s2_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr2_5_2 s2_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C2_5_2 s2_5_2 vss {0.08f*cap_scale}
Nt2_5_3 n2 code5 s2_5_3 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu2_5_3 n2 codeb5 s2_5_3 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr2_5_3 s2_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C2_5_3 s2_5_3 vss {0.08f*cap_scale}
Nt2_4_1 n2 code4 s2_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu2_4_1 n2 codeb4 s2_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr2_4_1 s2_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C2_4_1 s2_4_1 vss {0.08f*cap_scale}
Nt2_3_1 n2 code3 s2_3_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu2_3_1 n2 codeb3 s2_3_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr2_3_1 s2_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C2_3_1 s2_3_1 vss {0.08f*cap_scale}
Nt2_1_1 n2 code1 s2_1_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu2_1_1 n2 codeb1 s2_1_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr2_1_1 s2_1_1 codeb1 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C2_1_1 s2_1_1 vss {0.08f*cap_scale}
Nn2 n3 n2 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np2 n3 n2 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 3
Nt3_5_1 n3 code5 s3_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu3_5_1 n3 codeb5 s3_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr3_5_1 s3_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C3_5_1 s3_5_1 vss {0.08f*cap_scale}
Nt3_5_2 n3 code5 s3_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu3_5_2 n3 codeb5 s3_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr3_5_2 s3_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C3_5_2 s3_5_2 vss {0.08f*cap_scale}
Nt3_5_3 n3 code5 s3_5_3 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu3_5_3 n3 codeb5 s3_5_3 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr3_5_3 s3_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C3_5_3 s3_5_3 vss {0.08f*cap_scale}
Nt3_4_1 n3 code4 s3_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu3_4_1 n3 codeb4 s3_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr3_4_1 s3_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C3_4_1 s3_4_1 vss {0.08f*cap_scale}
Nt3_3_1 n3 code3 s3_3_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu3_3_1 n3 codeb3 s3_3_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr3_3_1 s3_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C3_3_1 s3_3_1 vss {0.08f*cap_scale}
Nt3_0_1 n3 code0 s3_0_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu3_0_1 n3 codeb0 s3_0_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr3_0_1 s3_0_1 codeb0 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C3_0_1 s3_0_1 vss {0.08f*cap_scale}
Nn3 n4 n3 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np3 n4 n3 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 4
Nt4_5_1 n4 code5 s4_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu4_5_1 n4 codeb5 s4_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr4_5_1 s4_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C4_5_1 s4_5_1 vss {0.08f*cap_scale}
Nt4_5_2 n4 code5 s4_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu4_5_2 n4 codeb5 s4_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr4_5_2 s4_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C4_5_2 s4_5_2 vss {0.08f*cap_scale}
Nt4_5_3 n4 code5 s4_5_3 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu4_5_3 n4 codeb5 s4_5_3 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr4_5_3 s4_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C4_5_3 s4_5_3 vss {0.08f*cap_scale}
Nt4_4_1 n4 code4 s4_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu4_4_1 n4 codeb4 s4_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr4_4_1 s4_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C4_4_1 s4_4_1 vss {0.08f*cap_scale}
Nt4_3_1 n4 code3 s4_3_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu4_3_1 n4 codeb3 s4_3_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr4_3_1 s4_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C4_3_1 s4_3_1 vss {0.08f*cap_scale}
Nn4 n5 n4 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np4 n5 n4 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 5
Nt5_5_1 n5 code5 s5_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu5_5_1 n5 codeb5 s5_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr5_5_1 s5_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C5_5_1 s5_5_1 vss {0.08f*cap_scale}
Nt5_5_2 n5 code5 s5_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu5_5_2 n5 codeb5 s5_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr5_5_2 s5_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C5_5_2 s5_5_2 vss {0.08f*cap_scale}
Nt5_5_3 n5 code5 s5_5_3 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu5_5_3 n5 codeb5 s5_5_3 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr5_5_3 s5_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C5_5_3 s5_5_3 vss {0.08f*cap_scale}
Nt5_4_1 n5 code4 s5_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu5_4_1 n5 codeb4 s5_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr5_4_1 s5_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C5_4_1 s5_4_1 vss {0.08f*cap_scale}
Nt5_3_1 n5 code3 s5_3_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu5_3_1 n5 codeb3 s5_3_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr5_3_1 s5_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C5_3_1 s5_3_1 vss {0.08f*cap_scale}
Nn5 n6 n5 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np5 n6 n5 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 6
Nt6_5_1 n6 code5 s6_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu6_5_1 n6 codeb5 s6_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr6_5_1 s6_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C6_5_1 s6_5_1 vss {0.08f*cap_scale}
Nt6_5_2 n6 code5 s6_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu6_5_2 n6 codeb5 s6_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr6_5_2 s6_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C6_5_2 s6_5_2 vss {0.08f*cap_scale}
Nt6_5_3 n6 code5 s6_5_3 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu6_5_3 n6 codeb5 s6_5_3 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr6_5_3 s6_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C6_5_3 s6_5_3 vss {0.08f*cap_scale}
Nt6_4_1 n6 code4 s6_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu6_4_1 n6 codeb4 s6_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr6_4_1 s6_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C6_4_1 s6_4_1 vss {0.08f*cap_scale}
Nt6_3_1 n6 code3 s6_3_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu6_3_1 n6 codeb3 s6_3_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr6_3_1 s6_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C6_3_1 s6_3_1 vss {0.08f*cap_scale}
Nn6 n7 n6 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np6 n7 n6 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 7
Nt7_5_1 n7 code5 s7_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu7_5_1 n7 codeb5 s7_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr7_5_1 s7_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C7_5_1 s7_5_1 vss {0.08f*cap_scale}
Nt7_5_2 n7 code5 s7_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu7_5_2 n7 codeb5 s7_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr7_5_2 s7_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C7_5_2 s7_5_2 vss {0.08f*cap_scale}
Nt7_5_3 n7 code5 s7_5_3 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu7_5_3 n7 codeb5 s7_5_3 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr7_5_3 s7_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C7_5_3 s7_5_3 vss {0.08f*cap_scale}
Nt7_4_1 n7 code4 s7_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu7_4_1 n7 codeb4 s7_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr7_4_1 s7_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C7_4_1 s7_4_1 vss {0.08f*cap_scale}
Nt7_3_1 n7 code3 s7_3_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu7_3_1 n7 codeb3 s7_3_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr7_3_1 s7_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C7_3_1 s7_3_1 vss {0.08f*cap_scale}
Nn7 n8 n7 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np7 n8 n7 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 8
Nt8_5_1 n8 code5 s8_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu8_5_1 n8 codeb5 s8_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr8_5_1 s8_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C8_5_1 s8_5_1 vss {0.08f*cap_scale}
Nt8_5_2 n8 code5 s8_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu8_5_2 n8 codeb5 s8_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr8_5_2 s8_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C8_5_2 s8_5_2 vss {0.08f*cap_scale}
Nt8_5_3 n8 code5 s8_5_3 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu8_5_3 n8 codeb5 s8_5_3 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr8_5_3 s8_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C8_5_3 s8_5_3 vss {0.08f*cap_scale}
Nt8_4_1 n8 code4 s8_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu8_4_1 n8 codeb4 s8_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr8_4_1 s8_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C8_4_1 s8_4_1 vss {0.08f*cap_scale}
Nt8_3_1 n8 code3 s8_3_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu8_3_1 n8 codeb3 s8_3_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr8_3_1 s8_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C8_3_1 s8_3_1 vss {0.08f*cap_scale}
Nn8 n9 n8 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np8 n9 n8 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 9
Nt9_5_1 n9 code5 s9_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu9_5_1 n9 codeb5 s9_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr9_5_1 s9_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C9_5_1 s9_5_1 vss {0.08f*cap_scale}
Nt9_5_2 n9 code5 s9_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu9_5_2 n9 codeb5 s9_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr9_5_2 s9_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C9_5_2 s9_5_2 vss {0.08f*cap_scale}
Nt9_4_1 n9 code4 s9_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu9_4_1 n9 codeb4 s9_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr9_4_1 s9_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C9_4_1 s9_4_1 vss {0.08f*cap_scale}
Nt9_4_2 n9 code4 s9_4_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu9_4_2 n9 codeb4 s9_4_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr9_4_2 s9_4_2 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C9_4_2 s9_4_2 vss {0.08f*cap_scale}
Nt9_2_1 n9 code2 s9_2_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu9_2_1 n9 codeb2 s9_2_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr9_2_1 s9_2_1 codeb2 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C9_2_1 s9_2_1 vss {0.08f*cap_scale}
Nn9 n10 n9 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np9 n10 n9 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 10
Nt10_5_1 n10 code5 s10_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu10_5_1 n10 codeb5 s10_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr10_5_1 s10_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C10_5_1 s10_5_1 vss {0.08f*cap_scale}
Nt10_5_2 n10 code5 s10_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu10_5_2 n10 codeb5 s10_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr10_5_2 s10_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C10_5_2 s10_5_2 vss {0.08f*cap_scale}
Nt10_4_1 n10 code4 s10_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu10_4_1 n10 codeb4 s10_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr10_4_1 s10_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C10_4_1 s10_4_1 vss {0.08f*cap_scale}
Nt10_4_2 n10 code4 s10_4_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu10_4_2 n10 codeb4 s10_4_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr10_4_2 s10_4_2 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C10_4_2 s10_4_2 vss {0.08f*cap_scale}
Nt10_2_1 n10 code2 s10_2_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu10_2_1 n10 codeb2 s10_2_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr10_2_1 s10_2_1 codeb2 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C10_2_1 s10_2_1 vss {0.08f*cap_scale}
Nn10 n11 n10 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np10 n11 n10 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 11
Nt11_5_1 n11 code5 s11_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu11_5_1 n11 codeb5 s11_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr11_5_1 s11_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C11_5_1 s11_5_1 vss {0.08f*cap_scale}
Nt11_5_2 n11 code5 s11_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu11_5_2 n11 codeb5 s11_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr11_5_2 s11_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C11_5_2 s11_5_2 vss {0.08f*cap_scale}
Nt11_4_1 n11 code4 s11_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu11_4_1 n11 codeb4 s11_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr11_4_1 s11_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C11_4_1 s11_4_1 vss {0.08f*cap_scale}
Nt11_4_2 n11 code4 s11_4_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu11_4_2 n11 codeb4 s11_4_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr11_4_2 s11_4_2 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C11_4_2 s11_4_2 vss {0.08f*cap_scale}
Nt11_2_1 n11 code2 s11_2_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu11_2_1 n11 codeb2 s11_2_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr11_2_1 s11_2_1 codeb2 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C11_2_1 s11_2_1 vss {0.08f*cap_scale}
Nn11 n12 n11 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np11 n12 n11 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 12
Nt12_5_1 n12 code5 s12_5_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu12_5_1 n12 codeb5 s12_5_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr12_5_1 s12_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C12_5_1 s12_5_1 vss {0.08f*cap_scale}
Nt12_5_2 n12 code5 s12_5_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu12_5_2 n12 codeb5 s12_5_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr12_5_2 s12_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C12_5_2 s12_5_2 vss {0.08f*cap_scale}
Nt12_4_1 n12 code4 s12_4_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu12_4_1 n12 codeb4 s12_4_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr12_4_1 s12_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C12_4_1 s12_4_1 vss {0.08f*cap_scale}
Nt12_4_2 n12 code4 s12_4_2 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu12_4_2 n12 codeb4 s12_4_2 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr12_4_2 s12_4_2 codeb4 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C12_4_2 s12_4_2 vss {0.08f*cap_scale}
Nt12_2_1 n12 code2 s12_2_1 vss nmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nu12_2_1 n12 codeb2 s12_2_1 vdd pmos_slvt l=20n nfin=3 $ gate pair passes both edges
Nr12_2_1 s12_2_1 codeb2 vss vss nmos_rvt l=20n nfin=1 $ parks an idle cell at vss
C12_2_1 s12_2_1 vss {0.08f*cap_scale}
Nn12 n13 n12 vss vss nmos_slvt l=20n nfin=4 $ drive sets ps per fF of load
Np12 n13 n12 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* OUTPUT DRIVER
Nnb cko n13 vss vss nmos_slvt l=20n nfin=4 $ drives rx_clkbuf input and wire
Npb cko n13 vdd vdd pmos_slvt l=20n nfin=5 $ drives rx_clkbuf input and wire

* WIRE LOADS
Cwn1 n1 vss {0.15f*wire_scale}
Cwn2 n2 vss {0.15f*wire_scale}
Cwn3 n3 vss {0.15f*wire_scale}
Cwn4 n4 vss {0.15f*wire_scale}
Cwn5 n5 vss {0.15f*wire_scale}
Cwn6 n6 vss {0.15f*wire_scale}
Cwn7 n7 vss {0.15f*wire_scale}
Cwn8 n8 vss {0.15f*wire_scale}
Cwn9 n9 vss {0.15f*wire_scale}
Cwn10 n10 vss {0.15f*wire_scale}
Cwn11 n11 vss {0.15f*wire_scale}
Cwn12 n12 vss {0.15f*wire_scale}
Cwn13 n13 vss {0.15f*wire_scale}
Cwcko cko vss {0.15f*wire_scale}
Cwcodeb0 codeb0 vss {0.15f*wire_scale}
Cwcodeb1 codeb1 vss {0.15f*wire_scale}
Cwcodeb2 codeb2 vss {0.15f*wire_scale}
Cwcodeb3 codeb3 vss {0.15f*wire_scale}
Cwcodeb4 codeb4 vss {0.15f*wire_scale}
Cwcodeb5 codeb5 vss {0.15f*wire_scale}
Cws1_5_1 s1_5_1 vss {0.15f*wire_scale}
Cws1_5_2 s1_5_2 vss {0.15f*wire_scale}
Cws1_5_3 s1_5_3 vss {0.15f*wire_scale}
Cws1_4_1 s1_4_1 vss {0.15f*wire_scale}
Cws1_3_1 s1_3_1 vss {0.15f*wire_scale}
Cws1_1_1 s1_1_1 vss {0.15f*wire_scale}
Cws2_5_1 s2_5_1 vss {0.15f*wire_scale}
Cws2_5_2 s2_5_2 vss {0.15f*wire_scale}
Cws2_5_3 s2_5_3 vss {0.15f*wire_scale}
Cws2_4_1 s2_4_1 vss {0.15f*wire_scale}
Cws2_3_1 s2_3_1 vss {0.15f*wire_scale}
Cws2_1_1 s2_1_1 vss {0.15f*wire_scale}
Cws3_5_1 s3_5_1 vss {0.15f*wire_scale}
Cws3_5_2 s3_5_2 vss {0.15f*wire_scale}
Cws3_5_3 s3_5_3 vss {0.15f*wire_scale}
Cws3_4_1 s3_4_1 vss {0.15f*wire_scale}
Cws3_3_1 s3_3_1 vss {0.15f*wire_scale}
Cws3_0_1 s3_0_1 vss {0.15f*wire_scale}
Cws4_5_1 s4_5_1 vss {0.15f*wire_scale}
Cws4_5_2 s4_5_2 vss {0.15f*wire_scale}
Cws4_5_3 s4_5_3 vss {0.15f*wire_scale}
Cws4_4_1 s4_4_1 vss {0.15f*wire_scale}
Cws4_3_1 s4_3_1 vss {0.15f*wire_scale}
Cws5_5_1 s5_5_1 vss {0.15f*wire_scale}
Cws5_5_2 s5_5_2 vss {0.15f*wire_scale}
Cws5_5_3 s5_5_3 vss {0.15f*wire_scale}
Cws5_4_1 s5_4_1 vss {0.15f*wire_scale}
Cws5_3_1 s5_3_1 vss {0.15f*wire_scale}
Cws6_5_1 s6_5_1 vss {0.15f*wire_scale}
Cws6_5_2 s6_5_2 vss {0.15f*wire_scale}
Cws6_5_3 s6_5_3 vss {0.15f*wire_scale}
Cws6_4_1 s6_4_1 vss {0.15f*wire_scale}
Cws6_3_1 s6_3_1 vss {0.15f*wire_scale}
Cws7_5_1 s7_5_1 vss {0.15f*wire_scale}
Cws7_5_2 s7_5_2 vss {0.15f*wire_scale}
Cws7_5_3 s7_5_3 vss {0.15f*wire_scale}
Cws7_4_1 s7_4_1 vss {0.15f*wire_scale}
Cws7_3_1 s7_3_1 vss {0.15f*wire_scale}
Cws8_5_1 s8_5_1 vss {0.15f*wire_scale}
Cws8_5_2 s8_5_2 vss {0.15f*wire_scale}
Cws8_5_3 s8_5_3 vss {0.15f*wire_scale}
Cws8_4_1 s8_4_1 vss {0.15f*wire_scale}
Cws8_3_1 s8_3_1 vss {0.15f*wire_scale}
Cws9_5_1 s9_5_1 vss {0.15f*wire_scale}
Cws9_5_2 s9_5_2 vss {0.15f*wire_scale}
Cws9_4_1 s9_4_1 vss {0.15f*wire_scale}
Cws9_4_2 s9_4_2 vss {0.15f*wire_scale}
Cws9_2_1 s9_2_1 vss {0.15f*wire_scale}
Cws10_5_1 s10_5_1 vss {0.15f*wire_scale}
Cws10_5_2 s10_5_2 vss {0.15f*wire_scale}
Cws10_4_1 s10_4_1 vss {0.15f*wire_scale}
Cws10_4_2 s10_4_2 vss {0.15f*wire_scale}
Cws10_2_1 s10_2_1 vss {0.15f*wire_scale}
Cws11_5_1 s11_5_1 vss {0.15f*wire_scale}
Cws11_5_2 s11_5_2 vss {0.15f*wire_scale}
Cws11_4_1 s11_4_1 vss {0.15f*wire_scale}
Cws11_4_2 s11_4_2 vss {0.15f*wire_scale}
Cws11_2_1 s11_2_1 vss {0.15f*wire_scale}
Cws12_5_1 s12_5_1 vss {0.15f*wire_scale}
Cws12_5_2 s12_5_2 vss {0.15f*wire_scale}
Cws12_4_1 s12_4_1 vss {0.15f*wire_scale}
Cws12_4_2 s12_4_2 vss {0.15f*wire_scale}
Cws12_2_1 s12_2_1 vss {0.15f*wire_scale}
.ends clk_delay
