* MUDSIT bias mirror: a cascoded reference and one cascoded leg per delay buffer

.subckt mirror vdd vss iref vbn1 vbn2 vbn3 vbn4

* Junctions: 0.29 um diffusions, drains on the inner ones of an even finger count.

* NMOS reference, 20 uA in. The resistor sets the cascode gate iref above the diode gate dn,
* which leaves about 0.1 V over VDSAT for xnr0 and xnr1 at every corner.
xrn iref dn vss sky130_fd_pr__res_high_po w=0.35 l=13 $ 14 kOhm, 0.28 V at 20 uA
xnc0 dn iref x0 vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ cascode of the diode
xnr0 x0 dn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ diode, 0.11 to 0.16 V VDSAT for the cascode's headroom at 1.6 V
xnc1 vbpc iref x1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode, keeps xnr1's drain off the supply
xnr1 x1 dn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ half of xnr0, 10 uA to the PMOS reference

* PMOS reference, 10 uA. The resistor puts the cascode gate vbpc 0.25 V below the source gate
* vbp, the source devices' drain margin. Low threshold for the NMOS cascode's headroom under
* vbpc at 1.6 V and -40 C.
xrp vbp vbpc vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kOhm
xpr0 y0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ source unit, 0.2 V VDSAT
xpc0 vbp vbpc y0 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ cascode unit, wide for a low VSG

* One leg a buffer, 40 uA, four units of source and cascode into the channel's own diode. Four
* minimum-length devices in series under the diode copy the sink's source switch, so the sink's
* current tracks the diode's over the supply. One device of the same ratio, 0.8 by 0.15 um, set
* most of the channels' mismatch. vbn has no added capacitor: with the diode's own 1 pF of gate
* it settles in about 5 ns, and each 1 pF added slowed that by about 5 ns.
xp1 y1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ source, four units
xpc1 vbn1 vbpc y1 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ cascode, four units
xnd1 vbn1 vbn1 r1 vss sky130_fd_pr__nfet_01v8 w=17 l=8 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16 $ diode, 136 um2 for 1% matching, a tenth of the sink's current
xns1a r1 vdd r1b vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, four in series
xns1b r1b vdd r1c vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series
xns1c r1c vdd r1d vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series
xns1d r1d vdd vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series

xp2 y2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ source, four units
xpc2 vbn2 vbpc y2 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ cascode, four units
xnd2 vbn2 vbn2 r2 vss sky130_fd_pr__nfet_01v8 w=17 l=8 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16 $ diode, as xnd1
xns2a r2 vdd r2b vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, four in series
xns2b r2b vdd r2c vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series
xns2c r2c vdd r2d vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series
xns2d r2d vdd vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series

xp3 y3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ source, four units
xpc3 vbn3 vbpc y3 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ cascode, four units
xnd3 vbn3 vbn3 r3 vss sky130_fd_pr__nfet_01v8 w=17 l=8 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16 $ diode, as xnd1
xns3a r3 vdd r3b vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, four in series
xns3b r3b vdd r3c vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series
xns3c r3c vdd r3d vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series
xns3d r3d vdd vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series

xp4 y4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ source, four units
xpc4 vbn4 vbpc y4 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ cascode, four units
xnd4 vbn4 vbn4 r4 vss sky130_fd_pr__nfet_01v8 w=17 l=8 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16 $ diode, as xnd1
xns4a r4 vdd r4b vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, four in series
xns4b r4b vdd r4c vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series
xns4c r4c vdd r4d vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series
xns4d r4d vdd vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of the sink switch, in series
.ends mirror
