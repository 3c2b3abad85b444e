Design notes
============

These notes record each design failure met while the first cut was built, with its cause and the fix. Figures come from schematic simulations at the typical corner unless a note says otherwise.

Transconductor and mirrors
--------------------------

Headroom of the input device and tail
   MF at w=8 l=4 needs 0.96 V of gate drive at 43 uA, not the 0.75 V that the plan assumed, so X sits higher and MP and MT share only 0.54 V of saturation margin at tt. MP became a long pfet_01v8_lvt (w=44 l=8) and MT runs at gm/ID 6.2 instead of 5 or less. The headroom at ss and ff is still negative (about -121 mV and -166 mV in the loop bench) because the lvt device's source-gate voltage moves about 0.3 V over the corners. This is open.

Sink noise reaching the rings three times over
   The noise of the I_B sink reaches the ring current as 1 + 2/(gm_MP Rs), and gm_MP Rs is close to 1. MB is now w=20 l=20 with 30 kOhm of res_high_po in its source, mirrored by an identical degenerated diode in the bias. Its contribution fell from 12.8 uV to 3.7 uV.

Differential noise from per-side bias legs
   Separate reference legs for the two sides add their noise differentially, about 16 times the tail's own noise power through a 1:8 mirror. Both sides now share the reference diodes NREF and PREF, whose noise is common to the two rings and cancels in code_p - code_n. Each of PBP, PBN, NBP and NBN keeps its own net, switch and power-down clamp. This departs from the plan's separate copies per side, and the pulling bench that would judge the coupling is not built yet.

Tail current 20% low
   MF ran at 24 uA because MT's drain sits about 0.45 V from VDD while the PREF diode sits at its own gate voltage, and channel-length modulation cut the copy. The PREF diode was trimmed to w=5.2 (about 9.2:1), which gives 39.8 uA in MT and 29.9 uA in MF.

Local loop at 34 degrees of phase margin
   The pole at the source node lies near the 11 MHz crossover. A MOS capacitor of about 3 pF (nfet w=26 l=15) at each X brings the margin to 67.6 degrees.

Reference switches dropping 0.5 V
   With body effect, nfet switches near 1 V of signal drop more than half a volt. The IBIAS input, NREF gate and NB line switches are pfets.

Flicker area against the ring's sources
   The noise row is dominated by the flicker of MF and its ring copies (45.8 uV in all at tt against 20 uV). Making MF, MSN and ML w=32 l=16 (16 times the area) brought the noise bench to 20.3 uV at -40 C and 24.4 uV at 105 C, and the loop kept 80 degrees without its capacitor. The ring then ran 27% fast at 30 uA and its first period after power-down was 40% off, because each rail source drops into triode between its ramps and the channel charge of 4 pF of gate is dumped into the next ramp. The copies were returned to w=8 l=4, and the noise row stays open until the ring's sources conduct continuously.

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

Whole circuit
-------------

Transient cost of the whole macro
   A whole-macro transient took about 11 ms of CPU per time point with the default solver and a forced 50 ps step, which made a 3 us tuning run last more than ten minutes. The whole-circuit decks use KLU and let ngspice choose its step (about 9 ms per time point), because the edges already hold the step short where it matters.
