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

* One leg a buffer, 40 uA, four units of source and cascode into the channel's own diode. The
* diode's series device copies the sink's source switch, so the sink's current tracks the
* diode's over the supply. vbn has no added capacitor: with the diode's own 1 pF of gate it
* settles in about 5 ns, and each 1 pF added slowed that by about 5 ns.
xp1 y1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ source, four units
xpc1 vbn1 vbpc y1 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ cascode, four units
xnd1 vbn1 vbn1 r1 vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ diode, 128 um2 for 1% matching, about 11 times the sink's current
xns1 r1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the sink switch

xp2 y2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ source, four units
xpc2 vbn2 vbpc y2 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ cascode, four units
xnd2 vbn2 vbn2 r2 vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ diode, as xnd1
xns2 r2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the sink switch

xp3 y3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ source, four units
xpc3 vbn3 vbpc y3 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ cascode, four units
xnd3 vbn3 vbn3 r3 vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ diode, as xnd1
xns3 r3 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the sink switch

xp4 y4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ source, four units
xpc4 vbn4 vbpc y4 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ cascode, four units
xnd4 vbn4 vbn4 r4 vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ diode, as xnd1
xns4 r4 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the sink switch
.ends mirror
