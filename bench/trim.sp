MUDSIT trim bench: all 128 codes on the four channels in one transient

* supply and reference current, 20 uA from a source of 10 MOhm
vdd vdd 0 {vdd}
iref vdd irefs 20u
rirefo vdd irefs 10meg
rirefs irefs iref 1k

* phases, 50 ps edges through 50 Ohm
vck1 ckg1 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rck1 ckg1 ck1 50
vck2 ckg2 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rck2 ckg2 ck2 50
vck3 ckg3 0 pulse(0 {vdd} 3n 50p 50p 1.95n 4n)
rck3 ckg3 ck3 50
vck4 ckg4 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
rck4 ckg4 ck4 50

* Code bits count up once a cycle, code k in cycle k + 7, and wrap to 0 after 127. Each
* channel's bits move 0.5 ns after its own phase rises, as the code register's do, while the
* reset holds s at vdd. The two short runs after it hold code 64.
.param code64=0
vb1_0 bg1_0 0 pulse(0 {vdd*(1-code64)} 33.5n 100p 100p 3.9n 8n)
rb1_0 bg1_0 b1_0 1k
vb1_1 bg1_1 0 pulse(0 {vdd*(1-code64)} 37.5n 100p 100p 7.9n 16n)
rb1_1 bg1_1 b1_1 1k
vb1_2 bg1_2 0 pulse(0 {vdd*(1-code64)} 45.5n 100p 100p 15.9n 32n)
rb1_2 bg1_2 b1_2 1k
vb1_3 bg1_3 0 pulse(0 {vdd*(1-code64)} 61.5n 100p 100p 31.9n 64n)
rb1_3 bg1_3 b1_3 1k
vb1_4 bg1_4 0 pulse(0 {vdd*(1-code64)} 93.5n 100p 100p 63.9n 128n)
rb1_4 bg1_4 b1_4 1k
vb1_5 bg1_5 0 pulse(0 {vdd*(1-code64)} 157.5n 100p 100p 127.9n 256n)
rb1_5 bg1_5 b1_5 1k
vb1_6 bg1_6 0 pulse({vdd*code64} {vdd} 285.5n 100p 100p 255.9n 512n)
rb1_6 bg1_6 b1_6 1k
vb2_0 bg2_0 0 pulse(0 {vdd*(1-code64)} 34.5n 100p 100p 3.9n 8n)
rb2_0 bg2_0 b2_0 1k
vb2_1 bg2_1 0 pulse(0 {vdd*(1-code64)} 38.5n 100p 100p 7.9n 16n)
rb2_1 bg2_1 b2_1 1k
vb2_2 bg2_2 0 pulse(0 {vdd*(1-code64)} 46.5n 100p 100p 15.9n 32n)
rb2_2 bg2_2 b2_2 1k
vb2_3 bg2_3 0 pulse(0 {vdd*(1-code64)} 62.5n 100p 100p 31.9n 64n)
rb2_3 bg2_3 b2_3 1k
vb2_4 bg2_4 0 pulse(0 {vdd*(1-code64)} 94.5n 100p 100p 63.9n 128n)
rb2_4 bg2_4 b2_4 1k
vb2_5 bg2_5 0 pulse(0 {vdd*(1-code64)} 158.5n 100p 100p 127.9n 256n)
rb2_5 bg2_5 b2_5 1k
vb2_6 bg2_6 0 pulse({vdd*code64} {vdd} 286.5n 100p 100p 255.9n 512n)
rb2_6 bg2_6 b2_6 1k
vb3_0 bg3_0 0 pulse(0 {vdd*(1-code64)} 35.5n 100p 100p 3.9n 8n)
rb3_0 bg3_0 b3_0 1k
vb3_1 bg3_1 0 pulse(0 {vdd*(1-code64)} 39.5n 100p 100p 7.9n 16n)
rb3_1 bg3_1 b3_1 1k
vb3_2 bg3_2 0 pulse(0 {vdd*(1-code64)} 47.5n 100p 100p 15.9n 32n)
rb3_2 bg3_2 b3_2 1k
vb3_3 bg3_3 0 pulse(0 {vdd*(1-code64)} 63.5n 100p 100p 31.9n 64n)
rb3_3 bg3_3 b3_3 1k
vb3_4 bg3_4 0 pulse(0 {vdd*(1-code64)} 95.5n 100p 100p 63.9n 128n)
rb3_4 bg3_4 b3_4 1k
vb3_5 bg3_5 0 pulse(0 {vdd*(1-code64)} 159.5n 100p 100p 127.9n 256n)
rb3_5 bg3_5 b3_5 1k
vb3_6 bg3_6 0 pulse({vdd*code64} {vdd} 287.5n 100p 100p 255.9n 512n)
rb3_6 bg3_6 b3_6 1k
vb4_0 bg4_0 0 pulse(0 {vdd*(1-code64)} 36.5n 100p 100p 3.9n 8n)
rb4_0 bg4_0 b4_0 1k
vb4_1 bg4_1 0 pulse(0 {vdd*(1-code64)} 40.5n 100p 100p 7.9n 16n)
rb4_1 bg4_1 b4_1 1k
vb4_2 bg4_2 0 pulse(0 {vdd*(1-code64)} 48.5n 100p 100p 15.9n 32n)
rb4_2 bg4_2 b4_2 1k
vb4_3 bg4_3 0 pulse(0 {vdd*(1-code64)} 64.5n 100p 100p 31.9n 64n)
rb4_3 bg4_3 b4_3 1k
vb4_4 bg4_4 0 pulse(0 {vdd*(1-code64)} 96.5n 100p 100p 63.9n 128n)
rb4_4 bg4_4 b4_4 1k
vb4_5 bg4_5 0 pulse(0 {vdd*(1-code64)} 160.5n 100p 100p 127.9n 256n)
rb4_5 bg4_5 b4_5 1k
vb4_6 bg4_6 0 pulse({vdd*code64} {vdd} 288.5n 100p 100p 255.9n 512n)
rb4_6 bg4_6 b4_6 1k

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

* Second supply for the code-64 delay's supply sensitivity, inside 1.6 to 1.98 V
.csparam vdd2={vdd < 1.9 ? vdd + 0.1 : vdd - 0.1}

* Default tolerances with a 15 ps largest step kept the first eight steps of each channel within
* 0.1 ps of a reltol=1e-5, 5 ps run, in half the Newton iterations of reltol=1e-4 at 20 ps, which
* erred by 0.2 ps. A 20 ps largest step at default tolerances erred by up to 0.5 ps a step.
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(ck1) v(ck2) v(ck3) v(ck4) v(cks1) v(cks2) v(cks3) v(cks4)
* 15 ps largest step, the pulse corners set breakpoints at every edge
tran 5p 548n 0 15p
wrdata trim.dat v(ck1) v(ck2) v(ck3) v(ck4) v(cks1) v(cks2) v(cks3) v(cks4)
* reset starts the count of analysis time again
rusage time
* Code 64 held from the operating point at each supply, in two runs alike but for the supply.
* The post script reads cycles 2 to 4, and each run ends half a period after the last of them.
alterparam code64 = 1
reset
tran 5p 24n 0 15p
wrdata trim_held.dat v(vdd) v(ck1) v(ck2) v(ck3) v(ck4) v(cks1) v(cks2) v(cks3) v(cks4)
rusage time
alterparam vdd = $&vdd2
reset
tran 5p 24n 0 15p
wrdata trim_supply.dat v(vdd) v(ck1) v(ck2) v(ck3) v(ck4) v(cks1) v(cks2) v(cks3) v(cks4)
rusage time
.endc

.end
