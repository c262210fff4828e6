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

* One buffer. The phase's falling edge closes the sink's source switch, the sink discharges
* s and its bank, and the sense inverter's output a rises at the trimmed edge, which ends
* tracking. Tracking starts when a is low and the start input, the cks of the channel two
* slots earlier, has fallen. The NOR with that input forms a latch with the other buffer of
* the pair, set and reset once a period by the two a pulses, so it takes its state within one
* period of start-up.
.subckt dlybuf vdd vss ck start vbn b0 b1 b2 b3 b4 b5 b6 cks

* input stage, one inverter for the trimmed path and one for the charge-return gate
xnin xg ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch and reset, 20 fF
xpin xg ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ switch and reset, 20 fF
xnink xk ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charge-return gate, 0.2 pF
xpink xk ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ charge-return gate, 0.2 pF

* starved stage
xnst s vbn n1 vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ starving sink, 392 to 460 uA at tt over 0.3 to 1.8 V of drain, 369 to 461 uA over the corners
xnsw n1 xg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ source switch, 37 mV at 444 uA at tt, keeps the sink's channel charge off s
xprst s xg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ resets a within 0.35 ns of the phase rising, before the partner channel samples
* The sink's channel forms from vbn each time the switch closes. This gate, on vbn with its
* channel on xk, gives part of that charge back as xk rises. vbn still swings about 130 mV peak
* to peak each period at tt and settles with its mirror leg's time constant of about 5 ns.
xnkick xk vbn xk vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ channel charge of the sink, 0.8 of its area

* Capacitor bank. Bit i is one gate capacitor of 2^i fingers, 0.42 by 0.22 um, between s and its
* plate q. The 0.22 um length gives a mean step of 0.75 to 0.91 ps over the corners with the
* sink's current. The fingers are written
* as m copies with mult, because the kit's model bins fail for nf of 4 to 16 such fingers, and mult
* keeps one mismatch draw a bit, scaled by its area.
* Bit 5 has 33 units and bit 6 has 66, so the carries into them (codes 31, 63 and 95) step by two
* units. With binary weights the carry into bit 6 stepped by -0.18 ps in one mismatch sample at ss,
* -40 C, where the unit's threshold mismatch weighs most.
* A set bit holds q at vss, so the channel is inverted while s is high. A clear bit holds q at
* vdd and leaves the channel off. The plates are always driven, so the bank has no history.
* Each plate follows s a little through its driver, which weighs the bit, so the drivers of bits 3
* to 6 scale with their bit. Bits 0 to 2 keep minimum drivers: long ones left their plates, with
* the drawn wiring, short of vdd after a clear at ss, -40 C.
xnq0 q0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xpq0 q0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xc0 q0 s q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit
xnq1 q1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xpq1 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xc1 q1 s q1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units
xnq2 q2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xpq2 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate driver, minimum
xc2 q2 s q2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four units
xnq3 q3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate driver, conductance 1/8 of bit 6's
xpq3 q3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate driver, conductance 1/8 of bit 6's
xc3 q3 s q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight units
xnq4 q4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate driver, conductance 1/4 of bit 6's
xpq4 q4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate driver, conductance 1/4 of bit 6's
xc4 q4 s q4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 units
xnq5 q5 b5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ plate driver, conductance 1/2 of bit 6's
xpq5 q5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ plate driver, conductance 1/2 of bit 6's
xc5 q5 s q5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 m=33 mult=33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 33 units
xnq6 q6 b6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ plate driver, 20 ps with the plate's 60 fF
xpq6 q6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ plate driver, 20 ps with the plate's 60 fF
xc6 q6 s q6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 m=66 mult=66 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 66 units

* sense
xnsen a s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets a only
xpsen a s vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ drives the trimmed edge, wide for little overdrive at ss, -40 C

* Tracking start, a gate delay after the start input falls. The start inverters and the NOR's
* pull-up are sized for the drawn cks net, whose wiring adds about 35 fF, so that cks rises about
* 0.37 ns after the channel two slots earlier samples at ss, -40 C. The charge that tracking draws
* from the shared input must settle before the channel one slot earlier samples.
xnd0 dn start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, start delay
xpd0 dn start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tracking-start edge, 15 fF
xnd1 d dn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tracking-start edge into the NOR's 35 fF
xpd1 d dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holding edge, not timed

* cks is NOR of a and d, and drives the load itself so the sampling edge passes one gate only
xnra cks a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sampling edge into 125 fF
xnrb cks d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds cks low after the trimmed edge
xpra cks a pr vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ tracking edge, stack of two, small to unload a
xprb pr d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ tracking edge, stack of two
.ends dlybuf
