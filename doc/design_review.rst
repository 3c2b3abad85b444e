Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second reading of the plan later added three cases. Each finding below held for the plan, was fixed in the design, and names the run that covers it. Where a run does not cover a finding yet, the reason is given and the item stands in ``signoff/pending``.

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
     - Still open. The noise row stands in ``signoff/pending`` at 39.0 uV to 50.3 uV over the three corners and both temperature ends (CI run of this change, schematic).
   * - Ring frequency falls below 8 MHz at ff, -40 C, 1.98 V, a combination that no signed-off corner runs.
     - moderate
     - The centre frequency is raised to about 19.3 MHz at tt (tuning bench, mid level), with the span unchanged in proportion.
     - One run of the tuning bench at ff, -40 C, 1.98 V outside the sign-off (signoff sim, schematic) gives 9.5 MHz at the lowest and a span of 17.5 MHz. No row runs this crossing yet; the crossed corners stand in ``signoff/pending``.
