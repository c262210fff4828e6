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

Each channel's signal and replica samplers end tracking on one local clock, and each delay buffer
takes its starving current from its own cascoded leg of the mirror bank. The model bench draws
every channel of its 200 draws independently from sigmas fitted to its seeded samples. Bits 5 and
6 of the bank hold one and two units over their binary weights.

The figures below come from one whole CI run, `bash .ci/run` on a clean clone of commit 6c24194
with an empty HOME (CI of 6c24194). Its outcome is given under "Sign-off of this state". The
delay array is simulated from its drawn layout, extracted with capacitance only and its fingers
merged; the mirror, samplers, comparators and sequencer are schematics.

| Figure | Limit | Value (tt, ss 85 C, ss -40 C, ff) | Shown on |
|---|---|---|---|
| Trim step, largest | at most 3 ps | 1.61, 1.45, 1.65, 1.86 ps | extracted |
| Trim step, smallest | at least 0 | 0.68, 0.57, 0.76, 0.77 ps | extracted |
| Trim range below and above code 64 | at least 40 ps each | 53.1 / 52.1, 47.6 / 46.5, 54.8 / 53.8, 58.0 / 56.8 ps | extracted |
| Trim under mismatch, 10 samples a corner | as above | largest step 2.53 ps (ss -40 C), smallest 0.45 ps (ss 85 C and ss -40 C), ranges at least 45.3 ps | extracted |
| Code-64 delay against supply | none | -128, -293, -383, -99 ps/V | extracted |
| Track-and-hold SFDR, worst channel | at least 44 dBc | 72.24, 75.44, 66.58, 69.84 dBc | extracted array |
| Image spur, codes 0, 64, 0, 127 | none | -55.3, -41.1, -28.1, -47.4 dBc | extracted array |
| Phase spacing with the model's codes | at most 5 ps | 1.66, 1.85, 2.66, 0.75 ps | model codes, extracted |
| Residual skew, 198th of 200 draws at 1.6 V | at most 3 ps | 1.06, 1.14, 1.68, 0.95 ps | model |
| Residual skew at tt, 1.8 V (stretch, gates nothing) | at most 1.5 ps | 1.17 ps, met | model |
| Timing spur, 198th of 200 draws at 1.6 V | at most -45 dBc | -59.3, -59.1, -54.1, -60.3 dBc | model |
| Replica against signal instant, sigma (own row) | at most 0.6 ps | 0.33, 0.35, 0.70 (missed, pending), 0.29 ps; 0.28 ps at tt, 1.8 V | schematic samplers, extracted array |
| Model against transistors, every code and channel | at most 1.5 ps | 0.59, 0.56, 0.40, 0.49 ps | model, extracted |
| Power, logic included | at most 5 mW | 4.07 mW at tt (3.91 analog, 0.16 logic) | extracted array |
| Whole-circuit spacing error | at most 5 ps | 0.41, 0.25, 1.84, 0.52 ps | extracted array |
| Whole-circuit decision errors | 0 | 0, 0, 0, 0 | extracted array |
| Override toggle 63 to 64, glitch (own row) | at most 3 ps | 2.54, 0.81, 2.43, 2.82 ps (decision run, since replaced) | extracted array |

The glitch row is now read on channel 4's pins toggled from 63 to 64 in the top bench's confirm
run, at the spacing runs' 10 ps step and 1e-4 tolerance, because the decision run's settings moved
the instants by up to 10 ps (design notes, "Glitch figure read through the decision run's
numerical error"). Read that way in the CI run of commit 1c1b047, which was stopped before its end
(below), it gave 0.10, 0.14, 0.20 and 0.12 ps.

### Sign-off of this state

The CI of 6c24194 exited 0 after 4,952 s of wall time. `signoff/dlyarray.toml` ended in SIGNOFF
PASS. `signoff/mudsit.toml` ended in SIGNOFF OPEN: 25 of 26 spec items passed, and the one that
failed, `replica_offset_sigma` at ss, -40 C (0.70 ps against 0.6 ps), stands in `signoff/pending`
with its attempts. All three planted faults were caught: the mirror fault read spacing errors of
193 to 300 ps, the bootstrap fault an SFDR of 9.7 to 26.4 dBc, and the reversed step
direction failed the logic bench.

The CI run of commit 70e9559, on the same circuit, failed on the glitch row at tt (3.27 ps), which
led to the change above. The CI run of commit 1c1b047 on a clean clone was stopped after 114
minutes, in the top bench at ff, -40 C, where an operating-point probe of the decision run
alternated transient ops and failed source stepping without end. `signoff/dlyarray.toml` had
ended in SIGNOFF PASS, and every other bench of `signoff/mudsit.toml` had finished, the top bench
at tt and both ss corners with no decision error and spacing errors of 1.44, 1.57 and 0.83 ps.
Commit e09d321 stops such a probe after its fourth transient op and adds a last choice without
source stepping, run by hand on the stopped deck. No whole CI run of the present state has ended.
A top run at ff on that state read its confirm run's spacings moving by 0.63 ps between the halves
of its late window, against the bench's 0.5 ps settling limit, so the top bench may stop at ff
(design notes, "Slow settling of the spacings at ff").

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

The CI of 6c24194 took 4,952 s of wall time and 495.3 user and 3.8 system CPU minutes on the
8-core machine, against the 270 CPU minutes and 40 minutes of wall time aimed for. Each bench's
figure below is its own `cpu_s` (`cpu_children_s` for the model bench) in that run, with eight
runs side by side.

| Bench | Runs a CI | CPU per run (s) | CPU in all (s) |
|---|---|---|---|
| top | 4 | 2,306 to 4,019, the decision run 1,506 to 2,234 of it | 11,206 |
| trim | 44 | 130 to 194 | 7,475 |
| model | 5 | 948 to 1,118 | 5,025 |
| cal | 4, and 4 for the mirror fault | 236 to 358 | 1,107 without the fault's runs |
| th | 4, and 4 for the bootstrap fault | 159 to 267 | 746 without the fault's runs |
| power | 1 | 758 | 758 |
| model_fit | 4 | 172 to 191 | 725 |
| comp | 120 | about 2 | about 240 |

The decision run sets over half of each top run. The logic's fixed block schedule puts the 1 to 2
block boundary about 590 ns after reset, so that run cannot end sooner without a change to the
logic, and at a 50 ps step it stopped on a time reversal between the simulator and the logic. Each
whole-circuit and sampler run now starts with an operating-point probe of 5 to 80 CPU-s, more at
ff, where the first choices fail.
