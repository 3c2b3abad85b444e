# meerkat-phase

meerkat-phase is an open-loop VCO delta-sigma ADC hard macro for SKY130. It digitizes a differential telemetry signal of ±200 mV at 0.6 V common mode over a 100 kHz band. A linearized transconductor turns the input into two complementary currents, each current sets one 7-stage current-starved ring oscillator, and 14 StrongARM flip-flops sample the rings' phases at 40 MHz. Each ring carries its quantization error into the next sample, so the quantization noise is shaped to first order at an oversampling ratio of 200. The logic decodes each ring's phase into one of 14 states, takes the modulo-14 first difference of each ring, subtracts the two and decimates by 128 with a sinc2 filter. A Python model of the converter is characterised on the transistors at each corner. The [datasheet](doc/datasheet.rst) is the user guide.

```
 INP ─┬─[ mkp_gm ]── XP, XN ── crossed ──► [ mkp_vco ] ── T, B taps ──► [ mkp_sampler ] ── QP, QN ──► mkp_digital ──► code, dout
 INN ─┘  lvt pairs       │                  ring P on XN                 14 SAFF                    decode, difference, sinc2
         local loops     │                  ring N on XP                    ▲
       [ mkp_mirror ] MF pair holds XP, XN                                  CK
 IBIAS, PD ─► mkp_bias ─► PBP, PBN, NBP, NBN           CLK, PD ─► mkp_clkdrv ┘
```

Each ring's nfet source is an exact copy of the mirror device MF that conducts all the time into a cascode, and its pfet ramp source takes its gate from a 1:4 copy. A resistor between each stage's ramp capacitor and its switch node cancels most of the stage's fixed delay. The transconductor (mkp_gm), the mirrors (mkp_mirror) and the ring (mkp_ring, placed twice in mkp_vco) are drawn by one gdstk script, pass Magic and KLayout DRC and netgen LVS, and every row of the specification simulates their extracted netlists. The bias block, the sampler and the clock driver are still schematics.

The macro is not signed off. The front end's noise is over its limit at 105 C and at ss, -40 C after four recorded attempts, and the model's SNDR is under 60 dB at every corner, most at ff, after three recorded attempts on the ring's linearity. The ring's span over full scale is under 12 MHz at 1.62 V, 105 C at tt and at ss, and the drawn ring's span from 15 uA to 45 uA at ss is under the project's 13.2 MHz. These items, and every other figure not yet met, stand in `signoff/pending`, so `signoff run` ends with SIGNOFF OPEN.

## Results

Figures come from one run, `.ci/run` on a clean clone of commit 89608c8 on 2026-12-22, which ran `signoff run` on every configuration in `signoff/`. In every bench of that run mkp_gm, mkp_mirror and mkp_ring are simulated from their extracted layouts (capacitance only), and mkp_bias, mkp_saff and mkp_clkdrv from their schematics with estimated wire loads, so each transistor figure below is marked "extracted core". Model figures come from the Python model characterised on the extracted core at the same corner. The project's corners, inside the specification's supply and temperature ranges, are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 105 C, resistors and capacitors low), and the tuning rows run at 1.62 V and 1.98 V at each corner, both at the corner's own temperature and at -40 C and 105 C. The [datasheet](doc/datasheet.rst) gives the same figures with its plots.

