# MUDSIT

MUDSIT is the sampling front end of a 1 GS/s, 6-bit, four-way time-interleaved ADC for an
ultra-wideband receiver, on SKY130. It takes four 250 MHz clock phases 1 ns apart, trims each
with a current-starved delay buffer and a 7-bit capacitor bank, and samples the input on four
differential bootstrapped track-and-holds. Beside each signal sampler a replica samples an
asynchronous reference tone near 230 MHz on the same edge, a StrongARM comparator takes the sign
of the held replica once every 32 ns, and the calibration logic counts pseudo zero crossings
(ZCD2) between adjacent channels to equalise the four sampling intervals in the background.

## Block diagram

```
 ck1..ck4 ─► dlyarray (4 x starved buffer + 7-bit MOS bank) ─► cks1..4 ─┬─► th signal  ◄─ inp/inn ─► holdp/holdn 1..4
                 ▲ vbn 1..4          ▲ bank bits (seq latches)           ├─► th replica ◄─ refp/refn ─► 128 fF ─► comp ─┐
 iref ─► mirror ─┘   cks(j-2) ─► track start of j (inside dlyarray)      └─► seq: comparator clock gates, late and     │
                                     │                                        code latches, clk_cal = ck1 / 8           │
                 mudsit_cal (RTL on clk_cal, 31.25 MHz) ─► code[27:0], late[3:0]         ◄─ dec[3:0] ───────────────────┘
```

## Results

No whole `signoff run` has passed yet, so nothing here is signed off. Unless a row says otherwise,
the figures come from the first whole CI run, `bash .ci/run` on a clean clone of commit 7752e99
(`signoff run signoff/mudsit.toml`), on the schematics with estimated wire loads (no layout is
drawn yet). That run ended in SIGNOFF FAIL, because the pending list did not yet hold the rows it
found unmet; the list now names each of them, and each part not built. The comparator row and
the top rows come from single runs named in the table, made after the CI run on this commit's
comparator and top benches.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Trim step, largest | at most 3 ps | 1.01 (tt), 1.17 (ss 85 C), 1.61 (ss -40 C), 0.97 ps (ff) | CI run |
| Trim step, smallest | at least 0 | 0.72 (tt), 0.97 (ss 85 C), 1.23 (ss -40 C), 0.30 ps (ff) | CI run |
| Trim range below and above code 64 | at least 40 ps each | 56.1 / 53.2 (tt), 68.2 / 64.6 (ss 85 C), 89.8 / 85.3 (ss -40 C), 43.1 / 42.6 ps (ff) | CI run |
| Trim under mismatch, 10 samples a corner | as above | tt: 1.40 ps largest, -0.12 ps smallest, ranges 52.8 / 50.3 ps; ss 85 C (9 of 10 runs): 1.63, 0.61, 64.7 / 61.7 ps; ff: 1.20, 0.24, 42.2 / 38.4 ps; ss -40 C: no value (tracking start after the phase falls) | CI run |
| Track-and-hold SFDR, worst channel, 242 MHz | at least 44 dBc | 75.3 (tt), 66.7 (ss 85 C), 68.3 (ss -40 C), 55.9 dBc (ff) | CI run |
| Image spur, codes 0, 64, 0, 127, after deskew | none | -53.2 (tt), -29.3 (ss 85 C), -42.0 (ss -40 C), -51.1 dBc (ff) | CI run |
| Comparator offset sigma, 30 samples | at most 10 mV | 4.08 (tt), 4.18 (ss 85 C), 3.54 (ss -40 C), 4.62 mV (ff) | `signoff sim signoff/mudsit.toml comp --corner C` |
| Power, logic included | at most 5 mW | 2.84 mW at tt (analog 2.64, logic 0.21) | CI run |
| Whole-circuit spacing error | at most 5 ps | 4.04 (tt), 0.87 (ss 85 C), 7.01 ps (ss -40 C); ff not finished (15.97 ps with the previous search) | `signoff sim signoff/mudsit.toml top --corner C` |
| Whole-circuit decision errors, 16 frames over the 4 to 1 and 1 to 2 boundaries | 0 | 0 (tt), 9 (ss 85 C), 16 (ss -40 C); 0 at ff with the previous search | the same runs |
| Override toggle 63 to 64, glitch | none | 0.05 (tt), 0.25 (ss 85 C), 0.09 ps (ss -40 C) | the same runs |
| Logic cells on sky130_fd_sc_hd | at most 600 | 524 | `make rtl` in the CI run |
| Logic outputs unknown after reset | 0 | 0 | CI run |

The planted fault, the bootstrap capacitor at a tenth of its value, failed `th_sfdr` in the CI run
(`faults` check, 371 s).

## Use

The sign-off tool `signoff` must be on the path; it is installed on the design machine and is
not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` has failed only on the rows listed in `signoff/pending`.

Set-up and main job (installs the Python packages, builds, tests and signs off every
configuration):

    bash .ci/run

Tests alone:

    make test

`make` builds the sizing tables under `build/sizing/`, the logic (co-simulation image and
kit-cell netlist) under `build/rtl/` and `build/logic/`, and the drawn delay array with its
merged extraction under `build/layout/`. One bench at one corner runs with
`signoff sim signoff/mudsit.toml BENCH --corner tt_1v80_27c`. Three make targets stay outside CI
and record their results in `doc/design_notes.md`: `make top-accuracy` (the top bench's
tolerances against a fine run), `make crossed` (each block's shortest bench at the crossed
corners) and `make layout-picture`.

## Repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a cell (`mirror`, `dlyarray`, `th`, `comp`, `seq`) and the top `mudsit` |
| `layout/` | the gdstk script that draws `dlyarray`, its Magic extraction and the finger merge for simulation |
| `sizing/` | gm/ID and delay table scripts |
| `bench/` | ngspice decks and the whole-circuit command benches |
| `rtl/` | `mudsit_cal`, its co-simulation wrapper and synthesis script |
| `tools/` | measurement code that the benches share |
| `tests/` | tests of the measurement code and the logic |
| `signoff/` | the sign-off configurations (`mudsit`, `dlyarray`), the locked limits and the pending list |
| `doc/` | datasheet, design notes and design review |

## CPU time

The first whole CI run, `bash .ci/run` on a clean clone of commit 7752e99, took 6,817 s of wall
time and 512.7 user and 2.1 system CPU minutes. Other simulations ran beside it for most of its
second hour, so its wall time reads long. A trim run took 410 to 760 s of analysis with eight runs
side by side, a th run 515 to 623 s, a comparator run about 2 s, the power bench 1,035 s and
the planted fault 371 s for its four th runs. The top bench, which ended early at two corners in
that run, took 2,769 to 2,857 CPU seconds a corner in the runs named above. The four top runs
start only when the other benches have drained, so they set the end of a CI run, about 50 minutes
after the trim runs. `doc/design_notes.md` has the causes of the earlier overrun.
