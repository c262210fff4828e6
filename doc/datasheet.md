# MUDSIT datasheet

MUDSIT is a four-phase sampling clock and track-and-hold front end for a 1 GS/s, 6-bit, four-way
time-interleaved ADC on SKY130. Each of the four 250 MHz phases passes a current-starved delay
buffer whose 7-bit binary capacitor bank trims the sampling edge in steps of about 1 ps. The
trimmed clock drives a differential bootstrapped track-and-hold for the signal and a replica that
samples an asynchronous reference tone. A StrongARM comparator takes the sign of each replica
once per 32 ns frame, and the calibration logic counts ZCD2 events between adjacent channels.

## Operation

The phases ck1 to ck4 rise 1 ns apart. The falling edge of ck_j, delayed by the trimmed buffer,
ends tracking of channel j (the sampling instant). Tracking of channel j starts two gate delays
after the sampling edge of channel j-2, taken from that channel's own `cks`, so the start follows
every corner, code and skew. On the extracted array it comes 270 ps (ff, -40 C) to 630 ps
(ss, -40 C) after channel j-2 samples (`signoff sim signoff/mudsit.toml trim --corner C`).

The sequencer divides ck1 by eight. Its count runs 0 to 7 over a 32 ns frame, and clk_cal rises
when the count goes from 3 to 4, in mid-frame. On that edge the logic samples the four decisions
and may change `late`. The sequencer latches `late` and the 28 code bits while ck_j is high in
the period with count 6, 9 to 12 ns after the clk_cal edge and 2 ns away from every trimmed
edge, and the new mask is used from the next frame. In a frame, each comparator fires once, on
the sample in period 0 of the frame, or in period 1 when its `late` bit is set, about 0.5 ns
after its sampling edge.

Blocks of eight frames share one start channel s, which runs 4, 1, 2, 3 from reset. Channels
numbered below s are late, so the four decisions of a frame are on four consecutive samples from
channel s on. The first frame of a block is not counted.

Each channel's starving bias has a 2 kOhm and 2 pF filter. The power-up time of the bias has not
been measured yet, so reset should be held for at least 1 us after the supply and iref settle.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V |
| ck1 to ck4 | input | 250 MHz phases 1 ns apart, rail to rail |
| iref | input | 20 uA into the IP |
| inp, inn | input | signal, 0.8 Vpp differential full scale, 0.8 V common mode |
| refp, refn | input | reference tone, 0.8 Vpp differential, 230 MHz +- 2 MHz, 0.8 V common mode |
| holdp1 to holdp4, holdn1 to holdn4 | output | held samples to the sub-ADCs (128 fF a side) |
| cks1 to cks4 | output | trimmed sampling clocks, high while tracking |
| rst_n | input | asynchronous reset of the sequencer and the logic |
| cal_ovr, code_ovr[27:0] | input | code override, channel 1 in the low bits |
| code[27:0], cal_done | output | codes and settled flag |

## Calibration logic registers

| Register | Width | Reset | Description |
|---|---|---|---|
| late | 4 | 0111 | late mask of the current block (start channel 4) |
| code | 28 | 64 each | per-channel trim codes, from the override or mid-scale |
| window counts | 4 x 12 | none | ZCD2 event counts of the last window, per pair |
| quiet | 4 | 0 | window ends without code movement, up to 8 (cal_done) |

## Cells

| Cell | Contents |
|---|---|
| mirror | cascoded NMOS and PMOS mirror bank from iref, one bias pair per buffer |
| dlyarray | four starved buffers, each with a 7-bit bank of kit unit capacitors and an untrimmed track-start path |
| th | differential bootstrapped NMOS sampling switch pair, used eight times |
| comp | StrongARM comparator with a NAND SR latch |
| seq | kit standard cells: divider, decodes, code and late latches, comparator clock gates |
| mudsit | the analog top that connects them; the logic attaches at its ports |

## Results

The results table, with the run behind each figure, is kept in the README. One whole CI run has
completed, and it was not signed off; the unmet rows are on the pending list.
