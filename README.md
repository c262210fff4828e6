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

No whole `signoff run` has passed yet, so nothing here is signed off. The figures come from the
final whole CI run, `bash .ci/run` on a clean clone of commit fc38e49 with an empty HOME, which
ended in SIGNOFF PASS for `signoff/dlyarray.toml` and SIGNOFF OPEN for `signoff/mudsit.toml`, with
every failing item on the pending list. The delay array is simulated from its drawn layout,
extracted with capacitance only and its fingers merged; the mirror, samplers, comparators and
sequencer are schematics.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Trim step, largest | at most 3 ps | 1.67 (tt), 1.66 (ss 85 C), 1.55 (ss -40 C), 1.71 ps (ff) | CI run, extracted |
| Trim step, smallest | at least 0 | 0.97 (tt), 0.90 (ss 85 C), 1.00 (ss -40 C), 0.98 ps (ff) | CI run, extracted |
| Trim range below and above code 64 | at least 40 ps each | 70.8 / 69.3 (tt), 68.2 / 66.0 (ss 85 C), 75.2 / 73.8 (ss -40 C), 71.7 / 70.7 ps (ff) | CI run, extracted |
| Trim under mismatch, 10 samples a corner | as above | largest step 2.27 ps, smallest 0.40 ps, ranges at least 64.9 ps | CI run, extracted |
| Tracking start after channel j-2 samples, and before channel j-1 samples | none | 365 / 437 (tt), 537 / 269 (ss 85 C), 628 / 162 (ss -40 C), 271 / 529 ps (ff) | CI run, extracted |
| Starved-node capacitance spread | at most 1 fF (own row) | 0.22 fF | CI run, `signoff/dlyarray.toml` |
| Track-and-hold SFDR, worst channel | at least 44 dBc | 80.3 (tt), 78.9 (ss 85 C), 76.6 (ss -40 C), 72.2 dBc (ff) | CI run, extracted array |
| Image spur, codes 0, 64, 0, 127, after deskew | none | -51.7 (tt), -61.2 (ss 85 C), -53.6 (ss -40 C), -53.0 dBc (ff) | CI run, extracted array |
| Comparator offset sigma, 30 samples | at most 10 mV | 4.08 (tt), 4.18 (ss 85 C), 3.54 (ss -40 C), 4.62 mV (ff) | CI run, schematic |
| Power, logic included | at most 5 mW | 3.51 mW at tt (analog 3.31, logic 0.21) | CI run |
| Whole-circuit spacing error | at most 5 ps | 1.68 (tt), 0.71 (ss 85 C), 0.82 (ss -40 C), 2.37 ps (ff) | CI run |
| Whole-circuit decision errors, 16 frames over the 4 to 1 and 1 to 2 boundaries | 0 | 0 at every corner | CI run |
| Override toggle 63 to 64, glitch | at most 3 ps (own row) | 0.28 (tt), 0.19 (ss 85 C), 1.26 (ss -40 C), 0.17 ps (ff) | CI run |
| Logic outputs unknown after reset | 0 | 0 | CI run |

Both planted faults of the built parts were caught in that run: the bootstrap capacitor at a
tenth of its value failed `th_sfdr`, and channel 2's bit-6 capacitor drawn one finger short failed
`dlyarray` LVS. The top bench's tolerances were checked against a fine run at tt with
`make top-accuracy`: 3.889 ps against 3.726 ps, 0.16 ps apart (limit 0.5 ps), on commit 0be24e2.
`make crossed` found no failure at six crossed corners (`doc/design_notes.md`).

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
kit-cell netlist) under `build/rtl/` and `build/logic/`, the drawn delay array with its merged
extraction under `build/layout/`, and the real-number model's Verilator image under
`build/model/`. One bench at one corner runs with
`signoff sim signoff/mudsit.toml BENCH --corner tt_1v80_27c`. These make targets stay outside CI
and record their results in `doc/design_notes.md`.

| Target | What it runs |
|---|---|
| `make top-accuracy` | the top bench's tolerances against a fine run |
| `make crossed` | each block's shortest bench at six crossed corners |
| `make model-tone` | the model across the reference tone's band, and with the tone absent, synchronous and out of band |
| `make model-counts` | the model's ZCD2 count statistics, which set the logic's windows and thresholds |
| `make powerup` | the bias power-up time at the four corners |
| `make jitter` | the delay buffer's jitter estimate from `.noise` at the four corners |
| `make layout-picture` | the array's picture for the datasheet |

The datasheet's plots come from `python3 doc/plots.py` and its results table from
`python3 doc/results.py build/signoff/mudsit/spec/values.csv --document doc/datasheet.md`, both on
the folders of a whole `signoff run` (the plots need matplotlib).

## Repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a cell (`mirror`, `dlyarray`, `th`, `comp`, `seq`) and the top `mudsit` |
| `layout/` | the gdstk script that draws `dlyarray`, its Magic extraction and the finger merge for simulation |
| `sizing/` | gm/ID and delay table scripts |
| `bench/` | ngspice decks, the whole-circuit command benches, and the characterisation, cal, model and flow benches |
| `rtl/` | `mudsit_cal`, its co-simulation wrapper and synthesis script |
| `model/` | the real-number SystemVerilog model around `mudsit_cal`, its cocotb driver and Python interface |
| `flow/` | the OpenROAD flow set-up of `mudsit_cal` |
| `tools/` | measurement code that the benches share |
| `tests/` | tests of the measurement code and the logic |
| `signoff/` | the sign-off configurations (`mudsit`, `dlyarray`), the locked limits and the pending list |
| `doc/` | datasheet, design notes and design review |

## CPU time

The final whole CI run, `bash .ci/run` on a clean clone of commit fc38e49, took 2,638 s of wall
time and 291.1 user and 1.6 system CPU minutes on the 8-core machine. The benches start longest
first. The CPU seconds below are each bench's own ngspice time as it printed it (`cpu_s`), with
eight runs side by side.

| Bench | Runs | CPU per run (s) | CPU in all (s) |
|---|---|---|---|
| top | 4 | 2,371 to 3,254 | 11,313 |
| trim | 44 | about 96 | 4,244 |
| power | 1 | 722 | 722 |
| th | 4 | about 100 | 399 |
| th, planted fault | 4 | | 100 s of wall time |
| comp | 120 | about 2 (not printed) | |

Each top run has two ngspice processes side by side for most of its time, the decision run
(1,400 to 1,700 CPU-s) beside the search and its spacing runs. The CI time before the array was
drawn is in `doc/design_notes.md`.
