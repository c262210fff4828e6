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

Nothing reads the held window counts yet, so Yosys removed the whole counting logic. The held
counts carry a keep attribute until the code search reads them. Registers without reset declared
as unpacked arrays also became a memory with no read port and were deleted, so they are packed
arrays now.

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
