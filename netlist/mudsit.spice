* MUDSIT analog top: clock trim, samplers, comparators and sequencer; the calibration logic connects at its ports
.subckt mudsit vdd vss ck1 ck2 ck3 ck4 iref inp inn refp refn holdp1 holdn1 holdp2 holdn2 holdp3
+ holdn3 holdp4 holdn4 cks1 cks2 cks3 cks4 rst_n code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code1_6 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code3_0 code3_1 code3_2 code3_3
+ code3_4 code3_5 code3_6 code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 late1 late2 late3
+ late4 dec1 dec2 dec3 dec4 clk_cal

* bias and trimmed clocks
Xmirror vdd vss iref vbn1 vbn2 vbn3 vbn4 mirror
Xdelay vdd vss ck1 ck2 ck3 ck4 vbn1 vbn2 vbn3 vbn4
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6
+ cks1 cks2 cks3 cks4 dlyarray

* signal samplers; their hold load is the sub-ADC's, outside the IP
Xsignal1 vdd vss cks1 inp inn holdp1 holdn1 th
Xsignal2 vdd vss cks2 inp inn holdp2 holdn2 th
Xsignal3 vdd vss cks3 inp inn holdp3 holdn3 th
Xsignal4 vdd vss cks4 inp inn holdp4 holdn4 th

* replica samplers on the reference tone, each with a load equal to the sub-ADC's (128 fF a side)
Xreplica1 vdd vss cks1 refp refn replicap1 replican1 th
Xloadp1 replicap1 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadn1 replican1 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xreplica2 vdd vss cks2 refp refn replicap2 replican2 th
Xloadp2 replicap2 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadn2 replican2 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xreplica3 vdd vss cks3 refp refn replicap3 replican3 th
Xloadp3 replicap3 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadn3 replican3 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xreplica4 vdd vss cks4 refp refn replicap4 replican4 th
Xloadp4 replicap4 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadn4 replican4 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

* sign of each replica's held sample
Xcomp1 vdd vss cclk1 replicap1 replican1 dec1 decb1 comp
Xcomp2 vdd vss cclk2 replicap2 replican2 dec2 decb2 comp
Xcomp3 vdd vss cclk3 replicap3 replican3 dec3 decb3 comp
Xcomp4 vdd vss cclk4 replicap4 replican4 dec4 decb4 comp

* sequencer
Xseq vdd vss rst_n ck1 ck2 ck3 ck4 cks1 cks2 cks3 cks4 code1_0 code1_1 code1_2 code1_3 code1_4
+ code1_5 code1_6 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code3_0 code3_1 code3_2
+ code3_3 code3_4 code3_5 code3_6 code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 late1
+ late2 late3 late4 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b3_0 b3_1
+ b3_2 b3_3 b3_4 b3_5 b3_6 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 cclk1 cclk2 cclk3 cclk4 clk_cal seq
.ends mudsit