| Row | Limit | Least | Typical (tt) | Greatest | Status | Source |
|---|---|---|---|---|---|---|
| noise | at most 20 uV | 16.98 uV (ff, -40 C) | 18.97 uV (-40 C), 23.11 uV (105 C) | 25.15 uV (ss, 105 C) | missed in four of six runs, pending | extracted core |
| fmin, fmin_tt_temp_ends, fmin_ss_hot, fmin_ff_cold | at least 8 MHz | 10.10 MHz (ff, -40 C, 1.98 V) | 13.42 MHz (1.62 V), 12.53 MHz (1.98 V) | 14.53 MHz (ss, 105 C, 1.62 V) | met | extracted core |
| fmax, fmax_tt_temp_ends, fmax_ss_hot, fmax_ff_cold | at most 36 MHz | 23.56 MHz (ss, 105 C, 1.62 V) | 27.19 MHz (1.62 V), 31.47 MHz (1.98 V) | 35.36 MHz (tt, -40 C, 1.98 V) | met | extracted core |
| span, span_tt_cold, span_tt_hot_high_supply, span_ss_hot_high_supply, span_ff_cold | at least 12 MHz | 12.37 MHz (ss, -40 C, 1.62 V) | 13.76 MHz (1.62 V), 18.93 MHz (1.98 V) | 23.45 MHz (ff, -40 C, 1.98 V) | met | extracted core |
| span_tt_hot_low_supply | at least 12 MHz | | 11.39 MHz (105 C, 1.62 V) | | missed, pending | extracted core |
| span_ss_hot_low_supply | at least 12 MHz | 9.03 MHz (ss, 105 C, 1.62 V) | | | missed, pending | extracted core |
| wakeup | at most 2 us | 1.09 us (ff) | 1.16 us | 1.16 us (tt) | met | extracted core |
| sleep | at most 1 uA | 0.008 uA (ss, 105 C) | 0.031 uA (105 C) | 0.151 uA (ff, 105 C) | met | extracted core |
| active | at most 320 uA | | 302.8 uA | | met | extracted core |
| stability | at least 60 deg | 67.4 deg (ss) | 70.3 deg | 71.5 deg (ff) | met | extracted core |
| function_typical | at most 0 | | 0 of 196 samples | | met | extracted core and logic |
| function, function_mismatch | at most 0 | 0 | 0, and 0 in each of 5 samples | 0 | met | extracted core and logic |
| sndr | at least 60 dB | 45.28 dB (ff) | 58.81 dB | 58.97 dB (ss) | missed, pending | model |
| sndr_mismatch | at least 60 dB | 58.16 dB | 5 samples at tt | 66.97 dB | missed in three of five, pending | model |
| agreement | at most 2% | 0.11% (ss) | 0.21% | 0.21% (tt) | met | model and extracted core |
| ideal_slope | 19 to 21 dB a decade | | 19.79 dB | | met | model |
| ideal_floor | at most 1 dB | | 0.036 dB | | met | model |
| logic_bench, logic_reset | at most 0 | | 0 failures in 6000 cycles, 0 unknown outputs | | met | RTL in Icarus |
| setup_slack, hold_slack | at least 0 ns | | 0.397 ns (slow corner), 0.121 ns (fast corner) | | met | routed logic, sky130hd |
| route | at most 0 | | 0 | | met | routed logic, sky130hd |
| pulling (project row) | 0.9 to 1.1 | | 0.938 | | met | extracted core |

The stretch rows (noise at most 12 uV, SNDR at least 66 dB) are missed everywhere and gate nothing. At tt the model gives HD2 of -78.2 dBc, HD3 of -59.0 dBc and in-band noise of -78.0 dBFS with a stage jitter of 5.7 ps (an estimate from .noise of the ring sources); HD3 is -59.2 dBc at ss and -45.3 dBc at ff. The four planted faults are caught: `reference_switch_left_out` by the sleep row at every corner, `opening_strip_unwired` by LVS of mkp_mirror, `logic_comb_every_cycle` by the logic bench, and `tail_reference_resistor_long` by the agreement row at tt (51.9%; it passes at ss and ff with 0.98% and 1.63%, for the reason given in the design notes). The drawn blocks' own configurations, in the same run, give:

| Configuration | Row | Limit | Figure | Status |
|---|---|---|---|---|
| mkp_gm | degeneration | 11.5 to 16.5 kOhm | 12.09 kOhm (ff) to 14.77 kOhm (ss) | met |
| mkp_mirror | match, match_mismatch | at most 1% | 0.0001% as drawn (worst, ff); 0.57% three sigma over 20 mismatch samples at tt | met |
| mkp_ring | centre, low_end, high_end | 15.4 to 26.1, at least 8.8, at most 32.7 MHz | 30 uA: 20.58 MHz (ff) to 23.14 MHz (tt); 15 uA: 11.54 MHz (ff) at the lowest; 45 uA: 30.42 MHz (tt) at the highest | met |
| mkp_ring | span (15 uA to 45 uA) | at least 13.2 MHz | 12.54 MHz (ss) to 16.69 MHz (tt) | missed at ss, pending |
| mkp_vco | pair_offset | at most 0.5% | 0.0005% at the worst (ss) | met |

