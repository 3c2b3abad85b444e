# meerkat-phase

meerkat-phase is an open-loop VCO delta-sigma ADC hard macro for SKY130. It digitizes a differential telemetry signal of ±200 mV at 0.6 V common mode over a 100 kHz band. A linearized transconductor turns the input into two complementary currents, each current sets one 7-stage current-starved ring oscillator, and 14 StrongARM flip-flops sample the rings' phases at 40 MHz. Each ring carries its quantization error into the next sample, so the quantization noise is shaped to first order at an oversampling ratio of 200. The logic decodes each ring's phase into one of 14 states and takes the modulo-14 first difference of each ring.

```
 INP ─┬─[ mkp_gm ]── XP, XN ── crossed ──► [ mkp_vco ] ── T, B taps ──► [ mkp_sampler ] ── QP, QN ──► mkp_digital ──► code_p, code_n, code
 INN ─┘  lvt pairs       │                  ring P on XN                 14 SAFF                    decode, difference
         local loops     │                  ring N on XP                    ▲
       [ mkp_mirror ] MF pair holds XP, XN                                  CK
 IBIAS, PD ─► mkp_bias ─► PBP, PBN, NBP, NBN           CLK, PD ─► mkp_clkdrv ┘
```

Each ring's nfet source is an exact copy of the mirror device MF that conducts all the time into a cascode, and its pfet ramp source takes its gate from a 1:4 copy. A resistor between each stage's ramp capacitor and its switch node cancels most of the stage's fixed delay. The transconductor (mkp_gm), the mirrors (mkp_mirror) and the ring (mkp_ring, placed twice in mkp_vco) are drawn by one gdstk script, pass Magic and KLayout DRC and netgen LVS, and every row of the specification simulates their extracted netlists. The bias block, the sampler and the clock driver are still schematics.

The macro is not signed off. The noise row is over its limit at 105 C and at ss, -40 C after four recorded attempts, and the model, the decimator, the logic's own rows and the datasheet are not built yet. These items, and every other figure not yet met, stand in `signoff/pending`, so `signoff run` ends with SIGNOFF OPEN.

## Results

Figures come from one run, `.ci/run` on a clean clone of commit 73f1224 on 2026-12-20, which ran `signoff run` on every configuration in `signoff/`. In every bench of that run mkp_gm, mkp_mirror and mkp_ring are simulated from their extracted layouts (capacitance only), and mkp_bias, mkp_saff and mkp_clkdrv from their schematics with estimated wire loads, so each figure below is marked "extracted core". No figure comes from a model; the model is not built yet. Corners are those of the specification: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 105 C, resistors and capacitors low), and the tuning rows run at 1.62 V and 1.98 V at each corner.

| Row | Limit | Least | Typical (tt) | Greatest | Status | Source |
|---|---|---|---|---|---|---|
| noise | at most 20 uV | 16.98 uV (ff, -40 C) | 18.97 uV (-40 C), 23.11 uV (105 C) | 25.15 uV (ss, 105 C) | missed in four of six runs, pending | extracted core |
| noise_stretch | at most 12 uV | 16.98 uV | as noise | 25.15 uV | missed (stretch) | extracted core |
| fmin | at least 8 MHz | 10.97 MHz (ff, 1.98 V) | 13.43 MHz (1.62 V), 12.53 MHz (1.98 V) | 13.79 MHz (ss, 1.98 V) | met | extracted core |
| fmax | at most 36 MHz | 25.51 MHz (ff, 1.62 V) | 27.20 MHz (1.62 V), 31.49 MHz (1.98 V) | 33.43 MHz (ss, 1.98 V) | met | extracted core |
| span | at least 12 MHz | 12.38 MHz (ss, 1.62 V) | 13.77 MHz (1.62 V), 18.96 MHz (1.98 V) | 19.63 MHz (ss, 1.98 V) | met | extracted core |
| wakeup | at most 2 us | 1.09 us (ff) | 1.16 us | 1.16 us (tt) | met | extracted core |
| sleep | at most 1 uA | 0.008 uA (ss, 105 C) | 0.031 uA (105 C) | 0.151 uA (ff, 105 C) | met | extracted core |
| active | at most 320 uA | | 302.8 uA | | met | extracted core |
| stability | at least 60 deg | 67.4 deg (ss) | 70.3 deg | 71.5 deg (ff) | met | extracted core |
| function_typical | at most 0 | | 0 | | met | extracted core |
| function | at most 0 | 0 | 0 | 0 | met | extracted core |
| function_mismatch | at most 0 | 0 | 0 in each of 5 samples | 0 | met | extracted core |
| pulling (project row) | 0.9 to 1.1 | | 0.953 (77.9 kHz measured against 81.8 kHz expected) | | met | extracted core |
| sndr, sndr_stretch, sndr_mismatch, agreement, ideal_slope, ideal_floor | see the specification | | | | not built, pending | model not built |
| logic_bench, logic_reset | at most 0 | | | | not built, pending | logic bench not built |
| setup_slack, hold_slack, route | at least 0 ns, at most 0 | | | | not built, pending | flow not built |

