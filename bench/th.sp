* th: four sampler pairs, the signal sides on one input, SFDR and interleaving image spur

* Input 31/32 of 250 MHz, so each channel's 32 samples hold 31 whole periods. The clock phases
* are offset by t0 so that every held value is read on the 1 ns linearize grid, 0.1 ns before its
* channel's next clock rise. The sampling edges drift by about 5 ps while the delay buffers' bias
* settles over the first 100 ns, so the post moves every sample along its own cks edge in both runs.
.param t0=0.1n
.param fin={31/32*250e6}
.param amplitude={0.4*10**(-1/20)}
.param code1=64 code2=64 code3=64 code4=64

Vsup vdd 0 {vdd}
Iref vdd iref dc 20u

* clock phases through 50 ohm, 60 ps rise and 40 ps fall
* Unequal edges keep the breakpoints of a rising and a falling phase apart. With equal edges they
* fall within a few ulps of each other, and ngspice stops with a timestep too small.
Vck1 ck1src 0 pulse(0 {vdd} {t0+0n-30p} 60p 40p 1.95n 4n)
Rck1 ck1src ck1 50
Vck2 ck2src 0 pulse(0 {vdd} {t0+1n-30p} 60p 40p 1.95n 4n)
Rck2 ck2src ck2 50
Vck3 ck3src 0 pulse(0 {vdd} {t0+2n-30p} 60p 40p 1.95n 4n)
Rck3 ck3src ck3 50
Vck4 ck4src 0 pulse(0 {vdd} {t0+3n-30p} 60p 40p 1.95n 4n)
Rck4 ck4src ck4 50

* input, 0.8 V common mode, -1 dBFS differential, 50 ohm per side
Vinp inps 0 dc 0.8 sin(0.8 {amplitude/2} {fin} 0 0 0)
Vinn inns 0 dc 0.8 sin(0.8 {-amplitude/2} {fin} 0 0 0)
Rinp inps inp 50
Rinn inns inn 50

* delay codes, true polarity
Vb1_0 bs1_0 0 {vdd*(floor(code1/1)-2*floor(code1/2))}
Rb1_0 bs1_0 b1_0 1k
Vb1_1 bs1_1 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
Rb1_1 bs1_1 b1_1 1k
Vb1_2 bs1_2 0 {vdd*(floor(code1/4)-2*floor(code1/8))}
Rb1_2 bs1_2 b1_2 1k
Vb1_3 bs1_3 0 {vdd*(floor(code1/8)-2*floor(code1/16))}
Rb1_3 bs1_3 b1_3 1k
Vb1_4 bs1_4 0 {vdd*(floor(code1/16)-2*floor(code1/32))}
Rb1_4 bs1_4 b1_4 1k
Vb1_5 bs1_5 0 {vdd*(floor(code1/32)-2*floor(code1/64))}
Rb1_5 bs1_5 b1_5 1k
Vb1_6 bs1_6 0 {vdd*(floor(code1/64)-2*floor(code1/128))}
Rb1_6 bs1_6 b1_6 1k
Vb2_0 bs2_0 0 {vdd*(floor(code2/1)-2*floor(code2/2))}
Rb2_0 bs2_0 b2_0 1k
Vb2_1 bs2_1 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
Rb2_1 bs2_1 b2_1 1k
Vb2_2 bs2_2 0 {vdd*(floor(code2/4)-2*floor(code2/8))}
Rb2_2 bs2_2 b2_2 1k
Vb2_3 bs2_3 0 {vdd*(floor(code2/8)-2*floor(code2/16))}
Rb2_3 bs2_3 b2_3 1k
Vb2_4 bs2_4 0 {vdd*(floor(code2/16)-2*floor(code2/32))}
Rb2_4 bs2_4 b2_4 1k
Vb2_5 bs2_5 0 {vdd*(floor(code2/32)-2*floor(code2/64))}
Rb2_5 bs2_5 b2_5 1k
Vb2_6 bs2_6 0 {vdd*(floor(code2/64)-2*floor(code2/128))}
Rb2_6 bs2_6 b2_6 1k
Vb3_0 bs3_0 0 {vdd*(floor(code3/1)-2*floor(code3/2))}
Rb3_0 bs3_0 b3_0 1k
Vb3_1 bs3_1 0 {vdd*(floor(code3/2)-2*floor(code3/4))}
Rb3_1 bs3_1 b3_1 1k
Vb3_2 bs3_2 0 {vdd*(floor(code3/4)-2*floor(code3/8))}
Rb3_2 bs3_2 b3_2 1k
Vb3_3 bs3_3 0 {vdd*(floor(code3/8)-2*floor(code3/16))}
Rb3_3 bs3_3 b3_3 1k
Vb3_4 bs3_4 0 {vdd*(floor(code3/16)-2*floor(code3/32))}
Rb3_4 bs3_4 b3_4 1k
Vb3_5 bs3_5 0 {vdd*(floor(code3/32)-2*floor(code3/64))}
Rb3_5 bs3_5 b3_5 1k
Vb3_6 bs3_6 0 {vdd*(floor(code3/64)-2*floor(code3/128))}
Rb3_6 bs3_6 b3_6 1k
Vb4_0 bs4_0 0 {vdd*(floor(code4/1)-2*floor(code4/2))}
Rb4_0 bs4_0 b4_0 1k
Vb4_1 bs4_1 0 {vdd*(floor(code4/2)-2*floor(code4/4))}
Rb4_1 bs4_1 b4_1 1k
Vb4_2 bs4_2 0 {vdd*(floor(code4/4)-2*floor(code4/8))}
Rb4_2 bs4_2 b4_2 1k
Vb4_3 bs4_3 0 {vdd*(floor(code4/8)-2*floor(code4/16))}
Rb4_3 bs4_3 b4_3 1k
Vb4_4 bs4_4 0 {vdd*(floor(code4/16)-2*floor(code4/32))}
Rb4_4 bs4_4 b4_4 1k
Vb4_5 bs4_5 0 {vdd*(floor(code4/32)-2*floor(code4/64))}
Rb4_5 bs4_5 b4_5 1k
Vb4_6 bs4_6 0 {vdd*(floor(code4/64)-2*floor(code4/128))}
Rb4_6 bs4_6 b4_6 1k

