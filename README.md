# meerkat-phase

meerkat-phase is an open-loop VCO delta-sigma ADC hard macro for SKY130. It digitizes a differential telemetry signal of ±200 mV at 0.6 V common mode over a 100 kHz band. A linearized transconductor turns the input into two complementary currents, each current sets one 7-stage current-starved ring oscillator, and 14 StrongARM flip-flops sample the rings' phases at 40 MHz. Each ring carries its quantization error into the next sample, so the quantization noise is shaped to first order at an oversampling ratio of 200. The logic decodes each ring's phase into one of 14 states and takes the modulo-14 first difference of each ring.

```
 INP ─┬─[ mkp_gm ]── XP, XN ── crossed ──► [ mkp_vco ] ── T, B taps ──► [ mkp_sampler ] ── QP, QN ──► mkp_digital ──► code_p, code_n, code
 INN ─┘  lvt pairs       │                  ring P on XN                 14 SAFF                    decode, difference
         local loops     │                  ring N on XP                    ▲
       [ mkp_mirror ] MF pair holds XP, XN                                  CK
 IBIAS, PD ─► mkp_bias ─► PBP, PBN, NBP, NBN           CLK, PD ─► mkp_clkdrv ┘
```

This release is a first cut at the typical corner. Every row of the specification that has its parts runs, the whole circuit does its job at tt, and the rows that are not met yet stand in `signoff/pending` with their reasons. `signoff run` therefore ends with SIGNOFF OPEN, not SIGNOFF PASS: this macro is not signed off.

## Results

Figures come from the schematic (transistors with junction areas and estimated wire loads) in one run: `.ci/run` on a clean clone of commit 3e09fe7 on 2026-12-20, which ran `signoff run signoff/adc.toml` whole (last line SIGNOFF OPEN). No figure here comes from a model or an extracted layout; none is drawn yet. Corners are those of the specification: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 105 C, resistors and capacitors low).

| Row | Limit | Figure (worst) | Where | Range over the runs | Status | Source |
|---|---|---|---|---|---|---|
| noise | at most 20 uV | 50.3 uV | tt, -40 C | 39.0 to 50.3 uV over three corners and two temperatures | missed, pending | schematic |
| noise_stretch | at most 12 uV | 50.3 uV | tt, -40 C | as noise | missed (stretch) | schematic |
| fmin | at least 8 MHz | no value at ss, 1.62 V (the slow ring stops near full scale) | ss, 1.62 V | 11.4 to 13.6 MHz in the other five runs | not measured, pending | schematic |
| fmax | at most 36 MHz | no value at ss, 1.62 V | ss, 1.62 V | 24.2 to 25.9 MHz in the other five runs | not measured, pending | schematic |
| span | at least 12 MHz | 11.85 MHz, and no value at ss, 1.62 V | ff, 1.98 V | 11.85 to 14.36 MHz in the other five runs | missed, pending | schematic |
| wakeup | at most 2 us | 2.12 us | ss | 1.64 us (ff), 1.67 us (tt) | missed at ss, pending | schematic |
| sleep | at most 1 uA | 4.22 uA | ff, 105 C | 0.10 uA (ss), 0.70 uA (tt) | missed at ff, pending | schematic |
| active | at most 320 uA | 278.0 uA | tt | | met | schematic |
| stability | at least 60 deg | 64.8 deg | ss | 64.8 to 83.7 deg | met | schematic |
| function_typical | at most 0 | 0 | tt | | met | schematic |
| function | at most 0 | 0 | tt, ss, ff | 0 at every corner | met | schematic |
| function_mismatch | at most 0 | 0 | tt, 5 samples | 0 in every sample | met | schematic |
| sndr | at least 60 dB | none | | | not built, pending | model not built |
| sndr_stretch | at least 66 dB | none | | | not built | model not built |
| sndr_mismatch | at least 60 dB | none | | | not built, pending | model not built |
| agreement | at most 2 % | none | | | not built, pending | model not built |
| ideal_slope | 19 to 21 dB | none | | | not built, pending | model not built |
| ideal_floor | at most 1 dB | none | | | not built, pending | model not built |
| logic_bench | at most 0 | none | | | not built, pending | logic bench not built |
| logic_reset | at most 0 | none | | | not built, pending | logic bench not built |
| setup_slack | at least 0 ns | none | | | not built, pending | flow not built |
| hold_slack | at least 0 ns | none | | | not built, pending | flow not built |
| route | at most 0 | none | | | not built, pending | flow not built |

The planted fault `reference_switch_left_out` could not be judged in this run: the sleep row already fails at ff without it, so it stands in `signoff/pending` until the sleep row passes at every corner.

In the same run the noise bench names MF (28.0 uV each side, input-referred, at tt and -40 C), the replica of the ring's nfet source feeding the PMOS leg (13.5 uV) and the ring's nfet source (12.9 uV) as the largest contributors, and the tuning bench puts the rings between 11.4 MHz and 25.9 MHz over -FS to +FS at tt.

