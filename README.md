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

Each channel's signal and replica samplers now end tracking on one local clock, and each delay
buffer takes its starving current from its own cascoded leg of the mirror bank. The model bench
draws every channel of its 200 draws independently from sigmas fitted to its seeded samples.

A whole CI run (`bash .ci/run` on a clean clone of commit 3de16fa with an empty HOME) was started
for this state but had not finished when this page was written, so the table takes each figure
from the run named beside it. That run's cal bench read 38.7 ps at ff, -40 C from a false
operating point of its sampler decks, which commits 3a67b87 and 297b481 fix (design notes,
"Characterisation decks from a false operating point at ff"), so it would have failed; no whole
CI run of the final commit was made. `signoff/dlyarray.toml` ended in SIGNOFF PASS in that CI
run. The delay array is simulated from its drawn layout, extracted with capacitance only and its fingers
merged; the mirror, samplers, comparators and sequencer are schematics. "sim" is
`signoff sim signoff/mudsit.toml BENCH --corner C`, one run a corner, on the commit given.

| Figure | Limit | Value | Run | Shown on |
|---|---|---|---|---|
| Trim step, largest | at most 3 ps | 1.26 (tt), 1.20 (ss 85 C), 1.34 (ss -40 C), 1.31 ps (ff) | CI, 3de16fa | extracted |
| Trim step, smallest | at least 0 | 0.65, 0.56, 0.65, 0.70 ps | CI, 3de16fa | extracted |
| Trim range below and above code 64 | at least 40 ps each | 51.5 / 51.3, 46.2 / 45.8, 53.1 / 52.9, 56.2 / 56.0 ps | CI, 3de16fa | extracted |
| Trim under mismatch, 10 samples a corner | as above | largest step 1.48 ps, ranges at least 44.4 ps, smallest step -0.18 ps at ss -40 C (missed, pending) | CI, 3de16fa | extracted |
| Code-64 delay against supply | none | -129, -293, -384, -99 ps/V | CI, 3de16fa | extracted |
| Track-and-hold SFDR, worst channel | at least 44 dBc | 72.96, 75.65, 67.12, 69.88 dBc | CI, 3de16fa | extracted array |
| Image spur, codes 0, 64, 0, 127 | none | -50.3, -41.1, -28.0, -64.5 dBc | CI, 3de16fa | extracted array |
| Phase spacing with the model's codes | at most 5 ps | 1.69, 1.92, 2.17 ps (tt, ss 85 C, ss -40 C) | CI, 3de16fa | model codes, extracted |
| Phase spacing at ff, -40 C | at most 5 ps | 1.80 ps (38.7 ps in the CI run, from a false operating point) | sim cal, 297b481 | model codes, extracted |
| Residual skew, 198th of 200 draws at 1.6 V | at most 3 ps | 1.11, 1.13, 1.73, 1.09 ps | CI, 3de16fa | model |
| Residual skew at tt, 1.8 V (stretch, gates nothing) | at most 1.5 ps | 1.16 ps, met | CI, 3de16fa | model |
| Timing spur, 198th of 200 draws at 1.6 V | at most -45 dBc | -59.0, -58.9, -54.6, -59.7 dBc | CI, 3de16fa | model |
| Replica against signal instant, sigma (own row) | at most 0.6 ps | 0.33, 0.35, 0.71 (missed, pending), 0.31 ps; 0.28 ps at tt, 1.8 V | CI, 3de16fa | schematic samplers, extracted array |
| Model against transistors, every code and channel | at most 1.5 ps | 0.45, 0.62, 0.46, 0.88 ps | CI, 3de16fa | model, extracted |
| Power, logic included | at most 5 mW | 3.95 mW at tt | sim power, 7840aaa | extracted array |
| Whole-circuit spacing error | at most 5 ps | 0.28 (tt), 0.28 (ss 85 C), 2.48 ps (ss -40 C) | sim top, 4403179 (tt) and 2f5ea2d | extracted array |
| Whole-circuit decision errors | 0 | 0 at tt and both ss corners | sim top, as above | extracted array |
| Override toggle 63 to 64, glitch (own row) | at most 3 ps | 2.63 (tt), 2.37 (ss 85 C), 1.22 ps (ss -40 C) | sim top, as above | extracted array |

The top bench at ff, -40 C first stopped on a false operating point (design notes, "Whole circuit
started from a false operating point at ff"); its run with the fix of commit 3de16fa had not ended
when this page was written. The model rows of that CI run took their characterisation without the
operating-point check, and the operating points of their 1.6 V decks were not checked.
The top bench at the other corners and the planted faults of this state come from that CI run and
are not given here. The datasheet's results table is that of the last finished
CI run and has not been made again.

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
| `make population` | 48 seeded samples of the model bench's characterisation at ss, -40 C, against the bench's fitted bounds |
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

The last finished whole CI run, `bash .ci/run` on a clean clone of commit 0026c2d, took 3,886 s
of wall time and 427.5 user and 2.6 system CPU minutes on the 8-core machine. The figures below
are this state's, each bench's own `cpu_s` (or `cpu_children_s` for the benches that run the
model) from the runs named in the results table. The trim, th, cal, model and model_fit runs are the CI run's, with
eight runs side by side, and the others ran one or two at a time beside other work. They add up
to about 480 CPU minutes a CI run, above the 270 CPU minutes aimed for.

| Bench | Runs a CI | CPU per run (s) | CPU in all (s) |
|---|---|---|---|
| top | 4 | 2,141 to 2,415, the decision run 1,399 to 1,650 of it | about 9,200 |
| trim | 44 | 134 to 179 | about 6,800 |
| model | 5 | 1,052 to 1,190 | about 5,600 |
| cal | 4, and 4 for the mirror fault | 278 to 379 | about 2,600 |
| th | 4, and 4 for the bootstrap fault | 238 to 430 | about 2,400 |
| model_fit | 4 | 212 to 227 | about 900 |
| power | 1 | 734 | 734 |
| flow | 1 | 486 in the last finished run | 486 |
| comp | 120 | about 2 | about 240 |
| logic | 1 | 13 in the last finished run | |

The decision run sets two thirds of each top run. The logic's fixed block schedule puts the 1 to 2
block boundary about 590 ns after reset, so that run cannot end sooner without a change to the
logic, and at a 50 ps step it stopped on a time reversal between the simulator and the logic. The
trim deck grew by its two supply runs, and the model bench by its hold-load run.
