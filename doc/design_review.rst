Design review
=============

The plan was reviewed before design by reading and hand calculation (R1 to R13). Two further cases (C1, C2) came from a second reading of the plan. Changes made to the architecture while the first cut was built (DAC polarity, the cal-switched half unit, the reset synchroniser, the bias replicas, the transconductor as built, the comparator's reference branch and the whole-circuit bench settings) were reviewed in the same way by a reviewer with no part in them (D rows). That review found no fault in the DAC, the half unit, the synchroniser's logic or the bias loops, and it did not cover rect, ac, dc, noise, the buffer, layout or the flow. Each row names the test or run that covers it, and its status now.

The first cut was then read again as netlists and benches, with a clean-clone CI run (V rows). The repairs that followed changed the architecture (the matched transconductor for Gm1 and Gm2 on a shared vcasn1, the bias reference cascodes on vcm, the trim DAC's one-body load, the power-up start of the filter benches), and a reviewer with no part in them worked the cases in the A rows. Faults met while building the repairs are the N rows.

The drawn core (L rows) was reviewed at commits da8a110 and 40a9ef6 by a reviewer with no part in drawing it, for matching, coupling from ve, leakage paths on the picoampere nodes and antennas, from the layout scripts, the GDS, Magic's extraction and its antenna check, and short runs on the schematic cells with drawn values typed in. L8 to L15 hold its findings together with the first CI run on the drawn core. The balanced unit rows, the antenna diodes and the corrected rct areas that followed were checked by LVS, DRC, the operating point at ff_hot and the clean-clone CI run on commit 2557e58, not by a second review. The compacted core (commits 25dbf9c to ac19334) was reviewed again by a reviewer with no part in it, from the scripts, the GDS, Magic's extraction and KLayout connectivity, with no simulation (L16 to L22); the larger diodes and the mirror orientation that followed were checked by DRC and LVS. The chains of four in rct_matched and its replica (commit d211594) were reviewed by a further reviewer with no part in them, by operating points at both extreme corners with the inputs at vcm +/- 230 mV, the block benches and rect at a tight tolerance (K1 to K6). The planted faults and the benches they exposed are the F rows. The B rows came from putting the transconductor's block benches under rows of their own and from the DC gain bench's start.

The landed circuit was then read as a whole, with a clean-clone CI run on commit 5e4e30c and short runs, for margin at a converged tolerance and the two stretch rows (W1 to W14). The repairs that followed (Gm1's follower sinks and the rect deck's own tolerance, Gm3 and Gm4 as two rct cells each with chains of four and the larger capacitor at y, the comparator's 64/16 pair behind 1.0 MOhm branches, the redrawn core, and the bench and datasheet items) were reviewed by a reviewer with no part in them, by reading, operating points at ss_cold and ff_hot with the inputs at vcm +/- 240 mV, and short runs of the benches on the merged tree and the redrawn core (M1 to M9). That review read the layout scripts of commit b9f7fa1 and found no layout fault. It did not read commits ef45eec, 49eb605, e41d02a and 31ae083 (the rect start and the comparator's drain-node attempts), and it did not check antenna ratios or the vss sheet's cover over M27 and M28.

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
     - rct bench prints each stack's current at vcm (326.6 pA on both sides of Gm1 at tt). Untrimmed offset over seeds is R8 and V2. Closed.
   * - R5
     - x swung 1.5 times y, which cost headroom and DC gain at the ends.
     - medium
     - Followers remove the loading and four equal cells give x = y at DC.
     - dc bench segments at three corners and eight seeds, in CI, from dc solutions after a power-up start (V3).
   * - R6
     - With the thesis's 30 dB open-loop gain, H(0) was -0.84 dB.
     - high
     - Cascoded long-L outputs, A of at least 300.
     - Project row transconductor_gain (least A of the four cells, model bench block runs) at three corners, in CI.
   * - R7
     - Default tolerances cannot resolve a 110 fA trim step or a 0.4 fA rectification limit.
     - high
     - Tight tolerances, small figures as differences of two runs of one deck.
     - ``make halving`` halves reltol, abstol, chgtol and each deck's step limit in turn on cal, track, rect, ac and dc and writes doc/tolerance_halving.md. Its one recorded move is the cal step limit against the 1 mV stretch row. The known-answer test of the rectification measurement is not written yet.
   * - R8
     - Trim range shrinks to about +/-25 mV at ff_hot, and a pseudo-differential cell has more mismatch sources than budgeted.
     - high
     - Large devices in Gm1 and Gm2, no lvt in matched paths, final code printed with a flag at 0 and 127.
     - Gm1 and Gm2 are now rct_matched (V2). Cal bench, eight seeds a corner: untrimmed sigma 4.7 (tt), 4.6 (ss_cold) and 5.9 mV (ff_hot), codes 54 to 94, none at a rail, offset after calibration at most 0.86 mV. Closed.
   * - R9
     - Junction leakage of a wide M15 at the stack top, all of one sign, at 60 C.
     - high
     - Followers supply the leakage.
     - Cal bench at ff_hot: nominal offset after calibration 0.251 mV, before 2.56 mV. Closed at nominal; the seeds are R8.
   * - R10
     - M15's Cgd carried the pulses into the shared vcasn.
     - medium
     - Gm1 has its own vcasn1 from its own replica.
     - rect bench at three corners with Gm2 on vcasn1 as in the biquad (A1, A2). ac bench at three corners: at least 70.6 dB at 50 Hz.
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
     - See V1.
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
   * - V1
     - Each mismatch sample of the cal bench ran 17 to 25 CPU minutes, and the whole CI run took 101 minutes and 776 CPU minutes.
     - high
     - DAC at one device a bit (291 to 63 devices), reltol 1e-4, a 5 ms step limit, KLU and a start from the discharged circuit in the whole-circuit decks, a shorter track record.
     - Cal 1.8 to 2.9 CPU minutes a run with mismatch, track 2.5 to 2.9. CPU of every bench from the CI run in the table below.
   * - V2
     - Untrimmed offset 20 mV rms against about +/-29 mV of trim at ff_hot, ff_hot seed 3 at code 0 with 3.52 mV left.
     - high
     - Contribution table (benches/rct_offset.sp), then Gm1 and Gm2 as rct_matched: M15 12000/0.15, M16 and M26 as series pairs of 300/20, M27/M28 1200/20, M36 4000/0.5. Gm3 and Gm4 stay rct.
     - rct_offset at tt: 5.15 mV a cell, 7.28 mV at the output by the table. Cal bench, 24 seeds: 4.6 to 5.9 mV sigma, offset after calibration at most 0.86 mV. Closed.
   * - V3
     - ac, dc and noise found no operating point at ss_cold, ff_hot or with mismatch.
     - high
     - Every operating point of the filter benches is the end of a 2 s power-up with init low, checked on y and on the analysis's own gain at its lowest frequency. The DC gain comes from a .dc sweep continued from that start, with 1 POhm on every node.
     - ac, noise and model at three corners, dc at three corners and 24 seeds, in CI. start bench (project row filter_start) shows x = y = 0 V is left within 2 s.
   * - V4
     - No cell or bench carried an estimated wire load.
     - medium
     - Estimated loads in residual_monitor (vout, vt, comparator inputs), buffer and comparator. The transconductors' tp, tr, x and y have none yet.
     - Comparator threshold and buffer_ac at three corners. Open for the transconductor nets.
   * - V5
     - MIMs of 51.95 and 34 um sides, one-finger devices of 500 and 120 um.
     - medium
     - Comparator branches as three 30 um units a side, buffer compensation as two 24 um units, buffer output device in four fingers, rct_matched's wide devices in fingers of at most 100 um.
     - Netlists read. LVS of the core when it is drawn.
   * - V6
     - buffer_ac loaded the buffer with 5 pF alone.
     - medium
     - The comparator branch and the comparator are on the output in the bench.
     - buffer_ac at three corners: 67.0 to 67.2 deg. Input pair headroom: error at 1.15 V in below 0.25 mV at ss_cold.
   * - V7
     - Bias outputs 20 to 46% high, replica loops' stability not shown.
     - medium
     - Parallel units on a quarter-unit reference for the 1 nA outputs, NMOS copies cascoded on vcm.
     - Project row bias_current_error (at most 3.2% at three corners) and row bias_loop_phase_margin (bias_loop bench, at least 87.9 deg), in CI.
   * - V8
     - README figures that did not reflect the circuit.
     - low
     - Renewed from the runs named beside them, the DAC step from the circuit's own bias.
     - README against the CI run.
   * - V9
     - The crossings of the ranges were not run.
     - medium
     - ``make crossings`` runs each block's shortest bench at the crossings.
     - Crossings table below.
   * - N1
     - With mismatch at ff_hot the four-segment res_xhigh_po load settled at about 420 V a segment, vcm at -0.88 V.
     - high
     - One 271.1 um body with no node inside.
     - dc at ff_hot, 8 seeds, no run voided.
   * - N2
     - The first resized cell put M26 at np = 70 mV under M36 (800/4 on a low vcasn1): Gm 16% low, A about 100.
     - high
     - M16 and M26 as series pairs (sp 0.188 V), M36 4000/0.5 (np within 11 mV of sp).
     - rct bench at tt (np, sp, A = 890). Row transconductor_gain at three corners.
   * - N3
     - Gm2 on vcasn1 with followers at 2 nA would sit about 78 mV away from the replica's level shift, about 0.45 dB of DC gain.
     - medium
     - ib_gm2 raised to 10 nA, as ib_gm1.
     - dc at three corners and 24 seeds. Power row (0.336 uA at tt).
   * - N4
     - A transient staircase for the DC gain left the ends of the range creeping by up to 0.5 mV a second after 4 s, so half the seeds failed their settling check.
     - medium
     - The DC gain is taken from dc solutions, continued from the power-up start.
     - dc at three corners and 24 seeds.
   * - A1
     - Pulse rejection 1.95 mV at ss_cold against 2 mV: Gm1's wider M15 couples 2.9 pF of overlap into vcasn1.
     - high
     - With Gm2 on vcasn1 in the bench (A2) and a 0.5 s power-up start for each run, the shift reads 1.58 (tt), 1.73 (ss_cold) and 1.03 mV (ff_hot). 36 MIM units on vcasn1 instead of 12 were tried and moved tt by 0.01 mV while vcasn1's start went past 250 ms at ss_cold, so the decoupling stays at 12 units. The margin at ss_cold is 13%.
     - rect at three corners, in CI.
   * - A2
     - The rect bench replaced Gm2 on vcasn1 with a diode.
     - medium
     - Gm2 sits on vcasn1 in the bench, its inputs and output held at vcm.
     - rect at three corners.
   * - A3
     - CI's CPU total not shown within 150 minutes.
     - medium
     - DC gain from dc solutions instead of a 38 s transient, CPU of every bench recorded.
     - CPU section below: 49.6 CPU minutes for the clean-clone run on commit 2557e58. A full ``signoff run`` before the dc change took 127 CPU minutes on the earlier machine.
   * - A4
     - The halving record was made on the track deck before it was cut, and dc, ac were not halved.
     - low
     - ``make halving`` rerun on the present decks.
     - doc/tolerance_halving.md.
   * - A5
     - Every bias output needs vcm above about 0.55 V (reference cascodes), so a vcm that settles after reset is released leaves a wrong code.
     - low
     - None in the circuit: rst_n must rise after vcm is within 1 mV of its final value (datasheet, power-up order). The first decision comes 6.5 to 7.5 s after rst_n, so the rule has about 4 s of margin. Beyond it the filter is still returning to its working point at the first decisions (three codes, 1.96 mV, at tt with 5.98 s of late vcm), and once the first bit is taken with the bias off it is kept, so a seed whose code lies below 64 ends at 64 (seed 3, 16.7 mV at tt and 14.5 mV at ff_hot).
     - cal_vcm_late bench, rows offset_after_cal_vcm_late and cal_time_vcm_late at three corners, in CI (vcm within 1 mV 0.98 s after the supply, 0.03 to 0.19 mV left). The late-vcm runs of the datasheet, outside CI. Closed.
   * - L1
     - A missing via leaves each init switch's pfet gate open.
     - high
     - LVS catches it.
     - [[fault]] layout_open_stack in signoff/biquad.toml.
   * - L2
     - C1 and C2 extract 5.5% and 6.6% high (79 fF a MIM unit from top to bottom plate), f3db 6 to 12% below the schematic's.
     - low
     - None needed: 0.67 to 0.77 Hz against 0.4 to 2.5 Hz.
     - ac on the extracted core at three corners, signoff/biquad.toml.
   * - L3
     - Each extracted finger is its own device (1176 in the core): an ac run costs 5.9 times the schematic's, and the block bench on the extracted rct_matched reads an open-loop gain of -219 at reltol 1e-4.
     - high
     - ``make extracted`` merges the parallel fingers back into 88 devices (tools/merge_fingers.py), and both configurations simulate that netlist: a calibration run on it costs the same 40 CPU s as on the schematic at tt. The block runs of the model stay on the schematic cells, which the core hides.
     - Every row of signoff/residual_monitor.toml and corner_frequency in signoff/biquad.toml. Closed.
   * - L4
     - Core area 1.21 mm2 against the architecture's 0.3 mm2.
     - medium
     - rct's M27 and M28 folded into two rows, Gm3 over Gm4 in a column, the MIM array over Gm1 and Gm2: 0.726 mm2. Still open, because the gates alone take 0.264 mm2.
     - biquad.area_um2 of signoff/biquad.toml, outside CI on commit ac19334; design_notes.md; signoff/pending (core_area).
   * - L5
     - Metal1 along every source and drain strip of M15 put 2.05 pF on Gm1's tp.
     - medium
     - Strips on li only, 0.91 pF on tp; the rect row on the drawn cell is not run.
     - Extracted rct_matched read.
   * - L6
     - Every check read the flat core into Magic for 160 s, all of it in 513,000 licon cuts (full source and drain contacts on 100 um strips, continuous tap and ring contacts); biquad.toml took about 50 CPU minutes.
     - medium
     - Source and drain contacts over a fifth of each strip with li along it, tap and ring contacts every 1.7 um: 134,000 cuts, a 45 s read, 5.9 CPU minutes for biquad.toml.
     - signoff run signoff/biquad.toml outside CI (DRC 96 s, LVS 74 s, extraction 73 s); design_notes.md. Closed.
   * - L7
     - Magic gives each finger both neighbouring strips whole, so the merged devices carry about twice the drawn junction area; at ff_hot the doubled leakage on the picoampere nodes lowers f3db from 0.729 to 0.674 Hz.
     - low
     - None: the sign-off keeps the larger areas, the side with more leakage, and corner_frequency holds with margin.
     - ac at ff_hot on netlists with the areas halved, the x and y capacitance removed and the inner wire capacitance removed, outside CI; design_notes.md.
   * - L8
     - The first CI run on the drawn core missed offset_after_cal at ff_hot (19 to 47 mV after the search, code 127) and the tracking error (34 mV): M15's row gave sp one more 100 um strip than sr, and M36's row np one more than nr, each leaking a few picoamperes at 60 C. Found by the CI run and, from the GDS strip count, by the layout review.
     - high
     - Equal unit counts on each side of both rows in rct_matched: the operating point at ff_hot reads +0.5 mV instead of +58.8 mV.
     - Clean-clone CI run (offset_after_cal, function at ff_hot on the extracted core); design_notes.md.
   * - L9
     - The same imbalance in rct (Gm3, Gm4) moved x by about 50 mV at ff_hot, which the output does not see.
     - medium
     - Equal unit counts in rct's stack and cascode rows: x sits 0.7 mV from vcm at ff_hot.
     - Operating point at ff_hot on the extracted core, outside CI.
   * - L10
     - Drawn junction areas on the picoampere nodes exceed the schematic's ad and as (1.4 to 1.6 times on sp, sr, np, nr and the series midpoints, 2 times on y's n+ and x's p+).
     - medium
     - None in the cells: every whole-circuit row of both configurations simulates the extracted core with its drawn areas. The block runs, the rect bench and the model's parameters still use the schematic cells' areas.
     - The whole-circuit rows of signoff/residual_monitor.toml and corner_frequency in signoff/biquad.toml.
   * - L11
     - rct's M36 carried ad and as at half of its own geometry.
     - low
     - cells/rct.sp corrected (116 and 145 um2).
     - Model block runs of Gm3 and Gm4.
   * - L12
     - The met3 init track reaches only two small gates, an antenna ratio of 4992 against 400 (Magic's antenna check), which signoff does not run.
     - medium
     - An n+ diode to the substrate on each tgate's en, in the layout and in cells/tgate.sp.
     - LVS of signoff/biquad.toml; Magic's antenna check on the core outside CI reports no violation with the diodes.
   * - L13
     - init runs beside y on met3 for 743 um (35 fF), so up to 63 fC lands on y when init falls.
     - low
     - None: about 2.5 mV on C2 that dies away seconds before the first decision.
     - Cal bench on the extracted core.
   * - L14
     - ve couples 20.6 fF to vt and 3.4 fF to Gm1's own tp; vcasn1 couples 191 fF to x and Gm1's tp 30 fF to tr.
     - low
     - None: no ve metal over or beside x, y or the MIM plates, and the rect row holds.
     - Rect bench on the schematic Gm1 cell in CI; the layout review's rect run on commit da8a110 with Gm1's extracted wire capacitance and drawn areas typed in (1.46, 1.62 and 1.24 mV).
   * - L15
     - vss is labelled only on met1 at one rail end, and vdd is one 0.8 um met3 track.
     - low
     - None yet: a matter for the level that places the core.
     - Not covered by a run.
   * - L16
     - After compaction the init track is 686 um of met3 to four small gates, a ratio of 4360, while the kit's tech LEF allows 2762 for the two 0.45 um diodes; Magic's antenna check counts any loose diffusion as a tie-down and cannot see diode size, so L12 had been closed on it.
     - medium
     - Each diode 1.6 um square (2.56 um2, 5.12 um2 on the net, an allowance of about 4650).
     - signoff/biquad.toml DRC and LVS; the ratio by hand from the review's track length. Closed.
   * - L17
     - M27 and M28 carried current in opposite directions in every cell (M27's units source left, M28's right), an orientation-dependent threshold difference that no model carries; at 51.8 mV per mV in Gm1 and Gm2, 29 uV of it would fill the 3 mV systematic budget.
     - medium
     - Every mirror unit drawn with its source on the left.
     - signoff/biquad.toml DRC and LVS. Closed.
   * - L18
     - rct's mirror row (Gm3, Gm4) is da0 m16r m16p m26p m26r da1, so neither pair shares a centroid.
     - low
     - None: Gm3 and Gm4 set only x.
     - Not covered by a run.
   * - L19
     - ve's met1 trunk runs 1.1 um beside the vcasp trunk for 326 um (12.1 fF) and 4.9 fF to ib_gm1; its met3 track crosses Gm1's drops of ib_gm1, vcasn1 (0.2 fF) and vcasp. No ve metal runs over or beside x, y or the top plates (0 fF).
     - low
     - None yet: the nets are common to both sides of the cell. Reordering rct_matched's trunks (inp outermost) would remove them.
     - Magic extraction of the core, outside CI.
   * - L20
     - The MIM array's vss sheet covers about 47% of Gm1's and Gm2's M27 and M28 gates, 46 and 127 um2 apart out of 24,000.
     - low
     - None yet: metal over part of a pair can shift its threshold, which no model carries; covering each mirror whole or not at all would remove it.
     - Not covered by a run.
   * - L21
     - The p-tap ring that the generator draws around each init switch's nfet has no contact to metal and reaches vss through the substrate.
     - low
     - None: the tgate's outer p+ ring holds the switch's body.
     - Not covered by a run.
   * - L22
     - x, y and the top plates lie on met4 with nothing above them.
     - low
     - The datasheet keeps met5 over the core empty or at vss.
     - Datasheet, layout section.
   * - K1
     - After the chains of four, rect at reltol 1e-5 and abstol 1e-16 reads 1.859 mV at tt and 1.909 mV at ss_cold against 2 mV, where CI read 1.700 and 1.537, so the CI figure at ss_cold lies 0.37 mV low and the margin left is 0.09 mV; a run at reltol 5e-6, stopped before its Gm step, put ss_cold near 1.93 mV. The chains raise sp, so M15's drain-source voltage falls on the negative pulse and Gm1 rectifies more.
     - medium
     - The follower sinks doubled to four units (the vcasn1 replica's sink to 10 nA), because tp lagged the negative pulse at 20 nA over M15's drain. The rect bench takes its own reltol of 1e-5 and abstol of 1e-16 on 60 ms records after a 1 s start. Not reviewed.
     - rect bench and 300 ms records at reltol 1e-5 and abstol 1e-16 at three corners (1.504, 1.554, 1.289 against 1.463, 1.522, 1.224 mV), outside CI, doc/design_notes.md; pending row tolerance.
   * - K2
     - The tolerance row argued from rect figures of the cell before the chains.
     - low
     - Renewed with the figures of K1.
     - signoff/pending. Closed.
   * - K3
     - B2 still stated the ff_hot offsets before the chains.
     - low
     - B2 renewed.
     - This table. Closed.
   * - K4
     - README and datasheet stated the area and picture of the layout before the chains (0.726 mm2).
     - low
     - Both state 0.735 mm2 from the CI run on commit 023cae5, with its picture.
     - README, datasheet. Closed.
   * - K5
     - The chain devices carried the areas of a folded two-finger device (ad 21.75 um2) while each is drawn as two separate 75/20 units (43.5 um2), so the schematic cell leaked a quarter less at its midpoints at 60 C than the drawn one (systematic offset 2.47 against 2.39 mV at ff_hot).
     - low
     - Schematic areas set to the drawn ones.
     - rct, rct_offset and rect in the CI run on commit 2b8da9a (systematic 2.41 mV, sigma 8.49 mV at ff_hot). Closed.
   * - K6
     - The design notes described the vcasn1 replica with series pairs.
     - low
     - Notes say chains of four.
     - doc/design_notes.md. Closed.
   * - F1
     - A strobe one cycle early passed the controller bench, whose comparator model decides at once.
     - medium
     - The bench checks each strobe's edges, code moves only at slot ends, seven strobes a search.
     - make ctrl-bench; [[fault]] strobe_one_cycle_early.
   * - F2
     - The comparator bench took the first output edge as the decision and read output flips during reset as thresholds (ss_cold 0.14 mV).
     - high
     - Decisions read 5 us before each strobe ends, ramp centred on vout = inn.
     - Comparator bench, three corners, nominal and eight seeds.
   * - F3
     - At reltol 1e-4 the held comparator output changed during reset in up to 14 of 61 periods (single 5 to 8 ns steps at a clock edge, inputs steady).
     - medium
     - Comparator bench at reltol 1e-5 (no flip in 27 runs); the cell is unchanged.
     - Project row comparator_reset_flips.
   * - F4
     - A dropped PMOS reference unit runs every pref output a third high and moves the model's f3db from 0.775 to 1.042 Hz.
     - medium
     - Caught by bias_current_error.
     - [[fault]] pmos_reference_unit_missing.
   * - F5
     - The buffer's Miller capacitor at half gives 51.1 to 51.8 deg.
     - medium
     - Caught by buffer_phase_margin.
     - [[fault]] miller_capacitor_half.
   * - B1
     - The offset contribution deck stepped each threshold by 1 mV, about 185 fA at the held output, where an operating point resolves about 7 fA, so Gm read 184.74 pA/V at all three corners and each share moved in 4% steps. The rct bench divided by zero at ss_cold, because its +/-0.1 V sweep of the held output moved the current by less than the sweep resolves.
     - medium
     - Steps of +/-5 mV with a central difference; output resistance read at 0.1 mHz as the division between 10 GOhm and the output (benches/output_resistance.inc, tests/test_output_resistance.py). The model bench's own output conductance keeps a 4% step at tt.
     - rct and rct_offset benches at three corners under project rows. Closed.
   * - B2
     - With the block benches under rows, Gm1's cell at ff_hot gave 8.94 mV of untrimmed sigma at the output against the 8 mV budget and 5.96 mV of systematic offset against 3 mV, both from vcasn1 at 77 mV. 3 sigma plus the systematic part (32.8 mV) reached past the DAC's +/-32 mV at that corner.
     - medium
     - M16 and M26 as chains of four 150/20 (commit d211594) lift sp, vcasn1 and nr by about 50 mV, so M26 saturates at ff_hot: systematic 2.47 mV, sigma 8.50 mV, 3 sigma plus systematic 28.0 mV. The sigma row stays open (M15 and the mirror's leakage-raised share, doc/design_notes.md).
     - Rows transconductor_offset_sigma (pending at ff_hot, 8.49 mV) and transconductor_systematic_offset (met, 2.41 mV), CI on commit 2b8da9a.
   * - B3
     - A 1 s power-up start of the DC gain continuation left x out of balance by about 0.5 pA through the whole sweep (tt seed 2, up to 0.65 dB on one segment), with every point accepted as converged.
     - low
     - The bench keeps its 2 s start, which agrees with the ac bench's gain at 1 mHz; the simulator's cause is not found.
     - Runs outside CI with copies of the dc deck; pending row dc_start.
   * - W1
     - pulse_rejection held only by the solver's error: at reltol 1e-5 and abstol 1e-16 rect read 1.86 (tt) and 1.91 mV (ss_cold) against 2 mV, where CI read 1.54 to 1.71 (K1).
     - high
     - Gm1's follower sinks doubled (four 4/8 units a side, 40 nA a follower), so tp falls with ve on the negative phase; the vcasn1 replica's sink follows at 10 nA. The rect deck sets its own reltol 1e-5 and abstol 1e-16 on 60 ms and 10 ms records after a 2 s power-up at 10 ms steps. A 300 ms record at the tight setting reads 1.46, 1.52 and 1.22 mV (runs outside CI on commit b4fce92), and the deck 1.50, 1.55 and 1.29 mV on the same cell.
     - rect at three corners in CI (1.47, 1.54 and 1.28 mV in the CI run on commit f736a45); both figures in doc/design_notes.md (Pulse rejection at a tight tolerance). Closed.
   * - W2
     - Noise stretch row missed (2.31, 2.12, 3.24 mV with the core extracted), set by the y-node current of Gm3 and Gm4.
     - medium
     - C1 24 and C2 27 MIM units, Gm3 and Gm4 as two rct cells each with bias outputs of their own, and rct's M16 and M26 as chains of four 20/20, which carry about 1.0 times the shot noise of their current against 2.2 for one 75/20.
     - noise, ac, dc and model_agreement at three corners with the core extracted, in CI (1.10, 1.00 and 1.60 mV; f3db 0.926, 0.924 and 0.801 Hz; 72.4 to 72.7 dB at 50 Hz; DC gain -0.09 to +0.06 dB over 24 seeds; model agreement 3.7 to 6.8%; CI run on commit f736a45). Closed.
   * - W3
     - offset_after_cal_1mv missed (worst 1.28 mV), the comparator's 0.58 mV sigma the largest term.
     - medium
     - Comparator pair 64/16 (0.14 to 0.16 mV over sixteen seeds), its input branches at 1.0 MOhm so that the larger kick lands on equal impedances.
     - offset_after_cal_1mv over 24 seeds in CI (worst 0.42 mV over the 24 seeds, CI run on commit f736a45). Closed.
   * - W4
     - The 10,000-seed calibration record was made on older circuits and parameters.
     - medium
     - Rerun (``make records``) on the final filter at each corner's DAC step, with the comparator's and the untrimmed sigma of the runs above.
     - datasheet table; 0.04% beyond 3 mV at ff_hot against 0.01% stays open (pending calibration_yield), 0.05 to 0.09% beyond 1 mV against 1%.
   * - W5
     - transconductor_gain 287 (rct) and transconductor_offset_sigma 8.49 mV at ff_hot pending with routes untried.
     - medium
     - rct's chains of four lift sp, so its M26 saturates (gain 946 at ff_hot). Three new attempts on the sigma (sinks doubled, followers at 200/0.9, followers at 100/1.8 without a model bin) leave 8.67 mV.
     - transconductor_gain met in CI (least 478, Gm2 at ff_hot); transconductor_offset_sigma pending (8.71 mV at ff_hot in the CI run on commit f736a45, after three recorded attempts). doc/crossings.md was not regenerated (W8).
   * - W6
     - The benches' optran starts were not in the halving record, and ac and noise accepted y within 0.25 V of vcm.
     - low
     - tools/halving.py doubles each optran start (bench includes written out); the ac and noise start checks are 50 mV.
     - ``make halving`` on commit f736a45 (doc/tolerance_halving.md): every doubled start holds. Two other items stand in the pending row tolerance (cal's step limit against the 1 mV stretch row, rect's halved abstol not finished in 30 minutes).
   * - W7
     - cal_vcm_late did not hold its own premise.
     - low
     - Project rows reset_after_vcm and reset_after_bias (at least 0 s).
     - The two rows in CI. Closed.
   * - W8
     - Halving, crossings and model records made on older circuits.
     - low
     - Rerun on the final circuits.
     - The halving record names commit f736a45 and the model record commit f4e2b03 (the same filter). The crossings were not rerun, because the rerun was stopped for time (pending row crossings). Open.
   * - W9
     - attenuation_50hz not held in the analog configuration.
     - low
     - The locked copy of signoff/biquad.limits.toml holds it.
     - signoff/biquad.toml in CI (72.4 to 72.7 dB). Closed.
   * - W10
     - comparator_threshold judged only the mean of the two thresholds.
     - low
     - Rows comparator_threshold_up, _down (at most 0.5 mV) and _split (at most 0.4 mV), measured by benches/comparator_measure.inc with its own tests (tests/test_comparator_measure.py).
     - comparator bench at three corners in CI. Closed.
   * - W11
     - buffer_ac's next stage followed the capacitance corner (4.45 pF at ff_hot).
     - low
     - An off-chip 5 pF on both the loop and the step output.
     - buffer_phase_margin in CI (67.0 to 69.4 deg). Closed.
   * - W12
     - The power-up rule named vcm and not iref.
     - low
     - The datasheet requires iref settled before rst_n; cal_vcm_late takes iref_start.
     - Late-iref runs in the datasheet (commit d4428fb, tt, nominal and seed 3): iref 4 s after rst_n leaves every code unchanged, 5 s costs two codes. Closed.
   * - W13
     - vcm's pin properties were missing.
     - low
     - The datasheet gives vcm's current (17.0 to 17.7 nA, dac bench), the 5.6 kOhm allowed for 0.1 mV and that vcm must not rise before vdd.
     - doc/datasheet.md. Closed.
   * - W14
     - rect stood in an ideal 2 MOhm for the trim load.
     - low
     - The kit's res_xhigh_po body as in trim_dac; optran is given again after each reset, because the fallback's Newton and gmin steps overflow that model at ss_cold.
     - rect at three corners in CI. Closed.
   * - M1
     - reset_after_bias failed at ff_hot: the comparator's kick at each strobe moves ib_buf by 1.0 to 1.4 mV after the release, which counted as the bias not yet settled.
     - high
     - The bias is read for settling only up to the first strobe; tests for a kick after it and for a bias still settling after the release.
     - tests/test_figures.py; reset_after_bias at three corners in CI. Closed.
   * - M2
     - comparator_threshold and _down read "not measured" at tt and ff_hot, because figures under about 1/32 of the limit look to signoff like a missing unit prefix.
     - high
     - as_printed for the comparator's magnitudes, cal's and cal_vcm_late's offset_after_mv and track's error_mv, whose answers can be a few microvolts (M3). No limit moves.
     - comparator bench at three corners; cal, cal_vcm_late and track in CI. Closed.
   * - M3
     - The same for offset_after_cal_vcm_late at ff_hot on the redrawn core, and in waiting for any nominal residual under 0.09 mV.
     - high
     - As M2.
     - As M2. Closed.
   * - M4
     - benches/dac.sp instantiated bias without the two new outputs, so dac_dnl could not run.
     - high
     - ib_gm3b and ib_gm4b tied to the bench's load as the other unused outputs are.
     - dac at three corners (DNL 0.007 to 0.064 LSB, a run outside CI on the tree of commit a298947, and CI). Closed.
   * - M5
     - Gm1's systematic offset at ff_hot read 2.92 mV at the shared reltol 1e-4 against 3 mV, and 2.78 mV at reltol 1e-5.
     - medium
     - None in the cell. The shared setting reads 0.14 mV above the tight figure, so the row errs on the safe side. The bench at its own reltol 1e-5 and abstol 1e-16 (2.78 mV, 4.2 CPU minutes at ff_hot) was tried and not kept, because it added 8 CPU minutes to CI, which the whole-circuit runs of the doubled Gm3 and Gm4 had already brought near its budget.
     - transconductor_systematic_offset in CI (2.92 mV at ff_hot). Open, accepted.
   * - M6
     - The 64/16 pair drives dp and dn 0.69 to 0.78 V above vdd for about 200 ns at every strobe, forward-biasing the precharge drains.
     - low
     - Accepted: about 1 pC, seven strobes a power-on. A later precharge release held the nodes within 16 mV but raised the sigma to 0.25 to 0.29 mV, because the pair then integrates at full tail current (six attempts, doc/design_notes.md). The bench prints dp_overshoot_mv.
     - comparator bench (dp_overshoot_mv, no row). Open, accepted.
   * - M7
     - The datasheet said every testbench takes the electrode's return at the vcm pin; cal and track take it at the ideal source, 0.17 mV from vcm.
     - low
     - The datasheet states where the benches take the return and that the offset rows read vout against ve.
     - doc/datasheet.md. Closed.
   * - M8
     - The Miller faults' recorded margins came from the buffer bench before its 5 pF load.
     - low
     - Renewed from the CI run.
     - [[fault]] miller_side_half in CI; miller_capacitor_half a listed miss (46.7, 49.2 and 43.2 deg with miller_side_half, 58.2, 60.1 and 55.6 deg with miller_capacitor_half, CI run on commit f736a45).
   * - M9
     - The pending noise row contradicted the redrawn core's figures.
     - low
     - Removed once the extracted runs met the row.
     - signoff/pending. Closed.
   * - M10
     - The datasheet did not say the held code ignores later supply or temperature changes, and gave an old tt strobe kick on vout as a bound.
     - low
     - Both stated with named runs, kicks at three corners.
     - doc/datasheet.md, comparator bench. Closed.

Crossings
---------

Each block's shortest bench was run once, nominal and on the schematic, at the crossings of the specification's ranges with ``make crossings`` (the printed figures are in doc/crossings.md). ss_cold is ss at 1.62 V and 0 C with high passives. ff at 1.62 V and 60 C takes low passives, and ff and ss devices at 1.8 V and 27 C take high and low passives against them. No block stopped working at a crossing. The one row missed there is the project's transconductor_gain, already missed at ff_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff, 1.62 V, 60 C
     - ff, high passives
     - ss, low passives
   * - offset after calibration, nominal (mV)
     - 0.18
     - 0.21
     - 0.04
     - 0.02
   * - pulse rejection, rect (mV, at most 2)
     - 1.73
     - 1.21
     - 1.51
     - 1.67
   * - corner frequency (Hz)
     - 0.82
     - 0.76
     - 0.62
     - 0.92
   * - attenuation at 50 Hz (dB)
     - 72.2
     - 70.9
     - 74.2
     - 70.6
   * - DC gain, least and greatest segment (dB)
     - -0.05, -0.00
     - -0.14, -0.06
     - -0.06, -0.01
     - -0.06, -0.01
   * - model against transistors, f3db (%)
     - 4.6
     - 5.9
     - 4.9
     - 6.5
   * - least open-loop gain of the four cells
     - 642
     - 179 (missed, at least 300)
     - 466
     - 552
   * - buffer phase margin (deg)
     - 67.1
     - 67.0
     - 67.7
     - 66.6
   * - replica loop margin, lesser (deg)
     - 87.9
     - 90.3
     - 88.1
     - 87.9
   * - bias output error, worst (%)
     - 0.8
     - 2.8
     - 2.4
     - 1.7
   * - comparator threshold (mV)
     - 0.14
     - 0.32
     - 0.01
     - 0.09
   * - DAC step (mV), worst DNL (LSB)
     - 0.614, 0.05
     - 0.464, 0.08
     - 0.623, 0.07
     - 0.457, 0.06
   * - filter start, y after 4 s (mV)
     - 0.003
     - 0.012
     - 0.108
     - 0.043

CPU time of CI
--------------

The latest clean-clone run of .ci/run, on commit f736a45 (Gm1's doubled follower sinks, Gm3 and Gm4 as two rct cells each, the comparator's 64/16 pair, the redrawn core, the rect deck at its own tolerance), took 24 min 36 s of wall time and 129.4 CPU minutes on 8 cores with nothing else running (user 7678 s and system 84 s, /usr/bin/time over .ci/run with an empty HOME), with pytest 186 passed, SIGNOFF OPEN on residual_monitor and SIGNOFF PASS on biquad. The calibration runs now take about 1.9 CPU minutes each at tt, against 35 to 48 s before the doubled Gm3 and Gm4, and the 27 of them are the largest share. The run before it, on commit 282878d, failed: the filter start bench at ss_cold had not finished after its 20 minutes (doc/design_notes.md, filter start behind the comparator's 1 MOhm branches), and that run took 42 min 30 s and 165.8 CPU minutes while the halving record ran beside it. On a 2-core machine 129 CPU minutes come to roughly 65 to 75 minutes of wall time, inside CI's 120, and the longest single run (rct_offset at ff_hot, about 6 CPU minutes) stays inside its 30-minute limit.

The latest clean-clone run of .ci/run, on commit 2b8da9a (the compacted core, the chains of four in rct_matched with their drawn areas, the block benches under rows and the cal_vcm_late bench), took 18 min 19 s of wall time and 77.0 CPU minutes on 8 cores while a reviewer's simulations ran beside it, with pytest 171 passed, SIGNOFF OPEN on residual_monitor and SIGNOFF PASS on biquad. The run before it, on commit 023cae5, took 17 min 16 s and 72.8 CPU minutes. A run on commit 06310bc, which changes only documents and pending reasons after 2b8da9a, printed the same figures in 15 min 42 s and 72.7 CPU minutes. The rct_offset bench, new in CI, took 3 to 4 minutes a corner in runs outside CI. The clean-clone run of .ci/run on commit 2557e58, with an empty HOME and the drawn core in both configurations, took 9 min 16 s of wall time on 8 cores and 49.6 CPU minutes (user and system time of .ci/run and its children, /usr/bin/time), ending SIGNOFF OPEN on residual_monitor and SIGNOFF PASS on biquad with pytest 153 passed. A second clean-clone run on commit 5589a7a (the same circuits and geometry, two more tests) gave the same figures and took 12 min 25 s and 65.4 CPU minutes. A third, on commit 11a3c88 (the halving tool changed), gave the same figures again in 13 min 13 s and 57.7 CPU minutes, with pytest 159 passed. Its calibration runs took 35 to 48 s of ngspice analysis time each (18.9 minutes over 27 runs), and a run of signoff/biquad.toml with its layout fault outside CI took 5.9 CPU minutes. The table below comes from two earlier clean-clone runs on the schematic core, on commit cc799f6 (149.9 CPU minutes) and commit a3e10c8 (126.5 CPU minutes), whose calibration runs took 1.8 to 2.9 CPU minutes each. The circuits and settings of those runs differ from the present ones only by the drawn core, so most of the threefold difference lies between the machines, or the load on them, of those sessions and of this one. Cutting the DC gain bench's power-up start from 2 s to 1 s saved nothing and moved its figures, so it was not taken. The run logs give ngspice's own analysis time for the transient benches only, so the other figures come from single runs of ``signoff sim`` with /usr/bin/time on the earlier machine.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - CPU minutes
     - source
   * - cal
     - 27
     - 67.6
     - ngspice analysis time summed over the CI run's logs
   * - track
     - 3
     - 9.7
     - the same
   * - cal_vcm_late
     - 3
     - 2.2
     - ngspice analysis time of a ``signoff sim`` run on commit 24948d9 (41 to 49 s a run)
   * - dc
     - 24
     - 17.4 (a 1 s start instead of 2 s cost the same 17.6 and moved the DC gain figures by up to 0.5 dB)
     - signoff sim, three corners and 24 seeds
   * - rect
     - 3
     - about 6
     - signoff sim, three corners
   * - model
     - 3
     - about 3 to 8
     - signoff sim, one corner at a time
   * - ac, noise
     - 3 each
     - about 2 each
     - signoff sim at tt
   * - comparator, dac
     - 3 each
     - about 4 each
     - signoff sim
   * - start, buffer_ac, bias_loop, bias
     - 3 each
     - about 3, 2, 1.5 and 0.3
     - signoff sim
   * - flow, ctrl, pytest, installs
     - 1
     - the rest
     - not measured apart
