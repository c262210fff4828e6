* MUDSIT bias mirror: one filtered vbn per delay buffer from one shared diode

.subckt mirror vdd vss iref vbn1 vbn2 vbn3 vbn4

* reference, 20 uA in, 10 uA to the PMOS diode
xnr iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=4 $ reference diode, 256 um2 and 0.3 V overdrive for matching
xnc pg iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 $ half of xnr, 10 uA
xpr pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=8 $ PMOS diode, 10 uA, low threshold for xnc's headroom at 1.6 V and -40 C
xpl vbn0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=8 nf=80 $ ten times xpr, 100 uA

* The sinks copy this diode 5:1 with equal 3 by 1 um fingers, so the four channels share its
* mismatch and differ only by their own sinks.
xnd vbn0 vbn0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 $ diode, 100 uA

* Each channel's filter, 4 ns, keeps the other channels' switching off its vbn.
xr1 vbn0 vbn1 vss sky130_fd_pr__res_high_po w=0.35 l=1.8 $ 2 kOhm
xc1 vbn1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xr2 vbn0 vbn2 vss sky130_fd_pr__res_high_po w=0.35 l=1.8 $ 2 kOhm
xc2 vbn2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xr3 vbn0 vbn3 vss sky130_fd_pr__res_high_po w=0.35 l=1.8 $ 2 kOhm
xc3 vbn3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xr4 vbn0 vbn4 vss sky130_fd_pr__res_high_po w=0.35 l=1.8 $ 2 kOhm
xc4 vbn4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
.ends mirror
