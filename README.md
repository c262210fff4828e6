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

The final whole CI run, `bash .ci/run` on a clean clone of commit 0026c2d with an empty HOME,
ended in SIGNOFF PASS for both `signoff/dlyarray.toml` and `signoff/mudsit.toml`, with the pending
list empty. The delay array is simulated from its drawn layout, extracted with capacitance only and
its fingers merged; the mirror, samplers, comparators and sequencer are schematics. The model rows
come from the real-number model with parameters that each run characterises on the extracted array.

| Figure | Limit | Value | Shown on |
|---|---|---|---|
| Trim step, largest | at most 3 ps | 1.67 (tt), 1.66 (ss 85 C), 1.55 (ss -40 C), 1.71 ps (ff) | extracted |
| Trim step, smallest | at least 0 | 0.97 (tt), 0.90 (ss 85 C), 1.00 (ss -40 C), 0.98 ps (ff) | extracted |
| Trim range below and above code 64 | at least 40 ps each | 70.8 / 69.3 (tt), 68.2 / 66.0 (ss 85 C), 75.2 / 73.8 (ss -40 C), 71.7 / 70.7 ps (ff) | extracted |
| Trim under mismatch, 10 samples a corner | as above | largest step 2.27 ps, smallest 0.40 ps, ranges at least 64.9 ps | extracted |
| Starved-node capacitance spread | at most 1 fF (own row) | 0.22 fF | extracted, `signoff/dlyarray.toml` |
| Track-and-hold SFDR, worst channel | at least 44 dBc | 80.3 (tt) to 72.2 dBc (ff) | extracted array |
| Comparator offset sigma, 30 samples | at most 10 mV | 3.54 to 4.62 mV | schematic |
| Phase spacing with the model's codes, worst of two skew sets | at most 5 ps | 2.99 (tt), 2.83 (ss 85 C), 1.79 (ss -40 C), 2.09 ps (ff) | model codes, extracted |
| Residual skew, 198th of 200 draws at 1.6 V | at most 3 ps | 1.88 (tt), 2.06 (ss 85 C), 2.63 (ss -40 C), 1.47 ps (ff) | model |
| Timing spur, 198th of 200 draws at 1.6 V | at most -45 dBc | -54.1 (tt), -52.3 (ss 85 C), -50.6 (ss -40 C), -55.1 dBc (ff) | model |
| Residual skew at tt, 1.8 V (stretch, gates nothing) | at most 1.5 ps | 1.55 ps, missed | model |
| Model against transistors, every code and channel | at most 1.5 ps | 0.72 (tt), 0.83 (ss 85 C), 0.90 (ss -40 C), 1.01 ps (ff) | model, extracted |
| Power, logic included | at most 5 mW | 3.46 mW at tt | extracted array |
| Whole-circuit spacing error | at most 5 ps | 1.65 (tt), 0.71 (ss 85 C), 0.76 (ss -40 C), 1.39 ps (ff) | extracted array |
| Whole-circuit decision errors | 0 | 0 at every corner | extracted array |
| Override toggle 63 to 64, glitch | at most 3 ps (own row) | 0.37 (tt), 0.15 (ss 85 C), 1.27 (ss -40 C), 0.18 ps (ff) | extracted array |
| Logic bench failures, and outputs unknown after reset | 0 | 0 and 0 | RTL and model |
| Routing violations, setup and hold slack (slow and fast corners, 5% derate) | 0, at least 0 ns | 0, 0.72 ns, 0.16 ns | routed logic |

All four planted faults were caught in that run. The bootstrap capacitor at a tenth of its value
gave 6.9 to 29.6 dBc of SFDR. Channel 2's mirror filter leg drawn at a quarter of its width and
length gave a phase-spacing error of 93.6 to 3,995 ps, with the model's codes at 1, 127,
1 to 8 and 25 to 32. Channel 1's step direction inverted in the logic gave 9 logic bench failures.
Channel 2's bit-6 capacitor drawn one finger short failed `dlyarray` LVS. The datasheet
(`doc/datasheet.md`) gives the same run's figures with their least, typical and greatest values.

## Use

The sign-off tool `signoff` must be on the path; it is installed on the design machine and is
not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` has failed only on the rows listed in `signoff/pending`.

Set-up and main job (installs the Python packages, builds, tests and signs off every
configuration):

    bash .ci/run

Tests alone:

    make test

One test is a listed miss and does not fail the run: `tests/test_crossing.py` compares the trim
deck's 15 ps step with a 1 ps run, and with the cascoded bank's unfiltered bias it reads edges up
to 0.32 ps apart against 0.3 ps (design notes, "Interpolation check fails with the new bank").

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

The final whole CI run, `bash .ci/run` on a clean clone of commit 0026c2d, took 3,886 s of wall
time and 427.5 user and 2.6 system CPU minutes on the 8-core machine. The CPU seconds below are
each bench's own figure as it printed it (`cpu_s`, or `cpu_children_s` for the benches that run
the model), with eight runs side by side.

| Bench | Runs | CPU per run (s) | CPU in all (s) |
|---|---|---|---|
| top | 4 | 2,555 to 3,621 | 12,362 |
| model | 5 | 808 to 855 | 4,127 |
| trim | 44 | 85 to 99 | 4,039 |
| cal | 4 | 212 to 263 | 912 |
| model_fit | 4 | 179 to 204 | 775 |
| power | 1 | 729 | 729 |
| flow | 1 | 486 | 486 |
| th | 4 | 89 to 105 | 378 |
| logic | 1 | 13 in the model | |
| comp | 120 | about 2 (not printed) | |
| planted faults (th, cal and logic runs) | 9 | | 369 s of wall time |

Each top run has two ngspice processes side by side for most of its time, the decision run beside
the search and its spacing runs, and each model run characterises four seeded samples and then
runs its 200 draws in four model sessions side by side. signoff started the runs in the order of
the specification's rows, so the top runs started 15 to 25 minutes into the sign-off.
