.subckt clk_delay ck code0 code1 code2 code3 code4 code5 cko vdd vss

* CODE INVERTERS
Ncn0 codeb0 code0 vss vss nmos_rvt l=20n nfin=1 $ static level, minimum size
Ncp0 codeb0 code0 vdd vdd pmos_rvt l=20n nfin=1 $ static level, minimum size
Ncn1 codeb1 code1 vss vss nmos_rvt l=20n nfin=1 $ static level, minimum size
Ncp1 codeb1 code1 vdd vdd pmos_rvt l=20n nfin=1 $ static level, minimum size
Ncn2 codeb2 code2 vss vss nmos_rvt l=20n nfin=1 $ static level, minimum size
Ncp2 codeb2 code2 vdd vdd pmos_rvt l=20n nfin=1 $ static level, minimum size
Ncn3 codeb3 code3 vss vss nmos_rvt l=20n nfin=1 $ static level, minimum size
Ncp3 codeb3 code3 vdd vdd pmos_rvt l=20n nfin=1 $ static level, minimum size
Ncn4 codeb4 code4 vss vss nmos_rvt l=20n nfin=1 $ static level, minimum size
Ncp4 codeb4 code4 vdd vdd pmos_rvt l=20n nfin=1 $ static level, minimum size
Ncn5 codeb5 code5 vss vss nmos_rvt l=20n nfin=1 $ static level, minimum size
Ncp5 codeb5 code5 vdd vdd pmos_rvt l=20n nfin=1 $ static level, minimum size

