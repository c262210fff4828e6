* Extracted netlist with known trunk capacitances, in fF: 12.5, 11.0, 4.0, 19.5
.subckt dlyarray vdd vss
X0 xbuf1_q0 xbuf1_s xbuf1_q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 xbuf1_s vss 10f
C1 xbuf1_s xbuf2_s 2.5e-15
C2 xbuf2_s vss 0.0085p
Cw3 xbuf3_s vss 4f
Cw4 vss xbuf4_s 19.5f
C5 xbuf1_q0 vss 3f
.ends
