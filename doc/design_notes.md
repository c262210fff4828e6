# Design notes

Each design failure met while building MUDSIT, with its cause and its fix.

## Whole circuit stuck with the starved buffers off after a supply ramp

The first whole-circuit run powered up from zero and the four `cks` outputs never moved. The bias
mirror does start, but its 5 pF decoupling capacitors on each `vbn` are charged by the 10 uA
legs, and in the trim deck with a 5 ns supply ramp `vbn1` stood at 0.38 V of its 0.84 V after
300 ns (tt, 1.8 V), so start-up takes about 0.5 us. The top bench therefore starts from the
operating point at full supply with reset held, and stops if that operating point fails. The
power bench ramped from zero and read the current from 300 ns on; its first run gave 0.86 mW with
no buffer switching. It now also starts from the operating point, and it stops unless every
channel samples once a period and every comparator fires once a frame in its window. No bench
shows the start-up now, and the start-up time is open.

## Whole-circuit transient several times too slow

A 30 ns piece of the whole circuit took 174 s of analysis. XSPICE lowers `trtol` to 1 when a
digital bridge is present, which adds timepoints, and the sparse solver spent almost half the
time factoring. The whole-circuit decks now set `.options klu bypass=1 xtrtol=7`, which brought
the same piece to 69 s. The sequencer's kit cells (1,082 transistors, half of them in the 28 code
latches) still dominate the device load.

## Override reaches the bank six clk_cal edges after reset

The first trim search run stopped before the override code arrived. The logic releases its reset
through two flops, synchronises the override through two more and takes a code only after two
equal samples, so a code set at reset reaches the latches about 190 ns after reset is released.
The search run is 245 ns long and the final run's spacing window starts after the codes arrive.

## Trim search extrapolated over a bent delay curve

The first whole-circuit search measured each channel at codes 64 and 0 and extrapolated a straight
line to codes up to 95. The spacing error came out at 5.7 ps at tt. The search now takes its
second code set from the bench skews at the nominal 1 ps step, so the final codes lie within a few
codes of a measured point. The same run at tt still gave 10.6 ps, on the delay array before its
code-history fix (below).

## Search instants bent away from the signal's zero crossing

On the mended array the top bench at tt gave 8.0 ps (spacings 1003.4, 992.0, 1005.2 and
999.4 ps at codes 36, 98, 46 and 77). The search had set the signal phase for a sampling delay of
0.6 ns, while the samplers sample about 0.75 ns after the phase falls, so its held values lay
140 ps from the zero crossing, at about 0.17 V. There the instant read from a held value, less
the `cks` crossing, moved by up to 3.5 ps between codes 64 and 54 on one channel, and the
search's slope for that channel came out at 0.34 ps a code against 0.70 ps between the `cks`
edges. The final run samples at the crossing, where that offset is 38.8 to 41.4 ps on all four
channels, so its residuals missed the search's prediction by -0.1 to +7.7 ps. The search's signal
phase now follows each corner's delay at code 64 from the trim bench, plus 40 ps.

With that change the bench at tt gave 5.59 ps (spacings 1002.43, 994.41, 1002.73 and 1000.44 ps
at codes 36, 97, 47 and 76). The guessed codes then took each corner's mean trim step, so they
land near the final ones, and the fifth attempt met the row:

| Attempt | Search | Spacing error at tt |
|---|---|---|
| 1 | codes 64 and 0, old bank | 5.65 ps |
| 2 | code 64 and the skew guess, old bank | 10.6 ps |
| 3 | as 2, clamp bank, signal phase for 0.6 ns | 8.0 ps |
| 4 | as 3, signal phase per corner, code 64 read after the bias settles | 5.59 ps |
| 5 | as 4, guessed codes from each corner's mean trim step | 4.04 ps, met |

Attempts 1 and 2 ran `python3 bench/top.py` with a hand-made tt header; attempts 3 to 5 ran
`signoff sim signoff/mudsit.toml top --corner tt_1v80_27c`. The interval from channel 2 to 3 is
the short one in attempts 3 to 5. At ss, -40 C the fifth attempt gave 7.01 ps. The search
predicts each final instant from a straight line through two codes, and a third, confirming run
at the predicted codes is the next step; it would cost about a third more CPU time.

## Sampling instants drift for 140 ns at ff

Started from the operating point, the top bench's instants at ff, -40 C moved by over 100 ps in
the first 140 ns while the bias kick settled, against under 2 ps at the other corners, and the
search read a falling delay against code on one channel. The search reads code 64 from 140 ns on.

## Comparator decision time read on one polarity

The comparator bench read its decision time where the internal split rose through 0.9 V, which
never happens when the other node wins, and 10 of the 30 samples at ff and one at ss, 85 C gave no
value in the first whole CI run. It now reads the split's magnitude against half the supply.

## Comparators miss or slip a slot at the slow corners

At ss, 85 C channel 2's comparator did not fire in five frames, and at ss, -40 C a comparator fired
one period after its slot. Channel 2's enable flop was clocked by ck2 and took a decode of the ck1
counter through a three-input gate and the slot mux. The ck2 edge comes 0.95 to 1.05 ns after ck1
with the bench skews, while the decode settles 0.79 ns after ck1 at ss, -40 C, so the mux output
was still moving when the flop took it. A sequencer-only deck of the old netlist gave that flop
399 ps of setup even at tt. Each enable flop is now clocked 1 ns after its own phase rises
(channel 1 on ck2, 2 on ck3, 3 on ck4, 4 on ck1), midway between two fire edges of its
comparator. Channels 1 and 2 take their slot through a flop on ck4, and the code capture gates of
channels 2 and 3 take their decode through another ck4 flop, so no flop on ck2 or ck3 takes a
count decode directly. The same deck put every comparator in the slot it had before. In the top
runs on the first draft of the new array, the enable was stable 1,435 to 1,572 ps before and
2,310 to 2,465 ps after the fire edge at the four corners.

## Bootstrap capacitor too large to be caught

At 295 fF the track-and-hold still gave 50 dBc with a tenth-size bootstrap capacitor, because the
top-plate charger pulled the gate close to vdd and a wide plain switch is enough at 240 MHz. The
capacitor is now 200 fF, about five times the gate node, which keeps the boost at 0.85 vdd, and
the planted tenth-size fault falls to 28.8 dBc.

## Bottom plate pulled below ground at track start

The bootstrap capacitor's bottom plate floated between its ground switch opening and the input
switch closing, and the gate-charging current pulled it to -0.5 V at ff. That forward-biased
junctions and put 2.5 V across a control device. A local clock chain now holds a 4 um plate
switch on for two gate delays into tracking, and the dip is -0.08 V at every corner.

## Slow track start corrupted the neighbouring channel

A track-and-hold that released the bottom plate 0.2 ns into tracking finished boosting 0.38 ns
after `trk`, while the channel one phase earlier samples about 0.31 ns after that `trk`. The
code-0 channels lost 4.5% gain and the image spur rose to -28 dBc. The fast start was restored
(gate rising 50 ps after `trk`, boost done by 0.19 ns at tt).

## Timestep too small at coincident clock edges

One phase's rising edge and the falling edge of the phase two slots earlier started at the same
instant in the th bench, and their breakpoints landed a few ulps apart, which stopped ngspice.
Unequal 60 ps and 40 ps clock edges in that bench fixed it.

## Bias drift read as poor SFDR

The delay array's bias settles over the first 100 ns and moved the sampling edges by 5 ps, which
put skirts around the fundamental and read as 61 dBc. The SFDR record now starts at the 25th
cycle.

## Calibration logic removed by synthesis

Before the code search read them, nothing read the held window counts, so Yosys removed the whole
counting logic. The held counts carried a keep attribute until the search replaced them with its
difference counters. Registers without reset declared as unpacked arrays also became a memory with
no read port and were deleted, so they are packed arrays now.

## Logic over its cell budget

The first synthesis gave 734 cells against 600. The held counts lost their reset (they map to
enable flops), a registered agreement bit replaced a third 28-bit synchroniser stage, and
`cal_done` follows override activity instead of a 28-bit code comparison. The result is 524
cells, which leaves 76 for the code search.

## Co-simulation hung on wide ports

ngspice hung with the 35-bit and 41-bit wrapper ports, because the Icarus shim keeps a port in
one 32-bit word. The wrapper splits each vector into ports of at most 32 bits, in the same bit
order. An adc_bridge with a band between `in_low` and `in_high` also passed an unknown state, and
Icarus counted 0 to x and x to 1 as two clock edges, so the bridges use one threshold.

## Logic power run did not finish

The logic's transistor run did not finish 0.2 ns in 15 minutes. Without the kit's
`ngbehavior=hsa` setting the model expansion grows with the square of the transistor count, and
the default solver spent 136 s reordering. The run sets `ngbehavior=hsa`, uses KLU, and adds
junction areas to the kit cells' transistors, which the kit's netlist lacks.

## Sign-off runs exceed the CI time

The first whole CI run showed each `trim` transient taking more than 12 CPU minutes, against 2 in
the plan, and the sum came to about 1,090 CPU minutes. Three causes were found. The trim,
comparator and whole-circuit decks did not set `num_threads=1`, so each ngspice run used two
threads, and eight runs side by side took 137 s for an 80 ns piece of the trim deck that takes
56 s alone on one thread (81 to 95 s with seven such runs side by side). The trim deck ran at
`reltol=1e-4` with a 20 ps largest step, which took twice the Newton iterations of the default
tolerances at 15 ps for a larger error. And the bank's NOR gates gave each buffer 60 transistors,
28 of them in the bank's control. The kit's `cap_vpp` units with their internal resistors cost
about a tenth of the run time and stay. Every deck now sets one thread, the trim deck runs at the
default tolerances with a 15 ps largest step, the bank uses clamp fingers (below), the th SFDR
record is 32 samples a channel and the comparator search takes ten halvings. A trim run then
took 350 s with seven runs side by side.

## Bank control cost a NOR gate a bit

Closing every bank switch while the phase is high took a two-input NOR a bit, 28 transistors a
buffer. Each unit now has a second PMOS finger on the same drain, a clamp driven by one inverter
of the phase, and the switch finger takes the code latch's inverted output (`dlxbp`, `Q_N`)
directly. The buffer has 41 transistors. The shared drain adds junction to each plate, and the
mean step at ff, -40 C fell from 0.76 to 0.68 ps, with both ranges near 43 ps against 40.

## Whole-circuit instants carry simulator tolerance

The trim deck's finding applies to the top bench too. It runs at the default `reltol` with device
bypass and a 20 ps largest step. At those tolerances the trim deck's delays erred by up to 3 ps,
and by up to 0.5 ps from one code to the next, against a fine run. Tighter tolerances double the
top bench's CPU time, which the CI budget does not hold.

## PMOS starving device did not fit at 1.6 V

The kit's 1.8 V PMOS needs 1.1 to 1.3 V of gate drive at L = 0.35 um, and narrow fingers carry
more current per micron, so a 40:1 PMOS starving mirror neither fitted at 1.6 V nor held its
ratio. The starving device is an NMOS sink built from 44 fingers of the mirror diode, and the
mirror legs use low-threshold PMOS.

## Bank switches forward-biased

NMOS bottom-plate switches to ground forward-biased whenever a bit was released while the
starved node was high. The bank switches are PMOS to vdd.

## Upper half of the codes stepped short

The tracking-start node was released by the phase's falling edge and ended tracking before the
starved node crossed at high codes, so codes above 64 stepped 0.65 ps against 1.0 ps below. The
node is now released by the sense output, so the trimmed edge always ends tracking.

## Alternating bit weights

Bit switches with shared diffusion gave bit 0 twice the junction per unit of bit 6, and the steps
alternated between 1.0 and 1.3 ps. Unshared fingers made the bits binary.

## Delay depended on code history

A released bottom plate kept the level it had at release or at power-up, and its junction
capacitance with it, so the delay depended on the code's history by up to 3 ps at a major
transition (63 to 64 stepped -1.4 ps at ss, -40 C). Every bottom plate is now held at vdd while
the phase is high, first through a NOR of bit and phase on each switch and now through a clamp
finger beside it, so each released plate starts at vdd.

## Simulator tolerance in the trim deck

Default tolerances at a 20 ps step left code-dependent delay errors of up to 2.5 ps. Against a
run at `reltol=1e-5` and 5 ps, `reltol=1e-4 trtol=3` at 20 ps erred by 0.2 ps a step, and the
default tolerances at 15 ps by 0.08 ps in half the Newton iterations, so the trim deck uses the
latter. At 20 ps the error appeared in the starved ramp, where the simulated kick on `vbn` was
0.2 mV off the fine run.

## Bias kick from the sink switch

The sink's drain jumps by 0.7 V when its switch closes, which kicked `vbn` by 60 mV and raised the
current by half, by different amounts per corner. 5 pF of MIM on each `vbn` holds the kick near
20 mV. The same capacitors make the bias settle about 0.5 us after power-up.

## Tracking start after the phase falls at ss

In the first whole CI run, all ten mismatch samples at ss, -40 C and one at ss, 85 C gave the
trim bench no value. The untrimmed tracking start of channel 2 in sample 1 at ss, -40 C came
2.02 ns after its phase rose, after the 2 ns phase had fallen. It came from a node charged by a
5 uA leg, which followed neither edge and spread by about 0.1 ns under mismatch. Tracking of
channel j now starts when the `cks` of channel j-2 falls, through two inverters, and ends at j's
own trimmed edge. The NOR that drives `cks` forms a latch with the other buffer of its pair, set
and reset once a period, so it takes its state within one period of start-up. The trim bench
prints the start's margin over channel j-2's sampling edge and its lead over channel j-1's, at
every code with the bench skews.

## Delay array rebuilt on MOS gate capacitors

The kit's vpp capacitor units come out of signoff's flattened extraction as wiring, so the first
cut's bank could not pass LVS. Each bit is now one nfet_01v8 gate capacitor of 2^i fingers,
0.42 by 0.22 um, between the starved node s and its plate q. A set bit holds the plate at vss and
the channel is inverted while s is high. A clear bit holds it at vdd, where the channel stays off.
Each plate has its own inverter from the code latch's true output, so every plate is always
driven and the bank has no history and needs no clamp. A buffer holds 39 transistors, against 41
and 127 vpp units before.

## Code-64 delays spread by the buffer's small gates

The first draft of the new buffer kept the first cut's three-inverter input stage and two-inverter
output stage. It gave 5.5 ps sigma of the code-64 delay at ss, -40 C in nine seeded quick decks of the buffer
(scratch decks, not kept in the project),
and still 5.7 ps with ideal bias sources, so the mirror was not the main source. Timing each node
showed 4.0 ps sigma in the input stage of minimum gates and 1 to 2.5 ps in each later stage. One
inverter now drives the switch, a 16 um sense pfet drives the trimmed edge, and the NOR drives
`cks` itself. The same runs gave 2.1 ps. The mirror then set the common part: its NMOS reference
ran in weak inversion at -40 C, because the PMOS diode left its copy 0.22 V. Low-threshold PMOS
and an NMOS pair at 0.3 V overdrive brought the twelve-run sigma at ss, -40 C from 3.83 to
3.36 ps.

## Sink acted as a capacitor behind a drain-side switch

With the switch between s and a 48 by 3 um sink, closing it drew up to 1.4 mA from s into the
sink's channel charge, and the delay came from charge sharing. At tt the step ran from 0.48 ps at
low codes to 1.88 ps at high ones, with a smallest step of 0.03 ps and 33.6 ps below code 64. The
switch now sits at the sink's source, so the channel charge comes from vss and vbn and the sink
stays saturated over the ramp. The steps came out linear, and the sink carries 500 uA for a
1.15 ps step.

## Sink's kick on vbn settled with an 18 ns time constant

With the source switch, each closing drew about 70 fC from vbn, and a deck started from the
operating point read the code-64 delay 19 ps low in its first cycle and 9 ps low after 20 ns. A
second gate on vbn (24 by 1 um), with its channel on its own inverter of the phase, loses its
channel as the switch closes and returns the same charge. The delay then stays within 1 ps of its
final value from the first cycle at tt, ss and ff in quick decks. The gate costs about 0.1 mW.

## Bit weights uneven at ss, -40 C

A clear bit's plate follows s a little through its pfet, which weighs the bit. With equal drivers
the upper bits weighed more, and the step at code 16 at ss, -40 C was 2.29 ps against a 1.30 ps
mean on the schematic. The drivers of bits 3 to 6 now scale with their bit. Bits 0 to 2 first had
long drivers (up to 1 um) for the same reason, but on the extracted array their plates, with
3 to 5 fF of drawn wiring, had not returned to vdd after a clear by the next trimmed edge at
ss, -40 C, and bit 0 stepped 0.07 to 0.24 ps where it should step 1.2 ps. Minimum drivers on bits
0 to 2 brought the smallest step there back to 1.00 ps.

## Kit model bins fail for nf of narrow fingers

Written as one instance of nf fingers of 0.42 um, bits 2 to 4 of the bank stop plain ngspice at
the BSIM parameter check (a negative u0, Dsub or Pclm), at every length from 0.15 to 0.5 um.
signoff's runs set `ng_nomodcheck`, so they went on with those parameters. The bank capacitors
are now written as m copies of one finger with `mult`, which keeps the finger's bin and, through
the kit's mismatch term, one draw a bit scaled by its whole area. Other multi-finger devices of
the array only print the kit's usual warnings. On the schematic the change moved the largest step
at ss, -40 C from 1.54 to 1.38 ps and nothing at tt.

## Starved trunks unequal in the first row

The first row put the trunk block above all other tracks, and each trunk riser stopped at its own
slot, so a riser to a higher slot crossed more tracks and the four trunks carried 252 to 257 fF.
Every trunk riser now runs through the whole block, and each trunk leaves its slot at its own
place and runs the same length on metal 4 at the three slot changes. The spread is 0.22 fF in the final CI run.

