meerkat-phase datasheet
=======================

meerkat-phase is an open-loop VCO delta-sigma ADC hard macro for SKY130 that digitizes a differential signal of ±200 mV at 0.6 V common mode over a 100 kHz band. A degenerated pfet pair turns the input into two complementary currents, and each current sets one 7-stage current-starved ring oscillator. Fourteen StrongARM flip-flops sample the seven taps of each ring at 40 MHz. Each ring carries its quantization error into the next sample, so the quantization noise is shaped to first order at an oversampling ratio of 200. The logic decodes each ring's phase into one of 14 states, takes the modulo-14 first difference of each ring, subtracts the two and decimates by 128 with a sinc2 filter to a 19-bit word at 312.5 kHz.

The macro is not signed off. The in-band noise of the front end and the SNDR of the model are over their limits at some corners, the ring's span is under its limit at 1.62 V, 105 C at tt and at ss, and these rows stand in `signoff/pending` with their figures (see Limitations).

Pins
----

The analog macro (mkp_adc) and the logic (mkp_digital) are separate blocks. You connect the macro's QP and QN outputs to the logic's qp and qn inputs, and drive both from the same clock and power-down signals.

.. list-table:: Analog macro, mkp_adc
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - INP, INN
     - in
     - differential input, 0.5 V to 0.7 V each, ±200 mV differential at full scale
   * - CLK
     - in
     - 40 MHz sample clock
   * - IBIAS
     - in
     - 10 uA reference current into the macro, from a PMOS source on VDD
   * - PD
     - in
     - power-down, high to power down
   * - QP0..QP6, QN0..QN6
     - out
     - sampled taps of rings P and N, valid from a few ns after the rising edge of CLK until the next rising edge

.. list-table:: Logic, mkp_digital
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - the macro's CLK
   * - rst_n
     - in
     - 1
     - asynchronous assert, released on the falling edge of clk
   * - pd
     - in
     - 1
     - the macro's PD
   * - qp, qn
     - in
     - 7 each
     - the macro's QP and QN, captured on the falling edge of clk
   * - code_p, code_n
     - out
     - 4 each
     - each ring's phase advance over one sample, 0 to 13
   * - code
     - out
     - 5
     - code_p - code_n, two's complement
   * - dout
     - out
     - 19
     - sinc2 output decimated by 128, two's complement
   * - dout_valid
     - out
     - 1
     - high for one clk cycle when a new dout word is valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 105 C
   * - Sample clock
     - 40 MHz
   * - Reference current
     - 10 uA into IBIAS
   * - Input
     - ±200 mV differential at 0.6 V common mode, each side driven from 10 kOhm
   * - Signal band
     - 100 Hz to 100 kHz

Operation
---------

While PD is high the macro draws under 1 uA from VDD and IBIAS together, CK is held low inside the macro and each ring's starved nodes are held at alternate levels. After you take PD low, the rings' period is within 1% of its settled value within 2 us. The logic holds code_p, code_n and code at zero for 96 samples after pd falls and after rst_n rises, while the rings settle and the phase memory reloads. The decimator then restarts, and dout_valid stays low for its first two words (256 samples), which hold the flush of its two integrators.

Each sample's differential code is about 14·Ts·(f_P - f_N), where f_P and f_N are the two rings' frequencies and Ts is 25 ns. At zero input code averages zero, and at ±full scale it averages about ±5.8 states a sample at tt. A DC code c gives dout = 16384·c once the decimator has flushed. The analog macro decides each sample on the rising edge of CLK, and the logic captures it on the falling edge that follows. code_p after a capture is the advance from the word captured two falling edges earlier to the word captured one falling edge earlier. Word k of dout after a restart appears 127 + 128·k cycles after the restart, and dout holds it until the next word.

A bubble in a sampled word (one tap read wrongly near its edge) moves that ring's decoded state by one at most. A wrong state is carried into the next sample's difference with the opposite sign, so it is shaped like quantization noise.