* INPUT BUFFER
Nn0 n1 ck vss vss nmos_slvt l=20n nfin=4 $ same drive as each loaded stage
Np0 n1 ck vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 1
* Bit b switches 2^b identical cells, dealt over the twelve nodes so that every code loads them evenly.
Nt1_5_1 n1 code5 s1_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu1_5_1 n1 codeb5 s1_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr1_5_1 s1_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C1_5_1 s1_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt1_5_2 n1 code5 s1_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu1_5_2 n1 codeb5 s1_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr1_5_2 s1_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C1_5_2 s1_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt1_5_3 n1 code5 s1_5_3 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu1_5_3 n1 codeb5 s1_5_3 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr1_5_3 s1_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C1_5_3 s1_5_3 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt1_4_1 n1 code4 s1_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu1_4_1 n1 codeb4 s1_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr1_4_1 s1_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C1_4_1 s1_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt1_3_1 n1 code3 s1_3_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu1_3_1 n1 codeb3 s1_3_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr1_3_1 s1_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C1_3_1 s1_3_1 vss {0.1f*cap_scale} $ bit 3 unit, small to limit corner spread
Nt1_1_1 n1 code1 s1_1_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu1_1_1 n1 codeb1 s1_1_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr1_1_1 s1_1_1 codeb1 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C1_1_1 s1_1_1 vss {0.1f*cap_scale} $ bit 1 unit, small to limit corner spread
Nn1 n2 n1 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np1 n2 n1 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 2
Nt2_5_1 n2 code5 s2_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu2_5_1 n2 codeb5 s2_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr2_5_1 s2_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C2_5_1 s2_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt2_5_2 n2 code5 s2_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu2_5_2 n2 codeb5 s2_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr2_5_2 s2_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C2_5_2 s2_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt2_5_3 n2 code5 s2_5_3 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu2_5_3 n2 codeb5 s2_5_3 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr2_5_3 s2_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C2_5_3 s2_5_3 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt2_4_1 n2 code4 s2_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu2_4_1 n2 codeb4 s2_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr2_4_1 s2_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C2_4_1 s2_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt2_3_1 n2 code3 s2_3_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu2_3_1 n2 codeb3 s2_3_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr2_3_1 s2_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C2_3_1 s2_3_1 vss {0.1f*cap_scale} $ bit 3 unit, small to limit corner spread
Nt2_1_1 n2 code1 s2_1_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu2_1_1 n2 codeb1 s2_1_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr2_1_1 s2_1_1 codeb1 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C2_1_1 s2_1_1 vss {0.1f*cap_scale} $ bit 1 unit, small to limit corner spread
Nn2 n3 n2 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np2 n3 n2 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 3
Nt3_5_1 n3 code5 s3_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu3_5_1 n3 codeb5 s3_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr3_5_1 s3_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C3_5_1 s3_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt3_5_2 n3 code5 s3_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu3_5_2 n3 codeb5 s3_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr3_5_2 s3_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C3_5_2 s3_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt3_5_3 n3 code5 s3_5_3 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu3_5_3 n3 codeb5 s3_5_3 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr3_5_3 s3_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C3_5_3 s3_5_3 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt3_4_1 n3 code4 s3_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu3_4_1 n3 codeb4 s3_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr3_4_1 s3_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C3_4_1 s3_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt3_3_1 n3 code3 s3_3_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu3_3_1 n3 codeb3 s3_3_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr3_3_1 s3_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C3_3_1 s3_3_1 vss {0.1f*cap_scale} $ bit 3 unit, small to limit corner spread
Nt3_0_1 n3 code0 s3_0_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu3_0_1 n3 codeb0 s3_0_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr3_0_1 s3_0_1 codeb0 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C3_0_1 s3_0_1 vss {0.1f*cap_scale} $ bit 0 unit, small to limit corner spread
Nn3 n4 n3 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np3 n4 n3 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 4
Nt4_5_1 n4 code5 s4_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu4_5_1 n4 codeb5 s4_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr4_5_1 s4_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C4_5_1 s4_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt4_5_2 n4 code5 s4_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu4_5_2 n4 codeb5 s4_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr4_5_2 s4_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C4_5_2 s4_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt4_5_3 n4 code5 s4_5_3 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu4_5_3 n4 codeb5 s4_5_3 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr4_5_3 s4_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C4_5_3 s4_5_3 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt4_4_1 n4 code4 s4_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu4_4_1 n4 codeb4 s4_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr4_4_1 s4_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C4_4_1 s4_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt4_3_1 n4 code3 s4_3_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu4_3_1 n4 codeb3 s4_3_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr4_3_1 s4_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C4_3_1 s4_3_1 vss {0.1f*cap_scale} $ bit 3 unit, small to limit corner spread
Nn4 n5 n4 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np4 n5 n4 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 5
Nt5_5_1 n5 code5 s5_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu5_5_1 n5 codeb5 s5_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr5_5_1 s5_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C5_5_1 s5_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt5_5_2 n5 code5 s5_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu5_5_2 n5 codeb5 s5_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr5_5_2 s5_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C5_5_2 s5_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt5_5_3 n5 code5 s5_5_3 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu5_5_3 n5 codeb5 s5_5_3 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr5_5_3 s5_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C5_5_3 s5_5_3 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt5_4_1 n5 code4 s5_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu5_4_1 n5 codeb4 s5_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr5_4_1 s5_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C5_4_1 s5_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt5_3_1 n5 code3 s5_3_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu5_3_1 n5 codeb3 s5_3_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr5_3_1 s5_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C5_3_1 s5_3_1 vss {0.1f*cap_scale} $ bit 3 unit, small to limit corner spread
Nn5 n6 n5 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np5 n6 n5 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 6
Nt6_5_1 n6 code5 s6_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu6_5_1 n6 codeb5 s6_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr6_5_1 s6_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C6_5_1 s6_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt6_5_2 n6 code5 s6_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu6_5_2 n6 codeb5 s6_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr6_5_2 s6_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C6_5_2 s6_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt6_5_3 n6 code5 s6_5_3 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu6_5_3 n6 codeb5 s6_5_3 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr6_5_3 s6_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C6_5_3 s6_5_3 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt6_4_1 n6 code4 s6_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu6_4_1 n6 codeb4 s6_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr6_4_1 s6_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C6_4_1 s6_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt6_3_1 n6 code3 s6_3_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu6_3_1 n6 codeb3 s6_3_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr6_3_1 s6_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C6_3_1 s6_3_1 vss {0.1f*cap_scale} $ bit 3 unit, small to limit corner spread
Nn6 n7 n6 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np6 n7 n6 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 7
Nt7_5_1 n7 code5 s7_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu7_5_1 n7 codeb5 s7_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr7_5_1 s7_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C7_5_1 s7_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt7_5_2 n7 code5 s7_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu7_5_2 n7 codeb5 s7_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr7_5_2 s7_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C7_5_2 s7_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt7_5_3 n7 code5 s7_5_3 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu7_5_3 n7 codeb5 s7_5_3 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr7_5_3 s7_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C7_5_3 s7_5_3 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt7_4_1 n7 code4 s7_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu7_4_1 n7 codeb4 s7_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr7_4_1 s7_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C7_4_1 s7_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt7_3_1 n7 code3 s7_3_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu7_3_1 n7 codeb3 s7_3_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr7_3_1 s7_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C7_3_1 s7_3_1 vss {0.1f*cap_scale} $ bit 3 unit, small to limit corner spread
Nn7 n8 n7 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np7 n8 n7 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 8
Nt8_5_1 n8 code5 s8_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu8_5_1 n8 codeb5 s8_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr8_5_1 s8_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C8_5_1 s8_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt8_5_2 n8 code5 s8_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu8_5_2 n8 codeb5 s8_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr8_5_2 s8_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C8_5_2 s8_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt8_5_3 n8 code5 s8_5_3 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu8_5_3 n8 codeb5 s8_5_3 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr8_5_3 s8_5_3 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C8_5_3 s8_5_3 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt8_4_1 n8 code4 s8_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu8_4_1 n8 codeb4 s8_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr8_4_1 s8_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C8_4_1 s8_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt8_3_1 n8 code3 s8_3_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu8_3_1 n8 codeb3 s8_3_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr8_3_1 s8_3_1 codeb3 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C8_3_1 s8_3_1 vss {0.1f*cap_scale} $ bit 3 unit, small to limit corner spread
Nn8 n9 n8 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np8 n9 n8 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 9
Nt9_5_1 n9 code5 s9_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu9_5_1 n9 codeb5 s9_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr9_5_1 s9_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C9_5_1 s9_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt9_5_2 n9 code5 s9_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu9_5_2 n9 codeb5 s9_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr9_5_2 s9_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C9_5_2 s9_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt9_4_1 n9 code4 s9_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu9_4_1 n9 codeb4 s9_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr9_4_1 s9_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C9_4_1 s9_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt9_4_2 n9 code4 s9_4_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu9_4_2 n9 codeb4 s9_4_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr9_4_2 s9_4_2 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C9_4_2 s9_4_2 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt9_2_1 n9 code2 s9_2_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu9_2_1 n9 codeb2 s9_2_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr9_2_1 s9_2_1 codeb2 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C9_2_1 s9_2_1 vss {0.1f*cap_scale} $ bit 2 unit, small to limit corner spread
Nn9 n10 n9 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np9 n10 n9 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 10
Nt10_5_1 n10 code5 s10_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu10_5_1 n10 codeb5 s10_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr10_5_1 s10_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C10_5_1 s10_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt10_5_2 n10 code5 s10_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu10_5_2 n10 codeb5 s10_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr10_5_2 s10_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C10_5_2 s10_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt10_4_1 n10 code4 s10_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu10_4_1 n10 codeb4 s10_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr10_4_1 s10_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C10_4_1 s10_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt10_4_2 n10 code4 s10_4_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu10_4_2 n10 codeb4 s10_4_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr10_4_2 s10_4_2 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C10_4_2 s10_4_2 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt10_2_1 n10 code2 s10_2_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu10_2_1 n10 codeb2 s10_2_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr10_2_1 s10_2_1 codeb2 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C10_2_1 s10_2_1 vss {0.1f*cap_scale} $ bit 2 unit, small to limit corner spread
Nn10 n11 n10 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np10 n11 n10 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 11
Nt11_5_1 n11 code5 s11_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu11_5_1 n11 codeb5 s11_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr11_5_1 s11_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C11_5_1 s11_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt11_5_2 n11 code5 s11_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu11_5_2 n11 codeb5 s11_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr11_5_2 s11_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C11_5_2 s11_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt11_4_1 n11 code4 s11_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu11_4_1 n11 codeb4 s11_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr11_4_1 s11_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C11_4_1 s11_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt11_4_2 n11 code4 s11_4_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu11_4_2 n11 codeb4 s11_4_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr11_4_2 s11_4_2 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C11_4_2 s11_4_2 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt11_2_1 n11 code2 s11_2_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu11_2_1 n11 codeb2 s11_2_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr11_2_1 s11_2_1 codeb2 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C11_2_1 s11_2_1 vss {0.1f*cap_scale} $ bit 2 unit, small to limit corner spread
Nn11 n12 n11 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np11 n12 n11 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* LOADED NODE 12
Nt12_5_1 n12 code5 s12_5_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu12_5_1 n12 codeb5 s12_5_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr12_5_1 s12_5_1 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C12_5_1 s12_5_1 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt12_5_2 n12 code5 s12_5_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu12_5_2 n12 codeb5 s12_5_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr12_5_2 s12_5_2 codeb5 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C12_5_2 s12_5_2 vss {0.1f*cap_scale} $ bit 5 unit, small to limit corner spread
Nt12_4_1 n12 code4 s12_4_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu12_4_1 n12 codeb4 s12_4_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr12_4_1 s12_4_1 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C12_4_1 s12_4_1 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt12_4_2 n12 code4 s12_4_2 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu12_4_2 n12 codeb4 s12_4_2 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr12_4_2 s12_4_2 codeb4 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C12_4_2 s12_4_2 vss {0.1f*cap_scale} $ bit 4 unit, small to limit corner spread
Nt12_2_1 n12 code2 s12_2_1 vss nmos_slvt l=20n nfin=3 $ RC short of the edge keeps delay linear in code
Nu12_2_1 n12 codeb2 s12_2_1 vdd pmos_slvt l=20n nfin=3 $ matched to the n side for equal rise and fall
Nr12_2_1 s12_2_1 codeb2 vss vss nmos_rvt l=20n nfin=1 $ holds an idle cell at vss, any size
C12_2_1 s12_2_1 vss {0.1f*cap_scale} $ bit 2 unit, small to limit corner spread
Nn12 n13 n12 vss vss nmos_slvt l=20n nfin=4 $ about 2 ps per cell at ss hot
Np12 n13 n12 vdd vdd pmos_slvt l=20n nfin=5 $ rise matched to fall