## Logic nets of 90 to 285 fF in the interleaved row

With every device of the four buffers interleaved, each logic net ran over most of the 1 mm row,
and the sense output, the switch drive and the bank plates carried 89 to 285 fF. On that
extraction channels 1 and 2 sampled 1.2 to 1.9 ns after the phase fell and channels 3 and 4 never
sampled. The row now holds each channel's logic in a cluster beside its own trunk devices (sense,
reset, switch, sink), and only the bank is interleaved, each capacitor between its plate drivers,
the channels rotating from bit to bit. Each device straps its fingers to one riser, and tracks
that do not overlap share a row. Logic nets now carry 3 to 23 fF, matched across the channels
within 0.4 fF except `cks` (4.6 fF) and `xk` (1.4 fF). The sink's gradients are no longer
averaged over the channels, and the layout's fixed skew (3.6 to 4.9 ps of `mid_spread_ps` at the
four corners with no mismatch) is trimmed out with the rest.

## One extracted device a finger

Magic extracts every finger as a device, 768 against the schematic's 176, and a 20 ns transient
of the extracted array took 34.3 s of analysis against 7.3 s with the fingers merged. The make
flow extracts capacitance only with Magic (`layout/extract.tcl`) and `layout/merge_fingers.py`
merges each set of parallel fingers into one device in the schematic's form, with the junctions
summed on their nets. signoff simulates that netlist through the `extracted` key, after matching
it to the schematic. Magic's own `ext2spice merge` kept the junctions of one finger only and
left the kit's `mult` at 1. A first script that began with `extract no all` gave capacitances to
the substrate up to 75 times too large, so the script keeps Magic's default options.

## Extracted array samples twice as late

Each starved trunk carries 148 fF of drawn wiring between its shields, so the extracted array
samples about 0.82 ns after the phase falls at tt, against 0.40 ns on the schematic. At
ss, -40 C the tracking-start chain (two inverters of 0.3 um length into the NOR's 20 fF) then
took about 0.9 ns, and tracking began after the phase had fallen. The chain now runs at 0.15 um
with a 1.5 um pull-down into the NOR, and the start comes 271 ps (ff) to 628 ps (ss, -40 C) after
channel j-2 samples, 162 ps or more before channel j-1 samples.

## Straight-line code prediction missed by 17 ps

On the new array at tt, codes predicted from a straight line through code 64 and the guess left a
16.8 ps spacing error, because the bank's delay against code is not straight near code 64. The top
bench now confirms the prediction with a third run at the predicted codes and corrects once, with
each channel's line through the confirmed point and its nearest earlier point from which the delay
rises. The confirmation also showed that `equalising_codes` held the mean code at 64 only when
every channel started from the same code.

## Spacing run erred by 2 ps at a 20 ps step

`make top-accuracy` compared the spacing run at the bench's settings with a fine run (5 ps step,
reltol 1e-4, no bypass) at tt. At a 20 ps step the spacing errors were 0.64 and 2.64 ps, 2.0 ps
apart against the 0.5 ps allowed. Run with one setting changed at a time, the step was the main
cause and device bypass was not. At a 10 ps step and reltol 1e-4 the largest spacing differed from
the fine run by 0.26 ps, so the confirming and spacing runs take that setting, and the search and
the decision run keep 20 ps.

## One correction left 3.9 ps at tt on the extracted array

On the extracted array at tt, the search's confirming run missed by 6.2 ps, because channel 4
moved only 0.46 ps a code between codes 64 and 73 in the whole circuit, and one correction left
3.89 ps (`signoff sim signoff/mudsit.toml top --corner tt_1v80_27c`, commit 0be24e2). The bench
now corrects a second time from the spacing run's own point, and takes a second spacing run when
a code moves. The same command on commit bc2993b gave 1.91 ps at tt, with codes 42, 85, 52, 77
after the first correction and 42, 86, 53, 75 after the second, and the final CI run gave 1.68 ps
at tt and at most 2.37 ps (ff) at the four corners. The second run costs about 415 CPU-s a corner.

| Attempt | Search | Spacing error at tt |
|---|---|---|
| 1 | two points and a straight line (first cut) | 4.04 ps on the schematic of the first cut |
| 2 | a confirming third point and one correction | 3.89 ps on the extracted array |
| 3 | as 2, and a second correction from the spacing run | 1.91 ps on the extracted array, 1.68 ps in the final CI run |

## Code-64 delay spread under mismatch

In the ten mismatch samples a corner on the extracted array (`signoff sim signoff/mudsit.toml
trim --corner C --samples 10`), the code-64 delays of the four channels lay within 1.6 to
15.2 ps of each other. About each sample's mean of the four, a channel's delay varied by
3.0 ps sigma at ff, -40 C, 3.2 ps at tt, 3.8 ps at ss, 85 C and 4.2 ps at ss, -40 C, which
includes the layout's fixed skew of about 4 ps peak to peak. Each channel alone varied by 4.3 to
8.8 ps sigma, most of it common to the four from the shared mirror, which moves every instant
together and costs no trim range. The ranges stayed at least 64.9 ps in every sample, against the
40 ps rows and the 50 ps that the worst bench skew needs.

## Crossed corners

`make crossed` ran each block's shortest bench once at six crossings outside the locked corners:
ss at 1.98 V and -40 C, ff at 1.6 V and 85 C, ss at 1.6 V and -40 C with low resistance and
capacitance, ff at 1.98 V and -40 C with high resistance and capacitance, sf at 1.6 V and -40 C,
and fs at 1.6 V and 85 C. Nothing failed. The trim bench gave steps of 0.66 to 1.76 ps and ranges
of at least 54.6 ps (ff, 1.6 V, 85 C), with tracking starting 300 to 572 ps after channel j-2
samples. The th bench gave 75.4 to 89.7 dBc of SFDR and image spurs of -51.5 to -59.0 dBc. The
comparator decided 1 mV past its offset within 1,157 ps. The power bench, which stops unless every
channel samples once a period and every comparator fires once a frame, ran at four of the six
crossings and passed its check at each (2.66 to 4.11 mW). It was not run at ff, 1.98 V, -40 C with
high resistance and capacitance, nor at fs, 1.6 V, 85 C. The crossed runs took the commits from
25d63a6 (trim, th, comp) to bc2993b (power), whose array and benches they share.

## Drawn array failed Magic's rules at first

Each device first had one tap contact at its end, and Magic's full rules found 106 places where
n-diffusion lay more than 15 um from a p-tap contact (LU.2), all in the wide starving sink. Each
device now has a tap strip below its diffusion with a contact every 2 um. The via stacks at the
trunk jogs had 0.4 by 0.4 um metal 3 pads, under the 0.24 um2 area rule, and are now 0.5 by
0.5 um. The end dummies first had 0.21 um fingers, under the 0.42 um transistor width rule, and
now have two fingers of 0.42 um. These were found by `signoff run signoff/dlyarray.toml`.

## Grounded tracks and shield pitch

The grounded tracks first ran only over the trunks, so the risers of the inner clusters crossed
them and those of the outer clusters did not, and channels 3 and 4 carried up to 2.8 fF more on
three logic nets. The grounded tracks now run the whole row. Between shields at 0.8 um pitch each
trunk carried 170.6 fF, and at 1.2 um pitch 150.5 fF, so the block uses 1.2 um.

## Sampling edges drifted for 70 ns at ff on the array's first draft

On the first draft of the new array, the top bench's `cks` edges at ff, -40 C moved by up to
400 ps over the first 70 ns after the operating point, against 0.2 ps at tt, and one early held
value near the signal's peak stopped the search. The bench now reads only the edges inside each
window, and its pin runs read from 80 ns. The drift was not measured again on the final array.

## Interpolation check at the old 20 ps step

`tests/test_crossing.py` compared a 20 ps largest step against a 1 ps run and read 0.311 ps on
the new buffer, against its 0.3 ps limit. The trim bench has run at a 15 ps largest step since
the CI-time change, so the check now uses 15 ps with its limit and tolerances unchanged.

## Array power above its share

A quick deck at tt drew 1.42 mW for the mirror and the four buffers, against 1.3 mW planned. The
bank's own charge takes 0.53 mW, and the shared diode and the charge-return gate hold most of the
rest, which trade against the delay spread and the bias settling, so the share stays about
0.1 mW over. The whole circuit drew 3.51 mW at tt in the final CI run, against 5 mW.


## Code search

`mudsit_cal` steps each channel from the difference of the ZCD2 events of the pair into it and the
pair out of it. A late channel sees more events into it, counts up, and steps its code down. Two
saturating 8-bit difference counters serve the four channels in turn: channels 1 and 3 are judged
at one window end and channels 2 and 4 at the next. A counter holds once it reaches 64 either way,
and a long window steps its channel when the counter holds. Start windows of 4096 frames with a
threshold of 8 run after reset, after the override and after any own step, until two windows pass
without movement. Long windows are 65536 frames. One shared up/down counter moves one code by one
LSB an edge, first the own steps and then the common step, which moves all four codes away from an
end that one of them sits at or else against the drift of their sum. `make rtl` gives 559 cells.

| Parameter | Value | Set by |
|---|---|---|
| WINDOW | 65536 frames | long windows, threshold 64 |
| START_WINDOW | 4096 frames | start windows, threshold 8 (START_THRESHOLD_BIT 3) |
| DIFFERENCE_BITS | 8 | counters hold at plus or minus 64 |
| Mean | sum of codes held within 2 of its reference | drift register, 4 bits |

The mean is held at 64 from reset. After an override the search keeps the mean that the override
left, and after a code has sat at an end it keeps the mean that the end left, so that releasing the
override moves no code. A full 4-input sum of the codes to hold 64 exactly cost 60 to 86 cells.

## Window and threshold from the model's count statistics

The model ran with the search frozen at code 64 by the override, 2^21 frames a case, comparator
offsets of 3, -4, 2 and -1 mV and 1 mV rms noise, and logged the events of each pair every 512
frames (`make model-counts`). The count difference of a channel over a window was formed from these
blocks. Its slope comes from a run with channel 2 late by 5 ps. The running worst is the largest
distance of the running difference inside a window from a straight line to its mean, which is what
a counter that holds at its threshold sees.

| Window (frames) | Tone | Own step (counts per ps) | Bias (ps) | Final sd (counts) | Final worst | Running worst |
|---|---|---|---|---|---|---|
| 4096 | 230.03 MHz | 2.46 | 0.03 | 5.6 | 20 | 20 |
| 4096 | 227.01 MHz | 2.46 | 0.10 | 4.0 | 17 | 17 |
| 4096 | 241.01 MHz | 2.46 | 0.15 | 3.3 | 11 | 15 |
| 16384 | 230.03 MHz | 9.82 | 0.03 | 7.7 | 22 | 24 |
| 32768 | 230.03 MHz | 19.64 | 0.03 | 12.3 | 34 | 38 |
| 32768 | 241.01 MHz | 19.64 | 0.15 | 8.1 | 23 | 26 |
| 65536 | 230.03 MHz | 39.29 | 0.03 | 14.8 | 43 | 46 |
| 65536 | 227.01 MHz | 39.29 | 0.10 | 10.8 | 27 | 31 |
| 65536 | 241.01 MHz | 39.29 | 0.15 | 12.5 | 42 | 45 |

The count noise of the deterministic tone grows only from about 5 to about 14 counts from 2^12 to
2^16 frames, while the slope grows 16 times, so the long window is made as long as settling allows.
A 1.1 ps step moves a channel's own count by 43 at 2^16 frames, so a channel half an LSB from its
centre reads 22. The threshold of 64 lies above 22 plus the running worst of 31 to 46, and its dead
band is 1.6 ps of own displacement. The start threshold of 8 lies above the final sd of 3.3 to 5.6
counts at 2^12 frames and gives a dead band of 3.3 ps, which the long windows then close within
about 3 LSB. The offsets bias the counts by at most 0.15 ps.

## Search over its cell budget

The first search with four difference counters, per-channel code adders and a 4-input sum for the
mean gave 981 cells against 600. Per-channel ±1 counters, a drift register in place of the sum and
a shared step counter brought it to 597 to 640 cells, with abc's result moving by 15 cells on
equivalent rewrites. Taking channels 1 and 3 and channels 2 and 4 in turn (below) needs only two
difference counters, which brought it to 541 cells, and 559 cells as built.

## Codes toggled in the mode where neighbours move apart

With all four channels stepping at one window end, every code toggled by one LSB each long window
and the sum then moved the mean as well, so codes wandered over 3 to 4 values and no draw settled.
A step moves the channel's own count by one step and each neighbour's by half of it the other way,
so in the pattern where neighbours move apart the count changes twice as fast and the loop
overshoots. The channels now step in turns of two, channels 1 and 3 and then 2 and 4.

## Held-counter threshold inside the count noise

With 6-bit counters holding at 16 on 2^15-frame windows the codes kept dithering over 3 values,
because the running worst (24 to 38 counts) plus half a step (11) passed 16. Seven bits holding at
32 on 2^15 frames settled, and eight bits holding at 64 on 2^16 frames left fewer late moves in the
tone sweep, at 559 cells.

## One quiet window judged only two channels

After the turns were added, a single quiet start window switched to long windows while the other
two channels were still far off. The draw with bench skews (+25, -25, -25, -25) ps then read
3.26 ps after 2^21 frames. Long windows now start after two quiet windows, one turn of each channel.

## Slow recovery after a bad tone

With the long windows kept after any later step, a good tone following 2^21 frames of a 230 MHz
synchronous tone left 1.50 ps and a 250 MHz tone 3.00 ps after 2^21 frames, one LSB every two long
windows. An own step now returns the search to start windows.

## Model

`model/mudsit_model.sv` holds `mudsit_cal` unchanged and makes clk_cal itself, each edge a
zero-delay toggle, sixteen frames a time slot. Verilator's `--public-flat-rw`, which the cocotb runner adds, made
every frame several times slower, so `model/model.mk` builds the image itself with only the model's
ports public. Real-valued VPI arrays read back wrong under Verilator, so the draw is passed as
integer arrays in fs, uV and Hz. Each channel's instants are worked out again only when its code
changes, the harmonics and the comparator noise only when the sample lies within their largest sum
(noise to 8 sigma) of the threshold, where they can turn the decision, and sixteen frames share a
time slot. Skipping the harmonics and sharing time slots left every result of the tone sweep below
unchanged. Drawing the noise only near the threshold changes which random numbers a draw uses, so
its figures moved by their own scatter. With the machine shared (load average 5 on 8 cores) one
draw of 2^21 frames took 1.7 to 2.8 CPU-s, about 900 thousand frames per second, against 3.4 CPU-s
before (`tests/test_model.py::test_frames_per_second` and three repeats of a three-draw run). One
time slot a frame with an almost empty frame body already took 1.2 CPU-s for 2^21 frames.

The decision of a frame is taken before the clk_cal edge that reads it, with the late mask and
codes that the logic drove at the edge before, which is the timing of `tests/tb_mudsit_cal.sv` and
of the frames that `tools/frames.py` builds in the top bench (mask and decisions of frame k from the
edge before edge k). `tests/test_model.py::test_pair_events_match_the_schedule_replica` runs 8192
frames at a given tone phase and finds the model's counted frames and events of every pair equal,
count for count, to the schedule replica of `tests/test_logic.py` at zero skew and with 5 and 20 ps
skews. The same test with the replica's phase one frame off, or its late mask one frame late,
fails. The model counts the pairs that the logic reports, and the logic bench shows
688128 counted frames for every pair in 2^20 frames and event totals within 100 of each other
(allowed 317, one picosecond) at zero skew.

## Tone sweep

`make model-tone`, bench skews (+25, -25, +10, -10) ps, the typical channel of the logic bench,
2^21 frames a case and the residual over the last 2^20. A bad tone runs 2^21 frames from reset and
the good tone at 230.0325 MHz follows without a reset.

| Case | Residual (ps rms) | Final codes | Codes over the run | Settled at frame |
|---|---|---|---|---|
| 226.0125 MHz | 0.74 | 41, 89, 52, 74 | 41-64, 64-89, 50-64, 64-77 | 393217 |
| 228.0125 MHz | 0.66 | 40, 88, 53, 75 | 40-64, 64-88, 51-64, 64-78 | 393217 |
| 230.0325 MHz | 0.33 | 41, 89, 53, 74 | 40-64, 64-89, 50-64, 64-77 | 331777 |
| 234.0125 MHz | 0.46 | 40, 89, 53, 75 | 40-64, 64-89, 51-64, 64-77 | 327681 |
| 238.0125 MHz | 0.94 | 41, 88, 52, 75 | 41-64, 64-88, 50-64, 64-77 | 188417 |
| 240.0125 MHz | 0.42 | 40, 89, 53, 74 | 39-64, 64-91, 50-64, 64-78 | not settled |
| 242.0125 MHz | 0.43 | 41, 89, 53, 75 | 41-64, 64-89, 50-64, 64-77 | 266242 |
| Tone absent | 44.96 | 65, 65, 1, 127 | 64-65, 64-65, 0-64, 64-127 | 516098 |
| Tone absent, then 230.0325 MHz | 0.32 | 39, 88, 52, 73 | 39-65, 64-88, 0-52, 73-127 | 528385 |
| 230 MHz exactly | 19.30 | 28, 102, 32, 95 | 26-64, 64-103, 31-64, 64-97 | not settled |
| 230 MHz exactly, then 230.0325 MHz | 0.33 | 41, 89, 53, 74 | 28-42, 87-102, 32-53, 74-96 | 458754 |
| 250 MHz | 20.43 | 64, 64, 64, 64 | 64 | 0 |
| 250 MHz, then 230.0325 MHz | 0.43 | 40, 88, 52, 74 | 40-64, 64-88, 49-64, 64-78 | 315398 |

