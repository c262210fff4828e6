* Extracted netlist with known trunk and logic net capacitances, in fF
.subckt dlyarray vdd vss
C0 xbuf1_s vss 10f
C1 xbuf2_s vss 11f
C2 xbuf3_s vss 12f
C3 xbuf4_s vss 13f
C4 xbuf1_a xbuf2_a 2f
C5 xbuf1_a vss 4f
C6 xbuf2_a vdd 6f
C7 xbuf3_a vss 9f
C8 vss xbuf4_a 5f
C9 ck1 vss 1f
C10 ck2 vss 1f
C11 ck3 vss 1f
C12 ck4 vss 3f
C13 b1_6 vss 7f
C14 b2_6 vss 7f
C15 b3_6 vss 7f
C16 xbuf1_q0 vss 3f
.ends
