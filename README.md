# meerkat-phase

meerkat-phase is an open-loop VCO delta-sigma ADC hard macro for SKY130. It digitizes a differential telemetry signal of ±200 mV at 0.6 V common mode over a 100 kHz band. A linearized transconductor turns the input into two complementary currents, each current sets one 7-stage current-starved ring oscillator, and 14 StrongARM flip-flops sample the rings' phases at 40 MHz. Each ring carries its quantization error into the next sample, so the quantization noise is shaped to first order at an oversampling ratio of 200. The logic decodes each ring's phase into one of 14 states and takes the modulo-14 first difference of each ring.

```
 INP ─┬─[ mkp_gm ]── XP, XN ── crossed ──► [ mkp_vco ] ── T, B taps ──► [ mkp_sampler ] ── QP, QN ──► mkp_digital ──► code_p, code_n, code
 INN ─┘  lvt pairs       │                  ring P on XN                 14 SAFF                    decode, difference
         local loops     │                  ring N on XP                    ▲
       [ mkp_mirror ] MF pair holds XP, XN                                  CK
 IBIAS, PD ─► mkp_bias ─► PBP, PBN, NBP, NBN           CLK, PD ─► mkp_clkdrv ┘
```

This release is a first cut at the typical corner. Every row of the specification runs, the whole circuit does its job at tt, and the rows that are not met yet stand in `signoff/pending` with their reasons.

## Results

Figures come from the schematic (transistors with junction areas and estimated wire loads) in the run named in each row. RESULTS_TABLE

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

CPU_TABLE