The other sweep points (227, 232, 236, 241 MHz) read 0.24 to 0.94 ps. No code changed by more than
one LSB in an edge, and the codes stayed inside their range in every case. At 240.0125 MHz a late
step after frame 2^20 left the draw unsettled by the API's rule (no code more than one LSB from its
final value), with 0.42 ps. Without a tone the codes walk to the ends and, with a synchronous tone,
to wrong values, and both settle back once the good tone returns.

## Logic bench

`signoff sim signoff/mudsit.toml logic --corner tt_1v80_27c --out build/sim_logic` printed
failures = 0 of 21 model checks and 21 reset checks, unknown_outputs = 0, with 15.5 CPU-s in the
model. The settling draws read 0.33 and 0.51 ps rms, settled at frames 327682 and 262145. The
planted fault `tests/faults/step_direction.patch`, applied to a copy, printed failures = 9:
channel 1 ran the wrong way (22.3 and 24.6 ps rms in the two settling draws), and the sign,
clamp, shift, resume and reset-settling checks failed with it.


## Bit weights read at the wrong bias

The first eight-code deck read codes 0, 1, 2, 4, ..., 64 one cycle each on all four channels, as
the trim deck does, from cycle 10. Against a 128-code deck of the same form, the model built from
it missed by 1.25 ps (scratch run of the two decks at tt), and by 2.04 ps at code 127 once both
decks read from cycle 40 (`signoff sim signoff/mudsit.toml model_fit --corner tt_1v80_27c`),
against the 1.5 ps row. Two causes were found.

- The bias settles for about 30 ns after the operating point. With code 64 held, the delay read
  at cycle 1 was 4.0 ps low, at cycle 10 1.2 ps low and at cycle 40 within 0.02 ps (tt, scratch
  deck of 128 cycles). `vbn1` moved from 0.9541 to 0.9526 V over that time.
- Every channel's bias follows the bank charge of all four channels over the last 30 ns or so.
  Code 64 read for one cycle after code 32 came 0.45 to 0.82 ps below the same code read in the
  128-code deck after code 63. A least-squares fit of d0 and seven weights to the 128-code deck
  left at most 0.10 ps on every channel, so the delay itself is a sum of bit weights, and only the
  reading was wrong.

The delay decks now read from cycle 40, the even channels run the complement of each code so
that the four channels' bank charge stays near the calibrated mean code, and the eight-code deck
holds each code for three cycles. The same command then gave 0.72 ps. In operation the logic holds
the mean code at 64, so the model's weights are now those of that bias. A 128-code deck with all
four channels on one code, as the trim deck runs, sees a bias that follows the code and gives
upper bits about 1.5 ps lighter in all (w6 of 70.0 against 71.5 ps at tt).

| Eight-code deck | 128-code deck | Worst model error at tt |
|---|---|---|
| one cycle a code from cycle 10, one code on all channels | one code on all channels from cycle 10 | 1.25 ps |
| as above, from cycle 40 | as above, from cycle 40 | 2.04 ps |
| three cycles a code from cycle 40, even channels complemented | from cycle 40, even channels complemented | 0.72 ps |

## Sampler instants from a shifted steep input

The replica offset and the signal instants are read from held values of a 500 MHz input
(1.26 mV/ps at its zero crossings). Each block of cycles at one code shifts the input so that a
zero crossing falls on the expected instant, through a B source whose phase follows a PWL of
time. ngspice carries a PWL's last slope on past its last point in a B source (a shift that
should hold at 0.025 ns read -45 at 25 ns), so the shift ends with a point at 1 s.

At tt the signal sampler's instant came 48 to 49 ps after its `cks` crossing, 1 ps later at
code 127 than at code 0, nearly in proportion to the code, so that slope is added to the bit
weights of the signal instant. The replica sampled 2.1 to 2.2 ps before the signal sampler on
every channel and code, with its comparator's input as extra load.

## Sampler deck reads at the calibrated bias only at code 64

The sampler deck runs one code on all four channels, so its blocks at codes 0 and 127 see a bias
away from the calibrated mean. Replica offsets and the sampler's instant after `cks` are
differences within one edge and do not depend on it, but d0 does, so d0 is taken from the code-64
block less the code-64 weight.

## Seeded decks drew one mismatch sample

The first model bench gave the same d0, rho and offsets for all four seeds. The corner header
that signoff supplies carries `.option seed=1`, and ngspice keeps the first seed option it reads,
so a deck's own `.option seed=N` after the header had no effect (comparator offsets 2.43, -1.77,
-2.16 and -9.78 mV for seeds 3 and 4 alike). With `.option seed=N` before the header include, seeds
3 and 4 gave different offsets. `.param mc_mm_switch=1` after the header does take effect. Every
seeded deck now puts its seed first.

## Planted mirror fault

The mirror has no leg of its own for each channel: the four starving sinks copy one shared
diode, and each channel's `vbn` is that diode's gate through its own 2 kOhm and 2 pF filter. The
only per-channel devices in `netlist/mirror.spice` are those filters, and they carry no DC
current, so a width slip in them moves a channel only through the sink switch's kick on `vbn`.
That effect is larger than expected. With channel 1's capacitor at a quarter of its width
(0.5 pF) its code-0 delay moved by -69 ps at tt, -75 ps at ss, -40 C and -90 ps at ff, -40 C
(eight-code deck on a patched copy of the cells). The calibration takes such a channel back,
because the codes of all four shift together when one reaches an end, so a channel is lost only
when the four needed delays spread wider than the whole code range (about 140 ps) and the bench
skews add up to 50 ps to that spread. The planted fault therefore draws channel 2's capacitor at
a quarter of its width and length (0.125 pF), which moved the faulty channel by -152 ps at tt,
-169 ps at ss, -40 C and -183 ps at ff, -40 C (channel 1 in those trial decks). Channel 2 has a
-25 ps bench skew in both sets, so the fault and the skew add in either.

Note that by the same figures the 2 pF filter still moves each channel by roughly 20 ps against
an ideal bias, so the filter capacitors' matching and wiring enter the code-64 spread.

## Sampler deck settings against a fine run

The sampler deck runs at a 10 ps largest step, reltol 1e-4 and device bypass, the top bench's
spacing settings. Its replica-offset deck was run once more at a 2 ps step, reltol 1e-5 and no
bypass (tt, nominal, scratch runs of `characterise_samplers` with `fine=True`). The replica offsets
agreed within 0.04 ps and the sampler's instant after `cks` within 0.45 ps. The signal instants
read 0.95 to 1.70 ps earlier than the fine run, mostly in common, and 0.45 ps apart at most
between two channels at one code, which bounds the settings' share of a spacing error near
0.5 ps. The normal run took 81 CPU-s and the fine one 307 CPU-s.

## Results of the new benches

| Bench and figure | Corner | Value | CPU-s of the run |
|---|---|---|---|
| `model_fit.delay_error_ps` | tt_1v80_27c | 0.72 ps (channel 4, code 0) | 158 |
| `model_fit.delay_error_ps` | ss_1v60_85c | 0.83 ps (channel 4, code 0) | 191 |
| `model_fit.delay_error_ps` | ss_1v60_m40c | 0.90 ps (channel 4, code 8) | 155 |
| `model_fit.delay_error_ps` | ff_1v98_m40c | 1.01 ps (channel 4, code 0) | 158 |
| `cal.spacing_error_ps` | tt_1v80_27c | 2.14 ps (codes 44 86 53 74 and 33 74 72 77) | 192 |
| `cal.spacing_error_ps` | ss_1v60_85c | 2.81 ps | 197 |
| `cal.spacing_error_ps` | ss_1v60_m40c | 2.29 ps (codes 46 84 52 74 and 35 74 72 77) | 177 |
| `cal.spacing_error_ps` | ff_1v98_m40c | 2.14 ps | 237 |
| `cal.spacing_error_ps`, planted fault `mirror_leg_quarter` | ss_1v60_m40c | 102.5 ps (codes 1 127 1 26) | 213 |
| `model.skew_rms_198_ps` | tt_1v80_27c at 1.6 V | 1.87 ps (largest of 200: 2.19 ps) | 1,206 |
| `model.spur_198_dbc` | tt_1v80_27c at 1.6 V | -54.4 dBc | same run |
| `model.skew_rms_198_ps`, faster model of merge 2063cb9 | tt_1v80_27c at 1.6 V | 1.80 ps (largest 2.02 ps) | 751 |
| `model.spur_198_dbc`, same run | tt_1v80_27c at 1.6 V | -54.5 dBc | same run |
| `cal.spacing_error_ps`, merge 2063cb9 | tt_1v80_27c | 2.03 ps | 161 |
| `model.skew_rms_198_ps`, stretch row | tt_1v80_27c | 1.54 ps (largest 1.97 ps) | 1,164 |
| `model.spur_198_dbc` | tt_1v80_27c | -55.9 dBc | same run |
| `model.skew_rms_198_ps` | ss_1v60_m40c | 2.73 ps (largest 2.93 ps) | 1,121 |
| `model.spur_198_dbc` | ss_1v60_m40c | -50.6 dBc | same run |

Each figure came from `signoff sim signoff/mudsit.toml BENCH --corner CORNER` (with `--at vdd=1.6`
for the model bench), the cal runs at tt and ss_1v60_m40c on merge commit 3f99310 and at the other
two corners on ee46d7b (same benches), the model runs at tt on 32979bb with the fixed tone and at ss_1v60_m40c on the renamed script of
the next commits, and the
model_fit runs on the delay decks of commit 55033d4 with the model of 369e88c (at tt again on
3f99310, 0.72 ps). The fault run used a copy of 3f99310 with the patch applied. CPU-s is the
bench's `cpu_children_s`, all ngspice and model processes together.

The model's final codes are the codes of its last frame, and the loop still steps one LSB about
its settled point, so the codes that the cal bench puts on the transistors may lie one LSB from
the loop's mean on any channel. At tt the model's own prediction for set 1 equalised the signal
instants within 0.45 ps rms, and the transistors read 2.14 ps of spacing error, of which the
characterised parameters predicted all but about 1 ps.

## Search fails on tones near a simple fraction of the frame rate

The first model bench drew each draw's tone uniformly from 228 to 232 MHz and read 4.95 ps at the
198th draw at tt, 1.6 V, with 44 draws unsettled after 2^21 frames (`signoff sim
signoff/mudsit.toml model --corner tt_1v80_27c --at vdd=1.6`, merge commit 3f99310). The worst
draw (bench skews 16.4, 6.2, -13.6 and -19.5 ps) settled to 0.42 ps with its tone moved to
230.0325 MHz, and neither the harmonics nor the comparator offsets changed it. The tone's phase
advances by f_ref x 32 ns per frame, and where that advance lies near a fraction with a small
denominator the comparators see only a few phases of the tone for many windows. The same draw
read, after 2^21 frames:

| Tone (MHz) | Advance per frame (cycles) | Residual skew (ps) |
|---|---|---|
| 228.0125 | 7.2964 | 0.67 |
| 228.5200 | 7.3126 (near 5/16) | 1.66, unsettled |
| 229.1667 | 7.3333 (1/3) | 20.83, unsettled |
| 229.3300 | 7.3386 | 5.39, unsettled |
| 229.6000 | 7.3472 | 0.67 |
| 230.0325 | 7.3610 | 0.75 |
| 230.6000 | 7.3792 | 1.02 |
| 231.2500 | 7.4000 (2/5) | 69.01 |
| 231.5000 | 7.4080 | 2.55 |
| 232.0000 | 7.4240 (near 3/7) | 3.08 |

A tone that is asynchronous to the clock can therefore still be too close to synchronous with the
frame. The model bench now keeps the benches' 230.0325 MHz in every draw. The tone's
specification (230 +- 2 MHz) needs a keep-out around these fractions, or the logic a frame
schedule that does not sample the tone on a fixed 32 ns grid.

## Model bench pool and cost

The model bench characterises four seeded samples at the bench's supply (delay deck, sampler
deck and comparator deck each) and pools their 16 channels. Each channel's d0 enters about its own
sample's four-channel mean, because the shared mirror moves all four instants of a sample
together, which spends no trim range. In the pool at tt, 1.6 V that deviation has 3.6 ps sigma (4.6 ps at ss, -40 C) and
the comparator offsets 3.6 mV sigma, and the replica offsets at code 64 lie from -0.2 to -4.4 ps.
The worst of 200 draws (2.19 ps) took its channels from samples whose replica offsets were -0.2,
-1.8, -4.4 and -3.1 ps, which the calibration cannot see. No plain corner run is made, since the
draws use only the seeded samples.

One run at tt, 1.6 V took 471 CPU-s of characterisation (about 118 a sample) and about 735 CPU-s
of model (200 draws of 2^21 frames in four sessions side by side), 1,206 CPU-s and 430 s of wall
time in all, against the 600 CPU-s planned. With the faster model of merge 2063cb9 the same run
took 388 and about 363 CPU-s, 751 CPU-s and 276 s of wall time. The pool was held at four samples.

## Bench script named model shadowed the model package

The model bench was first written as `bench/model.py`. A script run from `bench/` has that folder
on its path, and `model/` has no `__init__.py`, so `from model import simulate` in
`bench/logic.py` and `tests/test_model.py` found the bench script before the namespace package
and failed (`make test` stopped at collection). The script is now `bench/model_draws.py`. The bench
is still named `model`, so its figures keep their names.

## Replica offset larger than planned

The model bench's pools give the replica sampler's offset from the signal sampler at code 64 a
spread of 1.1 ps sigma at tt, 1.6 V and 1.8 ps at ss, -40 C (16 channels each, means -2.8 and -2.6 ps),
against 0.8 ps in the residual-skew budget. The calibration cannot see it, and it sets the worst
draws: at ss, -40 C the 198th draw read 2.73 ps against 3 ps and the worst 2.93 ps, with replica
offsets of -4.8, -0.8, +1.5 and -0.9 ps on its four channels. The replica and signal samplers of a
channel are two copies of `th` with equal 128 fF loads, except that the replica also drives its
comparator's input pair. Larger sampling switches or a closer match of the two hold loads would
narrow it. With 16 channels the pool holds too few samples to pin the spread closely.


`mudsit_cal` goes through the stock OpenROAD flow on sky130hd by `flow/config.mk`, with the
SystemVerilog read by the flow's slang front end. The flow repairs timing at a slow corner
(ss, 100 C, 1.6 V) and a fast one (ff, -40 C, 1.95 V, the kit's highest ff supply) after the
clock tree is built, with a 5% derate in `flow/mudsit_cal.sdc`. The bench then times the routed
design in OpenSTA once a corner with the flow's extracted parasitics, because one session with both
corners mixes their clock latencies.

The decisions change 0 to 8 ns into the frame and clk_cal rises 16 ns into it, so they carry an
input delay of 24 ns (max) and 16 ns (min). The sequencer latches the codes 9 to 12 ns after the
edge, so every output has 23 ns of output delay.

### Hold repair ran out of buffers

The first run stopped in the post-CTS repair with RSZ-0060 (maximum buffer count) after 101 hold
buffers. Two causes were found. The clock uncertainty of 0.25 ns applied to hold as well, so
every short register-to-register path (the frame counter) needed a buffer. And the reset and
override inputs, given a minimum input delay of 0 against a propagated clock, needed the whole
tree's latency in buffers (-1.47 ns on the reset synchroniser's removal check). The hold
uncertainty is now 0.05 ns, and hold is not checked from those inputs, which are asynchronous to
clk_cal and enter two-flop synchronisers (a hold miss there costs one clk_cal cycle at most).
Their setup bound (8 ns of input delay) stays.

### Held window counts removed by the floorplan

The first routed run had 109 flip-flops where synthesis gave 209. The window counts carry a keep
attribute, which Yosys honours, but the floorplan's `eliminate_dead_logic` removed them with the
counting logic, because no output reads them yet. The flow now marks every register dont-touch
before the floorplan and releases them after it (`flow/keep_registers.tcl`), so the routed design
holds what the project synthesises. Once the code search reads the counts this changes nothing.

### Results

`signoff sim signoff/mudsit.toml flow --corner tt_1v80_27c --out build/sim_flow` (no corners, since the
flow times its own slow and fast Liberty corners), on commit a756c27 with the RTL as it stood
before the code search:

| Figure | Limit | Value |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_ns, worst of both corners | at least 0 | 1.80 (slow 1.80, fast 6.05) |
| hold_slack_ns, worst of both corners | at least 0 | 0.131 (slow 0.375, fast 0.131) |
| CPU time of the bench, flow and both timing runs | about 480 s | 249 s (3 min of wall time, NUM_CORES 2) |

The worst setup path runs from a decision input, 24 ns into the cycle, through the ZCD2 event logic
to an event counter (6.6 ns at the slow corner with the derate). The worst hold check is the
removal of a register's reset after the synchroniser releases it. The routed block holds 209
flip-flops, 242 multi-input gates, 73 timing-repair buffers and 39 clock-tree cells besides tap and
fill cells. Before the registers were kept (109 flip-flops) the same bench gave 6.26 ns and
0.090 ns in 191 CPU-s.

## Bias power-up takes about 2 us

`make powerup` ramps the supply and iref together from 0 over 20 ns with the four phases running
and code 64 on every channel, on the mirror schematic and the extracted delay array
(`bench/powerup.sp` through `signoff sim bench/datasheet.toml powerup --corner C`, deck and post
script as in commit 8b727e4). The settling time is taken from the start of the ramp to the first phase edge after which every later sampling
delay (phase falling to cks falling) stays within 1 ps of its final value, which is the mean of the
last eight periods of a 3 us run. The run fails if those eight still spread by more than 0.5 ps.