The planted fault `reference_switch_left_out` is judged at every corner and caught by the sleep row, and the layout fault `opening_strip_unwired` is caught by LVS of mkp_mirror (both faults checks PASS). In the same run the drawn blocks' own configurations give:

| Configuration | Row | Limit | Figure | Status |
|---|---|---|---|---|
| mkp_gm | degeneration | 11.5 to 16.5 kOhm | 12.09 kOhm (ff) to 14.77 kOhm (ss) | met |
| mkp_mirror | match, match_mismatch | at most 1% | 0.0001% as drawn (worst, ff); 0.57% three sigma over 20 mismatch samples at tt | met |
| mkp_ring | centre, low_end, high_end | 15.4 to 26.1, at least 8.8, at most 32.7 MHz | 30 uA: 20.58 MHz (ff) to 23.14 MHz (tt); 15 uA: 11.54 MHz (ff) at the lowest; 45 uA: 30.42 MHz (tt) at the highest | met |
| mkp_ring | span (15 uA to 45 uA) | at least 13.2 MHz | 12.54 MHz (ss) to 16.69 MHz | missed at ss, pending |
| mkp_vco | pair_offset | at most 0.5% | 0.0005% at the worst (ss) | met |

Figures from runs outside the sign-off, each with `signoff sim` on the extracted core of this commit unless stated:

| Run | Figure |
|---|---|
| ring bench, tt / ss / ff, on the extracted ring with its tap pfet at w=4 (one step before the final w=3) | c3/c1 of the tuning curve 0.017 / 0.089 / 0.185 (listed as `ring_linearity`); 35.7 / 28.9 / 33.8 MHz at 60 uA, about twice full scale; first period after power-down 12.5% / 9.4% / 11.0% short, the tenth within 0.4% |
| `make sampler` (schematic) | a rising tap flips 165 / 251 / 132 ps after CK and a falling one 51 / 94 / 37 ps after, at tt / ss / ff; the metastable dead band is under 0.1 ps at every corner, and the slowest decision near it settles in 12.3 ns (ff), inside the 12.5 ns to the capture edge |
| `make crossed`, loop, noise and ring benches | phase margin 68 to 71 deg; noise up to 26.3 uV (ff with resistors and capacitors high, 105 C); at ss, 105 C the ring gives only 10.4 MHz from 15.5 uA to 44.5 uA, and at ff, -40 C, 1.98 V it reaches 41.5 MHz at 60 uA (both listed) |
| wakeup_short at ss (short sleep) | settle_us 1.01 us |
| headroom bench (`make parts`, schematic, since it reads devices by name) | 218 mV at tt (MB), 65 mV at ss (MT), 90 mV at ff (MP), the least over -FS, 0 and +FS |

## Getting started

