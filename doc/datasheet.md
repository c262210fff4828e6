# MUDSIT datasheet

MUDSIT is a four-phase sampling clock and track-and-hold front end for a 1 GS/s, 6-bit, four-way
time-interleaved ADC on SKY130. Each of the four 250 MHz phases passes a current-starved delay
buffer whose 7-bit capacitor bank trims the sampling edge in mean steps of 0.83 to 0.88 ps at ss,
-40 C (ten mismatch samples in the CI run of commit 6c24194). The bank
is binary but for bits 5 and 6, which hold one and two units more, so the three carries into them
step by two units and stay positive under mismatch. The trimmed clock drives a differential
bootstrapped track-and-hold for the signal and a replica that samples an asynchronous reference tone
on the same edge. A StrongARM comparator takes the sign of each replica once per 32 ns frame, and
the calibration logic counts ZCD2 events between adjacent channels and steps the four codes in the
background until the sampling intervals are equal.

## Operation

The phases ck1 to ck4 rise 1 ns apart. The falling edge of ck_j, delayed by the trimmed buffer,
ends tracking of channel j (the sampling instant). A higher code adds bank capacitance and makes
the instant later. Tracking of channel j starts two gate delays after the sampling edge of
channel j-2, taken from that channel's own `cks`, so the start follows every corner, code and
skew. On the extracted array it comes 270 ps (ff, -40 C) to 630 ps (ss, -40 C) after channel j-2
samples.

The sequencer divides ck1 by eight. Its count runs 0 to 7 over a 32 ns frame, and clk_cal rises
when the count goes from 3 to 4, in mid-frame. On that edge the logic samples the four decisions
and may change `late` and the codes. The sequencer latches `late` and the 28 code bits while ck_j
is high in the period with count 6, 9 to 12 ns after the clk_cal edge and 2 ns away from every
trimmed edge, and the new values are used from the next frame. In a frame each comparator fires
once, about 0.5 ns after its sampling edge, on the sample in period 0 of the frame, or in period 1
when its `late` bit is set.

Blocks of eight frames share one start channel s, which runs 4, 1, 2, 3 from reset. Channels
numbered below s are late, so the four decisions of a frame are on four consecutive samples from
channel s on, and every adjacent pair, 4 to 1 included, is measured in three blocks of four. The
first frame of a block is not counted.

### Calibration

Each channel counts the ZCD2 events of the pair into it less those of the pair out of it. A
channel that samples late sees more events before it than after it, and when its count passes
the threshold at the end of its window its code steps down by one. Channels 1 and 3 are judged at
one window end and channels 2 and 4 at the next, because a step also moves both neighbours' counts
and four simultaneous steps overshoot. After the own steps a common step moves all four codes
together, away from an end that any code has reached, or otherwise to hold the sum of the codes
within two of its reference. From reset the reference is a mean of 64. After an override, or after
a code has sat at 0 or 127, the search keeps the mean that was left, so releasing the override
moves no code. Codes saturate at 0 and 127 and never wrap.

Start windows of 4,096 frames with a threshold of 8 counts run after reset, after an override and
after any own step, until two windows pass without a step. Windows are then 65,536 frames long
with a threshold of 64 counts, which puts the dead band at about 1.6 ps of own displacement. From
bench skews of 25 ps the model settled within 190,000 to 530,000 frames (6 to 17 ms) in the runs
of `make model-tone`, and `cal_done` rises after eight windows without movement.

## Reference tone

The reference tone must be asynchronous to the clock and lie in 230 MHz +- 2 MHz, 0.8 Vpp
differential at 0.8 V common mode. The ZCD2 event probability changes by 2 f_ref per unit of
skew (4.6e-4 per ps at 230 MHz), and this slope collapses where f_ref times 32 ns comes within
about 0.23 of an integer, so it holds from 226 to 242 MHz. The table shows the model's behaviour with bench skews (+25, -25, +10, -10) ps and a
typical channel (`make model-tone`, 2^21 frames a case, residual over the last 2^20). A bad tone
runs from reset, and the good tone at 230.0325 MHz follows without a reset.