Results
-------

Every figure below comes from one run of `.ci/run` on a clean clone of commit 89608c8 on 2026-12-22, except where Limitations names another bench. The columns give the least, the typical (tt) and the greatest figure over the corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 105 C, resistors and capacitors low), and the ring frequencies also cover both supply ends at the corner's own temperature and at -40 C and 105 C. "Extracted core" means that the transconductor, mirrors and rings were simulated from their extracted layouts (capacitance only) and the bias, sampler and clock driver from their schematics with estimated wire loads. "Model" means the Python model, characterised on the extracted core at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Status
     - Source
   * - Front-end noise, 100 Hz to 100 kHz
     - at most 20 uV
     - 16.98 uV (ff, -40 C)
     - 18.97 uV (-40 C), 23.11 uV (105 C)
     - 25.15 uV (ss, 105 C)
     - missed at four of six, pending
     - extracted core, .noise
   * - Lowest ring frequency over full scale
     - at least 8 MHz
     - 10.10 MHz (ff, -40 C, 1.98 V)
     - 13.42 MHz (1.62 V), 12.53 MHz (1.98 V)
     - 14.53 MHz (ss, 105 C, 1.62 V)
     - met
     - extracted core
   * - Highest ring frequency over full scale
     - at most 36 MHz
     - 23.56 MHz (ss, 105 C, 1.62 V)
     - 27.19 MHz (1.62 V), 31.47 MHz (1.98 V)
     - 35.36 MHz (tt, -40 C, 1.98 V)
     - met
     - extracted core
   * - Span over full scale, smaller ring
     - at least 12 MHz
     - 9.03 MHz (ss, 105 C, 1.62 V)
     - 13.76 MHz (1.62 V), 18.93 MHz (1.98 V), 11.39 MHz (105 C, 1.62 V)
     - 23.45 MHz (ff, -40 C, 1.98 V)
     - missed at 1.62 V, 105 C at tt and ss, pending
     - extracted core
   * - Wake-up, ring period within 1%
     - at most 2 us
     - 1.09 us (ff)
     - 1.16 us
     - 1.16 us (tt)
     - met
     - extracted core
   * - Power-down current at 105 C
     - at most 1 uA
     - 0.008 uA (ss)
     - 0.031 uA
     - 0.151 uA (ff)
     - met
     - extracted core
   * - Active current, logic excluded
     - at most 320 uA
     -  
     - 302.8 uA
     -  
     - met
     - extracted core
   * - Phase margin of the local loops
     - at least 60 deg
     - 67.4 deg (ss)
     - 70.3 deg
     - 71.5 deg (ff)
     - met
     - extracted core
   * - Bad samples, -1 dBFS sine
     - 0
     -  
     - 0 of 196
     -  
     - met
     - extracted core with the logic
   * - Bad samples, DC steps to 1.5 times full scale
     - 0
     - 0
     - 0, and 0 in each of five mismatch samples
     - 0
     - met
     - extracted core with the logic
   * - SNDR at -3 dBFS near 10 kHz
     - at least 60 dB
     - 45.3 dB (ff)
     - 58.8 dB
     - 59.0 dB (ss)
     - missed, pending
     - model
   * - SNDR over five mismatch samples
     - at least 60 dB
     - 58.2 dB
     -  
     - 67.0 dB
     - missed in three, pending
     - model
   * - Mean code, model against transistors
     - at most 2%
     - 0.11% (ss)
     - 0.21%
     - 0.21% (tt)
     - met
     - model and extracted core
   * - Noise slope, ideal linear VCO
     - 19 to 21 dB a decade
     -  
     - 19.79 dB
     -  
     - met
     - model
   * - In-band quantization noise against the prediction, ideal VCO
     - at most 1 dB
     -  
     - 0.04 dB
     -  
     - met
     - model
   * - Logic bench failures, unknown outputs after reset
     - 0, 0
     -  
     - 0, 0 (6000 cycles)
     -  
     - met
     - RTL in Icarus
   * - Setup and hold slack after routing, 40 MHz, 5% derate
     - at least 0 ns
     -  
     - 0.397 ns (slow), 0.121 ns (fast)
     -  
     - met
     - routed logic, sky130hd
   * - Routing and DRC violations of the logic
     - 0
     -  
     - 0
     -  
     - met
     - routed logic, sky130hd
   * - P-N frequency difference at +0.5% of full scale, measured over expected (project row)
     - 0.9 to 1.1
     -  
     - 0.938
     -  
     - met
     - extracted core