* OUTPUT DRIVER
Nnb cko n13 vss vss nmos_slvt l=20n nfin=4 $ drives rx_clkbuf input and wire
Npb cko n13 vdd vdd pmos_slvt l=20n nfin=5 $ drives rx_clkbuf input and wire

* WIRE LOADS
Cwn1 n1 vss {0.15f*wire_scale} $ local wire estimate
Cwn2 n2 vss {0.15f*wire_scale} $ local wire estimate
Cwn3 n3 vss {0.15f*wire_scale} $ local wire estimate
Cwn4 n4 vss {0.15f*wire_scale} $ local wire estimate
Cwn5 n5 vss {0.15f*wire_scale} $ local wire estimate
Cwn6 n6 vss {0.15f*wire_scale} $ local wire estimate
Cwn7 n7 vss {0.15f*wire_scale} $ local wire estimate
Cwn8 n8 vss {0.15f*wire_scale} $ local wire estimate
Cwn9 n9 vss {0.15f*wire_scale} $ local wire estimate
Cwn10 n10 vss {0.15f*wire_scale} $ local wire estimate
Cwn11 n11 vss {0.15f*wire_scale} $ local wire estimate
Cwn12 n12 vss {0.15f*wire_scale} $ local wire estimate
Cwn13 n13 vss {0.15f*wire_scale} $ local wire estimate
Cwcko cko vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb0 codeb0 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb1 codeb1 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb2 codeb2 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb3 codeb3 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb4 codeb4 vss {0.15f*wire_scale} $ local wire estimate
Cwcodeb5 codeb5 vss {0.15f*wire_scale} $ local wire estimate
Cws1_5_1 s1_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws1_5_2 s1_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws1_5_3 s1_5_3 vss {0.15f*wire_scale} $ local wire estimate
Cws1_4_1 s1_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws1_3_1 s1_3_1 vss {0.15f*wire_scale} $ local wire estimate
Cws1_1_1 s1_1_1 vss {0.15f*wire_scale} $ local wire estimate
Cws2_5_1 s2_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws2_5_2 s2_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws2_5_3 s2_5_3 vss {0.15f*wire_scale} $ local wire estimate
Cws2_4_1 s2_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws2_3_1 s2_3_1 vss {0.15f*wire_scale} $ local wire estimate
Cws2_1_1 s2_1_1 vss {0.15f*wire_scale} $ local wire estimate
Cws3_5_1 s3_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws3_5_2 s3_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws3_5_3 s3_5_3 vss {0.15f*wire_scale} $ local wire estimate
Cws3_4_1 s3_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws3_3_1 s3_3_1 vss {0.15f*wire_scale} $ local wire estimate
Cws3_0_1 s3_0_1 vss {0.15f*wire_scale} $ local wire estimate
Cws4_5_1 s4_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws4_5_2 s4_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws4_5_3 s4_5_3 vss {0.15f*wire_scale} $ local wire estimate
Cws4_4_1 s4_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws4_3_1 s4_3_1 vss {0.15f*wire_scale} $ local wire estimate
Cws5_5_1 s5_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws5_5_2 s5_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws5_5_3 s5_5_3 vss {0.15f*wire_scale} $ local wire estimate
Cws5_4_1 s5_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws5_3_1 s5_3_1 vss {0.15f*wire_scale} $ local wire estimate
Cws6_5_1 s6_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws6_5_2 s6_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws6_5_3 s6_5_3 vss {0.15f*wire_scale} $ local wire estimate
Cws6_4_1 s6_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws6_3_1 s6_3_1 vss {0.15f*wire_scale} $ local wire estimate
Cws7_5_1 s7_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws7_5_2 s7_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws7_5_3 s7_5_3 vss {0.15f*wire_scale} $ local wire estimate
Cws7_4_1 s7_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws7_3_1 s7_3_1 vss {0.15f*wire_scale} $ local wire estimate
Cws8_5_1 s8_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws8_5_2 s8_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws8_5_3 s8_5_3 vss {0.15f*wire_scale} $ local wire estimate
Cws8_4_1 s8_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws8_3_1 s8_3_1 vss {0.15f*wire_scale} $ local wire estimate
Cws9_5_1 s9_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws9_5_2 s9_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws9_4_1 s9_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws9_4_2 s9_4_2 vss {0.15f*wire_scale} $ local wire estimate
Cws9_2_1 s9_2_1 vss {0.15f*wire_scale} $ local wire estimate
Cws10_5_1 s10_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws10_5_2 s10_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws10_4_1 s10_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws10_4_2 s10_4_2 vss {0.15f*wire_scale} $ local wire estimate
Cws10_2_1 s10_2_1 vss {0.15f*wire_scale} $ local wire estimate
Cws11_5_1 s11_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws11_5_2 s11_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws11_4_1 s11_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws11_4_2 s11_4_2 vss {0.15f*wire_scale} $ local wire estimate
Cws11_2_1 s11_2_1 vss {0.15f*wire_scale} $ local wire estimate
Cws12_5_1 s12_5_1 vss {0.15f*wire_scale} $ local wire estimate
Cws12_5_2 s12_5_2 vss {0.15f*wire_scale} $ local wire estimate
Cws12_4_1 s12_4_1 vss {0.15f*wire_scale} $ local wire estimate
Cws12_4_2 s12_4_2 vss {0.15f*wire_scale} $ local wire estimate
Cws12_2_1 s12_2_1 vss {0.15f*wire_scale} $ local wire estimate
.ends clk_delay
