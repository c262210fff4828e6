MUDSIT bias power-up: mirror and extracted delay array from a supply ramp, code 64 on every channel

* supply and reference current turn on together, ramped over 20 ns from 1 ns
vdd vdd 0 pwl(0 0 1n 0 21n {vdd})
iref vdd irefs pwl(0 0 1n 0 21n 20u)
rirefo vdd irefs 10meg
rirefs irefs iref 1k

* Phases run from the start, 50 ps edges through 50 Ohm, as the clock source is on its own supply
vck1 ckg1 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rck1 ckg1 ck1 50
vck2 ckg2 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rck2 ckg2 ck2 50
vck3 ckg3 0 pulse(0 {vdd} 3n 50p 50p 1.95n 4n)
rck3 ckg3 ck3 50
vck4 ckg4 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
rck4 ckg4 ck4 50

* code 64, bit 6 from the ramping supply as a code latch would give it
rb1_6 vdd b1_6 1k
rb2_6 vdd b2_6 1k
rb3_6 vdd b3_6 1k
rb4_6 vdd b4_6 1k
rb1_0 b1_0 0 1k
rb1_1 b1_1 0 1k
rb1_2 b1_2 0 1k
rb1_3 b1_3 0 1k
rb1_4 b1_4 0 1k
rb1_5 b1_5 0 1k
rb2_0 b2_0 0 1k
rb2_1 b2_1 0 1k
rb2_2 b2_2 0 1k
rb2_3 b2_3 0 1k
rb2_4 b2_4 0 1k
rb2_5 b2_5 0 1k
rb3_0 b3_0 0 1k
rb3_1 b3_1 0 1k
rb3_2 b3_2 0 1k
rb3_3 b3_3 0 1k
rb3_4 b3_4 0 1k
rb3_5 b3_5 0 1k
rb4_0 b4_0 0 1k
rb4_1 b4_1 0 1k
rb4_2 b4_2 0 1k
rb4_3 b4_3 0 1k
rb4_4 b4_4 0 1k
rb4_5 b4_5 0 1k

xmirror vdd 0 iref vbn1 vbn2 vbn3 vbn4 mirror
xdly vdd 0 ck1 ck2 ck3 ck4 vbn1 vbn2 vbn3 vbn4
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6
+ b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6
+ b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6
+ cks1 cks2 cks3 cks4 dlyarray

* Each cks drives two sampler switch inputs (about 30 fF each) and one clock-gate input.
xla1 cks1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xlb1 cks1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xln1 0 cks1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp1 vdd cks1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw1 cks1 0 5f
xla2 cks2 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xlb2 cks2 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xln2 0 cks2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp2 vdd cks2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw2 cks2 0 5f
xla3 cks3 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xlb3 cks3 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xln3 0 cks3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp3 vdd cks3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw3 cks3 0 5f
xla4 cks4 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xlb4 cks4 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xln4 0 cks4 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp4 vdd cks4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw4 cks4 0 5f

* The PMOS mirror gate charges from 10 uA for about half a microsecond before the sinks conduct
* at ss, -40 C, so the run is 3 us long. A 15 ps largest step at default tolerances kept the trim
* deck's delays within 0.1 ps of a fine run.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck1) v(ck2) v(ck3) v(ck4) v(cks1) v(cks2) v(cks3) v(cks4) v(vbn1)
tran 5p 3u 0 15p
wrdata powerup.dat v(ck1) v(ck2) v(ck3) v(ck4) v(cks1) v(cks2) v(cks3) v(cks4) v(vbn1)
rusage time
.endc

.end