The stretch rows (noise at most 12 uV, SNDR at least 66 dB) are missed at every corner and gate nothing. The planted faults are caught: the power-down switch of the reference left out (sleep row), a diffusion strip left unwired in the layout (LVS of mkp_mirror), the second comb loaded every cycle (logic bench), and the tail reference's degeneration drawn six times too long, which runs the rings to about 37.2 MHz at tt so that the model's codes lose a turn (agreement row, caught at tt only).

Main curves
-----------

Every plot is made by `scripts/datasheet_plots.py` from the outputs of that run, except the layout, which `scripts/layout_png.py` draws from the GDS.

.. figure:: datasheet_tuning.png

   Tuning curves of rings P and N at tt, ss and ff, from the model bench's six DC inputs (extracted core, front end, bias and rings with the sampler's input devices as load).

.. figure:: datasheet_noise.png

   Input-referred noise density of the front end at each corner and temperature end (noise bench, .noise, extracted core, source resistors excluded).

.. figure:: datasheet_spectrum.png

   Output spectrum of the model at -3 dBFS near 10 kHz at tt, 0.1 s of dout with 10 Hz bins, without any tuning-curve correction (model bench).

.. figure:: datasheet_wakeup.png

   Wake-up at tt after PD falls at 0.2 us: bias lines and X (top), and the period of each ring (bottom) (wakeup bench, extracted core).

.. figure:: layout_mkp_vco.png

   The two rings as drawn (mkp_vco, ring P and its mirror image ring N).

Limitations
-----------

The following figures are not met, and each stands in ``signoff/pending`` with its reason.

- The front end's input-referred noise is 16.98 uV to 25.15 uV over the corners and both temperature ends, against 20 uV. The ring's 1:4 PMOS leg and the mirror device MF dominate, and a 1:1 leg would cost about 45 uA that the active-current limit cannot give.
- The model's SNDR is 58.8 dB at tt, 59.0 dB at ss and 45.3 dB at ff, and 58.2 dB in the worst of five mismatch samples at tt, against 60 dB. The third harmonic limits it at each corner, and the second, from the rings' mismatch, in the worst sample. The drawn ring's tuning curve bends at the high end because each stage's node shares charge with the wiring of the shared rails VL and VH at the start of a falling ramp. The schematic ring gives about 71 dB at tt and 70 dB at ff.
- The bias block, the sampler, the clock driver and the macro's top level are not drawn, so the wire loads between blocks are estimates.
- No bound on the ring current is built. Beyond about 37 MHz a ring advances by 14 states in some samples and the codes lose a turn. At 60 uA, about twice full scale, the extracted ring runs at 35.6 MHz at tt, about 28.8 MHz at ss and 33.7 MHz at ff (ring bench), but at 41.5 MHz at ff, -40 C, 1.98 V with resistors and capacitors low.
- At 1.62 V and 105 C, inside the specified range, the span over full scale is 11.39 MHz at tt and 9.03 MHz at ss against 12 MHz (tuning bench, extracted core), and at ss the ring saturates above about 40 uA. With the resistors and capacitors at the other extreme from the transistors, it is 10.90 MHz at ff (resistors and capacitors high) and 11.41 MHz at ss (low) at 1.62 V, 105 C (crossed corners, tuning bench, extracted core).
- The model takes the sampler's rising and falling decision delays from the sampler bench on the schematic, not from a run at each corner.
