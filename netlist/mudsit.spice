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

* sampler pairs, signal and replica on one local clock, each signal side with a dummy comparator input;
* the signal hold load is the sub-ADC's, outside the IP
Xpair1 vdd vss cks1 inp inn refp refn holdp1 holdn1 replicap1 replican1 th
Xpair2 vdd vss cks2 inp inn refp refn holdp2 holdn2 replicap2 replican2 th
Xpair3 vdd vss cks3 inp inn refp refn holdp3 holdn3 replicap3 replican3 th
Xpair4 vdd vss cks4 inp inn refp refn holdp4 holdn4 replicap4 replican4 th

* replica loads, equal to the sub-ADC's (128 fF a side)
Xloadp1 replicap1 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadn1 replican1 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadp2 replicap2 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadn2 replican2 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadp3 replicap3 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadn3 replican3 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadp4 replicap4 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
Xloadn4 replican4 vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

* sign of each replica's held sample
Xcomp1 vdd vss cclk1 replicap1 replican1 dec1 decb1 comp
Xcomp2 vdd vss cclk2 replicap2 replican2 dec2 decb2 comp
Xcomp3 vdd vss cclk3 replicap3 replican3 dec3 decb3 comp
Xcomp4 vdd vss cclk4 replicap4 replican4 dec4 decb4 comp

* route loads
Xroutes1 vss ck1 cks1 vbn1 holdp1 holdn1 replicap1 replican1 cclk1 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 channelroutes
Xroutes2 vss ck2 cks2 vbn2 holdp2 holdn2 replicap2 replican2 cclk2 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 channelroutes
Xroutes3 vss ck3 cks3 vbn3 holdp3 holdn3 replicap3 replican3 cclk3 b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 channelroutes
Xroutes4 vss ck4 cks4 vbn4 holdp4 holdn4 replicap4 replican4 cclk4 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 channelroutes
Xinroutes vss inp inn refp refn iref inputroutes
Xlogic1 vss code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 late1 dec1 logicroutes
Xlogic2 vss code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 late2 dec2 logicroutes
Xlogic3 vss code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 late3 dec3 logicroutes
Xlogic4 vss code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 late4 dec4 logicroutes
Crst rst_n vss 16f $ 160 um of metal 2 from the logic to the sequencer
Cclkcal clk_cal vss 16f $ 160 um of metal 2 from the sequencer to the logic

* sequencer
Xseq vdd vss rst_n ck1 ck2 ck3 ck4 cks1 cks2 cks3 cks4 code1_0 code1_1 code1_2 code1_3 code1_4
+ code1_5 code1_6 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code3_0 code3_1 code3_2
+ code3_3 code3_4 code3_5 code3_6 code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 late1
+ late2 late3 late4 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b3_0 b3_1
+ b3_2 b3_3 b3_4 b3_5 b3_6 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 cclk1 cclk2 cclk3 cclk4 clk_cal seq
.ends mudsit

* Route loads of one channel's nets, estimated from the floorplan in the design notes
.subckt channelroutes vss ck cks vbn holdp holdn repp repn cclk b0 b1 b2 b3 b4 b5 b6
Cck ck vss 23f $ 150 um of metal 3 from the clock pin to the array and the sequencer
Ccks cks vss 30f $ 200 um of metal 3, equal for the four channels, to the pair and the sequencer
Cvbn vbn vss 4f $ 40 um of metal 2 from the mirror to the array
* Each hold node runs 45 um of metal 2 to its comparator input and load, signal and replica alike.
Choldp holdp vss 4.5f
Choldn holdn vss 4.5f
Crepp repp vss 4.5f
Crepn repn vss 4.5f
Ccclk cclk vss 8f $ 80 um of metal 2 from the sequencer to the comparator
* bank bits, 60 um of metal 2 each from the code latches to the array
Cb0 b0 vss 6f
Cb1 b1 vss 6f
Cb2 b2 vss 6f
Cb3 b3 vss 6f
Cb4 b4 vss 6f
Cb5 b5 vss 6f
Cb6 b6 vss 6f
.ends channelroutes

* Route loads of the shared inputs
.subckt inputroutes vss inp inn refp refn iref
* 300 um of metal 3 a side, from the pin to the four pairs on a balanced tree
Cinp inp vss 45f
Cinn inn vss 45f
Crefp refp vss 45f
Crefn refn vss 45f
Ciref iref vss 5f $ 50 um of metal 2 from the pin to the mirror
.ends inputroutes

* Route loads of one channel's logic ports, 160 um of metal 2 each between the logic and the sequencer or comparator
.subckt logicroutes vss c0 c1 c2 c3 c4 c5 c6 late dec
Cc0 c0 vss 16f
Cc1 c1 vss 16f
Cc2 c2 vss 16f
Cc3 c3 vss 16f
Cc4 c4 vss 16f
Cc5 c5 vss 16f
Cc6 c6 vss 16f
Clate late vss 16f
Cdec dec vss 16f
.ends logicroutes
