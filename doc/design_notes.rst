Design notes
============

These notes record each design failure met while the first cut was built, with its cause and the fix. Figures come from schematic simulations at the typical corner unless a note says otherwise.

Transconductor and mirrors
--------------------------

Headroom of the input device and tail
   MF at w=8 l=4 needs 0.96 V of gate drive at 43 uA, not the 0.75 V that the plan assumed, so X sits higher and MP and MT share only 0.54 V of saturation margin at tt. MP became a long pfet_01v8_lvt (w=48 l=8). With MT at gm/ID 6.2 the tail left saturation at 1.62 V even at tt (-68 mV of headroom), MF carried 20.7 uA instead of 30 uA, and the rings ran far too slow. MT is now w=320 l=4 at gm/ID 13 (Vdsat 0.12 V), which gives at least 54 mV of headroom at tt from 1.62 V to 1.98 V. The headroom at ss and ff is still negative (-66 mV and -154 mV in the loop bench) because the lvt device's source-gate voltage moves about 0.4 V between ss at -40 C and ff at 105 C while X hardly moves. No single size of MP serves both, so this is open.

Tail current following the supply
   The tail diode needed 1.3 V, which left the 5 uA leg MN1 in triode, and the tail current moved from 30 uA to 43 uA over the supply range. A higher gm/ID for MT and its diode MPD and 20 kOhm instead of 30 kOhm of degeneration keep MN1 at 4.9 uA to 5.0 uA.

IBIAS too high for a PMOS source at 1.62 V
   With 30 kOhm of degeneration and MN0's gate drive, IBIAS sat at 1.22 V and the bench's PMOS source delivered only 9.5 uA at 1.62 V. A wider MN0 and 20 kOhm bring IBIAS to 1.03 V.

Sink noise reaching the rings three times over
   The noise of the I_B sink reaches the ring current as 1 + 2/(gm_MP Rs), and gm_MP Rs is close to 1. MB is now w=20 l=20 with 30 kOhm of res_high_po in its source, mirrored by an identical degenerated diode in the bias. Its contribution fell from 12.8 uV to 3.7 uV.

Differential noise from per-side bias legs
   Separate reference legs for the two sides add their noise differentially, about 16 times the tail's own noise power through a 1:8 mirror. Both sides now share the reference diodes NREF and PREF, whose noise is common to the two rings and cancels in code_p - code_n. Each of PBP, PBN, NBP and NBN keeps its own net, switch and power-down clamp. This departs from the plan's separate copies per side, and the pulling bench that would judge the coupling is not built yet.

Tail current 20% low
   MF ran at 24 uA because MT's drain sits about 0.45 V from VDD while the PREF diode sits at its own gate voltage, and channel-length modulation cut the copy. The PREF diode was trimmed to w=5.2 (about 9.2:1), which gives 39.8 uA in MT and 29.9 uA in MF.

Local loop at 34 degrees of phase margin
   The pole at the source node lies near the 11 MHz crossover. A MOS capacitor of about 3 pF (nfet w=26 l=15) at each X brings the margin to 67.6 degrees.

Reference switches dropping 0.5 V
   With body effect, nfet switches near 1 V of signal drop more than half a volt. The IBIAS input, NREF gate and NB line switches are pfets. Once NREF fell to 0.97 V a pfet_01v8 switch was barely on at -40 C and its channel noise reached MB (10 uV input-referred), so these switches are pfet_01v8_lvt.

Phase margin at ss after the tail rework
   With MT back in saturation at ss the loop gain and crossover rose, and the margin fell to 55.8 degrees. The MOS capacitor at X grew to w=40 l=15, which gives 63.7 degrees at ss and at least 70 degrees at tt.

Flicker area against the ring's sources
   The noise row is dominated by the flicker of MF and its ring copies (45.8 uV in all at tt against 20 uV when this was tried). Making MF, MSN and ML w=32 l=16 (16 times the area) brought the noise bench to 20.3 uV at -40 C and 24.4 uV at 105 C, and the loop kept 80 degrees without its capacitor. The ring then ran 27% fast at 30 uA and its first period after power-down was 40% off, because each rail source drops into triode between its ramps and the channel charge of 4 pF of gate is dumped into the next ramp. The copies were returned to w=8 l=4, and the noise row stays open until the ring's sources conduct continuously.

