* MUDSIT delay array: four trimmed sampling-clock buffers

.subckt dlyarray vdd vss ck1 ck2 ck3 ck4 vbn1 vbn2 vbn3 vbn4
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6
+ b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6
+ b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6
+ cks1 cks2 cks3 cks4
* Each channel starts tracking after the channel two slots earlier has sampled.
xbuf1 vdd vss ck1 cks3 vbn1 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 cks1 dlybuf
xbuf2 vdd vss ck2 cks4 vbn2 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 cks2 dlybuf
xbuf3 vdd vss ck3 cks1 vbn3 b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 cks3 dlybuf
xbuf4 vdd vss ck4 cks2 vbn4 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 cks4 dlybuf
.ends dlyarray

* One buffer. The phase's falling edge discharges s through the starving sink, and the
* sense inverter's output a rises at the trimmed edge, which ends tracking. Tracking starts
* when a is low and the start input, the cks of the channel two slots earlier, has fallen.
* The NOR with that input forms a latch with the other buffer of the pair, set and reset
* once a period by the two a pulses, so it takes its state within one period of start-up.
.subckt dlybuf vdd vss ck start vbn b0 b1 b2 b3 b4 b5 b6 cks

* input stage
xnin1 ck1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the phase input
xpin1 ck1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the phase input
xnin2 ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 3
xpin2 ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper 3
xnin3 xg ck2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch and the reset
xpin3 xg ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 $ drives the switch and the reset

* starved stage
xnst n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=3 nf=16 $ starving sink, four times the mirror diode with equal fingers, 200 uA
xnsw s xg n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 $ drain-side switch, 50 mV drop at 200 uA
xprst s xg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 $ resets s to vdd within 0.2 ns of the phase rising

* Capacitor bank. Bit i is one gate capacitor of 2^i minimum fingers between s and its plate q.
* A set bit holds q at vss, so the channel is inverted while s is high. A clear bit holds q at
* vdd and leaves the channel off. The plates are always driven, so the bank has no history.
xnq0 q0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xpq0 q0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xc0 q0 s q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit
xnq1 q1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xpq1 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xc1 q1 s q1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 $ two units
xnq2 q2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xpq2 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xc2 q2 s q2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 $ four units
xnq3 q3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate driver, 20 ps with the plate's 5 fF
xpq3 q3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate driver
xc3 q3 s q3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 $ eight units
xnq4 q4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate driver, scaled with the bit
xpq4 q4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate driver, carries only the clear bit's small charge
xc4 q4 s q4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 $ 16 units
xnq5 q5 b5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 $ plate driver, scaled with the bit
xpq5 q5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate driver, carries only the clear bit's small charge
xc5 q5 s q5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 $ 32 units
xnq6 q6 b6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 $ plate driver, scaled with the bit
xpq6 q6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 $ plate driver, carries only the clear bit's small charge
xc6 q6 s q6 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 $ 64 units

* sense
xnsen a s vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=2 $ mid-supply threshold, long for matching
xpsen a s vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 nf=2 $ mid-supply threshold, long for matching

* tracking start, a gate delay after the start input falls
xnd0 dn start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the start delay
xpd0 dn start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, sets the start delay
xnd1 d dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpd1 d dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* cks is NOR of a and d
xnra nr a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor, trimmed edge
xnrb nr d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xpra nr a pr vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor stack
xprb pr d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor stack
xnk1 k1 nr vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ driver, taper 3
xpk1 k1 nr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ driver, taper 3
xnk2 cks k1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 $ two 30 fF sampler inputs, a clock gate and the pair's start input
xpk2 cks k1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 $ two 30 fF sampler inputs, a clock gate and the pair's start input
.ends dlybuf