Figures from runs outside the sign-off, each with `signoff sim` on the extracted core unless stated; the ring bench and `make crossed` rows ran on commit 6ac4b91 on 2026-12-22, which has the same circuit:

| Run | Figure |
|---|---|
| ring bench, tt / ss / ff, on the extracted ring | 35.6 / about 28.8 / 33.7 MHz at 60 uA, about twice full scale (at ss from the two periods of the last window read off the log, because the 46 uA window holds no two, so the bench prints no figure there); first period after power-down 12.6% short at tt and 10.9% at ff |
| `make sampler` (schematic) | a rising tap flips 165 / 251 / 132 ps after CK and a falling one 51 / 94 / 37 ps after, at tt / ss / ff; the metastable dead band is under 0.1 ps at every corner, and the slowest decision near it settles in 12.3 ns (ff), inside the 12.5 ns to the capture edge |
| `make crossed`, loop, noise and ring benches, and its tuning runs by hand with the same command (make crossed stops when a block row misses) | phase margin 68.0 to 71.4 deg; noise up to 26.3 uV (ff with resistors and capacitors high, 105 C); at ss, 105 C, 1.62 V the ring saturates above about 40 uA, and at ff, -40 C, 1.98 V it reaches 41.5 MHz at 60 uA; fmin 9.66 MHz and fmax 34.28 MHz at the worst; span 10.90 MHz at ff, 105 C, 1.62 V with resistors and capacitors high and 11.41 MHz at ss, 105 C, 1.62 V with them low (the misses are listed under crossed_corners and overload_cap) |
| wakeup_short at ss (short sleep) | settle_us 1.01 us |
| headroom bench (`make parts`, schematic, since it reads devices by name) | 218 mV at tt (MB), 65 mV at ss (MT), 90 mV at ff (MP), the least over -FS, 0 and +FS |
| model bench with the schematic ring at tt and ff | SNDR 71.1 dB and 70.4 dB (cubic term +0.002), against 58.8 dB and 45.3 dB on the extracted ring |

## Getting started