| Corner | Within 1 ps, worst channel | Final delay at code 64, channels 1 to 4 | Within 10 ps, worst channel | CPU time |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2,108 ns | 889.2, 890.6, 893.0, 889.0 ps | 1,564 ns | 506 s |
| ss, 1.6 V, 85 C | 2,238 ns | 997.4, 999.7, 1,002, 997.2 ps | 1,658 ns | 543 s |
| ss, 1.6 V, -40 C | 1,902 ns | 1,101, 1,103, 1,105, 1,101 ps | 1,462 ns | 518 s |
| ff, 1.98 V, -40 C | 1,932 ns | 814.3, 815.5, 817.9, 814.2 ps | 1,438 ns | 575 s |

The time goes into the mirror's PMOS gate node. It carries about 2,800 um2 of low-threshold PMOS
gate (the diode and its ten-times copy at L = 8 um), which the 10 uA half of iref must pull down
from vdd. The buffers do not sample at all for the first 680 ns at tt and 780 ns at ss, -40 C, and
the last 150 ps of delay settle with the time constant of that node (a few hundred ns at 10 uA).
A mirror-only run at ss, -40 C showed the same shape (vbn1 at 0.03 V after 500 ns, 0.961 V at
1.5 us, 0.963 V at 3 us). The datasheet's advice to hold reset for 1 us after the supply settles is
too short, and 2.5 us covers every corner. A faster start needs a larger current into that gate node
or a smaller copy device (for example a start-up pull-down on the gate, or a 1:1 PMOS copy with
the tenfold current taken from a wider NMOS stage), which changes the mirror and was not tried.

The 10 ps column was read from the same records by the post script's own functions. The ss, 85 C
run first failed in its post script, because the phase edge 1 ns before the end of the run had no
cks fall in the record. Edges within half a period of the end are now left out and the corner was
run again by `make powerup`. tt ran before that change, and its post script run again on its
record gave the same figures.

## Delay buffer jitter, an estimate from .noise

ngspice has no periodic noise analysis, so `make jitter` estimates the jitter of channel 1's delay
buffer at code 64 from `.noise` runs (`bench/jitter.sp` through
`signoff sim bench/datasheet.toml jitter --corner C --schematic`). It runs on the schematic array,
because it reads the buffer's own nodes, with the mirror and the sampler load. KLU stays off.

The sampling edge passes four stages: the input inverter (xg rises), the starved node (s falls),
the sense inverter (a rises) and the output NOR (cks falls). Each stage is held where its output
is at half the supply, and its own devices' noise at that output is taken from the per-device
output of `.noise`, leaving out the earlier stages, which are counted at their own outputs. The
mirror counts with the starved stage. A transient from the same operating point gives each stage's
delay and its slope at half the supply (read between 40% and 60%).

- Input, sense and output stages: the phase (input) or the starved node (sense and output) is
  held so the stage's output is at half the supply. The output noise voltage is integrated from
  f1 = 1 / (2 pi^2 T), where T is the stage's delay, to 1 THz, and divided by the slope.
  Above the node's pole this integral equals the variance that white current noise builds on
  the node over T.
- Starved stage: a held phase puts the reset PMOS and the source switch in saturation, which is
  not the state of the ramp. Held so, the starved stage read 0.08 ps at ss, -40 C against
  0.22 ps at tt, because the conducting reset loaded the node differently at each corner. The
  phase is therefore held low (switch on, reset off), and an ideal current source into s, which carries no current in the transient, holds s at half the supply in
  place of the node capacitance's displacement current. The noise voltage at s is referred back to
  a current through the node impedance from an AC run of that source, weighted by the ramp's
  window T^2 sinc^2(f T) with T the starved stage's delay, and the resulting charge is divided by
  the ramp current (the held current).

The four stage figures are summed rms. Noise slower than the stage windows enters only through
those windows, so slow wander of the bias (below about 100 MHz) is counted only as far as the
ramp window passes it.

`make jitter` (each corner `signoff sim bench/datasheet.toml jitter --corner C --schematic`), on
commit a34ca0b:

| Corner | Input | Starved (ramp current, delay) | Sense | Output | Estimate, rms sum |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.035 ps | 0.284 ps (386 uA, 328 ps) | 0.072 ps | 0.009 ps | 0.296 ps |
| ss, 1.6 V, 85 C | 0.049 ps | 0.303 ps (359 uA, 342 ps) | 0.092 ps | 0.015 ps | 0.321 ps |
| ss, 1.6 V, -40 C | 0.019 ps | 0.274 ps (364 uA, 319 ps) | 0.033 ps | 0.011 ps | 0.277 ps |
| ff, 1.98 V, -40 C | 0.028 ps | 0.270 ps (408 uA, 318 ps) | 0.058 ps | 0.012 ps | 0.278 ps |

The estimate meets the plan's 0.3 ps at three corners and misses it at ss, 85 C by 0.02 ps. The
first cut's buffer was estimated at 0.6 to 0.9 ps by another method. The starved stage carries nearly all of it, so a larger
ramp current (the sink at about 360 to 410 uA on a held node at half the supply) is the lever.
The output stage's figure depends on exactly where the chain is held (0.017 ps at tt with
0.2 uA sweep steps, 0.009 ps with 1 uA steps), which moves the sum by less than 0.001 ps. The
runs took 62 to 69 s of analysis at tt and ss, and 611 s at ff, -40 C, where every point of both
DC sweeps needed gmin stepping.

## Starving sink at a quarter width stops the channel

The mirror fault was first drawn on channel 2's starving sink, the mirror's output leg inside the
buffer, at a quarter of its width (7.5 um in place of 30 um), with the array drawn and extracted
again from the patched netlist. At 125 uA the starved node no longer reaches the sense inverter's
threshold within the 2 ns half period, so channel 2 stops sampling, and the cal bench's
characterisation stopped with "no crossing after 172 ns" (`signoff sim signoff/mudsit.toml cal
--corner tt_1v80_27c` on a patched clone of commit 3d21383). That fault would fail the row only by
a crash, not through the model's codes, so the planted fault stays on channel 2's filter leg.

## Residual skew at typical above the stretch figure

The stretch row (198th of 200 draws at tt, 1.8 V, at most 1.5 ps) read 1.54 ps in a run of
`signoff sim signoff/mudsit.toml model --corner tt_1v80_27c` on commit 32979bb and 1.55 ps in the
final CI run on commit 0026c2d. The worst draws combine channels whose replica offsets differ by 3
to 5 ps, which the calibration cannot see (design review T2). The row gates nothing and no change
was tried for it. Larger sampling switches, or a closer match of the replica's and the signal
sampler's hold loads, would narrow the replica offset.

## Model draws made independent

The model bench filled each of its 200 draws with four of the 16 channels that its four seeded
samples gave, picked with replacement, so the 198th draw read the tail of that pool and not of the
design. Each channel of each draw now takes its own d0, bit weights, replica offsets rho and
comparator offset from normal distributions fitted to the same 16 channels
(`bench/model_draws.py`, `Population`). Every sigma is raised to its 90% upper confidence bound
from the chi-square distribution (`tools/statistics.py`), a factor of 1.325 for 15 degrees of
freedom and 1.380 for d0, which is taken about each sample's own mean (12 degrees of freedom).
The bit weights and the three rho values keep their correlation through a fitted covariance. Each
channel also takes a sub-ADC hold load uniform over 0 to 2 fF, the datasheet's matching rule,
which moves its signal sampler later by 0.1 ps a femtofarad and so enters as an earlier rho.

Before any change to the samplers or the bias, `signoff sim signoff/mudsit.toml model --corner C
--at vdd=1.6` on commit 7123029 (the netlists of the last landing) gave the figures below. The
residual skew now misses 3 ps at both slow corners, and the replica offset, drawn at 1.5 to 2.4 ps
sigma, sets the worst draws.

| Corner at 1.6 V | Residual skew, 198th (ps) | Timing spur, 198th (dBc) | rho sigma, worst code (ps) | d0 sigma (ps) | Offset sigma (mV) | Draws still moving |
|---|---|---|---|---|---|---|
| tt, 27 C | 2.60 | -51.2 | 1.15 | 4.06 | 3.58 | 51 |
| ss, 85 C | 3.21 | -49.3 | 1.35 | 4.44 | 3.83 | 58 |
| ss, -40 C | 3.96 | -46.7 | 1.84 | 5.13 | 3.52 | 56 |
| ff, -40 C | 2.65 | -51.2 | 1.05 | 4.05 | 3.48 | 49 |

The sigmas are the samples' own; the draws use them times the bound factor. "Draws still moving"
counts draws in which some code still lay more than one step from its final value inside the
measured 2^20 frames, mostly dither of two steps about the final code. The runs took 895 to 1,245
CPU-s each with the other work of the machine beside them.

## Floorplan and route loads

The route loads in `netlist/mudsit.spice` come from the following floorplan, which no layout yet
holds. The drawn delay array (861 by 26 um) lies along the bottom with its ports at its left end.
The mirror bank (about 40 by 30 um) sits left of the array's left end, beside the `vbn` ports.
The sequencer (about 150 by 40 um) sits above the left end of the array, and the four sampler
pairs (about 60 by 45 um each) form a row above the sequencer, channel 1 to 4 from left to right.
Within a pair the signal sides lie on the left of one clock spine and the replica sides on the
right, with the dummy comparator input beside the signal outputs and the comparator just outside
the pair beside the replica outputs, each at the same distance. The input and reference pins lie on the top edge and
reach the four pairs on balanced trees.

Clock routes are metal 3, 0.3 um wide between grounded shields 1 um away, at 0.15 fF/um (3.7
aF/um of area, 82 aF/um of fringe and about 30 aF/um of sidewall a side from the kit's Magic
tables). Other routes are metal 2, 0.3 um wide with neighbours 0.6 um or more away, at
0.1 fF/um. The four `cks` routes are laid to one length, so their loads match.

| Net | Route | Length (um) | Layer | Capacitance (fF) |
|---|---|---|---|---|
| ck1..4 | clock pin to the array and the sequencer | 150 | metal 3 | 23 |
| cks1..4 | array to the pair and the sequencer, equal lengths | 200 | metal 3 | 30 |
| vbn1..4 | mirror to the array | 40 | metal 2 | 4 |
| holdp, holdn 1..4 | signal side to the dummy input and the sub-ADC pin | 45 | metal 2 | 4.5 |
| replicap, replican 1..4 | replica side to the comparator and its 128 fF load | 45 | metal 2 | 4.5 |
| cclk1..4 | sequencer to the comparator | 80 | metal 2 | 8 |
| b1_0 .. b4_6 | code latches to the array | 60 | metal 2 | 6 |
| inp, inn, refp, refn | pin to the four pairs | 300 | metal 3 | 45 |
| iref | pin to the mirror | 50 | metal 2 | 5 |
| code, late, dec, rst_n, clk_cal | logic to the sequencer or comparator | 160 | metal 2 | 16 |

The loads are capacitance only. The longest clock route, 200 um of metal 3 at 0.16 ohm/um, has
about 31 ohm, which with its 60 fF of load is a 2 ps delay common to the four channels, so it is
left out. The `channelroutes`, `inputroutes` and `logicroutes` subcircuits hold these loads, and
the sampler deck of `bench/characterise.py` and `bench/th.sp` use the same subcircuits as the top
netlist. The trim deck and the delay deck keep their own `cks` loads (two 3.7 um MIM units and
5 fF, about 65 fF), against about 45 fF on the pair's input, the sequencer's gate and the route.

## Replica sampled on its own edge

Each channel had two copies of `th`, one for the signal and one for the replica, and each made its
sampling edge through its own minimum inverters. Only the replica drove a comparator input. The
loop equalises the replica instants, so the replica's offset from its signal sampler went
straight into the residual skew. In the sampler deck the replica sampled 2.1 to 3.1 ps before its
signal sampler on average, with a spread of 0.8 to 1.8 ps sigma (table in the next section).

`th` is now the channel's sampler pair, `th vdd vss trk inp inn refp refn holdp holdn repp repn`.
One local clock drives the signal and the replica sides, each side unchanged, so the replica ends
tracking on the signal's own edge, and the gate is still pulled down before the bottom plate is
grounded on both. The pair holds `compinput` on its signal hold nodes, the comparator's tail,
input pair and input-node resets with the clock tied to vss, so the two hold loads are equal by
construction and the dummy never fires. The dummy sits in `netlist/th.spice` and not in
`netlist/comp.spice`, because signoff writes into a bench's netlist only the subcircuits that a
listed cell uses from its own file; a first cut with the dummy in `comp.spice` stopped the th
bench with "unknown subckt: compinput".

## Sampling-edge mismatch between the sides of a pair

With one local clock the replica offset comes from the devices of each side alone. The first cut
(the former inverters at twice their widths, 4 um gate pull-downs) read 0.49 ps sigma at tt, 1.6 V
(16 channels). The cks edge is slow (about 80 ps from 80% to 20% of the supply at ss, -40 C), and
in a sampler-deck run with one inverter and 8 um pull-downs the gates began to fall only when trkb
had reached about 1 V, 100 ps after the cks crossing, so the pull-downs (`Xgoff`) started on a slow
ramp. A nominal run of one pair at ss, -40 C with the squared edge described below and a 10 mV shift
in series with each gate in turn showed where the instant moves. The pull-down's threshold moved it
by 65 fs/mV and the sampling switch's by 58 fs/mV, mostly through its on-resistance, which sets the
tracking delay with the 128 fF load. A 1% larger hold load moved it by 0.24 ps and a 1% larger
bootstrap capacitor by 0.13 ps. Every other device of the side moved it by less than 9 fs/mV.

Each attempt was judged on one pair at ss, -40 C, 1.6 V with the kit's mismatch, 16 seeds, the
clock from a 120 ps edge and a 1 mV/ps differential ramp, at reltol 1e-5 and a 1 ps step.

| Attempt | rho sigma (ps) |
|---|---|
| one inverter to trkb, 4 um gate pull-downs | 0.66 |
| as above, switch 20 um and bootstrap capacitor 400 fF | 0.67 |
| two inverters square the cks edge before trkb, 8 um gate pull-downs | 0.46 |
| as above without the comparator and its dummy | 0.47 |
| as above, switch 20 um and bootstrap capacitor 400 fF (200 fF on the replica sides) | 0.49 |
| as above with 16 um gate pull-downs and a clock chain twice as wide | 0.58 |

With 16 samples a sigma is known to about 20%, so only the squared edge stands out, and on the
sampler deck at tt, 1.6 V it read 0.51 ps against 0.49 ps for the first cut, so the gain seen on
one pair at ss, -40 C did not show there. The larger switch and the wider pull-downs gave nothing
that the sample can show, and the comparator's input adds nothing. The squared edge with 8 um pull-downs was kept. Its two inverters delay the sampling
instant by about 95 ps at ss, -40 C, which the trim and the loop absorb. Tracking starts later
by the same amount, because the rising edge passes the same inverters, so the margin between a
channel's instant and the tracking start of the channel two slots on, which the array takes from
this channel's `cks`, stays as it was.

## Sampler deck moved its input during a channel's last sample

Each block of the sampler deck shifts the steep input so that a crossing lands near the expected
instant. The shift ramped 0.2 ns after ck1 rose in the block's first cycle. With the pair's 95 ps
later instant, channel 2's last sample of the old block fell on the ramp, and channels 3 and 4 took
theirs after it, off the crossing by the code's delay. Consecutive cycles of one
channel then read rho 0.9 to 2 ps apart and signal instants up to 15 ps apart (ss, -40 C, seed 2).
The ramp now comes 2.55 ns after ck1 rises, after every channel's last sample of the old block
(2.35 ns at the latest, channel 4 at ss, -40 C and code 127) and before the first of the new one
(2.88 ns at the earliest). The two cycles of a block then agree within 0.07 ps at ss, -40 C
(seeds 1 to 3).

## Replica offset of the pair

The replica offset rho is read by `characterise.characterise_samplers` at codes 0, 64 and 127 on
seeds 1 to 4 (16 channels a corner), each corner's deck at the supply given, through a driver that
sets the SIGNOFF_* variables as signoff does for a command bench. "Before" is commit 7505b1a with
its own sampler deck. "After" is commit 7840aaa. Each figure is the mean and sigma over the
channels at code 64, with the range of the sigma over codes 0, 64 and 127 in brackets.

| Corner | Supply | Before, mean (ps) | Before, sigma (ps) | After, mean (ps) | After, sigma (ps) |
|---|---|---|---|---|---|
| tt, 27 C | 1.8 V | -2.35 | 0.80 (0.75 to 0.92) | 0.06 | 0.42 (0.40 to 0.42) |
| tt, 27 C | 1.6 V | -2.76 | 1.11 (1.11 to 1.16) | 0.17 | 0.51 (0.51 to 0.52) |
| ss, 85 C | 1.6 V | -3.09 | 1.32 (1.30 to 1.39) | 0.19 | 0.60 (0.59 to 0.60) |
| ss, -40 C | 1.6 V | -2.55 | 1.77 (1.73 to 1.85) | 0.07 | 0.70 (0.69 to 0.70) |
| ff, -40 C | 1.6 V | -2.16 | 1.01 (0.93 to 1.06) | 0.05 | 0.45 (0.44 to 0.50) |