Slow wake-up of the bias lines
   The first whole run (signoff run, schematic) gave settle_us of 2.55 us at tt, 2.95 us at ss and 2.54 us at ff against 2 us. In power-down PBP and PBN sit at VDD, and at release the 4.4 uA reference leg had to pull about 23 pF of tail gates (two MT at w=320 l=4 and the PREF diode) down by 1.15 V, then settle with a time constant of the line's capacitance over the diode's gm, about 0.4 us. The tails turned on 1.3 us after release, and X rose only then. Attempt 1: the leg carries 13 uA (MN1 w=60 with 13 kOhm, the PREF diode w=117.6, a 1:3 copy instead of 1:9). Its noise is common to both sides. This lowered the phase margin at ss from 63.7 to 58.6 degrees, so the compensation MOS capacitors at X grew from w=40 to w=56 (64.8 degrees at ss). With both changes the wakeup bench gives 1.67 us at tt, 1.64 us at ff and 2.12 us at ss (CI run of this change, schematic). At ss the sink lines now set the settling: at release X rises while MB is still in triode with its drain near VSS, its gate-drain capacitance (about 3 pF a side) couples the step of X into NBP and NBN, and the reference line NREF (about 30 pF behind 20 kOhm of degeneration) takes about 0.5 us a time constant to recover. The row stays open at ss. The wakeup bench holds power-down for 0.5 us only; NREF keeps its charge in power-down and drifts with leakage over a long sleep, which no bench covers yet.

Rings
-----

Charge sharing through a literal shared rail
   With every starved inverter tied straight to the virtual rails, each node held high is joined to the upper rail through its on switch, and a new rising node shares charge with about three nodes at VDD. It jumps to about 1.35 V, so the ramp is no longer timed by I/C (hand analysis). Each node now ramps through two series switches, gated by T(k-1) and Tk, only until it crosses the first inverter, and then a keeper gated by Bk snaps it to the real rail. The rail sources conduct only during their own ramps, which departs from the continuously conducting sources of the plan's fix and leaves the second review's flicker case open.

Upper rail far above the ramp
   With pfet_01v8 w=2 ramp switches the upper rail sat 0.4 V to 0.9 V above the rising node at 45 uA, so MSP left saturation and the ramp bent. Wider lvt switches (w=4 l=0.35) cut the drop to 0.2 V to 0.3 V.

No headroom for a standard pfet leg
   pfet_01v8 at L=4 needs 1.37 V to 1.62 V of source-gate voltage from 15 uA to 45 uA, which leaves ML almost no drain voltage at 1.62 V. MLP and MSP are pfet_01v8_lvt w=16 l=2.

Sublinear tuning
   The frequency went as the 0.8th power of the current (about 4% bow) because of 0.55 ns to 0.7 ns of fixed delay per stage, mostly in the first inverter driven by a slow ramp. Larger tap inverters took the bow to 2.8%, still above the plan's 10% share of the ramp time at 36 MHz.

Sampler and clock driver
------------------------

Slow clock edge
   A NAND and one 5/2 inverter gave a 274 ps rise on CK into 14 latches and 40 fF of wire. A NAND followed by a taper of three inverters up to 12/5 gives 125 ps at tt and 186 ps at ss.

Leakage of standard pfets in power-down
   A standard 12 um output pfet leaks about 1.4 uA at ff and 105 C. Every pfet that is off in power-down is an hvt device, and the bank with its driver draws 8.6 nA there (scratch deck).

Rising taps decided later than falling ones
   The latch decides a rising tap 215 ps after CK but a falling one 95 ps after (437 ps and 135 ps at ss). Bk is slow (about 650 ps), so when Tk rises both inputs sit near the nfet threshold and the drain nodes stall. Low-Vt input devices moved the decision about 50 ps earlier. The remaining 120 ps (tt) to 300 ps (ss) is 6% to 15% of a state at 36 MHz and is open. A double-tail latch is the likely fix.

Slow resolution near metastability
   The worst clock-to-Q over the 10 ps sweep is 9.6 ns at tt, inside the 12.5 ns that the falling-edge capture allows but with little margin, because the latch has almost no regeneration current once both inputs are weak. This is open.

Crowbar current of the first inverter
   Each ring drew 93 uA from VDD at 30 uA of ring current, against about 65 uA budgeted, and the whole macro 328 uA at tt against the 320 uA limit (in the active bench of the time, which averaged during the wake-up). The first inverter of each stage conducts from rail to rail for several nanoseconds while the slow ramp crosses it. Doubling its length to 0.3 um cut the ring to 78 uA, and the ramp capacitors were trimmed to w=5.4 to restore 19.6 MHz at 30 uA. The bow of the tuning curve grew from 2.8% to 3.9%.

Whole circuit
-------------

Wrong sign of the code
   Ring P copied the INP side's MF, which carries less current as INP rises, so code_p - code_n fell with the input. The macro crosses XP and XN once on the way to the rings, and the steps bench counts every sample of the wrong sign as bad.

Dump time unit
   ngspice chose a femtosecond time unit in the whole-circuit event dump, while the counting script assumed picoseconds and reported nonsense frequencies. The script reads the unit from the dump's $timescale line and fails when it is missing.

Tuning and active current measured during the wake-up
   The tuning bench took its first level 0.4 us after the start and the active bench averaged from 1.5 us, while the macro was still waking up (2.5 us at tt). The tuning figures at -FS were in fact taken at the mid level, the ss run at 1.62 V found no edges of ring N, and the active current read 298 uA instead of the settled 271 uA (same netlist, active bench from 3.5 us, signoff sim at tt). The tuning bench now holds -FS for 4 us, checks that each window holds three periods before its level ends and prints no figure otherwise; the active bench averages from 3.5 us to 4.5 us.

