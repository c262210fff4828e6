* Stand-in delay array for layout development, same shape as the redesigned array

.subckt dlyarray vdd vss ck1 ck2 ck3 ck4 vbn1 vbn2 vbn3 vbn4
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6
+ b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6
+ b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6
+ cks1 cks2 cks3 cks4
xbuf1 vdd vss ck1 vbn1 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 cks1 dlybuf
xbuf2 vdd vss ck2 vbn2 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 cks2 dlybuf
xbuf3 vdd vss ck3 vbn3 b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 cks3 dlybuf
xbuf4 vdd vss ck4 vbn4 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 cks4 dlybuf
.ends dlyarray

.subckt dlybuf vdd vss ck vbn b0 b1 b2 b3 b4 b5 b6 cks
xnin1 ck1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpin1 ck1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xnin2 ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xpin2 ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xnin3 xg ck2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2
xpin3 xg ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
xnst n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=52.8 l=1 nf=44
xnsw s xg n1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
xprst s xg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
xnb0 q0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpb0 q0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xnb1 q1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpb1 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xnb2 q2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpb2 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xnb3 q3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpb3 q3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xnb4 q4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpb4 q4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xnb5 q5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpb5 q5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xnb6 q6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xpb6 q6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xc0 q0 s q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xc1 q1 s q1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1
xc2 q2 s q2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1
xc3 q3 s q3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 nf=2
xc4 q4 s q4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=4
xc5 q5 s q5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=8
xc6 q6 s q6 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.5 nf=16
xnsen a s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
xpsen a s vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
xnra nr a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xnrb nr ck2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xpra nr a pr vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xprb pr ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xnd1 d1 nr vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
xpd1 d1 nr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
xnd2 cks d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
xpd2 cks d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
.ends dlybuf