The sigma meets the project's 0.6 ps at tt and ff. It misses it at ss, -40 C (0.70 ps) and lies on
it at ss, 85 C (0.601 ps at code 0, 0.598 ps at code 64). The ss, -40 C row was read on a copy of
commit 8904e34, whose `th` is that of commit 7840aaa, with seeds 1 to 4. Seeds 1 to 3 alone read 0.77 ps,
and their twelve offsets repeat the earlier reading to the printed 0.001 ps. A run of seed 2 at ss,
-40 C with a 2 ps step, reltol 1e-5 and no device bypass (322 s of analysis) read the same four
offsets within 0.02 ps, so the figure is the circuit's and not the simulator's. At tt and ff, code
127 reads up to 1.2 ps away from codes 0 and 64 on some channels, and at ss, 85 C code 0 reads up to
1.1 ps away from codes 64 and 127, each in both cycles of its block. At ss, -40 C the three codes
agree within 0.07 ps. The cause of the code dependence was not found.

## Image spur at the slow corners after the pair

With the pair, the th bench's image spur with codes 0, 64, 0, 127 reads -30.1 dBc at ss, -40 C and
-34.8 dBc at ss, 85 C after the skew is taken out, against -53.6 dBc for commit 7505b1a at ss,
-40 C (`signoff sim signoff/mudsit.toml th --corner C`). At tt it reads -54.4 dBc. The spur stays
with one inverter in place of the squaring pair (-27.2 dBc), then also without the dummy input
(-27.6 dBc), and then also with the reference tone replaced by its common mode (-27.6 dBc), all
at ss, -40 C on scratch copies. In the run with one inverter, channel 1 (code 0) held a sine 10%
smaller than channels 2 and 4 and channel 3 (code 0) one 2.5% smaller, where the four samplers
of commit 7505b1a agree within 0.5%. So the error comes from the pair itself, its shared clock or
the route loads, and hits the early channels. It was not traced further. The SFDR row is met at
every corner.

Three changes to the tracking start, and the dummy input left out, were tried on scratch copies at
ss, -40 C (`signoff sim signoff/mudsit.toml th --corner ss_1v60_m40c`), each with the replica sides
on a quiet input and without comparators as in commit 8904e34. The first column
of amplitudes is run 1 (all codes 64), the second is channel 3 in run 2 (code 0 after code 64).
"Earlier" takes `Xpstart` and a second PMOS in series with `Xpoff` onto `trk` itself, so tracking
starts two gates sooner and the sampling edge still follows `trklocal`. "Later" puts a second NMOS
in series with `Xpstart`, gated by `trkd`, so the top plate reaches the gate only after `trkb` has
turned the gate pull-down off. The first four rows ran run 1 over 228 ns with 24 cycles skipped,
the last two over 148 ns with 4 cycles skipped and the samples moved along their own edges.

| Tracking start | SFDR (dBc) | Image spur (dBc) | Held amplitude, run 1 (mV) | Channel 3, run 2 (mV) |
|---|---|---|---|---|
| `trklocal`, as built | 67.88 | -30.07 | 340 to 344 | 322 |
| earlier, on `trk` | 54.97 | -37.17 | 328 to 330 | 349 |
| later, behind `trkd` | 58.95 | -34.77 | 325 to 332 | 352 |
| later, `trkd` driver twice as wide | 53.58 | -38.51 | 322 to 323 | 348 |
| `trklocal`, as built | 65.52 | -30.07 | 340 to 344 | 322 |
| `trklocal`, no dummy comparator input | 65.61 | -30.25 | 341 to 344 | 322 |

Commit 7505b1a held 350 to 352 mV on every channel in both runs at ss, -40 C. Moving the tracking
start either way shrinks the sine on all four channels in run 1 and worsens the third harmonic,
while it moves the image spur by at most 8 dB, so the tracking start is not the cause by itself and
`trklocal` was kept. The dummy comparator input changes nothing. Every channel holds a sine 2 to 3%
small at code 64 with the pair, where it held none before, and this loss has not been traced.

## Bench results of the pair

The th bench (`signoff sim signoff/mudsit.toml th --corner C`) on commit 7840aaa's netlists, with
the replica sides on a 230 MHz reference tone and loaded by their comparators, gave the following.
The planted fault `bootstrap_cap_tenth`, applied to a scratch copy of the same commit, read
25.93 dBc of SFDR at tt, 1.8 V, 27 C (248 s), so it still fails the SFDR row.

| Corner | SFDR (dBc) | Image spur, codes 0, 64, 0, 127 (dBc) | Analysis CPU (s) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 74.18 | -54.39 | 373 |
| ss, 1.6 V, 85 C | 77.28 | -34.79 | 268 |
| ss, 1.6 V, -40 C | 68.34 | -30.07 | 333 |
| ff, 1.98 V, -40 C | 54.13 | -55.45 | 367 |

The SFDR row holds at every corner, but the worst channel at ff fell from 72.2 dBc in the last CI
run to 54.13 dBc, and the bench costs 3.5 times its former 89 to 105 s, with twice the sampler
sides and the four comparators in the deck. Neither was looked into. The power bench
(`signoff sim signoff/mudsit.toml power --corner tt_1v80_27c`) read 3.95 mW (3.79 mW analog,
0.16 mW logic, 737 s), against 3.46 mW in the last CI run, with the route loads and the pairs'
wider clock drivers.

## Hold-load sensitivity read with the wrong sign