| Tone | Residual skew (ps rms) | Codes after the run |
|---|---|---|
| 226.0125 to 242.0125 MHz, 11 frequencies | 0.24 to 0.94 | within one LSB of each other across the band |
| absent | 45.0 | 65, 65, 1, 127 |
| absent, then 230.0325 MHz | 0.32 | 39, 88, 52, 73 |
| 230 MHz exactly (synchronous) | 19.3 | 28, 102, 32, 95 |
| 230 MHz exactly, then 230.0325 MHz | 0.33 | 41, 89, 53, 74 |
| 250 MHz (out of band) | 20.4 | 64, 64, 64, 64 |
| 250 MHz, then 230.0325 MHz | 0.43 | 40, 88, 52, 74 |

Without a usable tone the codes stay inside their range, and they settle back once a good tone
returns. An integrator should hold the override (`cal_ovr`) while the tone is off or out of band.

Being asynchronous to the clock is not enough. Where the tone's advance per 32 ns frame lies near
a fraction with a small denominator, the comparators see only a few phases of it for many
windows and the search stalls. Inside the specified band these tones are 229.17 MHz (a third of
a cycle a frame) and 231.25 MHz (two fifths), and less severely 228.52 MHz (5/16) and 232.14 MHz
(3/7). One model draw read 20.8 ps rms at 229.17 MHz, 5.4 ps at 229.33 MHz, 69 ps at 231.25 MHz,
2.6 ps at 231.5 MHz and 3.1 ps at 232.0 MHz, against 0.75 ps at 230.0325 MHz (`signoff sim
signoff/mudsit.toml model` with the draw's tone changed, recorded in the design notes). The width
of these keep-out bands was not mapped finely, so the tone should be placed between 229.6 and
230.6 MHz, where that draw settled to 0.67 to 1.02 ps. Every bench runs at 230.0325 MHz.

## Power-up

The bias settles about 0.5 us after the supply and iref come up. Each buffer's cascoded leg feeds
its own diode, with no filter capacitor, so each channel's bias settles with a time constant of 4
to 6 ns once the references have started. Hold `rst_n` low for at least 2.5 us after the supply
and iref settle, which leaves margin for the whole circuit's start-up, not yet simulated in CI.
The table gives the time from the start of a 20 ns supply and iref ramp until every sampling delay
stays within 1 ps of its final value, at code 64 on the extracted array (`make powerup` on commit
c7925cc, which runs `bench/powerup.sp` through `bench/datasheet.toml`).

| Corner | Within 1 ps | Final delay at code 64, channels 1 to 4 |
|---|---|---|
| tt, 1.8 V, 27 C | 536 ns | 716.5, 719.1, 720.4, 717.7 ps |
| ss, 1.6 V, 85 C | 577 ns | 810.6, 814.0, 815.5, 811.8 ps |
| ss, 1.6 V, -40 C | 536 ns | 895.9, 899.2, 900.5, 897.6 ps |
| ff, 1.98 V, -40 C | 494 ns | 663.1, 665.3, 666.6, 664.3 ps |

## Jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the buffer's
jitter is an estimate from `.noise`. Each stage is held at the point where its output crosses
half the supply, its output noise is integrated over a bandwidth set by the edge and divided by
the edge's slope, and the stages are summed in power (`make jitter` on commit c7925cc, schematic
buffer at code 64).

| Corner | Jitter estimate (rms) |
|---|---|
| tt, 1.8 V, 27 C | 0.335 ps |
| ss, 1.6 V, 85 C | 0.345 ps |
| ss, 1.6 V, -40 C | 0.345 ps |
| ff, 1.98 V, -40 C | 0.333 ps |

The starved stage carries nearly all of it. The estimate lies 0.03 to 0.05 ps over the 0.3 ps
aimed for, because each buffer's bias now comes from its own unfiltered leg, whose noise reaches
the sink with no filter capacitor (0.28 to 0.32 ps with the former shared, filtered bias).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V |
| ck1 to ck4 | input | 250 MHz phases 1 ns apart, rail to rail |
| iref | input | 20 uA into the IP |
| inp, inn | input | signal, 0.8 Vpp differential full scale, 0.8 V common mode, driven through 50 Ω a side |
| refp, refn | input | reference tone, 0.8 Vpp differential, 230 MHz +- 2 MHz, 0.8 V common mode, driven through 50 Ω a side |
| holdp1 to holdp4, holdn1 to holdn4 | output | held samples to the sub-ADCs (128 fF a side, matched within 2 fF) |
| cks1 to cks4 | output | trimmed sampling clocks, high while tracking |
| rst_n | input | asynchronous reset of the sequencer and the logic, released synchronously |
| cal_ovr, code_ovr[27:0] | input | code override, channel 1 in the low bits, synchronised to clk_cal |
| code[27:0], cal_done | output | codes and settled flag |

