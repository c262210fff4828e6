* Sampler pair of one channel: differential bootstrapped NMOS track-and-holds on the signal and the reference tone
.subckt th vdd vss trk inp inn refp refn holdp holdn repp repn

* One local clock for all four sides, so the replica ends tracking on the signal's own edge.
* Two inverters square up the slow cks edge first, because the gate pull-downs of the four sides
* starting on a slow ramp turned their threshold mismatch into instant mismatch between the sides.
* trklocal turns the top-plate PMOS off and trkb, a gate later, pulls the gates down to end
* tracking. botb, two gates after trkb, holds the bottom plates at vss while the gates start to
* charge, and grounds them again only after the sampling edge.
Xfirstn trkfirst trk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on cks
Xfirstp trkfirst trk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
Xlocaln trklocal trkfirst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of about 3
Xlocalp trklocal trkfirst vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS
Xinvn trkb trklocal vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four 8 um gate pull-downs
Xinvp trkb trklocal vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS for equal edges
Xdlyn trkd trkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the plate-switch inverter
Xdlyp trkd trkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
Xrelp botb trkd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four 4 um plate switches
Xreln botb trkd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four 4 um plate switches

* signal sides
Xsigp vdd vss trklocal trkb botb inp holdp thside
Xsign vdd vss trklocal trkb botb inn holdn thside

* replica sides
Xrepp vdd vss trklocal trkb botb refp repp thside
Xrepn vdd vss trklocal trkb botb refn repn thside

* The signal hold nodes carry a resting copy of the comparator's input, which the replica nodes
* drive outside the pair, so both sides see the same load.
Xdummy vdd vss holdp holdn compinput
.ends th

* One side: the sampling switch and its bootstrap
.subckt thside vdd vss trk trkb botb in out

* sampling switch
Xsw out gate in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1000 ohm um boosted, 13 ps with 128 fF at tt

* bootstrap capacitor
Xcb top bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, about five times the gate node, so the boost stays near 0.85 vdd

* hold: top plate to vdd, bottom plate and gate to vss
* The PMOS wells sit on the top plate because it rises to vdd plus the input while tracking.
Xchg vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges 200 fF well within the 2 ns hold
Xbotgnd bot botb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the gate-charging current, which would pull a floating plate below vss

* gate discharge; the cascode keeps drain-source within vdd while the gate is at vdd plus the input
Xgprot gate vdd gmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, for a sharp sampling edge and less mismatch
Xgoff gmid trkb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, for a sharp sampling edge and less mismatch

* track: top plate onto the gate, bottom plate onto the input
* Tracking must start fast. The channel one slot earlier samples about 0.63 ns after this one's
* cks rises at ss, -40 C, and the charge drawn from the shared input has to settle before then.
Xton gate pgate top top sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast gate rise at track start
Xbotin bot gate in vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ plate follows the input while tracking

* gate of the top-plate PMOS; it follows the bottom plate while tracking, which keeps that PMOS near vdd
Xpoff pgate trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, small node
Xpstart pgate trk bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the wider Xton on quickly
Xpkeep pgate gate bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, small node
.ends thside

* The comparator's input in its reset state, a dummy load for the signal hold nodes
* Its clock is tied to vss, so it never fires and never kicks the hold nodes. The devices match
* the comparator's tail, input pair and input-node resets, which set the load on inp and inn
* while the comparator rests.
.subckt compinput vdd vss inp inn
Xtail tail vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xinp1 xn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinp2 xn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinn1 xp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinn2 xp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrstxn xn vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrstxp xp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends compinput
