MUDSIT delay buffer jitter estimate from .noise, channel 1 at code 64

vdd vdd 0 {vdd}
iref vdd irefs 20u
rirefo vdd irefs 10meg
rirefs irefs iref 1k

* Channel 1's phase is swept and held for the noise runs. Channel 3 stays low, so its cks is
* low and channel 1's output NOR follows its sense stage.
vck1 ckg1 0 dc 0 ac 1 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rck1 ckg1 ck1 50
vck2 ckg2 0 dc 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rck2 ckg2 ck2 50
vck3 ckg3 0 dc 0 pulse(0 {vdd} 3n 50p 50p 1.95n 4n)
rck3 ckg3 ck3 50
vck4 ckg4 0 dc 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
rck4 ckg4 ck4 50

* code 64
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

* The starved node ramps down at the sink's current while the phase is low. This current source
* stands in for the node capacitance's displacement current, so the node can be held anywhere
* along that ramp with the sink biased as in the ramp, the switch fully on and the reset off. It
* carries no current in the edge run. An ideal source adds no noise.
iramp vdd xdly.xbuf1.s dc 0 ac 0

* channel 1's load, as in the trim deck
xla1 cks1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xlb1 cks1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xln1 0 cks1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp1 vdd cks1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw1 cks1 0 5f

* The sampling edge runs ck1 falling, xg rising, s falling (starved), a rising (sense) and cks1
* falling. Each stage's instant is read where its output crosses half the supply.
* KLU stays off, because it breaks .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let half = supply / 2

* Edges of channel 1 from the operating point, for the stage delays and slopes
tran 2p 36n 0 5p
wrdata edges.dat v(ck1) v(xdly.xbuf1.xg) v(xdly.xbuf1.s) v(xdly.xbuf1.a) v(cks1)

* Input stage: the phase held where xg is at half the supply. Every point of these sweeps needs
* gmin stepping at ff, -40 C, so the steps are 1 mV and 1 uA, read between points.
dc vck1 0 $&supply 1m
meas dc hold_xg when v(xdly.xbuf1.xg)=$&half cross=1

* Later stages: the phase low and the ramp current holding s, a and cks1 at half the supply
alter vck1 dc = 0
dc iramp 0 2m 1u
meas dc hold_s when v(xdly.xbuf1.s)=$&half cross=1
meas dc hold_a when v(xdly.xbuf1.a)=$&half cross=1
meas dc hold_cks when v(cks1)=$&half cross=1

* Output noise of each stage at its own operating point, with every device's share. Each noise
* run adds a density plot and then an integrated plot, so the densities are the previous plot.
setplot dc1
alter iramp dc = 0
alter vck1 dc = $&hold_xg
noise v(xdly.xbuf1.xg) vck1 dec 20 1e6 1e12 1
setplot previous
wrdata noise_xg.dat all

alter vck1 dc = 0
setplot dc2
alter iramp dc = $&hold_s
noise v(xdly.xbuf1.s) vck1 dec 20 1e6 1e12 1
setplot previous
wrdata noise_s.dat all

* The starved node's impedance at the same point, to refer its noise back to a current
alter @vck1[acmag] = 0
alter @iramp[acmag] = 1
ac dec 20 1e6 1e12
let impedance = mag(v(xdly.xbuf1.s))
wrdata impedance_s.dat impedance
alter @iramp[acmag] = 0
alter @vck1[acmag] = 1

setplot dc2
alter iramp dc = $&hold_a
noise v(xdly.xbuf1.a) vck1 dec 20 1e6 1e12 1
setplot previous
wrdata noise_a.dat all

setplot dc2
alter iramp dc = $&hold_cks
noise v(cks1) vck1 dec 20 1e6 1e12 1
setplot previous
wrdata noise_cks.dat all
rusage time
.endc

.end