The model bench's first hold-load run (`signoff sim signoff/mudsit.toml model --corner
ss_1v60_m40c --at vdd=1.6` on commit 663120d) stopped with "hold load slope -0.107 ps/fF is not a
sampler's". The code took more load to make the signal sampler later. It makes it earlier: while
tracking, the hold node lags the input by the switch's on-resistance times the load, so the value
held at the sampling edge is the input's of about 0.1 ps a femtofarad before. The slope now reads
the channels' rho the other way round, and a test holds the sign.

## Cascoded mirror bank

The bias mirror is now a cascoded reference and one cascoded leg per delay buffer
(`netlist/mirror.spice`). iref (20 uA) enters a wide-swing NMOS reference, xnr0 under its cascode
xnc0, and a 14 kOhm resistor between the cascode gate and the diode gate leaves each bottom device
about 0.1 V over VDSAT. Its half copy, also cascoded, pulls 10 uA from a PMOS reference built the
same way, with a 25 kOhm resistor that sets the PMOS cascode gate 0.25 V below the source gate.
Each buffer has its own leg of four PMOS units (source and cascode, 40 uA) into its own NMOS diode
of 136 um2, with a copy of the sink's source switch (four minimum-length devices in series) under
it, so no node carrying a diode's gate is shared between channels and each `vbn` is that diode's
gate. The mirror has no capacitor on `vbn`. Every device has its junction areas, as have the
fingered devices of `netlist/dlyarray.spice`.

| Device | Size (W/L um, fingers) | Current | Role |
|---|---|---|---|
| xnr0, xnc0 | 32/4 nf 4, 16/2 nf 4 | 20 uA | NMOS reference and its cascode |
| xnr1, xnc1 | 16/4 nf 2, 8/2 nf 2 | 10 uA | copy into the PMOS reference |
| xpr0, xpc0 | 16/2 nf 2, 32/1 nf 4 (low threshold) | 10 uA | PMOS reference unit and cascode |
| xp1..4, xpc1..4 | 64/2 nf 8, 128/1 nf 16 (low threshold) | 40 uA each | one leg per buffer, four units |
| xnd1..4 | 17/8 nf 2 | 40 uA each | the leg's diode, gate is `vbn` |
| xns1a..4d | 2.6/0.15, four in series | 40 uA each | copy of the sink switch |
| xrn, xrp | high-resistance poly, 0.35 by 13 and 0.35 by 24 | 20 and 10 uA | cascode gate offsets |

### DC figures

A DC deck of the mirror with four sinks behind their switches (the sink and switch of
`dlyarray`, drain held by a source, iref 20 uA with the trim deck's 10 MOhm source resistance) was
run with ngspice on the kit's corner models and signoff's `.spiceinit`, outside signoff, with the
netlist of this section.

| Corner | Sink current, drain 0.3 to 1.8 V | Sink at 0.9 V, supply 1.6 V and 1.98 V | Change |
|---|---|---|---|
| tt, 27 C | 392 to 460 uA (1.8 V) | 443.6, 444.0 uA | +0.09% |
| ss, -40 C | 387 to 437 uA (1.6 V) | 421.9, 420.3 uA | -0.38% |
| ss, 85 C | 369 to 461 uA (1.6 V) | 446.1, 446.8 uA | +0.16% |
| ff, -40 C | 396 to 449 uA (1.98 V) | 432.1, 432.1 uA | +0.00% |

The bench's 10 MOhm iref source resistance adds 0.19% to each change. The sink's own drain
dependence stays, about 3% per volt above 0.6 V at tt, because the sink in `dlyarray` has no
cascode. The 500 uA once written beside the sink is replaced by these figures.

Matching was read from 16 mismatch copies of the mirror and its four sinks in one deck, where
each instance draws its own sample, with the sinks' drains at 0.9 V. The channel-to-channel sigma
about each copy's own mean is 0.94% at ss, 1.6 V, -40 C and 0.74% at tt, 1.6 V, the sinks' own
mismatch (about 0.35%) included.

The mirror deck draws 190.9 uA from the supply at tt, 1.8 V with iref, 0.34 mW (0.31 mW without
iref's 20 uA), against 130 uA for the old bank. The sinks' current is not in this
figure. The whole IP's 3.46 mW at tt rises by about 0.11 mW.

The headroom at ss, 1.6 V, -40 C, on channel 1 with its sink's drain at 0.9 V, is as follows.

| Device | VDS | VDSAT | Margin |
|---|---|---|---|
| xp1, leg source | 0.315 V | 0.172 V | 0.143 V |
| xpc1, leg cascode | 0.294 V | 0.089 V | 0.205 V |
| xpr0, reference source | 0.319 V | 0.172 V | 0.147 V |
| xpc0, reference cascode | 0.552 V | 0.087 V | 0.466 V |
| xnd1, leg diode | 0.941 V | 0.271 V | 0.670 V |
| xnr0, NMOS reference | 0.226 V | 0.109 V | 0.118 V |
| xnc0, its cascode | 0.498 V | 0.111 V | 0.387 V |
| xnr1, half copy | 0.224 V | 0.109 V | 0.116 V |
| xnc1, its cascode | 0.238 V | 0.112 V | 0.125 V |
| xnst, sink (in `dlyarray`) | 0.855 V | 0.221 V | 0.634 V |
| xnsw, sink switch | 0.036 V | triode, as a switch | |

The switch copies xns1a to xns1d sit in triode as the switch does. The smallest margins at the
other corners are 0.07 V for xnr0 and xnr1 at tt and ff, 0.08 V for the leg cascode xpc1 at
ss, 85 C and 0.10 V for the leg source xp1 at ff. The sink stays in saturation while the starved
node is above about 0.26 V, which covers the timed part of its ramp down to the sense inverter's
threshold.

### Settling of the bias

Each `vbn` settles with its leg's time constant, the diode's gate and the sink's and kick gate's
capacitance over the diode's transconductance. It was read from the trim deck's first eight
cycles, where code 0 is held from the operating point. The delay approaches its settled value by
a constant ratio each 4 ns cycle.

| Corner | Code-0 delay, cycle 0 less cycle 7 | Ratio a cycle | Time constant |
|---|---|---|---|
| tt, 1.8 V, 27 C | -5.6 ps | 0.44 | 4.9 ns |
| ss, 1.6 V, 85 C | -5.8 ps | 0.51 | 6.0 ns |
| ss, 1.6 V, -40 C | -3.2 ps | 0.38 | 4.2 ns |
| ff, 1.98 V, -40 C | -4.5 ps | 0.36 | 3.9 ns |

Channel 1 of the runs in the trim table below (`signoff sim signoff/mudsit.toml trim --corner C
--samples 0`), code 0 held from the operating point for cycles 0 to 7.

So the bias recovers from the operating point, and from the sink switch's kick, to within 4% in
20 ns at every corner (3.3 time constants at ss, 85 C) and to 0.02 ps of a 6 ps start within
35 ns. With the old shared diode a delay at cycle 10 read 1.2 ps low at tt and the
characterisation decks read from cycle 40. With this bank they can read from cycle 10
(`START_CYCLE = 10`, 40 ns), where the extrapolated code-0 error is below 0.01 ps at every corner.
A code change moves only its own channel's bias now, with the same time constant. The trim deck
now starts counting in cycle 7, where the code-0 error is 0.06 ps at ss, 85 C and below 0.02 ps
elsewhere. The figures are read on channels 1 and 2, because the bits of channels 1 and 2 move
while channels 3 and 4 sample in the seventh cycle (see the coupling below).

### Capacitor on vbn tried and removed

The first cut kept a MIM capacitor on each `vbn`, as the old filter had. It slowed the bias, since
the diode's 128 um2 gate already gives about 1 pF and the diode's transconductance at 40 uA is
about 0.19 mS. At tt, 1.8 V (trim deck, code 0 held for ten cycles from the operating point):

| Capacitor on vbn | Time constant | vbn ripple, peak to peak | Code-0 delay | Range down / up | Code-64 supply slope |
|---|---|---|---|---|---|
| 2 pF | 16 ns | 25 mV | 764 ps | 63.9 / 62.7 ps | -93 ps/V |
| 1 pF | 10.7 ns | 43 mV | 746 ps | 61.5 / 60.7 ps | -101 ps/V |
| 0.5 pF | 7.8 ns | not saved | 728 ps | 59.3 / 58.7 ps | -110 ps/V |
| none | 4.8 ns | 128 mV | 676 ps | 53.3 / 53.2 ps | -135 ps/V |

The supply slopes of this table came from the first post script, which compared the counting
run's code 64 with a short run at the second supply, and the mirror had its first switch copy
(1 um) and a 16 um diode.

Only the bank without a capacitor recovers within 20 ns, so it has none. The kick on `vbn` then
swings about 128 mV peak to peak each period, the sink's current is higher on average during the
ramp, the delay is shorter and the trim range smaller (45.8 ps at ss, 85 C), and the delay
follows the supply more steeply. The supply slope is common to the four channels and moves no
spacing.

### Hand runs without signoff's ngspice settings

Decks run by hand with ngspice, without the `.spiceinit` that signoff writes into its run folders
(`ngbehavior=hsa` among others), read differently from signoff's runs of the same deck. Code 64
held from the operating point at tt, 1.8 V read channel 1's delay as 723.7 ps by hand and 729.4 ps
in signoff's run folder of `signoff sim signoff/mudsit.toml trim --corner tt_1v80_27c --samples 0`,
and the mirror's DC deck gave a sink current 2.3% higher by hand at tt. The mirror was first sized
by hand runs, with one 1 by 0.15 um switch copy and a 0.76 to 0.94% channel sigma. With signoff's
settings that bank moved the sink by 1.0 to 1.5% over 1.6 to 1.98 V, and a narrower copy (0.8 um)
that fixed the supply slope gave a channel sigma of 1.52% at ss, 1.6 V, -40 C, of which 1.49% came
from the spread of `vbn`. A 16-copy trial that grew one part at a time showed that the switch copy
set most of it (1.01% with that copy at 16 times the area, 1.25% with the PMOS sources at four
times, 1.53% with the diode at four times). The copy is now four minimum-length devices of 2.6 um
in series, which keeps the switch's short-channel behaviour, and its width sets a flat supply
slope. Every DC figure above comes from the DC deck run with signoff's `.spiceinit`.

### Channel 3's last step is not the shared diode

Channel 3's last step read 1.67 ps at tt with the old bank, and 1.26 to 1.67 ps with the versions
of the new one, whose channels share no diode (1.26 ps in the final run, channel 4's 1.05 ps,
against at most 0.95 ps for any other step). The same deck on the schematic array
(`signoff sim signoff/mudsit.toml trim --corner tt_1v80_27c --samples 0 --schematic`) read 1.03 ps
for that step and 1.04 ps at most for any step, with a 1 pF capacitor on each `vbn` at the time.
The disturbance therefore comes from the drawn array's wiring capacitance, where channels 1 and 2
wrap from code 127 to 0, all seven plates at once, while channel 3 samples. It is left as it is. Real codes saturate and never wrap, but a large code
change on a neighbour while a channel samples moves that channel by a fraction of a picosecond.

### Trim rows with the new bank

`signoff sim signoff/mudsit.toml trim --corner C --samples 0 -j 1` on the extracted array, with
the mirror, deck and post script of this section. The CPU column is the analysis time of the three
transients, on a machine shared with other runs (load average 4 to 10 on 8 cores), where the old
deck and bank took 123 s at tt against 85 to 99 s in CI. The runs hold 46,529 timepoints at tt
against 43,929 for the old deck, 5.9% more.

| Corner | Largest step | Smallest step | Range down / up | Code-64 supply slope | CPU |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.26 ps | 0.65 ps | 51.5 / 51.3 ps | -129 ps/V (1.8 to 1.9 V) | 129 s |
| ss, 1.6 V, 85 C | 1.20 ps | 0.56 ps | 46.2 / 45.8 ps | -293 ps/V (1.6 to 1.7 V) | 134 s |
| ss, 1.6 V, -40 C | 1.34 ps | 0.65 ps | 53.1 / 52.9 ps | -384 ps/V (1.6 to 1.7 V) | 119 s |
| ff, 1.98 V, -40 C | 1.30 ps | 0.70 ps | 56.2 / 56.0 ps | -99 ps/V (1.98 to 1.88 V) | 131 s |

Every row is met. The CPU of the three transients is above the 85 to 99 s of the old deck in CI.
Scaled by the 5.9% more timepoints it would come near 90 to 105 s on an idle machine, above the
95 s aimed at, and no run on an idle machine was made. The steps are smaller and the ranges about
20 ps shorter than with the old bank (70.8 / 69.3 ps at tt), because the sink's current is higher
on average with the larger kick. The smallest range, 45.8 ps at ss, 85 C, leaves 5.8 ps over the
40 ps limit. The largest step of channels 3 and 4 is still their last one (see the coupling
above).

Two mismatch samples at each of two corners (`signoff sim signoff/mudsit.toml trim --corner C
--samples 2 -j 1`, seeds of signoff's default draw) met every mismatch row.

| Corner | Largest step | Smallest step | Range down / up, least | Code-64 spread | CPU |
|---|---|---|---|---|---|
| ss, 1.6 V, 85 C | 1.20 ps | 0.51 ps | 45.5 / 45.3 ps | 3.8 to 8.9 ps | 128 to 134 s |
| ff, 1.98 V, -40 C | 1.38 ps | 0.66 ps | 55.2 / 54.8 ps | 3.8 to 9.1 ps | 137 to 140 s |

The locked rows draw ten samples at each of four corners, and those runs were not made here.

### Planted fault on a leg's diode

The planted mirror fault (`tests/faults/mirror_leg_quarter.patch`) now draws channel 2's diode at
a quarter of its width, 4.25 um in place of 17 um. Its sink then carries 1.44 mA in place of
0.44 mA (DC deck, drain at 0.9 V, tt, 1.8 V), and in the trim deck at tt, 1.8 V (`signoff sim signoff/mudsit.toml trim
--corner tt_1v80_27c --samples 0` on a patched copy of the worktree) channel 2's code-64 delay
moved by -289 ps, from 719 ps to 430 ps, with 37.5 ps of trim range left against 103 ps on the
other channels. The other channels moved by less than 1 ps, as separate legs should.

`signoff sim signoff/mudsit.toml cal --corner tt_1v80_27c --samples 0` on the patched copy failed
the row by its figure, a phase-spacing error of 259.2 ps against at most 5 ps, with the model's
codes at 1, 127, 1, 38 (first skew set) and 1, 127, 1, 34 (second), 228 s of CPU. The same bench
on the unpatched bank met the row with 2.76 ps at tt, 1.8 V (254 s of CPU) and 2.20 ps at ss,
1.6 V, 85 C (242 s), against 2.99 and 2.83 ps with the old bank in the README.

The earlier fault on the old filter capacitor has no counterpart, since the bank has no filter.
A leg's PMOS at a quarter width would starve the channel instead, much as the sink at a quarter
width did (see "Starving sink at a quarter width stops the channel"), and such a channel stops
sampling and fails the row only by a crash.

### Power-up and jitter decks

Both decks run with the new bank. `make powerup` at tt alone (`signoff sim bench/datasheet.toml
powerup --corner tt_1v80_27c`, 688 s of CPU) gave a settling time of 536 ns to within 1 ps on the
worst channel (533 to 536 ns on the four), against 2,108 ns with the old bank, and final code-64
delays of 716.5, 719.1, 720.4 and 717.7 ps. Each of the two PMOS gate nodes now carries about
540 um2 of gate, against 2,800 um2 on the old bank's one. The other three corners were not run.

`make jitter` at tt alone (`signoff sim bench/datasheet.toml jitter --corner tt_1v80_27c
--schematic`) estimated 0.335 ps rms, against 0.296 ps with the old bank, of which the starved
stage is 0.328 ps (443.7 uA ramp current, 268.5 ps delay) against 0.284 ps. The mirror's noise now
reaches each channel through its own leg, with no filter capacitor. Every point of the deck's DC
sweeps needed gmin stepping, as at ff, -40 C before, and the run took 462 s of analysis against
62 s. The other three corners were not run.

### Interpolation check fails with the new bank

`make test` fails `tests/test_crossing.py::test_crossing_at_the_bench_step_matches_a_1ps_run`.
One buffer at code 64 with the trim deck's 15 ps largest step reads its sampling edges 0.30, 0.32
and 0.27 ps away from a 1 ps run, against at most 0.3 ps. With the old bank it passed. The kick on
`vbn` is faster and larger without the filter capacitor, and the 15 ps step follows it less
closely. A 0.2 pF capacitor on each `vbn` did not bring it under 0.3 ps. The test stays failing
until the deck's step or the bank changes. The test reads whole delays, and the steps of the
trim deck were not checked against a 1 ps run with the new bank.

With bits 5 and 6 at 33 and 66 units (see "Smallest trim step under mismatch at the carries") the
same test reads 0.256 ps at most and passes, so it is no longer a listed miss.

## Top bench over its CPU share

The four top runs took 2,555 to 3,621 CPU-s each in the final CI run, against 900 CPU-s a corner.
Profiled at tt on commit 7505b1a (`signoff sim signoff/mudsit.toml top --corner tt_1v80_27c`,
stopped after its confirming run, CPU time of each ngspice process), the search's two-code run of
138 ns at a 20 ps step took 351 CPU-s and its confirming run of 102 ns at a 10 ps step and
reltol 1e-4 took 549 CPU-s. Each spacing run after it has the confirming run's length and
settings, and the decision run of 615 ns with the logic runs beside them. The bench took 4 or 5
whole-circuit runs, and 350 of the 615 ns of the search's runs were spent waiting for the
pins' codes to be latched and the bias to settle.

The bench now predicts the codes from the array alone. An eight-code delay deck of the mirror and
the delay array (`characterise.delay_deck`, 262 ns) gives each channel's bit weights, their
superposed delay at every code gives the codes that cancel the bench skews with the mean code held
within 2 of 64, and the array's delay at those codes sets the signal's phase. One whole-circuit
spacing run at those codes follows. Its residuals less the array's delays give each channel's
whole-circuit offset, and when that run errs by more than 2.5 ps, or sampled more than 30 ps from
the signal's zero crossing, a second run takes the codes that the offsets predict and the better of
the two stands. The spacing runs read from 52 ns to 76 ns in place of 80 ns to 102 ns. At tt the
spacings moved by under 0.3 ps after the first capture at 44 ns, and a run whose spacings in the
two halves of its window differ by more than 0.5 ps is run again and read from 80 ns to 102 ns.
The fixed delay table and mean trim step of each corner are gone.

The first tt run used a rule that let the mean code drift to 75 for a lucky rounding of the
array's prediction (codes 54, 97, 64, 85), and corrected at 2.0 ps. The rule now keeps the mean
code within 2 of 64, and at tt it gives 43, 86, 53, 74 from the same curves.

| Corner | Commit | Codes, first run | Error, first run | Codes, second run | Error, second run | Glitch | Decision errors |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | ca03feb | 54 97 64 85 | 2.016 ps | 55 98 64 87 | 0.218 ps | 0.266 ps | 0 |
| ff, 1.98 V, -40 C | 241b0bb | 45 88 56 75 | 2.710 ps | 42 85 52 73 | 0.384 ps | 0.174 ps | 0 |
| ss, 1.6 V, -40 C | 61d9197 | 44 84 53 74 | 1.273 ps | none | | 1.002 ps | 0 |

| Corner | Commit | Array deck | First spacing run | Second spacing run | Decision run | cpu_s |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | ca03feb | 41 | 368 | 402 | 1,629 | 2,441 |
| ff, 1.98 V, -40 C | 241b0bb | 46 | 379 | 368 | 1,722 | 2,514 |
| ss, 1.6 V, -40 C | 61d9197 | 44 | 310 | none | 1,465 | 1,819 |

Each row is one `signoff sim signoff/mudsit.toml top --corner C` run, with the bench's own CPU
seconds of each ngspice run. Both corners took a second spacing run, which came within 0.4 ps.
The spacings in the two halves of each window differed by 0.09 to 0.24 ps. The whole-circuit
offsets against the array, about their mean, were 0.00, 0.25, 0.95 and -1.20 ps at tt and 0.23,
-0.30, 1.13 and -1.06 ps at ff, -40 C, so the first codes now allow for 0.1, 0.0, 1.0 and -1.1 ps
(commit 61d9197). From the ff curves that gives 42, 85, 52, 73, the codes of its second run.
At ss, 1.6 V, -40 C with the bench of commit 61d9197 the first run at 44, 84, 53, 74 erred by 1.27
ps (spacings 1000.68, 1000.98, 998.73 and 999.62 ps), sampled 18 ps from the crossing and took no
second run, with the offsets at -0.24, 0.19, 1.59 and -1.54 ps. Its array deck took 42 CPU-s and
its spacing run 310 CPU-s.

At tt the search's share fell from about 1,450 CPU-s (the two runs measured above and one
spacing run at the confirming run's cost, more with a second spacing run) to 811. The decision run now sets two thirds or more of the bench's CPU time, 1,465 to 1,722 CPU-s, and
the 900 CPU-s target is not met at any of the three corners run. ss, 1.6 V, 85 C was not run. The logic's fixed block schedule puts the 1 to 2
block boundary about 590 ns after reset, so the run cannot end sooner without a change to the
logic, and it keeps its 20 ps step (below).

## Decision run at a larger step stopped on time reversal

A decision run at a 50 ps largest step at tt stopped with "time reversal in Icarus Shim VPI"
three times between 380 and 445 ns, where the override toggles, after 1,070 CPU-s. That run and an
80 ns piece of the decision deck profiled beside it (5,046 timepoints in 80 ns, 4.2 Newton
iterations a timepoint, 71% of the analysis in device evaluation, 219 CPU-s) ran outside signoff,
without the kit's `ngbehavior=hsa`, where the array's delay at code 64 read 806 ps in place of
889 ps, so their figures are not the bench's. The piece took the same CPU time at reltol 3e-3 and
trtol 20 as at the bench's settings. The decision run keeps its 20 ps step.

## Model against transistors missed at ff on the cascoded bank

With the cascoded bank the model bench's `model_fit` figure read 1.656 ps at ff, -40 C against its
1.5 ps limit (`signoff sim signoff/mudsit.toml model_fit --corner ff_1v98_m40c` on commit 4403179),
worst on channel 1 at code 127. Without a capacitor on `vbn` the delay bends a little with the
bank's capacitance, so the single-bit weights that odd channels read at code 0 summed 1.66 ps short
of their measured span, and those that even channels read at code 127 summed long. The weight
deck now also runs code 127 (code 0 on the even channels), and each channel's weights are scaled to
its measured span from code 0 to code 127, which leaves the worst error at mid-range. On commit
365a117 the same bench read 0.455 ps (tt), 0.636 ps (ss, 85 C), 0.460 ps (ss, -40 C) and 0.876 ps
(ff, -40 C), each one run a corner, with the deck three cycles longer.

## Cost of the th bench

The th bench took 268 to 373 s of analysis a corner with the pairs, against 89 to 105 s with the
former separate samplers. Three changes bring it down without touching what it shows, the signal
samplers' SFDR and image spur with their own clock load and the replica sides on the shared clock.

| Change | Reason it keeps the figures |
|---|---|
| Comparators on the replica nodes left out | At rest they only load the replica hold nodes. |
| Replica inputs on a 0.8 V source through 50 ohm in place of the tone | The replica's kicks land on its own source, as on the chip. |
| SFDR run over 148 ns with 4 cycles skipped, in place of 228 ns with 24 | The post moves each sample along its own cks edge, as it did for the image run. |

The first two changes left the image spur at ss, -40 C at -30.07 dBc and moved the SFDR from
68.34 to 67.88 dBc, with the analysis time at 192 s against 333 s (scratch copy of commit 7840aaa
with the new deck). The third moved the SFDR to 65.52 dBc and the analysis time to 174 s on a like
copy. The post's test `test_drifting_edges_leave_sfdr` gives each channel an edge that settles by 10
to 40 ps over the record and a third harmonic at -60 dBc. The post reads 60.0 dBc, and 45.7 dBc
with the move left out.

## Bench results of the pair on the cheaper bench

The th bench of commit 8904e34 (`signoff sim signoff/mudsit.toml th --corner C`, on the worktree
at that commit, the ss, 85 C run with `--out build/signoff/mudsit.sim.th85`) gave the following.

| Corner | SFDR (dBc) | Image spur, codes 0, 64, 0, 127 (dBc) | Analysis CPU (s) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 70.87 | -54.79 | 133.8 |
| ss, 1.6 V, 85 C | 67.99 | -34.79 | 129.0 |
| ss, 1.6 V, -40 C | 65.52 | -30.07 | 153.3 |
| ff, 1.98 V, -40 C | 49.56 | -55.55 | 247.1 |

The planted fault `bootstrap_cap_tenth` applies cleanly to a scratch copy of commit 8904e34 and
reads 20.16 dBc of SFDR at tt, 1.8 V, 27 C (129 s), so it still fails the SFDR row. The ff corner
stays the dearest, with 10,721 time points in its SFDR run against the 7,400 that
the 20 ps step alone gives over 148 ns, and it remains above the 150 s aimed at. The SFDR row
holds at every corner. The image spur at the slow corners is as it was and stays open.

## Replica offset at ss, -40 C

Read as in "Replica offset of the pair" at ss, -40 C, 1.6 V on seeds 1 to 4 (16 channels), with
codes 0, 64 and 127.

| Netlist | Mean at code 64 (ps) | Sigma at codes 0, 64, 127 (ps) |
|---|---|---|
| `th` of commit 8904e34 | 0.070 | 0.703, 0.698, 0.694 |
| as above, `trklocal` and `trkb` drivers twice as wide | -0.070 | 0.877, 0.865, 0.865 |

The wider drivers square the pull-down edge further, the remedy that the sensitivity run above
points to for the pull-down thresholds, but the sigma grew and the signal sampler's delay after its
cks edge grew by about 22 ps at code 64, so they were not kept. The sigma stays over 0.6 ps at
ss, -40 C.

## Worst-channel SFDR at ff, -40 C

The worst channel's SFDR at ff, -40 C fell from 72.2 dBc in the last CI run to 54.13 dBc with the
pair, and reads 49.56 dBc on the bench of commit 8904e34. The drop is the simulator's and not the
sampler's. On that run channel 4's held samples differ from a fitted sine by a sawtooth of about
3 mV peak to peak, ramps of about 0.4 mV a sample broken by steps of 2 mV wherever the held
differential crosses about 0.2 V, and its third harmonic reads -49 dBc. The other three channels
read 64.7 to 67.4 dBc. The same deck's SFDR run at a 5 ps maximum step, in place of 20 ps
(`ngspice -b` on a copy of the run folder, 180 s), leaves channel 4 within 0.52 mV of its sine and
reads 68.6 to 78.1 dBc on the four channels, worst channel 68.59 dBc.

The SFDR run now takes a 15 ps maximum step in place of 20 ps. At ff, -40 C copies of the run
folder read 67.03 dBc on the worst channel at 15 ps (111 s of analysis for the SFDR run) and
64.81 dBc at 10 ps (132 s), against 49.56 dBc in 128 s at 20 ps.

## Bench results at a 15 ps SFDR step

The th bench of commit 7dd713f (`signoff sim signoff/mudsit.toml th --corner C` on the worktree,
some runs with `--out` to a second folder so that two corners run at once) gave the following.

| Corner | SFDR (dBc) | Image spur, codes 0, 64, 0, 127 (dBc) | Analysis CPU (s) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 71.92 | -54.79 | 174.8 |
| ss, 1.6 V, 85 C | 65.73 | -34.79 | 210.9 |
| ss, 1.6 V, -40 C | 65.85 | -30.07 | 178.1 |
| ff, 1.98 V, -40 C | 67.03 | -55.55 | 232.2 |

The worst-channel SFDR now reads 65.7 to 71.9 dBc at every corner. The smaller step costs 41 s of
the SFDR run at tt, so the bench sits at 175 to 232 s a corner, above the 150 s aimed at but under
the 268 to 373 s of commit 7840aaa. The analysis times were read with other simulations sharing the
machine, and at ss, 85 C the deck with a 20 ps step took 129 s twenty minutes earlier, so they
vary by tens of seconds from run to run. The planted fault `bootstrap_cap_tenth` applies cleanly
to a scratch copy of commit 7dd713f and reads 20.23 dBc of SFDR at tt, 1.8 V, 27 C (222 s), so it
still fails the SFDR row. The image spur at the slow corners stays open.

## Model figures after the sampler pair and the cascoded bank

With both samplers of a channel on one local clock and each buffer on its own cascoded leg,
`signoff sim signoff/mudsit.toml model --corner C --at vdd=1.6` on commit 9143e4e gave the
figures below, on the same independent draws as before the change. The replica offset, which set
the worst draws, fell to a third or less, and the residual skew fell by 1.4 to 2.3 ps. The d0
sigma grew at ss, -40 C, because each channel's bias now carries its own leg's mismatch (about
0.9% of the sink current) where the old bank shared one diode.

| Corner at 1.6 V | Residual skew, 198th (ps) | Timing spur, 198th (dBc) | rho sigma, worst code (ps) | d0 sigma (ps) | Hold-load sensitivity (ps/fF) |
|---|---|---|---|---|---|
| tt, 27 C | 1.23 | -58.4 | 0.33 | 5.01 | 0.140 |
| ss, 85 C | 1.06 | -59.5 | 0.35 | 5.08 | 0.179 |
| ss, -40 C | 1.70 | -54.4 | 0.71 | 7.60 | 0.115 |
| ff, -40 C | 1.24 | -58.6 | 0.31 | 3.08 | 0.097 |

The replica offset still misses the project's 0.6 ps at ss, -40 C and stands in `signoff/pending`.
The final figures, with the weight deck of the model fit's fix, are those of the final CI run.

## Jitter estimate over its aim with the cascoded bank

`make jitter` on commit c7925cc reads 0.333 to 0.345 ps rms at the four corners, against 0.277 to
0.321 ps with the former bank and the 0.3 ps aimed for. Each buffer's `vbn` now comes from its own
leg's diode with no filter capacitor, so the leg's noise reaches the sink over the whole band. A
capacitor on `vbn` would filter it but slows the bias's recovery (2, 1 and 0.5 pF gave time
constants of 16, 10.7 and 7.8 ns, section "Cascoded mirror bank"). No change was made.

## Sampling instants of the whole circuit wander by a few picoseconds

In the top bench's decision run at tt (`signoff sim signoff/mudsit.toml top --corner
tt_1v80_27c` on commit 4403179) the toggled channel's instants at a fixed code wander by 2 to 7 ps
from sample to sample, and `glitch_ps`, the largest excursion outside the band between codes 63
and 64, read 2.63 ps against its 3 ps row, where the last CI run read 0.37 ps. The same bench on
commit 2f5ea2d read 2.37 ps at ss, 85 C and 1.22 ps at ss, -40 C. The wander is no override glitch:
it comes and goes at fixed codes, in bursts of three to four samples, as at 473 to 486 ns at code
94. It came with the cascoded bank, whose legs have no filter capacitor, so a disturbance of a
leg's diode node by the other channels' switching reaches the sink within a few nanoseconds. Its
source was not traced. The glitch row holds at the corners run so far, with little margin at tt.

## Whole circuit started from a false operating point at ff

The top bench at ff, -40 C (`signoff sim signoff/mudsit.toml top --corner ff_1v98_m40c` on commit
2f5ea2d) stopped with "confirm: spacings still move by 3.93 ps between 80 and 102 ns". Every
channel's cks delay rose from 380 ps at 20 ns to 488 ps at 100 ns, where the mirror and array alone
hold 663 ps from 16 ns on. The whole circuit's operating point was false: ngspice's dynamic gmin
stepping failed, its true gmin stepping ended with the sequencer's nodes near mid-rail, the
mirror's references off (`iref` at 0.26 V, each `vbn` at 1.38 V) and 0.53 A from the supply, and
the transient left that state only over hundreds of nanoseconds. tt and both ss corners found the
true point (0.19 to 0.31 mA). A supply ramp finds it too (`make powerup`), so the circuit itself
starts. Each whole-circuit run of the top bench now first runs its operating point alone and checks
the supply current (under 20 mA). When the default point fails that check, the run takes its point
by source stepping (`gminsteps=0`), which at ff passed through a transient op and then completed
source stepping at 0.42 mA. A transient op that no stepping completes after still fails the run.
The check costs 5 to 65 CPU-s a run.

## Characterisation decks from a false operating point at ff

In the whole CI run on a clean clone of commit 3de16fa the cal bench read a spacing error of
38.7 ps at ff, -40 C, 1.98 V (spacings 968.4, 996.5, 996.4 and 1,038.7 ps), where the model's codes
gave 0.47 ps of residual skew, and 1.7 to 2.2 ps at the other corners. The sampler decks of that
run (the replica-offset deck and both spacing runs) had the false operating point of the whole
circuit: run alone, their default operating points drew 0.18 A, where the delay and comparator
decks drew 0.19 and 0.23 mA. Every characterisation deck (`characterise.run`) now has its point
checked as the top bench's runs do, and takes it by source stepping when the default fails.
The replica-offset deck at ff found no point by source stepping either: ngspice fell back to its
transient op, a ramp of every source, which drew 0.19 mA. Such a point now stands as the last
choice when its supply current passes the same check, and the run says so in its log by the
operating-point probe it keeps.

## Sampler deck without an operating point at ff

The whole CI run on a clean clone of commit 217ca7d stopped the model bench at ff, -40 C, 1.6 V:
the replica-offset deck of mismatch seed 4 found no point under 20 mA. Its default point drew
0.44 A with every cks near 0.53 V, so every sampler's clock inverters conducted from rail to rail.
Source stepping failed, and ngspice's transient op after it stopped on a step too small. The same
failure came back in `signoff sim signoff/mudsit.toml model --corner ff_1v98_m40c --at vdd=1.6`
here. Seeds 1 to 3 found their points by the transient op.

With the phases low each buffer's sense output is high, so each cks is low by construction. A
nodeset of 0 V on the four cks nodes with `gminsteps=0` let ngspice's transient op reach the
point that the delay deck of the same seed finds directly: each `vbn` within 0.1 mV (0.949 V),
the mirror's `dn` at 0.695 V. In the whole CI run of commit f26405a, stopped here once its model bench
had failed, the same choice failed on a step
too small on seed 1's deck, which ngspice's transient op without the nodeset passed (0.23 mA), and
with 10 ns steps in place of 100 ns it passed both seeds (0.58 and 0.17 mA) and the top bench's
decision deck at ff (0.19 mA). The choices after source stepping are now those three transient
ops in that order, 10 ns steps with the nodeset first. In that CI run each of the four ff sampler decks took its
point from that choice, at 0.17 to 0.58 mA. The second choice's 10 ps transient op on the same
decks ended at 16.6 to 18.8 mA, under the 20 mA limit, and only its refusal of a transient op kept
it out. The true points draw 0.17 to 0.6 mA, so the limit has room to come down, which has not been
done. Two other ways were
tried on the same deck and dropped. A transient op of 40 ns with a 20 ns supply ramp (`optran 0 0
0 10p 40n 20n`) ended with the mirror not started, and the run's buffers never made a falling cks.
One of 2 us ended with 0.1 uA in the reference's 1 kOhm resistor, where the source gives 20 uA.

The whole-circuit confirm run of the top bench at ff failed in the same CI run, and again here on
commit 217ca7d: the operating-point probe completed source stepping at 0.40 mA, but the run's own
transient failed it and fell back to a transient op, which the run refuses. ngspice's `op` and the
operating point of `tran` took different paths on the same deck and options. A probe by a 2 ps
transient reproduced the fallback, but ngspice's transient op of 100 ns steps for 10 us then ran
for over 13 CPU minutes on the decision deck, which has the logic. A nodeset of every node at the
probe's point did not help either: the run's direct iteration still failed and gmin stepping
ended in the 0.53 A state.

Each run now starts from its probe's point. The probe is an `op` of the deck that prints every
node voltage, and the run holds those nodes by `.ic` (all but the nodes that only the logic's
bridges touch, which KLU cannot hold). The probes' own transient ops are cut to 10 ps on the
first two choices, so a failed choice costs seconds, and the run's own to 10 ps too, so a start
that fails ends the run. On the decks of that top run at ff the confirm and decision runs then
started with each `vbn` at 0.936 V and the mirror's `dn` at 0.694 V, and the sampler deck of
seed 4 with each `vbn` at 0.949 V.

## A faulty channel folded a period away

With the planted mirror fault (channel 2's leg diode at a quarter width) the cal bench at ss,
-40 C stopped on spacings of 4,701.7, -2,717.3, 1,010.3 and 1,005.3 ps in the same CI run, so the
fault's row gave no value and the fault was not caught. Channel 2 sampled 0.3 ns before its slot,
and each channel's residual is folded onto 0 to 4 ns by itself, so channel 2 read 3.7 ns. The four
residuals are now moved by whole periods onto the period centred on their circular mean
(`tools/spacing.aligned_residuals`, with tests), and spacings outside 0 to 2 slots still fail.
`signoff sim signoff/mudsit.toml cal --corner ss_1v60_m40c` on a copy with the fault's patch then
read 298.3 ps against the 5 ps limit (a working copy of commit 217ca7d with this change and the
patch; the binary bank).
With the bank of the next section the planted channel's code-64 delay moved by -292 ps at tt, from
724 to 432 ps (`signoff sim signoff/mudsit.toml trim --corner tt_1v80_27c --samples 0` on the same
copy), and the patch's header says so.

## Smallest trim step under mismatch at the carries

The whole CI run of commit 3de16fa read a step of -0.18 ps at the carry into bit 6 (code 63 to 64)
of channel 2 in mismatch sample 9 at ss, -40 C, against a mean step of 0.83 ps. The step is bit 6's
weight less the sum of bits 0 to 5, and at ss, -40 C the unit's threshold mismatch weighs most, so
that difference spreads most there. Each attempt below was run with `signoff sim
signoff/mudsit.toml trim --corner C` (ten mismatch samples) on a working copy of commit 217ca7d with
only the bank changed, before commit 0ea805e took the kept bank. Every change of the bank moves
signoff's mismatch draws, so each attempt drew new samples. The CI run of commit 6c24194 read the
kept bank at all four corners: smallest step 0.45 ps, largest 2.53 ps.

| Attempt | Bits 5 and 6 | Smallest step under mismatch | Largest step under mismatch |
|---|---|---|---|
| binary bank (CI of 3de16fa, sample 9) | 32, 64 units | -0.18 ps at ss, -40 C | 1.48 ps |
| binary bank, rerun here | 32, 64 units | -0.18 ps at ss, -40 C | 1.48 ps |
| bit 6 one unit over | 32, 65 units | 0.23 ps at ss, -40 C (carry into bit 5) | 2.24 ps |
| bits 5 and 6 one unit over | 33, 65 units | 0.06 ps at ss, -40 C (carry into bit 6) | 2.27 ps |
| bit 5 one and bit 6 two units over | 33, 66 units | 0.45 ps at ss, -40 C; 0.45 ps at ss, 85 C | 2.53 ps; 1.66 ps |

The third attempt gave bit 6's carry a margin of one unit, but the carry into bit 5 then read
0.23 ps. In the fourth, bit 5's extra unit cancelled bit 6's at code 63. The kept bank has 33 and
66 units, so the carries at codes 31, 63 and 95 each step by two units (1.66 ps at ss, -40 C
without mismatch) and the rest by one. The range down grows from 53.1 to 54.8 ps at ss, -40 C. The
carry into bit 4 (codes 15, 47, 79 and 111) read 0.42 ps at the least and keeps its binary weight. `signoff run
signoff/dlyarray.toml` gave SIGNOFF PASS on the redrawn array (22,685 um2).

## Model bench cost

The model bench characterises four seeded samples (a weight deck, a replica-offset deck and a
comparator deck each) and one plain hold-load deck, then runs 200 draws of 2^21 frames on the
model in four sessions. The CI of 6c24194 read `cpu_children_s` = 1,010.0 at tt, 1.8 V, with
`cpu_characterise_s` = 679.4, against a plan of 600 CPU-s a run. What the bench measures is kept:
the same four seeds, sigmas at their 90% upper bounds, 200 draws of 2^21 frames with every channel
drawn independently, and replica instants at codes 0, 64 and 127. The changes are these.

| Change | Check |
|---|---|
| The model's C++ is compiled at -O2. It had been compiled at -Os (next section). | 100 draws of a tt run replayed on the new image gave every output bit for bit the same |
| The model decides from a rough sine (within 4e-6, an odd series on a quarter cycle) wherever that value lies beyond the noise and harmonic band by more than 1e-4 of the amplitude, and from `$sin` as before elsewhere, so no decision and no noise draw changes | as above, and the model's tests against the schedule replica |
| The replica-offset deck settles 4 cycles (was 6) before its code-0 block and ends 2 ns after the last phase's last falling edge (was 4.5 ns). It has 7,350 points where it had 8,730. | against its fine run and against the 6-cycle deck, below |
| The hold-load deck settles 1 cycle, since it reads only replica offsets, which hold from the first cycle (the per-cycle offsets of the CI's seeded and load decks at tt and ss, -40 C). 5,740 points, was 8,690. | its slope read 0.1118 ps/fF at tt, 1.8 V (0.1108 before) and 0.1146 at ss, -40 C (0.1138 in the CI) |
| The weight deck starts its codes at cycle 6 (was 10), 10,200 points where it had 11,360. | delays within 0.015 ps of the deck started at cycle 10, weights within 0.03 ps (seed 1, tt) |
| `MUDSIT_JOBS` caps the bench's ngspice runs and model sessions at once (4 by default, as before). | none needed; CPU time is the same |

The cal bench and `make population` characterise their samples through the same function, so they
take the shorter decks too. The top bench and `model_fit` keep their weight decks as they were.

The shorter replica-offset deck of seed 1 at tt was run once more with `fine=True` (2 ps step,
reltol 1e-5, no device bypass, 310.6 CPU-s, scratch runs of `characterise_samplers` with
signoff's start-up file). Its replica offsets agreed with the fine run within 0.022 ps on every
channel and code, the signal instants within 0.36 ps (0.21 ps about the four channels' mean) and
the instants after `cks` within 0.35 ps. Against the 6-cycle deck at the same settings the replica
offsets moved by 0.029 ps at most and the signal instants by 0.32 ps at most. The unchanged deck
itself differs that much between two runs: the CI's and a rerun here, whose extracted netlists
list their capacitors in another order, differ by 0.028 ps in the replica offsets and by 0.42 ps
in the signal instants. A run with `trtol=14` had a tenth fewer points and kept the replica
offsets within 0.028 ps of the fine run, but its signal instants lay up to 1.13 ps from it, so the
settings were kept.

### Figures before and after

Each run is `signoff sim signoff/mudsit.toml model --corner C --at vdd=V --out DIR`. "Before" is
commit 70e9559 with only the process-count setting added, "after" is commit af37386 (this change
but for comments, tests, notes and a check of its own inputs). The machine was shared with other
simulations throughout.
The two runs at tt had `MUDSIT_JOBS=2` and ran one after the other. The two at ss, -40 C had
`MUDSIT_JOBS=1` and ran side by side, so they saw the same load.

| Figure | tt, 1.8 V: CI of 6c24194 | before | after | ss, -40 C, 1.6 V: CI of 6c24194 | before | after |
|---|---|---|---|---|---|---|
| `cpu_children_s` | 1,010.0 | 1,179 | 1,064.4 | 972.9 | 1,129.2 | 916.3 |
| `cpu_characterise_s` | 679.4 | 754.5 | 686.1 | 586.4 | 695.0 | 598.9 |
| model CPU-s (difference) | 330.6 | 424.5 | 378.3 | 386.5 | 434.2 | 317.4 |
| `replica_offset_sigma_ps` | 0.2810 | 0.2772 | 0.2799 | 0.6957 | 0.6938 | 0.6943 |
| `skew_rms_198_ps` | 1.1652 | 1.2162 | 1.3432 | 1.6816 | 1.7441 | 1.7049 |
| `skew_rms_max_ps` | 1.3409 | 1.3989 | 1.5441 | 2.0539 | 1.7754 | 1.8672 |
| `spur_198_dbc` | -59.795 | -59.005 | -59.586 | -54.112 | -54.883 | -53.802 |
| d0 sigma, drawn (ps) | 5.905 | 5.797 | 5.768 | 10.533 | 10.549 | 10.647 |
| rho sigma at codes 0, 64, 127, drawn (ps) | 0.362 0.371 0.372 | 0.367 0.364 0.362 | 0.365 0.369 0.371 | 0.908 0.922 0.624 | 0.913 0.919 0.618 | 0.910 0.920 0.619 |
| offset sigma, drawn (mV) | 6.392 | 6.392 | 6.392 | 4.663 | 4.663 | 4.663 |
| weight sigma of bit 6, drawn (ps) | 1.303 | 1.302 | 1.314 | 1.521 | 1.553 | 1.523 |

At ss, -40 C the run took 213 CPU-s less (19%): 96 less in characterisation and 117 less in the
model. The same after run with `MUDSIT_JOBS=2`, alone, read the same figures to the last digit
and 969.5 CPU-s. The whole-run CPU figures of this machine moved by up to a fifth with the other
work on it (the before run at tt spent 2.1 CPU-s a model draw, the after run 1.9, and the old
image 2.6 when timed later), so each part was also timed side by side with its old form:

| Part, seed 1 at tt, 1.8 V | Before (CPU-s) | After (CPU-s) |
|---|---|---|
| replica-offset deck | 125.4 | 111.5 |
| weight deck | 45.3 | 40.6 |
| hold-load deck | 116.2 | 81.5 |
| model, the first 20 draws of one session | 52.1 | 36.5 |

From these the change saves about a fifth of a run: roughly 18 CPU-s a sample, 35 on the
hold-load deck and 30% of the model. The figures stay within their noise. The draws scale with
the fitted sigmas, and the search's path in each draw turns on single decisions near the
threshold, so a change of 0.01 ps in a sigma draws the loop's noise afresh. The 198th draw's residual skew at tt read 1.165, 1.216 and 1.343 ps in the
three runs (a bootstrap of the 200 draws gives it 0.08 to 0.18 ps of sigma), and the mean over the
draws 0.590, 0.562 and 0.601 ps.

### Why 600 CPU-s is out of reach

The run still takes 900 to 1,100 CPU-s on this machine. Characterisation is 600 to 700 CPU-s of
it: four replica-offset decks of 80 to 110 CPU-s, four weight decks of about 40, four comparator
decks of about 9 and the hold-load deck of about 80. The replica-offset deck's points are set by
its 10 ps largest step and by its edges, and the looser tolerance moved the signal instants, from
which d0 comes, up to a picosecond further from the fine run. The delay and sampler decks need no other solver (KLU and
ngspice's own sparse solver took the same time on the weight deck) and the operating-point probes
cost 2 CPU-s a deck at most. The model spends about half of each frame in Verilator's scheduling
of `mudsit_cal`'s clock edge and of its combinational logic, which evaluates twice a frame (a
profile of the -O2 image), so its 200 draws still take 340 to 380 CPU-s here. 600 CPU-s would need either fewer transistor samples or frames,
which the bench's meaning fixes, or a model whose frame loop runs the logic outside Verilator's
scheduler.

## Model compiled at -Os

`model/model.mk` passed its optimisation levels to verilator as `-MAKEFLAGS`, which reaches only
verilator's own `--build`. The makefile runs the generated makefile itself, so verilated.mk
compiled the model and the runtime at -Os. The levels now go to that make call. On the first 20
draws of one session of the tt run before, replayed two images at a time side by side, the -Os
image took 56.5 CPU-s against 42.8 for -O2, the -O2 image 45.7 against 37.9 for -O2 with the rough
sine, and -Os 52.1 against 36.5 for the image kept. Every image gave the same outputs.

## Scratch decks drew another mismatch sample

The first scratch runs of the replica-offset deck outside signoff read replica offsets 0.7 ps and
signal instants 7 ps away from the bench's run of the same seed. ngspice reads its start-up file
from `SPICE_USERINIT_DIR`, which signoff sets, and that file sets `ngbehavior=hsa` among other
settings. Without it the same seed gave another sample, and another operating point of the
comparators. Scratch runs now take signoff's start-up folder and `PDK`, and the figures above
come from those.

## Glitch figure read through the decision run's numerical error

The glitch row failed in the CI of commit 70e9559 at 3.27 ps at tt, where the CI of commit 6c24194,
on the same circuit and deck, had read 2.54 ps. Pin runs of the whole circuit at tt (codes 0, 127,
34 and 63 on the pins, channel 4 moved to 64, 63 and 64 at 90, 122 and 154 ns, 190 ns, outside
signoff from the header and cells of that CI) show the cause. At the decision run's settings (20
ps largest step, reltol 1e-3) channel 4's instants sat 9 ps late, its step from 63 to 64 read 0.5
ps, and channels 2 and 3 wandered by up to 4.8 ps over 100 ns. At the spacing runs' settings (10 ps,
reltol 1e-4) every channel held within 0.2 ps at a fixed code and the step read 1.7 to 2.0 ps, the
two units of the carry into bit 6. Without the reference tone the precise run read the same within
0.2 ps. The band excursion read 1.23 ps on the coarse run and 0.31 ps on the precise one. The CI's
decision deck itself, run to 420 ns at 10 ps and reltol 1e-4 (tt, outside signoff), held channels 3
and 4 within 0.4 ps from 240 to 420 ns, where the CI's run at 20 ps had wandered by up to 10 ps. The wander
of the earlier section, "Sampling instants of the whole circuit wander by a few picoseconds", is
therefore the simulator's, and the decision run could not resolve a 3 ps row.

The confirm run of the top bench now goes on to 154 ns with the glitch channel's pins at 63 from
90 ns and at 64 from 122 ns, which its latches take at 105.7 and 137.7 ns, and `glitch_ps` is read
there at the spacing runs' settings. Its late window, 80 to 102 ns, comes from the same run, so a
drifting first window costs no second run. The decision run keeps its override toggle and prints
the coarse excursion as `override_excursion_ps`, which only a glitch of tens of picoseconds would
move.

## Trim bench CPU time

The trim bench runs 44 times a CI, and in the CI of 6c24194 each run took 130 to 194 CPU s
(7,475 s in all) against a plan of 90 s. No cheaper form of the deck kept its figures at every
corner, so `bench/trim.sp` is unchanged. The runs below show where the time goes and why each
lever failed.

### Where the time goes

Profiled at tt on commit 70e9559 (the deck as `signoff sim signoff/mudsit.toml trim --corner
tt_1v80_27c --samples 0` writes it, run again in ngspice with `rusage all`), the 548 ns sweep
took 43,065 timepoints and 146,817 Newton iterations, 3.4 a point, with none rejected. Device
load took 69% of the time and factoring 14%. The circuit is 200 BSIM4 devices and 744 wiring
capacitors, and the two 24 ns held runs took 6% of the total. The signoff run itself read
154.0 CPU s, and 151.9 s at ss, -40 C.

Three quarters of the timepoints stood at the 15 ps largest step, and most of the rest followed
breakpoints. Each corner of a pulse source cuts the next step to a tenth of the one before, and
the step then doubles back. The 28 bit sources set as many breakpoints as the four phases, at
0.5 and 0.6 ns after each phase edge. Those fall inside the measured ramp of the channel two
slots later, whose phase falls as the bits' own phase rises.

### Behavioural bit sources with a longer step

The candidate replaced each bit's pulse source by a behavioural source of the same trapezoid,
which sets no breakpoints, and raised the largest step. Runs of the two decks at `reltol=1e-5`
and a 5 ps largest step agreed within 0.02 ps on every step and delay at tt, so the behavioural
bits leave the circuit's answer alone. Each row below compares a whole run at tt with the fine
run of its own deck, in ngspice with `rusage all` on the deck as signoff writes it.

| Deck at tt | Largest step | First eight steps of each channel | Every step | Code-64 delay, sweep | Code-64 delay, held run | Newton iterations |
|---|---|---|---|---|---|---|
| pulse bits (70e9559) | 15 ps | 0.054 ps | 0.054 ps | 0.50 ps | 0.48 ps | 158,361 |
| behavioural bits | 20 ps | 0.014 ps | 0.025 ps | 0.43 ps | 0.41 ps | 123,073 |
| behavioural bits | 25 ps | 0.027 ps | 0.042 ps | 0.43 ps | 0.44 ps | 109,780 |
| behavioural bits | 30 ps | 0.023 ps | 0.063 ps | 0.57 ps | 0.58 ps | 99,009 |

The code-64 delay misses 0.1 ps in every row, the present deck's included. The whole delay curve
of the 15 ps deck lies 0.3 to 0.5 ps early, and its steps hold because that offset barely moves
with the code. Only a 5 ps step at `reltol=1e-4` brought the first 24 codes' delays within
0.07 ps of the fine run, at four times the iterations of the 30 ps deck.

At the other corners single delays jumped. The candidate's whole runs came from `signoff sim
signoff/mudsit.toml trim --corner C --samples 0` or from the same deck in ngspice, and the present
deck's from the same command at ss, -40 C and from the CI of 6c24194 at ff:

| Corner | Largest step | Smallest step, candidate | Smallest step, present deck | Worst step difference |
|---|---|---|---|---|
| ss, 1.6 V, -40 C | 30 ps | 0.729 ps | 0.761 ps | 0.14 ps |
| ss, 1.6 V, -40 C | 20 ps | 0.130 ps | 0.761 ps | 0.68 ps |
| ff, 1.98 V, -40 C | 30 ps | 0.099 ps | 0.769 ps | 1.3 ps |
| ff, 1.98 V, -40 C | 25 ps | 0.764 ps | 0.769 ps | 0.16 ps |
| ff, 1.98 V, -40 C | 20 ps | 0.763 ps | 0.769 ps | 0.12 ps |

At ss, -40 C and 20 ps, single codes' delays stood 0.67 ps off both neighbours (channel 4, code
11, and channel 2, code 16), which the 15 ps pulse deck and the 30 ps candidate did not show.
Cosine edges on the behavioural bits left the same jumps. The error thus follows where the step
pattern falls on a few ramps, not the step size alone, and no step was found that held at every
corner. The ten mismatch samples at ss, -40 C with the 30 ps candidate (`signoff sim
signoff/mudsit.toml trim --corner ss_1v60_m40c --samples 10 -j 1`) read largest steps within
0.13 ps and smallest steps within 0.07 ps of the CI of 6c24194, so mismatch added no jumps there.

The candidate's saving was smaller than its iteration count promised. With 20 ps it took 22%
fewer iterations at tt, but run beside the present deck it took 146 against 155 CPU s and 167
against 201 CPU s in two pairs, and at ss, -40 C its sweep took 139 against 186 CPU s. The first
form of the bits, built from the code count with nested floor functions, spent a quarter more
device-load time an iteration than the pulse deck beside it. A trapezoid with one floor function
took 13% less load time an iteration than that form. Five runs of the present deck at tt on this
machine took 154 to 201 CPU s, so only pairs run side by side compare.

A held run of the 20 ps candidate that stopped at 24 ns, on the phases' breakpoint, failed at
ss, -40 C with "Timestep too small", time 24.05 ns and a zero timestep. Stopping at 24.5 ns,
between breakpoints, cleared it. A deck with another step should stop its runs between
breakpoints.

### Other levers

Each was run over the first 24 codes (132 ns) at tt against the fine run of the
behavioural-bit deck.

| Setting | Every step | Iterations against the 30 ps candidate |
|---|---|---|
| 35 ps | 0.024 ps | -7% |
| 40 ps | 0.84 ps | -14% |
| `trtol=3` at 30 ps | 0.69 ps | +16% |
| `trtol=14` at 30 ps | 0.064 ps | -3% |
| `reltol=1e-4` at 30 ps | 0.30 ps | +107% |
| `vntol=1e-4` or `abstol=1e-10` at 30 ps | 0.031 to 0.035 ps | -2 to -3% |
| phases as raised-cosine sources without breakpoints, 30 ps | 7.6 ps against that deck's fine run | -13% |

A tighter `trtol` or `reltol` lets the step vary, and it then falls differently on each code's
ramp. Phases without breakpoints leave the LTE to find their edges, which it does not at 30 ps.
Bit edges moved onto their own phase's rising edge, with 50 ps edges on the phases' own
breakpoints, cost no breakpoints and no behavioural sources. A whole run of that deck at ff and
20 ps read a largest step of 1.69 ps against 1.86 ps in the CI of 6c24194, so the other
channels' bit edges move the carry steps and the bits keep their time. Device bypass and Gear
integration, tried on runs without the kit's `hsa` mode against a fine run likewise without it,
erred by 2.2 and 0.45 ps a step. In the 30 ps candidate at tt the code-0 delay of cycle 6 still
lay 0.024 ps short of cycle 7's, so the seven-cycle settling prefix stays.

## Seeded population against the model bench's bounds

`make population` (48 seeded samples of the model bench's characterisation at ss, -40 C, 1.6 V,
192 channels, `MUDSIT_JOBS=3`, on commit edb098d, 6,558 CPU-s) gave every sigma that the model
draws take below the bound that the bench fits to its own four seeds.

| Figure | Population sigma | Bench sample sigma | Bench bound | Population over bound |
|---|---|---|---|---|
| d0 about each sample's mean | 6.854 ps | 7.642 ps | 10.544 ps | 0.65 |
| comparator offset | 3.881 mV | 3.520 mV | 4.663 mV | 0.83 |
| rho at code 0 | 0.658 ps | 0.695 ps | 0.921 ps | 0.71 |
| rho at code 64 | 0.659 ps | 0.698 ps | 0.925 ps | 0.71 |
| rho at code 127 | 0.587 ps | 0.468 ps | 0.620 ps | 0.95 |
| weight of bit 0 | 0.034 ps | 0.038 ps | 0.051 ps | 0.68 |
| weight of bit 1 | 0.058 ps | 0.061 ps | 0.081 ps | 0.72 |
| weight of bit 2 | 0.102 ps | 0.095 ps | 0.126 ps | 0.80 |
| weight of bit 3 | 0.164 ps | 0.210 ps | 0.279 ps | 0.59 |
| weight of bit 4 | 0.320 ps | 0.269 ps | 0.357 ps | 0.90 |
| weight of bit 5 | 0.611 ps | 0.586 ps | 0.777 ps | 0.79 |
| weight of bit 6 | 1.288 ps | 1.157 ps | 1.533 ps | 0.84 |

The bound factor is 1.325 (15 degrees of freedom). rho at code 127 comes closest, at 0.95 of its
bound, because the bench's four seeds happen to read it low (0.468 ps against 0.587 ps in the
population). The mean rho over the population is -0.025, -0.024 and -0.035 ps at the three codes.
Over all 192 channels the replica offset reads 0.659 ps, worst of the three codes, so the row's
miss at this corner (0.69 to 0.71 ps on the bench's 16 channels) is the design's and not the
small sample's.

## Operating-point probe that never ended at ff

The CI run of commit 1c1b047 stopped in the top bench at ff, -40 C, 1.98 V, where the decision
run's third probe (`optran 1 0 1 10n 10u 0`, each cks held low) alternated a finished transient op
and a failed source stepping 74 times in 52 minutes. The same probe deck in the CI of 6c24194, from
another clone whose extraction lists its capacitors in another order and with the signal's phase
50 ps earlier, had needed one transient op and found 0.19 mA. Run by hand on the stopped deck,
the same probe with 100 ns steps, and either probe without source stepping after the transient op
(`optran 1 0 0`), each took one transient op and found 0.19 mA. A probe whose log shows a fourth
transient op start is now stopped and refused (`whole.TRANSIENT_OP_STARTS`, a count, with a test on
a stand-in ngspice), and a last choice, 10 ns steps without source stepping, follows the others.
The CI run was stopped there, so its other figures are not a whole run's. Read from its finished
benches, the glitch read 0.10, 0.14 and 0.20 ps at tt, ss 85 C and ss -40 C, and 0.12 ps at ff
from the ff confirm run's waves by the bench's own function, where the decision run had read 0.81
to 3.27 ps. Its CPU seconds ran 1.3 to 2.6 times those of the CI of 6c24194 on benches that did
not change (trim 213 to 317 s a run against 130 to 194), so they tell nothing of the changes.

## Slow settling of the spacings at ff

A top run at ff, -40 C (`signoff sim signoff/mudsit.toml top --corner ff_1v98_m40c` on commit
e09d321) read its confirm run's spacings moving by 0.64 ps between the halves of 52 to 76 ns and by
0.63 ps between those of 80 to 102 ns, against the bench's 0.5 ps settling limit, so the bench stops
there. The same check read 0.47 ps in the CI run of 1c1b047 and 0.51 and 0.42 ps in the CI of
6c24194. Channel 4's instant rose by about 1.2 ps from 52 to 100 ns and channel 1's by 0.5 ps, a
steady rise rather than noise, so the bias is still settling at ff when the windows are read. A
later window or a faster start of the bias would meet the limit. Neither was tried.

## Search returned four values on one path

When the glitch moved into the confirm run, `top.search` came to return the glitch excursion as a
fifth value, but its last path, a correction run that did not beat the confirm run, still returned
four, which would have stopped the bench at a corner that took that path. It was found by reading
the change after the CI run of commit edb098d had started, and that run was stopped after 3
minutes. The path now returns five values, and `tests/test_top.py` runs the search through each of
its four paths on a stand-in spacing run.

## Sampling instants that followed the input's frequency at ss, -40 C

The cal bench read each channel's instant from a 500 MHz wave with a zero crossing placed at that
instant. Read instead from the phase of 25 held samples of a 240 MHz, -1 dBFS sine through 50 Ohm
a side, with the reference tone on refp and refn, its own spacing deck at ss, 1.6 V, -40 C (model
codes 40, 90, 48, 78, skews +25, -25, +10, -10 ps) put the signal instants at +3.52, +2.91, -3.36
and -3.07 ps about their mean, a spacing error of 6.6 ps, and at -3.25, -10.30, +6.33 and +7.22 ps
on a 90 MHz input (16.6 ps). The replicas on the tone moved with the signal. The cal bench itself,
reading this way on the old circuit (`signoff sim signoff/mudsit.toml cal --corner ss_1v60_m40c`),
gave 6.82 ps.

The cause was a late tracking start. Each channel starts tracking when the channel two slots
earlier samples, and the charge that its sampler draws from the shared input (hold capacitor from
its old sample, bootstrap bottom plate from vss) must settle through the source before the channel
one slot earlier samples, 1 ns after that edge. On the drawn array, cks rose 0.50 to 0.51 ns after
the channel two slots earlier sampled (0.45 to 0.46 ns at tt), against 0.27 ns with the schematic
array, because the drawn cks net adds about 35 fF to the load of the NOR's tracking pull-up and of
the start inverters before it. The sampler's own turn-on then left little time to settle. Each held
value carried a share of the input at the neighbour's track start and of the neighbour's old
sample, a linear term whose phase depends on the input's frequency, so no code could set the instant for all inputs. The runs that showed it,
each a hand run of the cal bench's spacing deck at that corner, with the ss, -40 C codes and skews
above unless said, and given as the largest move of an instant between 240 and 90 MHz:

| Run | Spacing error at 240 MHz | Instants, 240 against 90 MHz |
|---|---|---|
| As drawn | 6.59 ps | 13.2 ps apart |
| 10 Ohm a side in place of 50 Ohm | 2.29 ps | not run |
| Bottom-plate switch 9 um in place of 3 um | 7.82 ps | not run |
| Schematic array, code 64, no skew | 0.19 ps, signals within 0.1 ps of their cks | not run |
| Sampler turn-on alone twice as wide (Xton 8 um, Xpstart 2 um) | 2.63 ps | 1.0 ps apart |
| Start inverters and both NOR pull-ups twice as wide | 1.65 ps | 0.21 ps apart |
| The same with the sampler turn-on | 1.48 ps | 0.11 ps apart |
| Kept: start inverters and the d-side pull-up, with the sampler turn-on | 2.94 ps | 0.17 ps apart |

The spacing errors in the table are at the codes of the old design, so only the last column says
whether the circuit is mended. Doubling the pull-up on the trimmed node `a` as well added 15 ps to
every buffer delay and moved the trim deck's crossing at its 15 ps step up to 0.33 ps from a 1 ps
run, past the 0.3 ps that `tests/test_crossing.py` allows, so that device keeps its size. The kept
change doubles `xpd0`, `xnd1` and `xprb` in each buffer and `Xton` and `Xpstart` in each sampler
side. cks now rises 0.37 to 0.38 ns after the channel two slots earlier samples at ss, -40 C (0.24 ns
at tt), the buffer delay at code 64 at tt moved by -0.2 ps, and the drawn array still passes
`signoff run signoff/dlyarray.toml`. With the tt deck and the same codes, the instants at 240 and
90 MHz lay within 0.12 ps of each other.

The cal bench now reads every instant from the phase of the held samples on a 240 MHz input, runs
its first skew set on a 90 MHz input as well, and reports the worst of the three runs. On the kept
design (`signoff sim signoff/mudsit.toml cal --corner ss_1v60_m40c`) it read 2.02 ps at 240 MHz
and 1.96 ps at 90 MHz, with model codes 39, 90, 49, 78 and every instant within 0.12 ps between
the two inputs. A planted fault, `track_start_slow`, puts the old sizes back and must fail the row.
