Design review
=============

The plan was reviewed before design by reading and hand calculation (R1 to R13). Two further cases (C1, C2) came from a second reading of the plan. Changes made to the architecture while the first cut was built (DAC polarity, the cal-switched half unit, the reset synchroniser, the bias replicas, the transconductor as built, the comparator's reference branch and the whole-circuit bench settings) were reviewed in the same way by a reviewer with no part in them (D rows). That review found no fault in the DAC, the half unit, the synchroniser's logic or the bias loops, and it did not cover rect, ac, dc, noise, the buffer, layout or the flow. Each row names the test or run that covers it, and its status now.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and status
   * - R1
     - The search kept a bit when vout < vcm, although a higher code lowers vout: +5 mV of offset ran to code 0.
     - high
     - A bit is kept when cmp = 1 (vout above vcm).
     - ``make ctrl-bench``: offsets of both signs and beyond both ends give the expected code, codes 0 and 127 at the ends. Cal bench at tt: +1.43 mV before, code 66, 0.007 mV after. Closed.
   * - R2
     - Strobe and read had no slot between them, so a bit could be decided on the previous trial.
     - high
     - cmp_clk rises on the falling edge of each bit's third cycle, cmp is read on the next rising edge, and cmp_clk falls on that edge.
     - ``make ctrl-bench`` with a comparator model that is unknown until its first strobe: no unknown code. Closed.
   * - R3
     - From a 0 V supply ramp x and y needed 30 s or more to reach vcm.
     - high
     - init switches hold x and y at vcm during reset.
     - Cal bench from a 0 V ramp: calibrated at tt, ss_cold and ff_hot (nominal offsets after 0.033, 0.038 and 0.251 mV). Closed.
   * - R4
     - The feed of each input node and the stack current were set apart, so a 10 mV error in vcasn gave 35 mV of offset.
     - high
     - Each stack top is driven by a native follower that supplies the stack current.
     - rct bench prints each stack's current at vcm (385.7 pA on both sides at tt). Untrimmed offset over seeds is R8.
   * - R5
     - x swung 1.5 times y, which cost headroom and DC gain at the ends.
     - medium
     - Followers remove the loading and four equal cells give x = y at DC.
     - dc bench segments at three corners and eight seeds, in CI. The bench finds no operating point yet, so this is open.
   * - R6
     - With the thesis's 30 dB open-loop gain, H(0) was -0.84 dB.
     - high
     - Cascoded long-L outputs, A of at least 300.
     - rct bench: A = 606 (tt), 682 (ss_cold), 375 (ff_hot). Closed.
   * - R7
     - Default tolerances cannot resolve a 110 fA trim step or a 0.4 fA rectification limit.
     - high
     - Tight tolerances, small figures as differences of two runs of one deck.
     - abstol 1e-19 left the operating point unsolved and the transient stalled, so the project runs abstol 1e-15 and chgtol 1e-16 (design notes). The halving target and a known-answer test of the rectification measurement are not written yet. Open.
   * - R8
     - Trim range shrinks to about +/-25 mV at ff_hot, and a pseudo-differential cell has more mismatch sources than budgeted.
     - high
     - Large devices in Gm1 and Gm2, no lvt in matched paths, final code printed with a flag at 0 and 127.
     - Cal bench, eight seeds a corner: untrimmed offsets from -30.4 to +15.0 mV at tt and -34.8 to +20.0 mV at ff_hot (about 20 mV rms). ff_hot seed 3 ends at code 0 with 3.52 mV left. The V_E of 1.5 V instead of 1 V is the main cause. Open.
   * - R9
     - Junction leakage of a wide M15 at the stack top, all of one sign, at 60 C.
     - high
     - Followers supply the leakage.
     - Cal bench at ff_hot: nominal offset after calibration 0.251 mV, before 2.56 mV. Closed at nominal; the seeds are R8.
   * - R10
     - M15's Cgd carried the pulses into the shared vcasn.
     - medium
     - Gm1 has its own vcasn1 from its own replica.
     - rect bench: 0.91 (tt), 0.95 (ss_cold) and 0.76 mV (ff_hot) against 2 mV. 50 Hz attenuation at the corners waits for the operating-point fix. Closed for rectification.
   * - R11
     - Kickback landed on unequal impedances at inp and inn.
     - medium
     - inn is fed from vcm through 94 kOhm and a 5.43 pF MIM matched to what vout presents.
     - Comparator threshold bench: 0.069 (tt), 0.114 (ss_cold), 0.133 mV (ff_hot) of systematic shift. Closed.
   * - R12
     - A one-sided residual of up to one step, plus comparator offset, reached 3.4 to 4.0 mV at 3 sigma.
     - medium
     - A half-unit sink, switched by cal (C2), and a comparator of 0.8 mV sigma.
     - ``make ctrl-bench`` checks the residual within half a step. Model over 10,000 seeds at 6 mV untrimmed sigma: residual sigma 0.82 mV, 0.03% beyond 3 mV. Cal bench eight seeds per corner in CI.
   * - R13
     - Whole-circuit transients could exceed CI's time.
     - medium
     - One run measured first, faults aimed at short benches.
     - One cal run at tt takes 4.0 CPU minutes (ngspice, one thread). A whole CI run took 31 min 42 s of wall time (244 CPU minutes on 8 cores), the last one 29 min 56 s. Closed for now.
   * - C1
     - A 200 fF coupling from ve to y in the layout would leave the corner frequency unchanged but cut 50 Hz attenuation to 42 dB, and only f3db was planned on the extracted core.
     - high
     - The extracted-core configuration must carry both corner_frequency and attenuation_50hz at every corner.
     - Not built yet: the layout item in signoff/pending carries the rule.
   * - C2
     - A constant half-unit sink is trimmed out with the rest of the offset and does not centre the residual, which reaches a full step at ss_cold.
     - medium
     - The half unit is steered to vt only while cal is high, so dropping it after the search moves vt by half a step.
     - DAC bench prints the shift when cal falls (+0.281 mV at tt, +0.318 ss_cold, +0.244 ff_hot). ``make ctrl-bench`` residual check. Fixed.
   * - D1
     - After the reset synchroniser moved done to 27.0 s, the cal record ended 3.0 s after done, short of the 2.5 s settling and 1 s average that the figures need, so every cal row would fail.
     - high
     - The cal transient runs to 31 s.
     - Cal bench at every corner in CI. Fixed.
   * - D2
     - The tracking window lay beyond the end of the record, and the first pulse arrived while ve was still shorted to vcm.
     - medium
     - Pulses start at 28 s and the record runs to 31.2 s. The figure script refuses a window that starts less than 1 s after done.
     - Track bench in CI. pytest case for a window before done. Fixed.
   * - D3
     - The inn capacitor is a kit MIM that tracks the corner while the next stage on vout does not: with an ideal 5 pF on vout the threshold moved to +0.91 mV at ss_cold and -1.07 mV at ff_hot, against 0.5 mV.
     - medium
     - Both comparator inputs now reach the StrongARM through equal res_high_po and MIM branches, inp from vout and inn from vcm.
     - Comparator threshold bench with an ideal 5 pF next stage at three corners, in CI. Fixed in the circuit.
   * - D4
     - The bias and rct benches fed the reference through 1 GOhm, which added 1.4 nA to the 10 nA reference, and the NMOS copies of the reference sit at a different drain voltage from the diode.
     - low
     - The benches now use 10 GOhm (0.14 nA). The copies' drain voltage is left for the corners work.
     - Bias bench at three corners, in CI. Open for the copies.
   * - D5
     - The supply figure left out the 16 to 18 nA that the DAC draws from vcm.
     - low
     - idd_ua adds the current that the vcm source delivers.
     - Track bench, pytest cases for both directions of the vcm current. Fixed.