The calibration equalises the replica samplers' instants, and each signal sampler follows its
replica, because both samplers of a channel end tracking on one local clock and see equal hold
loads inside the IP. The signal and the tone must be driven from equal source impedances, 50 Ω a
side as in every figure here. A signal sampler's hold load is the sub-ADC's, outside the IP, and
each femtofarad of it moves that channel's instant 0.1 to 0.18 ps earlier, depending on the corner
(the held value lags the input by the switch's on-resistance times the load), which the
calibration cannot see. Each channel's hold load, route included, must therefore match the other
three within 2 fF on each side. The model bench draws every channel's load within that rule.

## Calibration logic

`mudsit_cal` runs on clk_cal (31.25 MHz) and has 559 cells on sky130_fd_sc_hd. Routed by the
kit's OpenROAD flow, it meets setup and hold at the slow (ss, 100 C, 1.6 V) and fast
(ff, -40 C, 1.95 V) Liberty corners with a 5% derate.

| Register | Width | Reset | Description |
|---|---|---|---|
| late | 4 | 0111 | late mask of the current block (start channel 4) |
| code | 28 | 64 each | per-channel trim codes |
| frame | 16 | 0 | frame within the window, its low five bits the block schedule |
| difference | 2 x 8 | 0 | ZCD2 count difference of the channel in turn, holding at +-64 |
| drift | 4 | 0 | change of the code sum since reset, an override or an end |
| quiet | 4 | 0 | window ends without code movement, up to 8 (cal_done) |

| Parameter | Value | Meaning |
|---|---|---|
| WINDOW | 65536 | frames of a settled window, threshold 64 counts |
| START_WINDOW | 4096 | frames of a start window |
| START_THRESHOLD_BIT | 3 | start threshold of 8 counts |
| DIFFERENCE_BITS | 8 | width of the difference counters |

## Cells

| Cell | Contents |
|---|---|
| mirror | cascoded NMOS and PMOS references from iref and one cascoded 40 uA leg a buffer into that buffer's own diode |
| dlyarray | four starved buffers, each with a 7-bit bank of MOS gate capacitors and a track-start path, drawn as one interleaved array |
| th | one channel's sampler pair: differential bootstrapped NMOS track-and-holds on the signal and the reference tone, on one local clock, with a dummy comparator input on the signal hold nodes; used four times |
| comp | StrongARM comparator with a NAND SR latch |
| seq | kit standard cells: divider, decodes, code and late latches, comparator clock gates |
| mudsit | the analog top that connects them; the logic attaches at its ports |

## Results

The table gives each row of the specification over the four corners (tt 1.8 V 27 C, ss 1.6 V
85 C, ss 1.6 V -40 C, ff 1.98 V -40 C) and, for mismatch rows, over every sample. Typical is the
plain typical corner, or the median of its samples. The figures come from the whole CI run,
`bash .ci/run` on a clean clone of commit 6c24194, whose `signoff run signoff/mudsit.toml` ended in
SIGNOFF OPEN: the replica row missed at ss, -40 C and stands on the pending list. The model rows run at 1.6 V at every corner, and the stretch row at typical at 1.8 V.
The delay array is simulated from its drawn layout, extracted with capacitance only, and the
mirror, samplers, comparators and sequencer from their schematics.

<!-- results table: made by doc/results.py, do not edit by hand -->
| Figure | Limit | Least | Typical | Greatest | Unit | Shown on |
|---|---|---|---|---|---|---|
| Delay trim step, largest of the 127 steps | at most 3 | 1.45 | 1.605 | 1.855 | ps | extracted array |
| Delay trim step, smallest of the 127 steps (monotonic) | at least 0 | 0.5692 | 0.6819 | 0.7687 | ps | extracted array |
| Delay trim range below mid-code, delay(64) - delay(0) | at least 40 | 47.57 | 53.06 | 57.96 | ps | extracted array |
| Delay trim range above mid-code, delay(127) - delay(64) | at least 40 | 46.5 | 52.15 | 56.84 | ps | extracted array |
| Delay trim step under mismatch | at most 3 | 1.476 | 1.676 | 2.533 | ps | extracted array |
| Delay trim monotonic under mismatch | at least 0 | 0.4451 | 0.6525 | 0.7749 | ps | extracted array |
| Delay trim range below mid-code under mismatch | at least 40 | 46.37 | 52.4 | 59.17 | ps | extracted array |
| Delay trim range above mid-code under mismatch | at least 40 | 45.35 | 51.65 | 58.4 | ps | extracted array |
| Track-and-hold SFDR at -1 dBFS, 240 MHz, 250 MS/s, into the sub-ADC input load | at least 44 | 66.58 | 72.24 | 75.44 | dBc | extracted array, samplers schematic |
| Comparator input offset, sigma, untrimmed | at most 10 | 3.537 | 4.082 | 4.62 | mV | schematic |
| Adjacent phase-spacing error, from bench skews up to 25 ps, with the model's codes on the extracted netlist | at most 5 | 0.7513 | 1.663 | 2.658 | ps | model codes on the extracted array, samplers schematic |
| Residual skew, rms over four channels, met by 198 of 200 mismatch draws at 1.6 V (model) | at most 3 | 0.9491 | 1.063 | 1.682 | ps | model, parameters from the extracted array |
| Interleaving timing spur at 240 MHz after calibration, met by 198 of 200 draws at 1.6 V (model) | at most -45 | -60.27 | -59.31 | -54.11 | dBc | model, parameters from the extracted array |
| Residual skew at typical, 198 of 200 draws (model) (stretch) | at most 1.5 | 1.165 | 1.165 | 1.165 | ps | model, parameters from the extracted array |
| Model against extracted transistors, delay error at every code | at most 1.5 | 0.3969 | 0.5882 | 0.5882 | ps | model against the extracted array |
| Power, logic included | at most 5 | 4.067 | 4.067 | 4.067 | mW | extracted array, other blocks schematic, logic as kit cells |
| Whole circuit, adjacent sampling-instant spacing error, typical | at most 5 | 0.4104 | 0.4104 | 0.4104 | ps | extracted array, other blocks schematic |
| Whole circuit, adjacent sampling-instant spacing error | at most 5 | 0.2459 | 0.4104 | 1.843 | ps | extracted array, other blocks schematic |
| Whole circuit, wrong sign decisions and miscounted sign changes, typical | at most 0 | 0 | 0 | 0 |  | extracted array, other blocks schematic |
| Whole circuit, wrong sign decisions and miscounted sign changes | at most 0 | 0 | 0 | 0 |  | extracted array, other blocks schematic |
| Calibration logic, self-checking bench failures | at most 0 | 0 | 0 | 0 |  | RTL |
| Calibration logic, outputs unknown after reset | at most 0 | 0 | 0 | 0 |  | RTL |
| Calibration logic, routing violations | at most 0 | 0 | 0 | 0 |  | routed logic |
| Calibration logic, worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.723 | 0.723 | 0.723 | ns | routed logic |
| Calibration logic, worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1588 | 0.1588 | 0.1588 | ns | routed logic |
| Whole circuit, sampling-instant excursion on an override toggle 63 to 64 | at most 3 | 0.8072 | 2.535 | 2.818 | ps | extracted array, other blocks schematic |
| Replica against signal sampling instant, sigma over the seeded channels, worst of codes 0, 64 and 127 | at most 0.6 | 0.2917 | 0.3278 | 0.6957 | ps | model, parameters from the extracted array |
<!-- end of results table -->

## Plots

The plots are made by `doc/plots.py` from the run folders of the same run.

![Trim delay against code](trim_delay.png)

![Held-sample spectrum](sfdr_spectrum.png)

![Residual skew of the model's draws](residual_skew.png)

![Drawn delay array](dlyarray_layout.png)
