* PACKAGE TRACE, PER MM
* The trace is a package part, so its R, L, G and C ignore res_scale and cap_scale.
* Skin reactance adds about 0.3 nH/mm at 8 GHz to lext, so Z0 is 57 ohm and the delay 34 ps at 8 GHz,
* falling to 46 ohm and 27 ps at 32 GHz.
.param trace_section=0.2
.param trace_lext=0.25n
.param trace_ctot=0.20p
.param trace_tand=0.02
.param trace_rdc=3.36
.param trace_rdc_clock=3.77 $ equal loss at 8 GHz without neighbours

* COUPLING
* Mutual inductance only couples lext, so k is high to reach 12 % FEXT through 5 dB of dispersive loss.
* kfar is the weak A-B term. It also completes the K set, which ngspice otherwise reports as incomplete.
.param trace_kcouple=0.64
.param trace_kfar=0.1
.param trace_cmutual=0.006p

* SKIN EFFECT
* Four R-L cells at 0.3, 1.5, 7.5 and 37.5 GHz fit R = Rdc*sqrt(1 + f/0.25 GHz) within 3 % from
* 0.5 to 40 GHz, so R at 8 GHz is 5.74 Rdc.
.subckt trace_skin n1 n2 params: rmm=1
.param rdc={rmm*trace_section}
R0 n1 m1 {rdc}
R1 m1 m2 {0.7826*rdc}
L1 m1 m2 {0.7826*rdc/1.885e9}
R2 m2 m3 {1.5274*rdc}
L2 m2 m3 {1.5274*rdc/9.425e9}
R3 m3 m4 {3.8263*rdc}
L3 m3 m4 {3.8263*rdc/4.712e10}
R4 m4 n2 {10.549*rdc}
L4 m4 n2 {10.549*rdc/2.356e11}
.ends

* DIELECTRIC LOSS
* Two Debye branches at 6 and 36 GHz give G close to 2*pi*f*C*tand from 4 to 40 GHz.
.subckt trace_dielectric n gnd
.param g8={5.0265e10*trace_ctot*trace_tand*trace_section}
R1 n m1 {1/(1.073*g8)}
C1 m1 gnd {1.073*g8/3.770e10}
R2 n m2 {1/(6.719*g8)}
C2 m2 gnd {6.719*g8/2.262e11}
.ends

* COUPLED SECTION
* The outer lines get the victim's second mutual capacitance back as ground capacitance, so all three
* lines have the same total capacitance and impedance.
.subckt trace3_section a1 v1 b1 a2 v2 b2 gnd
La a1 ai {trace_lext*trace_section}
Lv v1 vi {trace_lext*trace_section}
Lb b1 bi {trace_lext*trace_section}
Kav La Lv {trace_kcouple}
Kvb Lv Lb {trace_kcouple}
Kab La Lb {trace_kfar}
Xsa ai a2 trace_skin params: rmm={trace_rdc}
Xsv vi v2 trace_skin params: rmm={trace_rdc}
Xsb bi b2 trace_skin params: rmm={trace_rdc}
Ca a2 gnd {(trace_ctot-trace_cmutual)*trace_section}
Cv v2 gnd {(trace_ctot-2*trace_cmutual)*trace_section}
Cb b2 gnd {(trace_ctot-trace_cmutual)*trace_section}
Cav a2 v2 {trace_cmutual*trace_section}
Cvb v2 b2 {trace_cmutual*trace_section}
Xda a2 gnd trace_dielectric
Xdv v2 gnd trace_dielectric
Xdb b2 gnd trace_dielectric
.ends

* UNCOUPLED SECTION
.subckt trace1_section n1 n2 gnd
L1 n1 ni {trace_lext*trace_section}
Xs ni n2 trace_skin params: rmm={trace_rdc_clock}
C1 n2 gnd {trace_ctot*trace_section}
Xd n2 gnd trace_dielectric
.ends

* COUPLED TRIPLE, 3 MM
.subckt trace3 a_near v_near b_near a_far v_far b_far gnd
X1 a_near v_near b_near a1 v1 b1 gnd trace3_section
X2 a1 v1 b1 a2 v2 b2 gnd trace3_section
X3 a2 v2 b2 a3 v3 b3 gnd trace3_section
X4 a3 v3 b3 a4 v4 b4 gnd trace3_section
X5 a4 v4 b4 a5 v5 b5 gnd trace3_section
X6 a5 v5 b5 a6 v6 b6 gnd trace3_section
X7 a6 v6 b6 a7 v7 b7 gnd trace3_section
X8 a7 v7 b7 a8 v8 b8 gnd trace3_section
X9 a8 v8 b8 a9 v9 b9 gnd trace3_section
X10 a9 v9 b9 a10 v10 b10 gnd trace3_section
X11 a10 v10 b10 a11 v11 b11 gnd trace3_section
X12 a11 v11 b11 a12 v12 b12 gnd trace3_section
X13 a12 v12 b12 a13 v13 b13 gnd trace3_section
X14 a13 v13 b13 a14 v14 b14 gnd trace3_section
X15 a14 v14 b14 a_far v_far b_far gnd trace3_section
.ends

* CLOCK LINE, 3 MM
.subckt trace1 near far gnd
X1 near n1 gnd trace1_section
X2 n1 n2 gnd trace1_section
X3 n2 n3 gnd trace1_section
X4 n3 n4 gnd trace1_section
X5 n4 n5 gnd trace1_section
X6 n5 n6 gnd trace1_section
X7 n6 n7 gnd trace1_section
X8 n7 n8 gnd trace1_section
X9 n8 n9 gnd trace1_section
X10 n9 n10 gnd trace1_section
X11 n10 n11 gnd trace1_section
X12 n11 n12 gnd trace1_section
X13 n12 n13 gnd trace1_section
X14 n13 n14 gnd trace1_section
X15 n14 far gnd trace1_section
.ends