Xmirror vdd 0 iref vbn1 vbn2 vbn3 vbn4 mirror
Xdelay vdd 0 ck1 ck2 ck3 ck4 vbn1 vbn2 vbn3 vbn4
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6
+ cks1 cks2 cks3 cks4 dlyarray

* route loads of the top netlist
.include ../netlist/mudsit.spice

* replica inputs at the tone's common mode through 50 ohm per side
* The replica sides stay for their load on the shared clock. A quiet input spares the solver a
* second tone, and the replica's kicks land on its own source as on the chip.
Vref refs 0 dc 0.8
Rrefp refs refp 50
Rrefn refs refn 50

* sampler pairs as in the top netlist
* Each signal side is loaded by the sub-ADC's 128 fF and the pair's own dummy comparator input,
* each replica side by its 128 fF alone. The comparators are left out, because at rest they only
* load the replica nodes, which the signal figures do not see.
Vcclk cclk 0 0
Xpair1 vdd 0 cks1 inp inn refp refn outp1 outn1 repp1 repn1 th
Xpair2 vdd 0 cks2 inp inn refp refn outp2 outn2 repp2 repn2 th
Xpair3 vdd 0 cks3 inp inn refp refn outp3 outn3 repp3 repn3 th
Xpair4 vdd 0 cks4 inp inn refp refn outp4 outn4 repp4 repn4 th
Xloadp1 outp1 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xloadn1 outn1 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xloadp2 outp2 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xloadn2 outn2 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xloadp3 outp3 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xloadn3 outn3 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xloadp4 outp4 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xloadn4 outn4 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xrepp1 repp1 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xrepn1 repn1 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xrepp2 repp2 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xrepn2 repn2 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xrepp3 repp3 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xrepn3 repn3 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xrepp4 repp4 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
Xrepn4 repn4 0 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85

* sequencer clock-gate inputs on cks
Xgaten1 0 cks1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xgatep1 vdd cks1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgaten2 0 cks2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xgatep2 vdd cks2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgaten3 0 cks3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xgatep3 vdd cks3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgaten4 0 cks4 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xgatep4 vdd cks4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* route loads
Xroutes1 0 ck1 cks1 vbn1 outp1 outn1 repp1 repn1 cclk b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 channelroutes
Xroutes2 0 ck2 cks2 vbn2 outp2 outn2 repp2 repn2 cclk b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 channelroutes
Xroutes3 0 ck3 cks3 vbn3 outp3 outn3 repp3 repn3 cclk b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 channelroutes
Xroutes4 0 ck4 cks4 vbn4 outp4 outn4 repp4 repn4 cclk b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 channelroutes
Xinroutes 0 inp inn refp refn iref inputroutes

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(cks1) v(cks2) v(cks3) v(cks4)

* At a 20 ps maximum step the held values of one sampler differ from a 3 ps run by a common
* 1.3 ps delay and 26 uV rms beyond it, which limits the SFDR read here near 77 dBc. A 15 ps step
* reads within 2 dB of the 3 ps run. The SFDR run takes 15 ps, because at ff, -40 C a 20 ps step
* left one channel's samples with 2 mV steps and read 49.6 dBc against 68.6 dBc at 5 ps.

* run 1: all codes at mid-scale, 32 samples a channel after 4 cycles
* Harmonic k of the coherent tone folds to bin k, so 32 samples keep every harmonic to the 15th apart.
tran 1n 148n 0 15p
rusage time
wrdata th_clock_1.txt v(cks1) v(cks2) v(cks3) v(cks4)
linearize v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4)
let held1 = v(outp1) - v(outn1)
let held2 = v(outp2) - v(outn2)
let held3 = v(outp3) - v(outn3)
let held4 = v(outp4) - v(outn4)
wrdata th_hold_1.txt held1 held2 held3 held4

* run 2: codes 0, 64, 0, 127, 32 samples a channel after 4 cycles
alterparam code1=0
alterparam code3=0
alterparam code4=127
reset
tran 1n 148n 0 20p
rusage time
wrdata th_clock_2.txt v(cks1) v(cks2) v(cks3) v(cks4)
linearize v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4)
let held1 = v(outp1) - v(outn1)
let held2 = v(outp2) - v(outn2)
let held3 = v(outp3) - v(outn3)
let held4 = v(outp4) - v(outn4)
wrdata th_hold_2.txt held1 held2 held3 held4
.endc
.end