Other figures, from single benches run with `signoff sim` outside the sign-off (schematic): one tuning run at ff, -40 C, 1.98 V, on the CI run's netlist before the junction areas of the PREF diode were corrected, gives 9.5 MHz at the lowest and a span of 17.5 MHz; the sampler bench, run in the previous session on the same sampler and clock driver, puts the worst clock-to-Q at 9.6 ns at tt and the flip of a rising tap 215 ps after CK (95 ps for a falling one). The ring and sampler benches are not run by `signoff run`, because no locked row reads them.

## Getting started

You need the `signoff` command (the project's sign-off; only a last line of `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything that failed is on the pending list), ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, the SKY130 PDK (sky130A) under `$PDK_ROOT`, GNU make and Python 3 with pytest.

Run the sign-off (it builds the logic and the sizing tables first):

    make signoff

Run the tests:

    make test

`.ci/run` does both on a fresh machine, after it installs pytest into `build/venv`.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: mkp_gm, mkp_mirror, mkp_bias, mkp_ring, mkp_saff, mkp_clkdrv (leaf cells) and mkp_vco, mkp_sampler, mkp_adc (levels) |
| `benches/` | ngspice testbenches, one a figure group |
| `rtl/` | SystemVerilog logic and its co-simulation wrapper |
| `scripts/` | sizing tables (`make tables`) and the measurement scripts that benches call |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts and the phase decoder, and the planted fault |
| `doc/` | design review and design notes |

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

The sign-off configuration `signoff/adc.toml` is of kind models and includes the locked limits `signoff/adc.limits.toml`. It runs the benches at tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 105 C, resistors and capacitors low), and the tuning rows at both supply ends of each corner.

| Bench | What runs | Prints |
|---|---|---|
| noise | mkp_gm, mkp_mirror, mkp_bias with a replica of the ring sources, .noise | vn_uvrms and the five largest contributors |
| loop | mkp_gm, mkp_mirror, mkp_bias, each local loop broken at X (Middlebrook) | phase_margin_deg, headroom_mv |
| ring | one ring fed from a replica of MF at 15, 30 and 45 uA | f15_mhz, f30_mhz, f45_mhz, nonlin_pct, i_ring_ua |
| sampler | one SAFF with its tap pair and the clock driver, tap edge swept across CK in 10 ps steps | flip_ps, tcq_worst_ns, i_sampler_ua |
| tuning | mkp_adc with CLK, DC inputs of 0, -FS and +FS | fmin_mhz, fmax_mhz, span_mhz |
| wakeup | mkp_adc, PD released at 0.5 us | settle_us, and the bias, X and ring settle times |
| sleep | mkp_adc in power-down at 105 C, CLK running | ipd_ua (VDD and IBIAS pins together) |
| active | mkp_adc at zero input | idd_ua (VDD and IBIAS pins together) |
| steps | mkp_adc and the logic in Icarus, -FS, +FS and 1.5 times full scale | bad_samples, sign_errors, each ring's mean frequency |
| sine | mkp_adc and the logic, -1 dBFS at 100 kHz over 400 samples | bad_samples |

A sample is bad when either ring's code differs by two states or more from that ring's phase advance, counted from its tap edges in the event dump, or when a ring's edges leave their tap order, or (steps only) when code_p - code_n has the wrong sign for the input. The planted fault `reference_switch_left_out` removes the reference path's power-down switch, and the sleep row must fail with it.

## CPU time

Every bench deck ends with `rusage time`, and `scripts/cpu_table.py` sums ngspice's count of the CPU time that each run spent in analyses (loading the netlist and the models, a few seconds a run, is not in it). These are the figures printed by the CI run named under Results (`.ci/run` on a clean clone of commit 3e09fe7, 8 cores, one thread a run). The whole `signoff run` took 49 min 27 s of wall time and 264 min 54 s of CPU time (user and system, `time`), which includes the start-up of every run and the Python scripts.

| Bench | Runs | Analysis CPU time, all runs (s) | Longest run (s) |
|---|---|---|---|
| noise | 6 (three corners, two temperatures) | 0.4 | 0.1 |
| loop | 3 | 0.4 | 0.1 |
| tuning | 6 (three corners, two supplies) | 5088 | 883 |
| wakeup | 3 | 1805 | 633 |
| sleep | 3 (105 C) | 95 | 34 |
| sleep with the planted fault | 3 | 76 | 26 |
| active | 1 (tt) | 506 | 506 |
| steps | 8 (three corners and five mismatch samples at tt) | 6503 | 845 |
| sine | 1 (tt) | 2119 | 2119 |
| all | 34 | 16193 | |

A second CI run, on the following commit (documents only), gave the same figures in 55 min 11 s of wall time and 19421 s of analysis CPU time in all (steps 8637 s, tuning 5520 s, sine 2432 s), so these times vary by about a fifth from run to run on this machine.

The ring and sampler benches are not part of the sign-off run; the sampler bench takes about 8 minutes a corner.