You need the `signoff` command (the project's sign-off; only a last line of `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything that failed is on the pending list), ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, Magic, netgen and KLayout with the kit's set-up, the SKY130 PDK (sky130A) under `$PDK_ROOT`, GNU make and Python 3 with pytest and gdstk.

Draw the core and run the sign-off of the macro (the logic, the sizing tables and the replica of the ring's sources are built first):

    make layout
    make signoff

Run the tests:

    make test

`.ci/run` does all of this on a fresh machine, after it installs pytest and gdstk into `build/venv`, and runs `signoff run` on every configuration in `signoff/`. Three make targets run benches that no locked row reads, and record their figures under `build/`: `make sampler` (the sampler bench at tt, ss and ff), `make crossed` (block and tuning benches at the crossed corners) and `make parts` (headroom and noise by device, schematic only).

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: mkp_gm, mkp_mirror, mkp_bias, mkp_ring, mkp_saff, mkp_clkdrv (leaf cells) and mkp_vco, mkp_sampler, mkp_adc (levels) |
| `benches/` | ngspice testbenches, one a figure group, and `harness.sp`, the supply, reference, input, clock and logic loads that the whole-circuit decks share |
| `rtl/` | SystemVerilog logic and its co-simulation wrapper |
| `scripts/` | the layout script and its pictures, the ring-source replica, sizing tables, and the measurement scripts that benches call |
| `signoff/` | the configurations (`adc.toml` for the macro, one for each drawn block), the locked limits and the pending list |
| `tests/` | tests of the measurement scripts and the phase decoder, and the planted faults |
| `doc/` | design review, design notes and layout pictures |

## Drawn core

`scripts/layout.py` draws each cell from its schematic, reading every size by instance name, so a change of size in `spice/` is drawn by `make layout`. MF, MP, MT and MB are common-centroid pairs with Rs split symmetrically, and the ring is drawn once and placed twice, mirrored, in mkp_vco with its taps in matched order. Each drawn cell has its own configuration of kind analog with one row on that block alone.

| Cell | Size (um) | Configuration and row |
|---|---|---|
| mkp_gm | 96.8 x 217.4 | `signoff/mkp_gm.toml`, degeneration (resistance between SP and SN) |
| mkp_mirror | 79.6 x 98.3 | `signoff/mkp_mirror.toml`, match of the MF pair as drawn and over mismatch, and the planted layout fault `opening_strip_unwired` |
| mkp_ring | 150.6 x 161.2 | `signoff/mkp_ring.toml`, frequency at 15, 30 and 45 uA and the span |
| mkp_vco | 150.6 x 324.3 | `signoff/mkp_vco.toml`, frequency offset between the two rings at 30 uA |

![mkp_ring](doc/layout_mkp_ring.png)

## Macro ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | in | differential input, 0.5 V to 0.7 V each, driven from 10 kOhm |
| CLK | in | 40 MHz sample clock |
| IBIAS | in | 10 uA reference current into the macro, from a PMOS source on VDD |
| PD | in | power-down, high to power down |
| QP0..QP6, QN0..QN6 | out | sampled taps of rings P and N, valid from a few ns after the rising edge of CLK until the next one |

## Logic ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | the macro's CLK |
| rst_n | in | 1 | asynchronous assert, release on the capture edge |
| pd | in | 1 | the macro's PD |
| qp, qn | in | 7 each | the macro's QP and QN, captured on the falling edge of clk |
| code_p, code_n | out | 4 each | each ring's phase advance over one sample, 0 to 13 |
| code | out | 5 | code_p - code_n, two's complement |

After pd falls and after rst_n rises, the phase memory is reloaded for 96 samples and the codes read 0. The advance over the interval between rising edges n-1 and n of clk is available after the falling edge that follows rising edge n+1. The sinc2 decimator (dout, dout_valid) is not built yet.

## Verification

The sign-off configuration `signoff/adc.toml` is of kind models and includes the locked limits `signoff/adc.limits.toml`. It runs the benches at tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 105 C, resistors and capacitors low), and the tuning rows at both supply ends of each corner. mkp_gm, mkp_mirror and mkp_ring are simulated from their extracted layouts (capacitance only) in every bench.

| Bench | What runs | Prints |
|---|---|---|
| noise | mkp_gm, mkp_mirror, mkp_bias with a replica of the ring sources generated from `spice/mkp_ring.sp`, .noise at -40 C and 105 C | vn_uvrms, gm_ua_per_v and the five largest contributors with their flicker and thermal parts |
| loop | mkp_gm, mkp_mirror, mkp_bias, each local loop broken at X (Middlebrook) at -FS, 0 and +FS | phase_margin_deg, the worst |
| ring | one ring fed from a replica of MF at eight currents from 13.8 uA to 60 uA, and a power-down window (no row) | frequencies, the cubic fit's c3/c1, first-period error after power-down, ring current |
| sampler | one SAFF with its tap pair and the clock driver; bisection for the flip point, settling near it (no row, `make sampler`) | flip_rise_ps, flip_fall_ps, dead_band_*_ps, resolve_*_ns |
| tuning | mkp_adc with CLK, -FS and +FS each from its own operating point | fmin_mhz, fmax_mhz, span_mhz |
| wakeup | mkp_adc, PD released at 0.2 us from the leakage equilibrium of a long sleep | settle_us, and the bias, X and ring settle times |
| sleep | mkp_adc in power-down at 105 C, CLK running | ipd_ua (VDD and IBIAS pins together) |
| active | mkp_adc at zero input | idd_ua (VDD and IBIAS pins together) |
| steps | mkp_adc and the logic in Icarus, -FS, +FS and 1.5 times full scale | bad_samples, sign_errors, each ring's mean frequency |
| sine | mkp_adc and the logic, -1 dBFS at 100 kHz over half a period | bad_samples |
| pulling | front end, bias and both rings without the sampler, +0.5% of full scale for 10 us | pulling_ratio, the measured P-N frequency difference over the one expected from the ±10% levels |

A sample is bad when either ring's code differs by two states or more from that ring's phase advance, counted from its tap edges in the event dump, or when a ring's edges leave their tap order, or (steps only) when code_p - code_n has the wrong sign for the input. The planted fault `reference_switch_left_out` removes the reference path's power-down switch, and the sleep row must fail with it. The planted fault `opening_strip_unwired` leaves one diffusion strip of every MOS row unwired in the layout script, and LVS of mkp_mirror must fail with it.

## CPU time

Every bench deck ends with `rusage time`, and `scripts/cpu_table.py` sums ngspice's count of the CPU time that each run spent in analyses (loading the netlist and the models, a few seconds a run, is not in it). These are the figures printed by the CI run named under Results (8 cores, one thread a run). The sign-off of the macro took 61 min 1 s of wall time and 328 min of CPU time (user and system, `time`), which includes the start-up of every run and the Python scripts, and the whole of `.ci/run` took 65 min 26 s and 339 min.

| Bench | Runs | Analysis CPU time, all runs (s) | Longest run (s) |
|---|---|---|---|
| sleep with the planted fault `reference_switch_left_out` | 3 | 121 | 41 |
| active | 1 | 272 | 272 |
| loop | 3 | 3 | 1 |
| noise | 6 | 7 | 2 |
| pulling | 1 | 1773 | 1773 |
| sine | 1 | 2574 | 2574 |
| sleep | 3 | 152 | 52 |
| steps | 8 (three corners, five mismatch samples at tt) | 10282 | 1350 |
| tuning | 6 (three corners, two supplies) | 2792 | 529 |
| wakeup | 3 | 2214 | 796 |
| all, macro | 35 | 20191 | |
| ring_block (mkp_ring) | 3 | 303 | |
| vco_pair (mkp_vco) | 3 | 163 | |
| gm_block and mirror_match (mkp_gm, mkp_mirror, with the layout fault and 20 mismatch samples) | 26 | under 1 | |

The whole of CI is far over its budget of 150 CPU-minutes, so on a 2-core machine it would overrun the 120-minute limit; this stands in `signoff/pending` as `cpu_budget`. The drawn core costs about 400 s of CPU a simulated microsecond in a whole-macro transient, more than the first cut's 150 s, and the steps row alone (three corners and five mismatch samples of 3.7 us each) takes half of the total.