Sign judged during the step
   The first whole run counted 1, 3 and 1 wrong-sign samples at tt, ss and ff, and 1 in one mismatch sample. All were within 175 ns after the step from -FS to +FS: the code crosses zero about 125 ns after the step at tt and 175 ns at ss, while each ring's code still matched its own phase advance. The sign is now judged at +FS from 250 ns after the step. An inverted code is wrong in every judged sample, so the check still catches it.

Leakage of the rings and the reference switch at ff
   The sleep row gave 4.22 uA at ff and 105 C (3.35 uA at VDD, 0.87 uA at IBIAS) against 1 uA; tt and ss pass (0.70 uA and 0.10 uA). An operating point in power-down at ff, 105 C (scratch deck, the sleep bench's netlist) shows where it goes. In each ring the alternating hold leaves a path from the keepers of the even stages through the off lvt ramp switches MPR into the virtual rail VH, and on through the off lvt switches MPA of the odd stages into their held-low nodes, about 0.25 uA to 0.34 uA a stage. The odd stages' second-inverter pfets (standard, l=0.15) are off with the full supply across them, about 0.19 uA each. The IBIAS pin leaks 0.87 uA through the lvt input switch MSI into MN0, whose gate keeps its charge. Not fixed yet: the likely fixes are a switch at the foot of the reference diode instead of MSI, and ramp switches and output pfets of lower leakage or a hold pattern in which no off pfet sees the supply, each to be checked for its effect on the ring's timing.

Transient cost of the whole macro
   A whole-macro transient took about 11 ms of CPU per time point with the default solver and a forced 50 ps step, which made a 3 us tuning run last more than ten minutes. The whole-circuit decks use KLU and let ngspice choose its step (about 9 ms per time point), because the edges already hold the step short where it matters.

Corners and mismatch
====================

These notes record the failures met while the corners were closed. Figures come from schematic block benches run with ``signoff sim`` unless a note says otherwise.

Front end
---------

Operating window at both extreme corners
   The first cut left MT in triode at ss, -40 C, 1.62 V (-65 mV of headroom) and MP in triode at ff, 105 C, 1.98 V (-153 mV). MF became an nfet_01v8_lvt w=128 l=16 (W/L 8), the input pair a pfet_01v8_lvt w=200 l=4 in weak inversion and the tail a pfet_01v8 w=320 l=4 in weak inversion. The loop bench then gives 96 mV of headroom at ss (MT), 219 mV at tt (MB) and 89 mV at ff (MP).

Second pole from a long input pair
   An input pair of w=400 l=8 put 8.6 pF on S, which brought the loop's second pole close to its 1.5 MHz crossover and left 52 to 53 degrees of phase margin. The same W/L at l=4 has a quarter of that capacitance, and the loops keep 73 to 76 degrees at every corner with no compensation capacitor at X.

Noise of the bias-line switches
   A switch in series with a bias line passes its channel noise to the gate it feeds, unfiltered in band. A w=4 tail-line switch added 4.6 uV a side, and the nfet sink-line switches, almost off at ss, -40 C, added 20 uV each. The sink lines now hang off IBIAS through small res_high_po resistors, because MB may stay on in power-down while X is clamped, and the tail lines pass through nfet w=40 switches with pfet w=20 halves in parallel.

Tail reference leg out of saturation
   The tail diode sits at only 0.37 V at ss, -40 C, 1.62 V, and the leg's degeneration and its Vdsat must fit underneath. With 30 kOhm the leg left saturation and I0 fell by 7.5%. With 20 kOhm and weak-inversion lvt devices it keeps 62 mV of headroom.

Slow tail lines after power-down
   While the tail lines fall from VDD after release, the tail diode is too high for nfet switches at ss, -40 C, so the lines lagged. The pfet halves of the switches pass them, and because IBIAS starts at VDD the leg pulls hard at release. A block-level deck with replica loads settles the ring source currents within 1% in 0.74 us to 1.14 us after release. A tail of L=8 needed 2.3 us, so the tail stays at L=4.

Leakage into IBIAS
   The reference is now opened at the diode's foot by a stacked nfet, so IBIAS rises to VDD in power-down and carries 0.1 nA at ff, 105 C instead of 0.87 uA. Front end, mirrors and bias draw 0.85 nA together there (block-level transient).

Channel noise of the tail
   With the window fixed the noise row was 24.5 uV at ss, 105 C, and the tail's channel noise was one of the three largest terms (8.2 uV a side), because a tail in weak inversion has the highest gm for its current. About 0.8 kOhm of res_high_po in each tail's source, and twice that in the tail diode's so that the ratio holds, cuts MT to 4.4 uV a side for 32 mV of the tail's headroom at ss (65 mV left). The row fell to 23.6 uV at ss, 105 C, and MF and the ring's PMOS leg remain the largest terms (8.3 uV and 8.4 uV a side).

Noise at 105 C
   The noise row stays over 20 uV at tt and ss at 105 C, ss at -40 C and ff at 105 C after four recorded attempts, each measured at ss, 105 C with the noise bench (schematic). With the window fixed the row gave 24.8 uV. A second sizing of the front end gave 24.5 uV. MT at L=8 and L=16 and 30 kOhm of sink degeneration were tried next and not kept. The fourth attempt, about 0.8 kOhm in each tail's source, gave 23.6 uV. With the new ring's sources in the replica and the extracted gm and mirror the row reads 17.0 uV to 25.2 uV. At ss, 105 C the largest terms, each a side, are the ring's PMOS leg (ML 8.4 uV, MLP 6.0 uV) and MF (8.3 uV), then MT (5.5 uV), MSN (4.2 uV), Rs (4.0 uV), the tail degeneration (4.0 uV) and the sink degeneration (3.5 uV). A 1:1 PMOS leg would bring the row to about 20.6 uV at ss, 105 C, but it costs about 45 uA that the active row cannot give, so the row stays open with its best figure.

Rings
-----

Sources that stop between ramps
   The first cut's rail sources switched off between the ramps of their own polarity, so they could not be long enough for the flicker budget. The nfet source MSN is now an exact copy of MF (nfet_01v8_lvt w=128 l=16) that conducts all the time into a cascode MCS. While no falling ramp runs, a keep-alive device MKA on the same gate line holds the cascode's drain VL just above its edge, and a ramp that lifts VL cuts it off. The pfet ramp source MSP takes its gate from a 1:4 copy of MF (ML into the diode MLP), which costs 7.5 uA a ring at the centre current instead of the 30 uA of the first cut's 1:1 leg.

Fixed delay of the stage
   The first cut's frequency went as the 0.8th power of the current because of 0.55 ns to 0.7 ns of fixed delay a stage. The falling ramp now reaches the stage's node S through a res_high_po resistor from the ramp capacitor C, so S trips I*R early and the period loses a constant C*R that cancels most of the fixed delay. The ring bench's fit gives c3/c1 of -0.005 at tt, -0.043 at ss and -0.088 at ff with the first sizes (ramp capacitors w=5.4, resistor l=16, schematic, ring bench).

Capacitance of X across plots
   The ring bench read the capacitance of X from an ac analysis and then ran a second operating point, which opened a new plot, so the value was lost and every level of the current waveform was empty. The ring then had no current and never started (tt, ss and ff alike). The value is kept in a shell variable before the second operating point.

Span at ss and the tuning windows
   With the first sizes the whole-circuit tuning run at tt, 1.62 V gave 10.8 MHz to 23.5 MHz (span 12.7 MHz), and the ring bench's slope at ss was a fifth lower, so ss would have missed the 12 MHz row. The tuning bench also could not fit three periods of a 10 MHz ring into its 0.25 us window after the step, because X slews at about 0.26 V/us. The ramp capacitors went to w=3.9 and the resistor to l=22, and the tuning bench now runs each level as its own transient from the operating point and counts whole periods between the first and last rise of a 0.4 us window.

Falling ramp out of headroom at ff, 1.62 V
   With the cascode diode MCR at w=0.42 l=11, the whole-circuit run at ff, 1.62 V gave a span of 7.1 MHz, and the ring bench at ff, 1.62 V showed the frequency falling above 35 uA (21.5 MHz at 46 uA). At 44 uA the cascode gate VC sat at 1.18 V and VL at 0.65 V to 0.74 V, so S met VL near the detector's threshold of 0.81 V and the falling ramp stalled (scratch transient, ff, 105 C, 1.62 V). MCR at l=6 lowers VC by about 0.15 V and leaves VM, MSN's drain, at 0.22 V at ss, -40 C, 44 uA, where MSN stays in saturation. The ring then runs to 33 MHz at 46 uA at ff, 1.62 V (schematic, ring bench).

Frequency lost in the drawn ring
   The extracted ring runs 1% slower than the schematic at 15 uA but 19% slower at 45 uA at tt and 22% slower at ss, so the span shrinks (ring_block bench, extracted). Scratch runs that removed the wiring of one net at a time put most of the loss on the ramp nodes S and C and on the taps. The wiring of the shared lines VL, VH and VM (66 fF to 80 fF each) is charged at the start of every ramp by a swing that grows with the current, which also bends the curve at the high end. The ramp capacitors were re-centred on the extracted ring (w=4.4), and the tap drivers widened (nfet w=2, pfet w=3) to drive the 18 fF of drawn tap wiring, which gave 0.6 MHz more span at ss (12.5 MHz against 11.9 MHz from 15 uA to 45 uA, ring_block bench, extracted).

Layout of the ring
------------------

Detector and buffer wiring
   The ring's first drawing gave each net one met2 track per channel and joined the channels with met3 straps across four channels. The detector output N then carried about 17 fF of wire against about 4 fF of gate load, and with similar loads on the buffers, taps and ramp nodes the extracted frequency at 30 uA was 40% below the schematic. The stage logic is now drawn as one strip with shared poly gates, so N carries 1.9 fF, M 0.8 fF and B 2.5 fF.

Taps crossing the resistor
   With the resistor as a row in the stack, each tap crossed the 26 um resistor body to reach the ramp pfets. The resistor now stands upright beside the rows with its C end near the capacitor rows, and the switches sit in the logic strip. The tap wiring fell from 26 fF to 19 fF, and links at 1.2 um pitch instead of 0.6 um brought it to 17.6 fF with 0.7 fF of spread over the seven taps.

Even and odd stage heights
   Even and odd stages differ in their power-down hold device (pfet or nfet). When each strip took its own rail heights, supply and bias tracks merged across stages at different heights and LVS found VDD shorted to the taps. Every stage now takes the rail heights of the tallest.

Contact enclosure on a taller strip
   A tap driver pfet of w=4 made it the tallest pfet of the logic strip, which raised the strip's rails, and one contact column per stage was left with 0.03 um of met1 below its lowest mcon and 0.045 um at its sides (m1.5 in Magic and KLayout). The driver pfet is w=3, the height of the power-down hold pfet that already sets the strip, and the rings pass DRC.

Whole circuit on the drawn core
--------------------------------

Last reload sample judged
   The steps run was shortened to 3.7 us, and its first judged sample moved to 2.55 us. That sample still fell in the 96-sample reload after power-down release, so each ring's code read 0 and the run counted three bad samples at every corner (one a ring and one of the wrong sign). Judging from 2.6 us, as before, gives no bad sample at tt, ss or ff (signoff sim, extracted core).

Crossed corners
   ``make crossed`` ran the loop, noise and ring benches once at ss with 105 C, ff with -40 C, and the resistor and capacitor corners against the transistor ones (ss with both low, ff with both high), on the extracted core. The loops keep 68 to 71 degrees. The noise, whose bench sweeps both temperature ends itself, is worst at ff with resistors high (26.3 uV at 105 C), where Rs is 14% high and the transconductance lower. At ss, 105 C, 1.62 V the ring runs to 24.4 MHz at 46 uA and no faster at 60 uA, so it gives only 10.4 MHz from 15.5 uA to 44.5 uA. The curve flattens as at ff, 1.62 V before the cascode diode was shortened, which points again at the falling ramp's headroom under VL. At ff, -40 C, 1.98 V the ring reaches 41.5 MHz at 60 uA, over the 37 MHz that the overload case allows. Neither is mended yet, and both stand in ``signoff/pending``.

Figures printed from failed measurements
   The ring bench filled its frequency vector with the preset values 0 to 7 when the ring did not start, and printed them as frequencies, and the headroom bench printed 1e9 mV when it could not read a device, as on an extracted netlist. Neither feeds a row, but both figures were wrong. The ring bench now prints nothing unless every window holds two whole periods, and the headroom bench prints nothing unless it read at least one device.

Tuning window read a few fs early
   The first tuning run at tt, 1.62 V, 105 C printed no figure. One ring rose exactly at the start of the 0.2 us window, the interpolated crossing read 0.19999 us, and the bench took it for a failed measurement. A failed measurement leaves 0, so the bench now rejects only a first rise before 0.1 us.

Span at 105 C and the keep-alive
   The locked tuning rows run each corner at its own temperature only, and the first runs at both temperature ends gave a span of 11.39 MHz at tt, 1.62 V, 105 C (13.73 to 25.12 MHz) and 9.03 MHz at ss, 1.62 V, 105 C, against 12 MHz (tuning bench, extracted core). The front end gives the ring the same current window hot, but the top of the ring's range falls. The keep-alive MKA (w=16) sets VL while no falling ramp runs and sits in weak inversion, so its Vgs falls with temperature, while VC comes from the strongly inverted diode MCR and hardly moves. At 45 uA VL idled 0.39 V at -40 C and 0.49 V at 105 C (tt, scratch operating point of the sources alone), each falling ramp starts near that level once S joins VL, and at 1.62 V the ramp runs out of room under the detector's threshold. No single size of MCR gives VC a falling temperature coefficient at the same level (scratch grid over w and l), and MCR at l=4 would leave VM at 0.10 V at ss, -40 C. A narrower keep-alive lowers VL by more hot than cold, and the ramp capacitors were widened to hold fmax at tt, 1.98 V, -40 C (35.36 MHz before). Each attempt was run with the tuning bench and, where its tuning held, the model bench (``signoff sim``, extracted core):

   - MKA w=8: span 12.65 MHz at tt, 1.62 V, 105 C, but fmax 36.02 MHz at tt, 1.98 V, -40 C.
   - MKA w=4: span 14.10 MHz, fmax 36.31 MHz.
   - MKA w=4, ramp capacitors w=4.6: every crossing met but ss, 1.62 V, 105 C (11.73 MHz), but mkp_ring's high_end reached 33.0 MHz at tt and the model's SNDR fell to 48.6 dB at tt, 40.6 dB at ss and 44.5 dB at ff (cubic term -0.030 at tt). Left out.
   - MKA w=8, ramp capacitors w=4.5: span 12.63 MHz, fmax 35.54 MHz, SNDR 57.2 dB at tt, 52.2 dB at ss and 43.8 dB at ff.
   - MKA w=6, ramp capacitors w=4.5: span 12.94 MHz at tt, 1.62 V, 105 C, fmax 35.66 MHz at tt, 1.98 V, -40 C, SNDR 59.8 dB at tt, 50.4 dB at ss and 45.1 dB at ff (cubic term +0.008, +0.025 and +0.046), and 53.2 dB to 60.4 dB over five mismatch samples (CI runs of b34d263 and 770212b). mkp_ring's span at ss from 15 uA to 45 uA rose from 12.5 MHz to 13.9 MHz, over its 13.2 MHz. Kept for a while, then left out (below).

   With the keep-alive at w=6, MSN stays in saturation at ss, -40 C, 1.62 V. Its drain VM sits at 0.148 V at 15 uA and 0.222 V at 45 uA, against a saturation voltage of 0.093 V and 0.150 V, where w=16 gave 0.155 V and 0.233 V (scratch operating point of the sources alone, fed from a copy of MF, schematic).

   The sizing at w=6 was taken back. Against the ring at w=16 it cost the model 8.6 dB of SNDR at ss (59.0 dB to 50.4 dB) and 5.0 dB over mismatch (58.2 dB to 53.2 dB in the worst of five samples, with HD2 of -56.2 to -57.7 dBc from the rings' mismatch in three), far more than the tenth, about 1 dB, that a change may cost a listed miss. The ring's curve at ss is strongly compressive at the top, and the two rings cancel its even part, so the odd residue that sets the SNDR at ss changes sign between these sizes, and over mismatch the two rings' curves no longer cancel as well. Each recorded sizing that met both the span and the 36 MHz limit lost more than 6 dB of SNDR at some corner. MKA is back at w=16 and the ramp capacitors at w=4.4. The sign-off run of 6ac4b91 then gives 11.39 MHz at tt, 1.62 V, 105 C and 9.03 MHz at ss, 1.62 V, 105 C, each a row of its own in ``signoff/pending``, SNDR of 58.8 dB at tt, 59.0 dB at ss and 45.3 dB at ff, 58.2 dB to 67.0 dB over mismatch, and 12.54 MHz for mkp_ring's span at ss.

   The narrow keep-alive's faster top of the range had also moved the planted fault ``tail_reference_resistor_long``. Drawn at l=12 it drove both rings to about 40 MHz at tt, where one sample advances a ring by 14 states or more, so the model declined to decode, the agreement bench exited without a figure and the fault was not caught (CI run of b34d263). It was drawn at l=7 while the keep-alive stood at w=6 (52.5% at tt). With the ring restored it is back at l=12: the rings peak near 37.2 MHz at tt, and agreement reads 51.9% at tt, 0.98% at ss and 1.63% at ff (sign-off run of 6ac4b91, extracted core).

Model, logic and flow
---------------------

These notes record the failures met while the model, the decimator and the logic's flow were built. Model figures come from the model bench on the extracted core with ``signoff sim`` unless a note says otherwise.

Third-order term of the tuning curve across corners
   The first model bench runs gave 58.9 dB of SNDR at tt, 62.6 dB at ss and 45.4 dB at ff, each limited by HD3 (-59.1, -63.1 and -45.4 dBc). Against the differential input, the ring's cubic term is +0.009, -0.006 and +0.045 of its linear term at full scale, and 60 dB needs about 0.007 at most at -3 dBFS, because the two rings cancel even orders but add odd ones. The schematic ring gives +0.002 at tt (71.1 dB), so the drawn ring's wiring adds fixed delay. The resistor that cancels the stage's fixed delay follows the resistor and capacitor corners (C*R about 24% low at ff and 28% high at ss), while the delay follows the transistors and the temperature, so the cancellation holds only near tt. Two other lengths of the resistor made it worse. At l=16 the cubic term was +0.035, +0.040 and +0.055 (47.5, 46.3 and 43.7 dB), the ring failed its DRC and the span at ss fell to 11.5 MHz. At l=28 it was -0.087, +0.100 and +0.032 (39.1, 38.6 and 48.4 dB). The row stays in ``signoff/pending``.

Curvature of the drawn ring at ff
   The schematic ring gives a cubic term of +0.002 at ff (70.4 dB) against +0.045 (45.4 dB) for the extracted ring (model bench). At the start of each falling ramp the node S is joined to VL, which carries about 72 fF of drawn wiring, so S drops at once to VL's level, and VL is then charged from the ramp capacitor through the resistor. At 47 uA, ff, S starts its ramp near 0.88 V, just above the detector's threshold, and the ramp lasts about 3.5 ns. In a scratch transient of one ring at ff (six currents, cubic against current) the extracted ring gives +0.062. Without VL's wiring it gives +0.010, without VH's wiring (66 fF) +0.025, and without VM's wiring no change. Halving the wiring of VL and VH gives +0.021 at ff but raises tt from +0.002 to +0.015, so the balance at tt also rests on the drawn wiring, and a layout fix must be re-centred at tt and ss.

Detector threshold against the corners
   A wider detector nfet lowers the trip point and lengthens the falling ramp against the fixed delay. MIN at w=1.26 met ff on the model bench with the extracted ring (+0.0077, 60.8 dB, 9.26 MHz to 24.61 MHz) but missed tt (+0.027, 49.7 dB) and ss (+0.013, 56.5 dB, span 12.53 MHz), so it was not kept. In the scratch transient at ff a keep-alive of w=4 left the curvature unchanged, a shorter detector pfet (w=1 l=0.5) gave +0.022 but 149 uA of ring current instead of 124 uA and 33.9 MHz, and every change that lowered the curvature at ff did so only as far as it lowered the frequency. Ramp switches of w=1 could not be drawn, because the layout script's output then fails LVS (VL and S0 to S6 unmatched). These are the third recorded attempt at the sndr row, after the two resistor lengths.

Slow settling of the cascode gate
   In a 2.5 us run at tt at -FS the slow ring's period settled within 0.1% only after about 0.9 us, because the cascode gate VC drifts by 15 mV from its operating point as the keep-alive's channel charge lands on it at every ramp. Fitting the six levels over windows that start between 0.1 us and 0.8 us moved the model's SNDR at tt between 58.2 dB and 59.0 dB (scratch runs of 1.3 us a level). The characterisation runs each level for 0.27 us to keep its CPU time down. At ss the window matters more: the same bench gave 62.6 dB with 0.4 us a level measured from 0.15 us, and 59.0 dB with 0.27 us a level measured from 0.1 us, so the model's SNDR is known to a few dB at ss and to about 1 dB at tt.

Slow ring at ff
   At ff, -FS, ring P runs at 11 MHz, so a window after the settling time held only two edges of some taps and the first run at ff stopped. The bench now averages the taps and directions that hold a whole period in the window and needs seven of the fourteen.

Sampler delays in the model
   The sampler bench's figures are the tap crossings, measured against CK, at which a decision flips. A tap edge is therefore seen when it crosses before CK plus its delay, so entering an even state (a rising tap) and entering an odd state (a falling tap) are shifted by different amounts. The model bench holds the figures that ``make sampler`` recorded at each corner on the schematic, because the bisection takes about 45 minutes a corner. In the model they move the in-band noise by under 0.1 dB.

Floor of the ideal VCO from one run
   One ideal-VCO run is a fixed pattern of quantization error, not the white error that equation (4) of the review paper on time-based sigma-delta modulators (section 2) assumes. Over centre frequencies from 18 MHz to 21 MHz a single run lay from -1.3 dB to +0.7 dB of the prediction, and within 0.14 MHz of 20 MHz, where a ring advances exactly 7 states a sample, from -4.6 dB to +5.2 dB with a slope of 17 dB a decade. The ideal bench therefore averages the noise power of 8 runs whose centres are spread over one state a sample. Its floor is taken on the code before decimation, because the prediction assumes an ideal band filter and the sinc2 falls 3 dB by 100 kHz. In the prediction the differential code spans the sum of the two rings' spans, and each ring adds its own error, 3 dB above one quantizer.

A model fault that agreement can see
   The model is characterised on the same circuit as the transistors it is compared with, so a slip that only scales a ring is absorbed by its fit, and a slip in the front end or the bias that makes the transconductor run out of current before full scale stops a ring instead. With the tail bias resistor XR1 drawn at w=0.69 the tails fell to 23 uA, ring P had no edge at -200 mV, and the agreement bench stopped at tt without a figure. Every other knee that such a slip reaches is smooth, and a cubic through the six levels follows it (with the tail reference's degeneration XRD at l=12 the code's range fell from 11.7 to 0.64 states, yet agreement read 0.98% at ss and 1.63% at ff). The planted fault ``tail_reference_resistor_long`` is therefore caught at tt only: there the rings run up to 37.1 MHz, one sample advances a ring by 13.0 of its 14 states, the unequal states make some samples advance by 14 and decode as 0, and the model's mean code misses the transistors' phase advance by 51.9% (CI run of commit 0f3aaa1). The catch holds only while the rings run above about 37.0 MHz at tt. The same decoding is the logic's, so the converter's own codes would also lose turns above about 37 MHz, which ``overload_cap`` covers.

Unknown vectors in the logic bench
   Icarus reported an unknown on a 49-bit concatenation of the vector fields that held only known bits, so the testbench checks each read vector with a reduction XOR against 1'bx and uses ``$isunknown`` only on single outputs. A copy of the decimator with dout_valid left out of reset gave 313 unknown outputs, which shows that the count works.

Bubbles that were not bubbles
   Half of the first planted tap flips only moved the thermometer boundary and gave the word of the neighbouring state, so the bubble correction was not exercised. The logic bench now flips the next tap until the word is one that no state gives.

Output code at the slow corner
   The first flow run left the combinational code output 0.38 ns short of its 8 ns output budget at the slow corner, because the subtractor was mapped to the kit's full adders (about 0.75 ns a carry) and repair could only upsize them. With the adders mapped by ABC the whole logic with its decimator has 0.397 ns of setup slack. A hold repair margin of 0.1 ns brings the reset synchroniser's hold slack from 0.082 ns to 0.121 ns at the fast corner.

Tap names in the wake-up plot
   After the wake-up deck moved to the core harness, its dump names the bridged taps ``dtp0`` and ``dtn0``, but ``scripts/datasheet_plots.py`` still looked for ``tp0`` and ``tn0``, found no edges and drew no wake-up plot. The plot now reads the names that the deck writes.

Simulation time
---------------

Tuning runs made twice
   The first rows at the temperature ends ran the tuning bench at -40 C and 105 C at every corner, so ss at -40 C and ff at 105 C were run twice, once for the locked rows and once for the new ones (four of 18 runs, about 700 s, CI run of b34d263). Each corner's rows now name only the ends that the locked rows leave out.

Tests on a fresh clone
   ``make test`` ran ``python3 -m pytest`` from PATH, which on a fresh machine has no pytest, and ``make layout`` made a venv with gdstk alone. The Makefile now installs every package that the project imports into ``build/venv`` and runs the tests, the tables, the replica, the layout and the sign-off's scripts with it, and ``.ci/run`` uses the same target. ``make test`` and ``make layout`` then passed on a fresh clone with an empty HOME.

Solver settings against simulated time
   On a 2.2 us whole-macro run of the first cut at tt (four at once, 8 cores), KLU took 266 s of analysis, KLU with trtol=20 256 s, with reltol=3e-3 and trtol=10 261 s, and with abstol=1e-10, chgtol=1e-15 and vntol=1e-5 309 s. The ring frequency moved by at most 0.16% and the supply current by 0.1%. None of these is worth its risk, so the whole-circuit decks keep KLU's defaults and the CPU time is cut by shorter runs.

Cost of the drawn core
   With the continuous ring sources and the extracted core a whole-macro transient costs about 400 s of CPU a simulated microsecond (steps at tt, 3.7 us, 1,485 s of analysis in the first CI run of the drawn core), against about 150 s for the first cut. The tuning levels now run as two transients of 0.6 us from their own operating points instead of one 1.4 us run with a slow step, and the steps and wake-up runs were cut to 3.7 us and 2.5 us once the wake-up was met with margin. The macro's sign-off still spent 21,575 s of analysis, about 360 CPU-minutes, and the steps row alone half of it. A step bound of 1 ns instead of 100 ps gave no saving on the tuning bench (597 s against 569 s of analysis, first ring sizes, schematic), because the ring edges already hold the step short.

Whole-circuit runs that start awake
   The steps and sine benches spent 2.5 us of every run on the wake-up and the logic's 96-sample reload before the first judged sample. They now start from the active operating point with the taps held in alternate states and reset released at 20 ns, and they co-simulate a logic image built with a 4-sample reload, because the product's reload would hold the codes at zero for 2.4 us of each run. The wake-up has its own row, and the logic bench judges the full reload in Icarus. The steps run fell from 3.7 us to 1.4 us and the sine run from 7.6 us to 5.25 us, with 0 bad samples at tt, ss, ff and in the five mismatch samples, as before (signoff sim, extracted core).

Block-level tuning, wake-up and pulling
   The clocked sampler bank doubles the devices of a run, and the tuning, wake-up and pulling rows need only the rings' load. These benches now run on ``core_harness.sp``, the front end, bias and rings with one latch input device and the wire estimate on each tap. The tuning figures moved by less than 0.1% and the wake-up time by less than 1 ns. Each tuning transient was shortened from 0.6 us to 0.45 us, which moved the figures by at most 0.19%, inside the rings' period-to-period scatter. The slow ring still settles by 0.3% to 0.4% between 0.2 us and 1 us after the start, so fmin reads slightly low in both windows. The pulling ratio is measured over 5.4 us, three periods of its 1.8 us ripple, instead of 10 us, and reads 0.938 against 0.942 for the 10 us window on the same harness. The lighter tap load of the harness moved it from 0.953.

Tap names in the wake-up dump
   ``scripts/wakeup_check.py`` read the taps only as ``tp0`` and ``tn0``, and an event node in ngspice cannot share its name with an analog node, so the first block-level wake-up deck renamed its bridged taps in the dump with ``sed``. The script now takes the tap names with ``--taps``, as the pulling check does, and the deck passes ``dtp0`` and ``dtn0``.