You need the `signoff` command (the project's sign-off; only a last line of `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything that failed is on the pending list), ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, Magic, netgen and KLayout with the kit's set-up, the SKY130 PDK (sky130A) under `$PDK_ROOT`, OpenROAD-flow-scripts with the sky130hd platform under `$FLOW_HOME`, GNU make and Python 3 with its venv module. The first make target that needs Python installs pytest, gdstk, NumPy and matplotlib from the package registry into `build/venv`, and the sign-off runs the benches' scripts with that Python.

Draw the core and run the sign-off of the macro (the logic, the sizing tables and the replica of the ring's sources are built first):

    make layout
    make signoff

Run the tests:

    make test

Run the logic through the OpenROAD flow on its own with `make flow` (see `flow/README.md`). After a sign-off, `build/venv/bin/python3 scripts/datasheet_plots.py` draws the datasheet's plots from `build/signoff/adc` into `doc/`.

`.ci/run` does all of this except the plots on a fresh machine with the same `build/venv`, and runs `signoff run` on every configuration in `signoff/`. A whole sign-off of the macro took 30 minutes on 8 cores in the CI run named under Results. Three make targets run benches that no locked row reads, and record their figures under `build/`: `make sampler` (the sampler bench at tt, ss and ff), `make crossed` (block and tuning benches at the crossed corners) and `make parts` (headroom and noise by device, schematic only).

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: mkp_gm, mkp_mirror, mkp_bias, mkp_ring, mkp_saff, mkp_clkdrv (leaf cells) and mkp_vco, mkp_sampler, mkp_adc (levels) |
| `benches/` | ngspice testbenches, one a figure group, with two shared includes: `harness.sp` (supply, reference, input, clock and logic loads of the whole macro) and `core_harness.sp` (front end, bias and rings with the sampler's input devices as load) |
| `rtl/` | SystemVerilog logic (phase decoder, difference, sinc2 decimator) and its co-simulation wrapper |
| `model/` | the Python model: ring phase and sampling, the logic's bit-exact reference, the converter and its spectrum |
| `flow/` | the OpenROAD flow's configuration and constraints for the logic |
| `scripts/` | the layout script and its pictures, the ring-source replica, sizing tables, the measurement scripts that benches call, the command benches (model, agreement, ideal, logic, flow) and the datasheet's plots |
| `signoff/` | the configurations (`adc.toml` for the macro, one for each drawn block), the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, the model and the logic, the logic's Icarus testbench, and the planted faults |
| `doc/` | datasheet, design review, design notes, plots and layout pictures |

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
| dout | out | 19 | sinc2 output decimated by 128, two's complement |
| dout_valid | out | 1 | high for one clk cycle a word |

After pd falls and after rst_n rises, the phase memory is reloaded for 96 samples and the codes read 0. The advance over the interval between rising edges n-1 and n of clk is available after the falling edge that follows rising edge n+1. The decimator restarts when the reload ends, and dout_valid stays low for its first two words (the 256-sample flush). A DC code c gives dout = 16384·c. The logic is placed and routed on sky130hd by the stock OpenROAD flow (`make flow`, see `flow/README.md`).

## Verification

The sign-off configuration `signoff/adc.toml` is of kind models and includes the locked limits `signoff/adc.limits.toml`. It runs the benches at tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 105 C, resistors and capacitors low), and the tuning rows at both supply ends of each corner, at the corner's own temperature and at -40 C and 105 C. mkp_gm, mkp_mirror and mkp_ring are simulated from their extracted layouts (capacitance only) in every bench.

| Bench | What runs | Prints |
|---|---|---|
| noise | mkp_gm, mkp_mirror, mkp_bias with a replica of the ring sources generated from `spice/mkp_ring.sp`, .noise at -40 C and 105 C | vn_uvrms, gm_ua_per_v and the five largest contributors with their flicker and thermal parts |
| loop | mkp_gm, mkp_mirror, mkp_bias, each local loop broken at X (Middlebrook) at -FS, 0 and +FS | phase_margin_deg, the worst |
| ring | one ring fed from a replica of MF at eight currents from 13.8 uA to 60 uA, and a power-down window (no row) | frequencies, the cubic fit's c3/c1, first-period error after power-down, ring current |
| sampler | one SAFF with its tap pair and the clock driver; bisection for the flip point, settling near it (no row, `make sampler`) | flip_rise_ps, flip_fall_ps, dead_band_*_ps, resolve_*_ns |
| tuning | front end, bias and rings with the sampler's input devices as load (`core_harness.sp`), -FS and +FS each from its own operating point | fmin_mhz, fmax_mhz, span_mhz |
| wakeup | front end, bias and rings (`core_harness.sp`), PD released at 0.2 us from the leakage equilibrium of a long sleep | settle_us, and the bias, X and ring settle times |
| sleep | mkp_adc in power-down at 105 C, CLK running | ipd_ua (VDD and IBIAS pins together) |
| active | mkp_adc at zero input | idd_ua (VDD and IBIAS pins together) |
| steps | mkp_adc and the logic in Icarus from the active operating point, -FS, +FS and 1.5 times full scale | bad_samples, sign_errors, each ring's mean frequency |
| sine | mkp_adc and the logic from the active operating point, -1 dBFS at 100 kHz over half a period | bad_samples |
| pulling | front end, bias and both rings (`core_harness.sp`), +0.5% of full scale for 5.4 us | pulling_ratio, the measured P-N frequency difference over the one expected from the ±10% levels |
| model | command (`scripts/model_bench.py`): front end, bias and rings at six DC inputs from -FS to +FS, each its own 0.27 us transient, a cubic fit for each ring, .noise of the ring sources for the stage jitter (an estimate), then the model with a -3 dBFS sine near 10 kHz over 0.1 s, at each corner and over five mismatch samples | sndr_db, hd2_dbc, hd3_dbc, inband_noise_dbfs, each ring's frequency at ±FS and cubic term, stage_jitter_fs |
| agreement | command (`scripts/agreement_bench.py`): the model bench's characterisation and five more DC inputs between its levels, the model's mean code against the transistors' phase advance over whole samples | error_pct, in percent of the code's full-scale range |
| ideal | command (`scripts/ideal_bench.py`): the model with straight tuning lines of 16 MHz a ring around 20 MHz, no jitter and no sampler asymmetry | slope_db_per_decade (0.5 to 5 MHz), floor_error_db against the review paper's equations (3) and (4), quant_noise_dbfs, code_span_states |
| logic | command (`scripts/logic_bench.py`): mkp_digital in Icarus against the model's tap words and the bit-exact reference `model/logic.py`, with pd pulses, a reset pulse and bubbles, and a reset test | failures, unknown_outputs, vectors |
| flow | command (`scripts/flow.py`): the stock OpenROAD flow on sky130hd at 40 MHz, slow and fast corners, 5% derate | setup_slack_ns, hold_slack_ns, violations |

A sample is bad when either ring's code differs by two states or more from that ring's phase advance, counted from its tap edges in the event dump, or when a ring's edges leave their tap order, or (steps only) when code_p - code_n has the wrong sign for the input. The planted fault `reference_switch_left_out` removes the reference path's power-down switch, and the sleep row must fail with it. The planted fault `opening_strip_unwired` leaves one diffusion strip of every MOS row unwired in the layout script, and LVS of mkp_mirror must fail with it. The planted fault `tail_reference_resistor_long` draws the tail reference's degeneration at l=12 instead of l=2, so the rings run near 37 MHz at tt and the model's codes lose a turn, and the agreement row must fail with it. The planted logic fault `logic_comb_every_cycle` loads the second comb's delay register every cycle, and the logic bench must fail with it.

## CPU time

Every bench deck ends with `rusage time`, and `scripts/cpu_table.py` sums ngspice's count of the CPU time that each run spent in analyses (loading the netlist and the models, a few seconds a run, is not in it). The model and agreement benches sum the same count from their own ngspice runs, and the flow counts the CPU time of all its processes. The logic and ideal benches run no ngspice and are not counted (seconds each). These are the figures printed by `.ci/run` on a clean clone of commit 438eb79 on 2026-12-22 (8 cores, one thread a run), the last CI run, which had the same circuit and the same figures as the run named under Results and was run under `time`: the whole of `.ci/run`, with the build, the layout script, the sign-off of every configuration and the tests, took 31 min 9 s of wall time and 132 CPU-minutes (user and system). Of these the sign-off of the macro took 28 min 40 s and 126 CPU-minutes, and the four block configurations about 5 CPU-minutes.

| Bench | Runs | Analysis CPU time, all runs (s) | Longest run (s) |
|---|---|---|---|
| steps | 8 (three corners, five mismatch samples at tt) | 1909 | 266 |
| model | 8 (three corners, five mismatch samples at tt) | 1043 | 142 |
| tuning | 14 (three corners, two supplies, at the corner's own temperature, tt also at -40 C and 105 C, ss at 105 C and ff at -40 C) | 1035 | 95 |
| sine | 1 | 822 | 822 |
| agreement | 3 | 690 | 252 |
| agreement with the planted fault `tail_reference_resistor_long` | 3 | 711 | 268 |
| pulling | 1 | 495 | 495 |
| flow | 1 | 251 | 251 |
| wakeup | 3 | 308 | 112 |
| active | 1 | 126 | 126 |
| sleep | 3 | 78 | 32 |
| sleep with the planted fault `reference_switch_left_out` | 3 | 50 | 17 |
| noise, loop | 9 | 6 | 1 |
| logic, ideal, logic with its planted fault | 3 | not counted | |
| all, macro | 61 | 7523 | |
| ring_block (mkp_ring) | 3 | 156 | 54 |
| vco_pair (mkp_vco) | 3 | 77 | 27 |
| gm_block and mirror_match (mkp_gm, mkp_mirror, with the layout fault and 20 mismatch samples) | 26 | under 1 | |
| all, every configuration | 93 | 7756 (132 CPU-minutes for the whole of `.ci/run` by `time`, start-up, scripts, build and tests included) | |

In this run the whole of CI is inside 200 CPU-minutes and the aim of 150, and the longest run, sine, is 78 s under 15 CPU-minutes. The same sine run took 903 s, 897 s and 868 s in the three CI runs before it that day, so `cpu_budget` stays in `signoff/pending`, which also gives how far these figures move between runs and machines.
