* Sequencer: clock divider, comparator clock gates, late and code registers (kit cells)
.subckt seq vdd vss rst_n ck1 ck2 ck3 ck4 cks1 cks2 cks3 cks4 code1_0 code1_1 code1_2 code1_3 code1_4
+ code1_5 code1_6 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code3_0 code3_1 code3_2
+ code3_3 code3_4 code3_5 code3_6 code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 late1 late2
+ late3 late4 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b3_0 b3_1 b3_2
+ b3_3 b3_4 b3_5 b3_6 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 cclk1 cclk2 cclk3 cclk4 clk_cal

* divide-by-8 of ck1; q2 rises when the count goes 3 to 4, mid-frame
Xcount0 ck1 next0 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
Xcount1 ck1 next1 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
Xcount2 ck1 next2 rst_n vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
Xnext0 q0 vss vss vdd vdd next0 sky130_fd_sc_hd__inv_1
Xnext1 q1 q0 vss vss vdd vdd next1 sky130_fd_sc_hd__xor2_1
Xcarry q0 q1 vss vss vdd vdd carry sky130_fd_sc_hd__and2_1
Xnext2 q2 carry vss vss vdd vdd next2 sky130_fd_sc_hd__xor2_1
Xclkcal q2 vss vss vdd vdd clk_cal sky130_fd_sc_hd__buf_2

* count decodes
Xis0 q2 q1 q0 vss vss vdd vdd is0 sky130_fd_sc_hd__nor3_1
Xis1 q2 q1 q0 vss vss vdd vdd is1 sky130_fd_sc_hd__nor3b_1
Xis6 q0 q1 q2 vss vss vdd vdd is6 sky130_fd_sc_hd__and3b_1
Xis7 q0 q1 q2 vss vss vdd vdd is7 sky130_fd_sc_hd__and3_1

* The count decodes settle up to 0.8 ns after ck1 rises (ss, -40 C), and the slot mux adds to
* that, so no flop or gate latch on ck2 or ck3 takes them straight. Channels 1 and 2 take their
* slots through flops on ck4, one count earlier, and the code gates of channels 2 and 3 take
* is6 through one more flop on ck4.
Xframe6 ck4 is6 vss vss vdd vdd frame6 sky130_fd_sc_hd__dfxtp_1

* channel 1: code capture gate and code latches, true outputs to the bank
Xcapture1 ck1 is6 vss vss vdd vdd capture1 sky130_fd_sc_hd__dlclkp_1
Xcode1_0 code1_0 capture1 vss vss vdd vdd b1_0 sky130_fd_sc_hd__dlxtp_1
Xcode1_1 code1_1 capture1 vss vss vdd vdd b1_1 sky130_fd_sc_hd__dlxtp_1
Xcode1_2 code1_2 capture1 vss vss vdd vdd b1_2 sky130_fd_sc_hd__dlxtp_1
Xcode1_3 code1_3 capture1 vss vss vdd vdd b1_3 sky130_fd_sc_hd__dlxtp_1
Xcode1_4 code1_4 capture1 vss vss vdd vdd b1_4 sky130_fd_sc_hd__dlxtp_1
Xcode1_5 code1_5 capture1 vss vss vdd vdd b1_5 sky130_fd_sc_hd__dlxtp_1
Xcode1_6 code1_6 capture1 vss vss vdd vdd b1_6 sky130_fd_sc_hd__dlxtp_1

* channel 2: code capture gate and code latches, true outputs to the bank
Xcapture2 ck2 frame6 vss vss vdd vdd capture2 sky130_fd_sc_hd__dlclkp_1
Xcode2_0 code2_0 capture2 vss vss vdd vdd b2_0 sky130_fd_sc_hd__dlxtp_1
Xcode2_1 code2_1 capture2 vss vss vdd vdd b2_1 sky130_fd_sc_hd__dlxtp_1
Xcode2_2 code2_2 capture2 vss vss vdd vdd b2_2 sky130_fd_sc_hd__dlxtp_1
Xcode2_3 code2_3 capture2 vss vss vdd vdd b2_3 sky130_fd_sc_hd__dlxtp_1
Xcode2_4 code2_4 capture2 vss vss vdd vdd b2_4 sky130_fd_sc_hd__dlxtp_1
Xcode2_5 code2_5 capture2 vss vss vdd vdd b2_5 sky130_fd_sc_hd__dlxtp_1
Xcode2_6 code2_6 capture2 vss vss vdd vdd b2_6 sky130_fd_sc_hd__dlxtp_1

* channel 3: code capture gate and code latches, true outputs to the bank
Xcapture3 ck3 frame6 vss vss vdd vdd capture3 sky130_fd_sc_hd__dlclkp_1
Xcode3_0 code3_0 capture3 vss vss vdd vdd b3_0 sky130_fd_sc_hd__dlxtp_1
Xcode3_1 code3_1 capture3 vss vss vdd vdd b3_1 sky130_fd_sc_hd__dlxtp_1
Xcode3_2 code3_2 capture3 vss vss vdd vdd b3_2 sky130_fd_sc_hd__dlxtp_1
Xcode3_3 code3_3 capture3 vss vss vdd vdd b3_3 sky130_fd_sc_hd__dlxtp_1
Xcode3_4 code3_4 capture3 vss vss vdd vdd b3_4 sky130_fd_sc_hd__dlxtp_1
Xcode3_5 code3_5 capture3 vss vss vdd vdd b3_5 sky130_fd_sc_hd__dlxtp_1
Xcode3_6 code3_6 capture3 vss vss vdd vdd b3_6 sky130_fd_sc_hd__dlxtp_1

