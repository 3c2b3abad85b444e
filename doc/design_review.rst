Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, a second reading of the plan later added three cases, and a third review followed the first transistor cut. Each finding below held for the plan, was fixed in the design, and names the run that covers it. Where a run does not cover a finding yet, the reason is given and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A standard pfet_01v8 input device needs 1.03 V of source-gate voltage at ss and -40 C, which puts its source above a 1.62 V supply with the input at 0.7 V.
     - serious
     - Input pair in pfet_01v8_lvt, each in its own n-well tied to its source.
     - ``headroom_mv`` of the loop bench at every corner, and the tuning rows at 1.62 V.
   * - With a PMOS tail as the loop's feedback device, X follows VDD and the input device leaves saturation at ff, 105 C, 1.98 V.
     - serious
     - An nfet MF from the source node to VSS is the feedback device, so X sits at MF's gate voltage.
     - ``headroom_mv`` at ff.
   * - A ring whose swing follows VDD minus a threshold spreads 2:1 over the corners.
     - serious
     - Starved stage followed by two inverters, so the ramps traverse the rail and the thresholds cancel. MOS gate capacitance, not MIM.
     - Tuning rows (fmin, fmax, span) at both supply ends of every corner.
   * - Both SAFF inputs came from the same tap, so every decision was the latch's offset.
     - serious
     - Each SAFF compares Tk with its complement Bk.
     - Sampler bench (``flip_ps``), and the steps and sine rows.
   * - A bad-sample rule on code_p - code_n fails a correct quantizer that is one state off in each ring in opposite directions.
     - serious
     - Each ring is judged on its own, and the logic exports code_p and code_n.
     - Test ``test_ideal_quantizer_with_jitter_has_no_bad_sample`` (0.05-state jitter gives 0 bad samples).
   * - The 10 uA reference kept flowing into IBIAS in power-down, about 10.9 uA against 1 uA.
     - serious
     - The reference path opens in power-down, and the sleep bench counts the VDD and IBIAS pins together with IBIAS fed from a PMOS source on VDD.
     - Sleep row at every corner at 105 C, and the planted fault ``reference_switch_left_out``.
   * - The noise budget missed the I_B sinks and used optimistic noise factors, 22 uV against 20 uV at ss, 105 C.
     - serious
     - Currents raised, current sources at low gm/ID, flicker areas from the kit's NOIA and EF.
     - Noise row at both temperature ends of every corner, with the five largest contributors printed.
   * - Wake-up was budgeted at 1 us with X swinging 0.8 V and the sink gates' recharge left out.
     - serious
     - X swings from VSS to MF's gate voltage. Series switches keep large gates at their operating voltage.
     - Wakeup row, with bias, X and ring settle times printed. Met at tt and ff (1.67 us and 1.64 us, CI run of this change, schematic) after the reference leg was raised to 13 uA; open at ss (2.12 us), where the sink lines settle last (see the design notes).
   * - Nothing could see the two rings pulling into lock, and one sink bias line was shared.
     - moderate
     - Each side has its own bias line nets (PBP, PBN, NBP, NBN), each with its own switch, and no net is shared between the rings but VDD, VSS and PD. The reference diodes behind the lines are shared, because their noise then cancels in the code (see the design notes).
     - Not covered yet. The pulling bench is not built and stands in ``signoff/pending``.
   * - A start from reset alone gave a wrong first code and a partial decimator word.
     - moderate
     - Reset release reloads the phase memory for 96 samples, as power-down release does.
     - The steps and sine runs start from reset and judge samples after the reload. The logic-bench case is not built yet (pending).
   * - Beyond full scale nothing capped a ring, and at 2.3 times full scale the code wrapped.
     - moderate
     - Not built yet. The ring current is bounded only by the tail current (60 uA), and the cap stands in ``signoff/pending``.
     - Steps row with a step to 1.5 times full scale, which holds at tt.
   * - The CPU budget used optimistic simulation times.
     - moderate
     - Shorter runs and faults on short rows.
     - The CPU time of every bench in the README, read from the CI run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - INP above INN lowers the current of MF on the INP side, so the ring that copies it slows and code_p - code_n has a negative slope. No row looked at the sign.
     - serious
     - The macro crosses the two gate lines once, so ring P copies the INN side's MF and speeds up as INP rises.
     - The steps bench counts every sample whose code_p - code_n has the wrong sign at -FS or +FS as bad (``sign_errors``).
   * - Starving devices large enough for the flicker budget load X with about 50 pF and stop acting as current sources once they switch every cycle.
     - serious
     - Each ring has one source per rail, so X drives three devices (MF, the ring's nfet source and its PMOS leg) instead of nine. The sources still stop between ramps of their own polarity, and with the area that the flicker budget needs (w=32 l=16) the ring ran 27% fast and its first period was 40% off. The copies stay at w=8 l=4 until the sources conduct continuously.
     - The sources now conduct continuously (third review). The noise row stands in ``signoff/pending`` at 17.0 uV to 25.2 uV.
   * - Ring frequency falls below 8 MHz at ff, -40 C, 1.98 V, a combination that no signed-off corner runs.
     - moderate
     - The centre frequency is raised to about 19.3 MHz at tt (tuning bench, mid level), with the span unchanged in proportion.
     - ``make crossed`` runs the loop, noise and ring benches at ss with 105 C, ff with -40 C and the resistor and capacitor corners against the transistor ones, outside the sign-off (figures in the README). Its whole-circuit tuning runs were not repeated on the final circuit and stand in ``signoff/pending``.

Third review
------------

The first transistor cut was reviewed from its netlists and from the figures of its sign-off run, and the revised plan was checked by one more reviewer with single-device and first-cut-ring simulations at the corners. Figures below come from the CI run of this change unless a line names another run. The gm and mirror blocks and the ring are simulated from their extracted layouts there; the bias, sampler and clock driver are schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The front end leaves its window at both extreme corners: MT had -65 mV of headroom at ss, -40 C, 1.62 V and MP -153 mV at ff, 105 C, 1.98 V, and the transconductance spread from 215 to 323 uA/V.
     - serious
     - MP is a pfet_01v8_lvt w=200 l=4 and MT a pfet_01v8 w=320 l=4, both in weak inversion, MF an nfet_01v8_lvt w=128 l=16, and each tail has about 0.8 kOhm of source degeneration.
     - ``headroom_mv`` of the headroom bench (schematic, ``make parts``): about 207 mV at tt, 65 mV at ss (MT) and 90 mV at ff (MP). The noise bench prints ``gm_ua_per_v`` at every corner and temperature end.
   * - The noise was 39 to 50 uV against 20 uV, because the ring's nfet source stopped between ramps and could not be long.
     - serious
     - MSN is an exact copy of MF (w=128 l=16) that conducts continuously into a cascode, with a keep-alive device on the cascode's drain; the pfet ramp source takes its gate from a 1:4 copy.
     - Noise row with a replica generated from the ring's own netlist (``make replica``). 17.0 uV to 25.2 uV over the corners and both temperature ends, over 20 uV in four of the six runs, so the row stays in ``signoff/pending`` after four recorded attempts.
   * - The tuning curve went as the 0.8th power of the current, so HD3 would be about -55 dBc at -3 dBFS.
     - serious
     - A resistor between the ramp capacitor and the switch node cancels most of the stage's fixed delay.
     - Ring bench c3/c1 at every corner on the extracted ring (run with the tap pfet at w=4, one step before the final w=3): 0.017 at tt, 0.089 at ss and 0.185 at ff against 0.015, listed as ``ring_linearity``. The model's sndr row now judges it: 58.8 dB at tt, 59.0 dB at ss and 45.3 dB at ff (CI run of commit 0f3aaa1), listed under ``adc:spec:sndr`` after three recorded attempts.
   * - Rs chosen at tt put fmin below 8 MHz at ff, 105 C.
     - serious
     - Rs is 13.45 kOhm, and the ring is centred on its extracted layout.
     - Tuning rows at both supply ends of every corner: fmin, fmax and span met on the extracted ring.
   * - An MF of W/L 4 missed the second headroom inequality at ff.
     - serious
     - MF is an nfet_01v8_lvt at W/L 8 and L=16.
     - Headroom bench at ff, and the wakeup row with the larger X.
   * - The first cut's PMOS bias leg cost 30 uA a ring, and with a keep-alive the macro would draw 310 to 316 uA.
     - serious
     - The PMOS leg is a 1:4 copy into the ramp source.
     - Active row at tt.
   * - Holding X at its operating voltage in power-down would leave the keep-alive and the PMOS leg drawing current.
     - serious
     - X is clamped to VSS in power-down, and the cascode gate, the PMOS leg's gate and the virtual rails go to their off rails.
     - Sleep row at every corner at 105 C, and the wakeup row.
   * - The power-down current was 4.22 uA at ff, 105 C.
     - serious
     - The reference is opened at the diode's foot, and the ring's holds keep every off pfet without the supply across it.
     - Sleep row, and the planted fault ``reference_switch_left_out``, now judged at every corner.
   * - CI took about 265 CPU-minutes on 8 cores, more than a 2-core machine can run in its 120-minute limit.
     - serious
     - Tuning levels each from their own operating point, shorter steps and wake-up runs, the pulling bench without the sampler, faults on short rows.
     - The README's CPU table from the CI run of this change, with its sum. The run of commit 0f3aaa1, with the model, agreement and flow added and the steps and sine runs starting awake, took about 336 CPU-minutes, so ``cpu_budget`` stays listed.
   * - The sampler decides rising taps later than falling ones, and its worst clock-to-Q was 9.6 ns at tt.
     - moderate
     - The metastable dead band is measured by bisection.
     - ``make sampler`` at tt, ss and ff (figures in the README). The model takes the asymmetry from these recorded figures, not from a run at each corner, which stays listed as ``sampler_timing``.
   * - The loops' phase margin was shown at zero input only.
     - moderate
     - The loop bench breaks each loop at -FS, 0 and +FS and prints the worst.
     - Stability row at every corner.
   * - Tuning ran at corner temperatures only; span at tt, 1.62 V, 105 C was 11.39 MHz.
     - moderate
     - None kept: each sizing that met it lost over 1 dB of SNDR or passed 36 MHz.
     - Rows at both temperature ends; listed.
