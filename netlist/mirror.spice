* MUDSIT bias mirror: one decoupled vbn per delay buffer

.subckt mirror vdd vss iref vbn1 vbn2 vbn3 vbn4

* reference, 20 uA
xnr iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 $ reference diode, long for matching
xnc pg iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 $ copy to the PMOS diode, 20 uA
xpr pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 $ PMOS diode, 20 uA

* Each leg gives 50 uA into its channel's diode, which the sink copies 1:4 with equal fingers.
xpl1 vbn1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 $ leg, 2.5 times xpr
xnd1 vbn1 vbn1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 $ diode, a quarter of the sink
xcd1 vbn1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds vbn against the switch's kick
xpl2 vbn2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 $ leg, 2.5 times xpr
xnd2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 $ diode, a quarter of the sink
xcd2 vbn2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds vbn against the switch's kick
xpl3 vbn3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 $ leg, 2.5 times xpr
xnd3 vbn3 vbn3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 $ diode, a quarter of the sink
xcd3 vbn3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds vbn against the switch's kick
xpl4 vbn4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 $ leg, 2.5 times xpr
xnd4 vbn4 vbn4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 $ diode, a quarter of the sink
xcd4 vbn4 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds vbn against the switch's kick
.ends mirror