* channel 4: code capture gate and code latches, true outputs to the bank
Xcapture4 ck4 is6 vss vss vdd vdd capture4 sky130_fd_sc_hd__dlclkp_1
Xcode4_0 code4_0 capture4 vss vss vdd vdd b4_0 sky130_fd_sc_hd__dlxtp_1
Xcode4_1 code4_1 capture4 vss vss vdd vdd b4_1 sky130_fd_sc_hd__dlxtp_1
Xcode4_2 code4_2 capture4 vss vss vdd vdd b4_2 sky130_fd_sc_hd__dlxtp_1
Xcode4_3 code4_3 capture4 vss vss vdd vdd b4_3 sky130_fd_sc_hd__dlxtp_1
Xcode4_4 code4_4 capture4 vss vss vdd vdd b4_4 sky130_fd_sc_hd__dlxtp_1
Xcode4_5 code4_5 capture4 vss vss vdd vdd b4_5 sky130_fd_sc_hd__dlxtp_1
Xcode4_6 code4_6 capture4 vss vss vdd vdd b4_6 sky130_fd_sc_hd__dlxtp_1

* late mask, taken once per frame on the ck1 capture pulse so all four gates see one mask
Xlate1 late1 capture1 vss vss vdd vdd lateq1 sky130_fd_sc_hd__dlxtp_1
Xlate2 late2 capture1 vss vss vdd vdd lateq2 sky130_fd_sc_hd__dlxtp_1
Xlate3 late3 capture1 vss vss vdd vdd lateq3 sky130_fd_sc_hd__dlxtp_1
Xlate4 late4 capture1 vss vss vdd vdd lateq4 sky130_fd_sc_hd__dlxtp_1

* Each enable flop is clocked 1 ns after its own phase rises, midway between its comparator's
* fire edges, which lie 2.8 to 3.9 ns after that rise over corners and codes.

* channel 1: fire slot, early or late
Xslot1 is7 is0 lateq1 vss vss vdd vdd slot1 sky130_fd_sc_hd__mux2_1
Xretime1 ck4 slot1 vss vss vdd vdd retimed1 sky130_fd_sc_hd__dfxtp_1
Xenable1 ck2 retimed1 vss vss vdd vdd enable1 sky130_fd_sc_hd__dfxtp_1
* fire after the hold starts; dlygate4sd3 keeps it over 300 ps at the fast corner
Xholdb1 cks1 vss vss vdd vdd holding1 sky130_fd_sc_hd__clkinv_1
Xfire1 holding1 vss vss vdd vdd fire1 sky130_fd_sc_hd__dlygate4sd3_1
Xgate1 fire1 enable1 vss vss vdd vdd cclk1 sky130_fd_sc_hd__dlclkp_2

* channel 2: fire slot, early or late
Xslot2 is7 is0 lateq2 vss vss vdd vdd slot2 sky130_fd_sc_hd__mux2_1
Xretime2 ck4 slot2 vss vss vdd vdd retimed2 sky130_fd_sc_hd__dfxtp_1
Xenable2 ck3 retimed2 vss vss vdd vdd enable2 sky130_fd_sc_hd__dfxtp_1
* fire after the hold starts; dlygate4sd3 keeps it over 300 ps at the fast corner
Xholdb2 cks2 vss vss vdd vdd holding2 sky130_fd_sc_hd__clkinv_1
Xfire2 holding2 vss vss vdd vdd fire2 sky130_fd_sc_hd__dlygate4sd3_1
Xgate2 fire2 enable2 vss vss vdd vdd cclk2 sky130_fd_sc_hd__dlclkp_2

* channel 3: fire slot, early or late
Xslot3 is0 is1 lateq3 vss vss vdd vdd slot3 sky130_fd_sc_hd__mux2_1
Xenable3 ck4 slot3 vss vss vdd vdd enable3 sky130_fd_sc_hd__dfxtp_1
* fire after the hold starts; dlygate4sd3 keeps it over 300 ps at the fast corner
Xholdb3 cks3 vss vss vdd vdd holding3 sky130_fd_sc_hd__clkinv_1
Xfire3 holding3 vss vss vdd vdd fire3 sky130_fd_sc_hd__dlygate4sd3_1
Xgate3 fire3 enable3 vss vss vdd vdd cclk3 sky130_fd_sc_hd__dlclkp_2

* channel 4: fire slot, early or late
Xslot4 is0 is1 lateq4 vss vss vdd vdd slot4 sky130_fd_sc_hd__mux2_1
Xenable4 ck1 slot4 vss vss vdd vdd enable4 sky130_fd_sc_hd__dfxtp_1
* fire after the hold starts; dlygate4sd3 keeps it over 300 ps at the fast corner
Xholdb4 cks4 vss vss vdd vdd holding4 sky130_fd_sc_hd__clkinv_1
Xfire4 holding4 vss vss vdd vdd fire4 sky130_fd_sc_hd__dlygate4sd3_1
Xgate4 fire4 enable4 vss vss vdd vdd cclk4 sky130_fd_sc_hd__dlclkp_2
.ends seq
