# Design notes

Each entry is a failure met while designing, with its cause and its fix.

## Controller

**Recovery violation on the reset release.** The first flow run showed -0.17 ns of recovery slack from rst_n to the falling-edge strobe register at the fast corner. The power-on reset is released at any time relative to the 1 Hz clock, so no input delay can be promised. A two-stage synchroniser now releases the internal reset, and rst_n is a false path in the flow constraints. The sequence therefore starts two clock edges after rst_n rises (26 edges from release to done instead of 24).

**Unknown strobe in reset.** In Icarus, cmp_clk was unknown at the first clock edge of a reset that was low from time zero, because the falling-edge strobe register had seen neither a reset edge nor a clock edge. cmp_clk is now gated by the synchronised reset.

**No outputs before the first event.** Under d_cosim the controller evaluates only on an input event, so with rst_n low from time zero its outputs stay undriven until the first clock edge. The whole-circuit benches start the clock 1 ms after the supply ramp so that init and cal are asserted within the first millisecond.

## Transmission gate

**On-resistance at the slow corner.** With standard-threshold devices of W = 1 um and L = 0.5 um, the switch measured 23 kOhm at tt but 1 MOhm at ss, 1.62 V, 0 C with both terminals at 0.9 V, since neither device has much gate drive at mid-rail. Low-threshold devices bring it to 24 kOhm at that corner. Their off leakage is 43 fA at ff, 60 C, which on x or y is about 0.2 mV of offset and is trimmed.

## Trim DAC

**Differential non-linearity at the major carry.** Units of W = 1.5 um, L = 8 um gave -0.85 LSB at the major carry for one mismatch seed, because the unit mismatch in weak inversion came out near 5%. Units of W = 3 um, L = 16 um (four times the area) bring the worst of six seeds to 0.40 LSB.

**Bench reference current.** An 8 nA source with 1 GOhm in parallel from vdd delivered 9.46 nA into the DAC, because 1.46 nA flowed through the parallel resistor, and the step read 0.59 mV. The bench source is set to 8 nA less the resistor's current at the pin voltage.

**Model bins of wide devices.** A bit drawn as one wider device does not carry the current of the same number of separate units: a 6 um device carried 15% more than two 3 um devices, and w = 192 um in 64 fingers 11% more than 64 separate 3 um units. The diode, the copy and every bit are therefore drawn with one unit finger (7.5 um by 8.5 um) and as many fingers as units, so that all of them sit in one bin and share the unit's geometry, and the DAC went from 291 devices to 63. Single units remain only in the constant sink and the series half unit, whose half width would fall in another bin.

**False operating point of the load resistor.** With mismatch at ff_hot, five of eight power-up starts of the DC gain bench ended with the load chain at about 420 V a segment and vcm at -0.88 V. The kit's res_xhigh_po body carries a voltage coefficient that turns its resistance negative beyond about 470 V across one 68 um segment, and the three nodes inside the four-segment chain were free to run there. The load is now one 271 um body with no node inside, and all eight ff_hot seeds of the DC gain bench hold the working point.

**Time step too small at the carry.** Behavioural code sources that switched in zero time stopped the transient at the 63 to 64 step. The step is now driven by pulse sources with 1 us edges, and the behavioural sources serve only the DC sweep.

## Reverse cascode transconductor

**Early voltage of the input stack.** A V_E of about 1 V on M15 was not reached on nfet_01v8. Measured with the stack top at 1.0 V, V_E is about 1.5 V at L = 0.15 um, 2 V at 0.18 um, 4 V at 0.25 um and 10 V at 0.5 um, and native devices were no better. M15 stays at the shortest length, and the stack runs at about 390 pA for 222 pA/V with a mirror ratio of one.

**Model bin limit.** M15 at W = 2000 um in one instance found no model bin, because the kit's bins stop at W = 1000 um. It is drawn as two instances.

**Output headroom of the PMOS mirror.** A mirror of stacked PMOS diodes needed a source-gate drop of about 1.4 V and left the output no room at 1.62 V. The mirror now uses low-voltage cascodes biased from vcasp.

**Open-loop gain at ff_hot.** The first output cascodes (M36 at L = 2 um, M37 and M38 at L = 4 um) gave an open-loop gain of 289 at ff, 60 C. Lengthening them to 4 um and 8 um gave 375.

**Untrimmed offset over seeds.** The first cut's cells left about 20 mV rms of untrimmed offset at the output (cal bench, eight seeds a corner, -34.8 to +20.0 mV), and ff_hot seed 3 ended at code 0 with 3.52 mV left. The contribution deck (benches/rct_offset.sp, 1 mV on each matched device's threshold in turn, with the kit's sigma) gave 11.4 mV a cell and 16.1 mV at the output at tt. M15 (four 1000/0.15 instances) carried half the variance, the M27/M28 mirror and M26 about a quarter each. Only area at the same current helps, because M15 must stay at l = 0.15 um for its Early voltage. Gm1 and Gm2 are now a cell of their own, rct_matched, and Gm3 and Gm4 stay rct, since they move x alone.

| device of rct_matched | w/l (um) | threshold sigma (mV) | dVos/dVt | share of the offset (mV) |
|---|---|---|---|---|
| M15, each side | 12000/0.15 | 0.108 | 21.8 | 2.36, 2.35 |
| M27, M28 | 1200/20 | 0.038 | 51.8 | 1.96 each |
| M26, upper and lower, each side | 300/20 | 0.042 | 24.6, 21.3 | 1.02, 0.89 |
| followers | 100/0.9 | 0.85 | 1.0 | 0.85, 0.84 |
| M16, upper and lower, each side | 300/20 | 0.042 | 10.1, 8.8 | 0.42, 0.37 |
| sinks, M36, M37, M38 | | | | below 0.21 each |

The table gives 4.96 mV a cell and 7.02 mV at the output at tt (rct_offset bench, nominal, schematic cell, commit 938ef5d with the +/-5 mV steps). At ss_cold the output reads 6.98 mV and at ff_hot 8.94 mV, where M15's share grows to 2.99 mV and M27's and M28's to 2.81 mV, so ff_hot misses the 8 mV budget (signoff/pending). The cal bench over eight seeds a corner gave 4.7 (tt), 4.6 (ss_cold) and 5.9 mV (ff_hot) of untrimmed sigma on the schematic core, with final codes from 54 to 94.

**Headroom of the first resized cell.** A wide M15 at the same 330 pA sits so deep in weak inversion that its gate-source voltage is near zero, so vcasn1 fell to about 0.17 V and M36 (800/4, on the same gate line) left M26's drain at 70 mV. Gm came out 16% low, A near 100 and the systematic offset -3 mV a cell. M16 and M26 are now series pairs of 300/20, which lifts sp to 0.188 V, and M36 is 4000/0.5, which puts np within 11 mV of sp. M16 and M26 later became chains of four 150/20 (below, under offset and gain at ff_hot). An M36 equal to M15 gave A = 43, because at l = 0.15 um the drain voltage moves its threshold and splits np from nr by 13 mV.

**Shared replica.** Gm2 on the small cell's vcasn would draw about six times its current with the wide M15, and a small cell with the same wide M15 and a single 150/20 mirror ran 4% less current than the series pair on the same replica (a series pair in weak inversion is not one device of twice the length). Gm1 and Gm2 therefore share vcasn1, whose replica is a quarter of rct_matched with the same series chains (pairs at first, chains of four since the ff_hot offset work). ib_gm2 was raised from 1 nA to 10 nA, because Gm2's followers at 2 nA would sit about 78 mV away from the replica's level shift, about 0.45 dB of DC gain.

**Pulse rejection of the wide cell.** Gm1's M15 has 2.9 pF of gate-drain overlap into vcasn1, and the first run read 1.95 mV at ss_cold against 2 mV. With Gm2 on vcasn1 in the rect bench as in the biquad and each run started from a power-up, it reads 1.58 (tt), 1.73 (ss_cold) and 1.03 mV (ff_hot). Three times the decoupling on vcasn1 (36 MIM units) moved tt by 0.01 mV and slowed vcasn1's start past 250 ms at ss_cold, so it stays at 12 units. A doubled follower current moved ss_cold from 1.95 to 1.66 mV in one run, at 40 nA of supply a cell, and was not taken then. It was taken once the row was read at a tight tolerance (below).

**Open-loop gain at ff_hot.** rct_matched reads A = 180 at ff_hot (model bench block runs), against 532 at tt and 678 at ss_cold. The rct bench with the output swept by +/-0.1 V and each device's current read (schematic, nominal) splits the output conductance. At tt the NMOS side carries 280 fS and the PMOS side 17 fS. At ff_hot the NMOS side carries 722 fS, of which 454 fS is M26 seen through M36 and about 270 fS leaves M36's own drain, and the PMOS side 207 fS. nr moves 6.7 mV per volt of out at both corners, so M36 cascodes as well as at tt, but M26 itself is 68 pS at ff_hot against 44 pS at tt, because vcasn1 sits at 77 mV and holds nr at 0.133 V, where the upper device of the series pair is barely saturated. Three sizes of M36 were run at ff_hot: 2000/0.5 gave 195, 4000/1 gave 242 (nr moves 4.7 mV per volt) and 2000/2 gave 134, because the narrower, longer device needs more gate drive and pulls nr lower still. None reaches 300, since the limit is set by where vcasn1 puts nr, and raising vcasn1 moves the stack current that sets Gm1 and Gm2 and their offset, which is a redesign of the replica and the cell. M36 stays at 4000/0.5 as drawn. The DC gain rows, which this project row protects, hold at ff_hot (-0.16 dB worst over eight seeds). The row stays open with its best figure.

**Block figures below the solver's resolution.** At the shared tolerances an operating point resolves the held output's current to about 7 fA. The offset contribution deck stepped each threshold and the input by 1 mV, about 185 fA at Gm1's 185 pA/V, so every sensitivity came out in steps of 4% and Gm read 184.74 pA/V at all three corners (against 190 and 158 pA/V from the sweep at tt and ff_hot). The steps are now +/-5 mV with a central difference, which cancels the curvature, and Gm agrees with the sweep within 2%. The rct bench's output resistance came from a +/-0.1 V dc sweep of the held output, in which the current moved by less than the sweep resolves at ss_cold (division by zero), and the held source's own ac current is resolved only to about 1.4e-14 S as well. It is now read at 0.1 mHz as the division between a 10 GOhm hold resistor and the output, and gives 2.88, 3.08 and 1.15 TOhm, an open-loop gain of 544, 657 and 179 at tt, ss_cold and ff_hot, close to the model bench's 531, 646 and 180 (runs outside CI on commit 938ef5d). The model bench reads its output conductance from the held source's ac current and keeps that 4% step at tt.

**Open-loop gain of rct at ff_hot.** Once the chains of four lifted rct_matched to 474, the least open-loop gain at ff_hot became rct's (Gm3 and Gm4, 286.8 in the CI run on commit 2b8da9a). Three changes of its output branch were run with the model bench at ff_hot on the schematic cells (outside CI, on commit 2b8da9a with cells/rct.sp edited in a copy): M36 at 800/8 instead of 800/4 gave 242.7, M37 and M38 at 80/16 instead of 80/8 gave 284.7, and both gave 241.2. A longer M36 needs more gate drive from the same vcasn and pulls nr lower, so the single 75/20 M26 leaves saturation further, as in rct_matched before its chains. The same cure for rct was the fourth attempt: M16 and M26 each became four 20/20 in series, and the vcasn replica's xr16 and xr26 four 5/20, a quarter of the width (below, under Filter noise, where the chain also lowers the noise). vcasn rises from 0.316 to 0.435 V at tt and from 0.161 to 0.288 V at ff_hot (0.586 V at ss_cold, bias bench), sp, np and nr follow it, and the model bench on the schematic cells (outside CI, with Gm3 and Gm4 as two cells each) reads 947 and 946 for Gm3 and Gm4 at ff_hot, 1212 and 1210 at tt and 1118 and 1126 at ss_cold. The least gain of the four is then Gm1's, 453.8 at ff_hot, 941 at tt and 981 at ss_cold, and the row is met.

**Newton with two wide cells.** With two matched cells in one deck Newton's method failed or landed on false points with the bias collapsed. The block benches that hold them start from a short power-up transient (optran), and the model bench and the replica loop bench give every node 1 POhm to ground (1 fA at 1 V against 330 pA stacks), which clears the singular matrices that stopped them at ff_hot and ss_cold.

**Offset and gain at ff_hot.** On commit 4a817a7 the cell missed three rows at ff_hot alone: the output offset sigma (8.94 mV against 8), the systematic offset (5.96 mV against 3) and the open-loop gain (179.7 against 300). Operating points of the rct bench's circuit at ff_hot (runs outside CI on copies of the deck) show two causes beside the low vcasn1. First, the PMOS mirror carries 418 pA while M26 carries 322 pA, because the junctions of the 4000 um wide M36 on np and pgate leak about 96 pA at 60 C, and M27's and M28's offset per millivolt of threshold grows with that current (74 against 52 at tt). Second, M15's share is its own gm/gds over the follower's gain, and at ff_hot the follower holds tp at 1.08 V, where M15's drain-induced barrier lowering is weaker. A lone 12000/0.15 device at ff_hot gives a gm/gds of 18.2 at 0.59 V from drain to source and 24.5 at 0.97 V. M15 also carries 457 pA, of which 137 pA leaks from sp through the junctions there, mostly M15's own source, which lowers Gm.

Three attempts were run on the schematic cell with the block benches (`signoff sim signoff/residual_monitor.toml rct rct_offset --corner ff_hot,tt,ss_cold`), each on commit 4a817a7 with the cell, the replica and the two decks edited. Gm, the systematic offset, the open-loop gain (read through the 10 GOhm division) and the stack current come from the rct bench, the sigma from the rct_offset bench. Each entry gives tt, ss_cold and ff_hot.

| attempt | Gm (pA/V) | output offset sigma (mV) | systematic offset (mV) | open-loop gain | stack current (pA) |
|---|---|---|---|---|---|
| none (4a817a7) | 188.9, 213.4, 155.6 | 7.02, 6.98, 8.94 | 1.10, 0.15, 5.96 | 544, 657, 179 | 326.6, 334.2, 320.4 |
| 1: M36 at 2000/1 on vcasn | 189.2, 212.9, 160.2 | 7.13, 6.93, 8.47 | 0.80, 0.13, 2.35 | 771, 795, 467 | 326.7, 334.4, 320.4 |
| 2: M16 and M26 as chains of four 150/20 | 199.9, 224.9, 162.7 | 6.79, 6.71, 8.50 | 0.60, 0.70, 2.47 | 851, 910, 475 | 327.8, 336.4, 315.2 |
| 3: both, with M36 at 1000/1 | 201.2, 223.1, 161.5 | 6.79, 6.73, 8.07 | 0.58, 0.11, 2.40 | 991, 1035, 475 | 327.8, 336.9, 315.2 |

The first row's sigma at tt and ss_cold is the entry above. The bench's supply current, bias included, moved by less than 0.2 nA in every attempt (113.7, 112.1 and 116.0 nA before them, in operating points of the same decks), since no attempt adds a branch.

Attempt 1 puts the gates of M36p and M36r on a port of their own, tied in the biquad to vcasn, which sits 84 to 89 mV above vcasn1 at every corner. M36 is cut to half the width at twice the length, which halves its junctions. np and nr rise by 35 mV at ff_hot, M26 saturates, and the systematic offset and the gain are met at every corner. The sigma falls only to 8.47 mV, because M15's share does not move. It costs a port on rct_matched, a track in the drawn core, and a port that the model bench does not know, and it is not drawn.

Attempt 2 draws M16 and M26 each as four 150/20 devices in series, the same 12000 um2, and the vcasn1 replica's pairs as chains of four 37.5/20. The chain needs about 50 mV more gate voltage, so sp rises to 0.24 V at tt and 0.17 V at ff_hot, and vcasn1, np and nr follow it (nr 0.18 V at ff_hot against 0.13 V). M15 sees more source voltage and less drain voltage, so its gm/gds falls and Gm rises by 4.6 to 5.8%, inside the 10% that the filter's corner allows. The systematic offset and the gain are met at every corner, with no new port. This attempt is drawn: each chain device is two 75/20 units, the upper two of each chain in rows one and four of the mirror array and the lower two in rows two and three, and rct_matched widens by 5.2 um for the links of the twelve nets inside the chains. The core measures 0.735 mm2, and a run of signoff/biquad.toml outside CI passes DRC in Magic and the KLayout deck, LVS (104 devices after the merge), and corner_frequency with 0.816, 0.814 and 0.706 Hz at tt, ss_cold and ff_hot. The model bench with this core extracted (`signoff sim signoff/residual_monitor.toml model --corner ff_hot,tt,ss_cold`, outside CI) reads 941, 923 and 474 for Gm1, so the least gain of the four transconductors is now rct's, 587, 642 and 287 (Gm3 and Gm4). Further runs outside CI with `signoff sim` on the same netlists read 76.1, 76.0 and 75.8 dB at 50 Hz (ac, core extracted), 0.003, 0.009 and 0.004 mV after 4 s (start), 1.70, 1.54 and 1.34 mV of pulse rejection (rect, Gm1 on its schematic cell) and at least 87.5 deg of replica loop margin (bias_loop). The calibration bench at ff_hot over its eight seeds (core extracted) leaves at most 1.19 mV after the search, with -14.4 to +18.2 mV before the trim (sigma 9.2 mV, against 11.0 mV in the CI run of commit 2557e58) and final codes 32 to 103, and its nominal run reads 0.87 mV before the trim, against 6.01 mV before the chains. The DC gain bench at ff_hot over the same seeds reads -0.14 to +0.06 dB. The calibration and DC gain benches at tt and ss_cold, the tracking and noise benches were not rerun. The change is kept in commit d211594.

Attempt 3 adds attempt 1 to attempt 2 with M36 at 1000/1, a quarter of its junctions, which cuts the mirror's leakage current further. In its operating point at ff_hot np and nr sit at 0.15 V, the mirror carries 342 pA against M26's 315 pA, and M27's and M28's share falls from 2.65 to 2.25 mV. The sigma reads 8.07 mV, the best of the three and still 0.07 mV over the budget, with the systematic offset and the gain met at every corner. It carries the port of attempt 1 and is not drawn.

In every attempt M15's share stays between 2.85 and 2.95 mV a side at ff_hot, so what remains lies in M15's drain voltage (the followers' level shift) or in more area for M27 and M28. Neither has been tried.

**Pulse rejection at a tight tolerance.** At reltol 1e-5 and abstol 1e-16 the rect bench read 1.86 mV at tt and 1.91 mV at ss_cold against 2 mV, where CI read 1.71 and 1.57. A 40 ms record at tt with tp, sp and vcasn1 saved (schematic cell, commit d4428fb, a copy of the rect deck outside CI) shows where the mean shift comes from. On the 0.4 V step from the positive to the negative phase the follower cuts off, and tp falls only at its sink's 20 nA over about 5.9 pF (3.4 mV/us), most of it M15's drain junction and gate-drain overlap. tp therefore lags ve for about 100 us of the 200 us phase, and its mean over a period sits 0.78 mV above its quiet level, about 0.9 mV at the input through the follower's gain of 0.86. M15 alone, with sp and vcasn1 held and its drain swept by the same 171 mV each way, gives about 0.4 mV of static curvature, and vcasn1 moves by 6 mV each way with the pulses.

The attempts ran first on a shortened copy of the deck (records of 100 ms read over 60 to 100 ms, tt, reltol 1e-5, abstol 1e-16, the ideal 2 MOhm trim load). Its quiet and stepped runs started through Newton's fallback, so its figures compare with each other and not with the bench.

| attempt | shift (mV) | Gm (pA/V) | tp at rest (V) |
|---|---|---|---|
| as drawn | 1.925 | 202.0 | 1.009 |
| 1: four sink units on each follower, replica sink 10 nA | 1.527 | 202.4 | 0.992 |
| 2: attempt 1 with the followers at 200/0.9 and the replica follower at 50/0.9 | 1.392 | 196.3 | 1.010 |

A third run, with vcasn1 reaching both cells through an ideal 100 kOhm and 1 uF filter so that the pulses could not move it, was stopped after 11 minutes with no figure. On earlier versions of the bench below (two-period records after a 0.5 s or 1 s start) attempt 2 read 1.490, 1.474 and 1.234 mV at tt, ss_cold and ff_hot, but it raised the held current of the rct bench at ff_hot from 0.194 to 0.244 pA, a systematic offset of 3.01 mV against 3 (2.40 mV as drawn). Attempt 1 alone gives 2.69 mV there and is taken. The cause of the extra held current was not isolated. At the shared reltol of 1e-4 the operating point resolves 316 pA stacks to about 30 fA, so part of the 50 fA may be the solver's, but a check at reltol 1e-6 stopped with its time step too small and one at 1e-5 was stopped unfinished. Each follower now runs at four times ib, and the vcasn1 replica's follower sink is five parallel units at 10 nA, so its level shift still matches the cells'. Gm1 and Gm2 draw 80 nA more and the replica 5 nA more. The rect bench's own supply current rose from 158 to 249 nA at tt, and the track bench with the schematic core reads 0.427 uA against the 0.5 uA row (0.336 uA with the drawn core before the change), with a tracking error of 1.11 mV.

With attempt 1 the rct bench reads a systematic offset of 0.68, 0.78 and 2.69 mV, an open-loop gain of 911, 899 and 464 and a Gm of 201.0, 222.5 and 163.1 pA/V at tt, ss_cold and ff_hot (2.40 mV and 469 at ff_hot as drawn). The rct_offset bench reads 6.62, 6.64 and 8.67 mV at tt, ss_cold and ff_hot, against 6.84, 6.71 and 8.49 mV as drawn and 8.43 mV at ff_hot with attempt 2, whose wider followers cut their own share from 0.88 to 0.60 mV. The eight sink units of a cell add 0.31 mV in quadrature, and M15's and M27's shares rose by about 2%. A third attempt, the followers at 100/1.8 for half their share and a lower tp, found no model bin for the replica's 25/1.8 native follower and gave no figure. These are runs of `signoff sim` outside CI on copies of the project (the rct and rct_offset benches at ff_hot for both attempts, both at tt and ss_cold for attempt 1). The model bench was not run, since its Gm1 comes from the extracted core, which does not have the change.

The bench changed with the cell. Its trim load is the kit's res_xhigh_po body of trim_dac. It sets its own reltol of 1e-5 and abstol of 1e-16, and reads two periods (20 to 60 ms) of the pulsed run and 2 to 10 ms of the quiet and stepped runs, each after a 1 s power-up. The table gives attempt 1 on the schematic cell (the cells and bench of commit b4fce92), the bench through `signoff sim` and the reference on a copy of the same deck outside CI with the earlier measurement (300 ms records read over 100 to 300 ms after a 0.5 s power-up) at reltol 1e-5 and abstol 1e-16.

| corner | bench (mV) | CPU min | reference (mV) | CPU min |
|---|---|---|---|---|
| tt | 1.504 | 2.7 | 1.463 | 5.3 |
| ss_cold | 1.554 | 2.7 | 1.522 | 5.6 |
| ff_hot | 1.289 | 2.6 | 1.224 | 6.5 |

The bench reads 0.03 to 0.07 mV above the reference at every corner. Read period by period, the reference's shift varies by about 0.02 mV at tt and ss_cold and by 0.06 mV at ff_hot, where its quiet run drifts by 20 fA over 300 ms without pulses. In the reference run of attempt 2 at ff_hot the quiet current stepped by 20 fA at the breakpoint of the zero-amplitude sources at 159 ms and stayed there, which put that reference at 1.061 mV against 1.19 to 1.25 mV in its first eight periods. At this tolerance the solver therefore leaves about 0.05 mV of uncertainty in either reading, and up to 0.09 mV at ss_cold (below, start of the rectification bench). At tt the bench with its reltol halved to 5e-6 read 1.494 mV (3.3 CPU minutes) and with its abstol halved to 5e-17 1.509 mV (5.7 CPU minutes), against 1.504 mV, on copies of the deck outside CI.

## Bias

**Fatal model error at ss.** The pfet_01v8 bin at W = 0.42 um, L = 20 um stops ngspice at the ss corner with a negative Pclm. The vcasp generator uses ten W = 1 um, L = 20 um devices in series instead.

**Series composite ratio.** The 40-unit series composite that loads the replica gave about 1.6 times its ideal 1/N current, so its unit count was set from a run.

**High output currents.** The 1 nA outputs read 30.5% high and the 10 nA outputs 6.8% high at tt. Each 1 nA output was a series pair of units, and the pair carried 0.61 of a unit instead of half, because the upper device's subthreshold slope factor (about 2.2, from the run) is well above its body-effect factor (1.25). The NMOS copies of the reference sat at 0.95 V against the reference diode's 0.40 V, which gave +5.3% through drain-induced barrier lowering. The 1 nA outputs are now two parallel units each on a quarter-unit PMOS reference (0.5 nA a unit), and every NMOS copy has a cascode on vcm that holds its drain within 11 mV of the diode's. Every output is within 3.2% of its target at the three corners (bias bench).

**Replica loop margin.** Broken at the gates of the replica's M15 (xr15 and xr151) with the whole biquad as load, each loop has one dominant pole on its control node and a second near 30 Hz inside the replica, and keeps at least 86.7 deg at every corner (bias_loop bench). No change was needed.

**Singular matrix in the replica loop bench.** With Gm3 and Gm4 at two rct cells each and rct's chains, the bench failed at tt on a singular-matrix warning at Gm1's tr in the operating point of its first AC run, which true gmin stepping then cleared (vcasn 0.43544 V, as in its first operating point). The bench refuses every singular-matrix line, so its operating points now skip Newton's first try from zero and start with gmin stepping (noopiter). It then reads 87.43, 87.4 and 88.12 deg at tt, ss_cold and ff_hot, the last two exactly as before the option, with vcasn at 0.435, 0.586 and 0.288 V (schematic, outside CI on commit 6f75846 with the option added).

## Filter noise

**Input noise above the corner.** The first cut, with C1 and C2 at 27 and 14 MIM units (49.1 and 25.5 pF), read 2.31 (tt), 2.11 (ss_cold) and 3.10 mV (ff_hot) from 0.05 to 5 Hz on the schematic core and 2.46 and 3.39 mV at tt and ff_hot with the core extracted, against the 2 mV stretch row. The noise2 plot of the .noise run, with a summary at every frequency point, splits the figure by device (schematic core, runs outside CI on commit 0ac73ea with a copy of the noise deck that prints that plot). The squares of the groups add up to the total.

| group, input-referred (mV rms) | tt | tt 1/f | ff_hot | ff_hot 1/f |
|---|---|---|---|---|
| Gm3 | 1.609 | 0.252 | 2.165 | 0.312 |
| Gm4 | 1.609 | 0.252 | 2.165 | 0.312 |
| Gm1 mirrors and output cascodes (M26 to M38) | 0.200 | 0.024 | 0.246 | 0.029 |
| Gm1 stacks (M15, M16) | 0.081 | 0.015 | 0.077 | 0.015 |
| Gm1 followers and their sinks | 0.006 | 0.006 | 0.006 | 0.006 |
| Gm2, each group | as Gm1 | | as Gm1 | |
| bias | 0.192 | 0.075 | 0.267 | 0.104 |
| buffer | 0.074 | 0.070 | 0.095 | 0.088 |
| trim DAC transistors | 0.003 | 0.003 | 0.003 | 0.003 |
| total | 2.305 | | 3.096 | |

Gm3 and Gm4 carry 97% of the variance, almost all of it as channel (shot) noise, and 98% of the variance lies above 1 Hz, where the filter no longer passes the input. Their noise is a current into y, which reaches ve through (s C1 + go_x)/(Gm1 Gm3), so its input-referred density rises with frequency and the band's top decade sets the figure. By hand, full shot noise 2 q I0 of one device at I0 = 325 pA (M16's current at tt) gives 0.59 mV over the band through that path, with Gm1 = 190 pA/V, Gm3 = 180 pA/V and C1 = 49.1 pF, while ngspice gives 0.83 mV for each M26 and 1.61 mV for a whole cell, about 7.5 such devices' worth. Gm1's and Gm2's own noise reaches the input flat, sqrt(2 q N I0)/Gm1 (0.12 mV for one device's shot noise by hand, 0.22 mV a cell from ngspice), so their gate areas, follower and mirror ratios and bias move the figure by a few percent at most. The kit's nfet_01v8 and pfet_01v8 use BSIM4's unified flicker model (fnoimod = 1 with kf = 0, NOIA 2.5e42 and 1.5e42, EF 0.84 and 1), so KF and AF play no part. In weak inversion that model puts the flicker corner of rct's 75/20 M26 at 325 pA near 0.1 Hz by hand, consistent with flicker's 2.4% share of Gm3's variance. The kit's res_xhigh_po body has a voltage-dependent value, which ngspice simulates without noise, so the 2 MOhm DAC load shows only its heads (3 nV). By hand its 4kTR is 0.4 uV over the band at vt, which is negligible.

The figure therefore falls with C1/(Gm1 Gm3). Three sizes of C1 and C2 were tried, each with C2 at half of C1 so that Q stays near 0.7, on copies of the cells (noise and ac benches, runs outside CI). Attempts 1 and 2 were run on commit 0ac73ea with the schematic core. Attempt 3 was also drawn, on a copy of the layout of commit 0ac73ea with the array as three rows of six units in a ring of 22 dummies, and run with that core extracted.

| attempt | C1, C2 (units) | noise tt, ss_cold, ff_hot (mV) | f3db tt, ss_cold, ff_hot (Hz) | attenuation at 50 Hz (dB) | result |
|---|---|---|---|---|---|
| 1 | 14, 7 | 1.33, -, 1.79 (schematic) | 1.512, 1.522, 1.401 (schematic) | 61.2, 61.4, 60.0 | met on the schematic, but the first cut's extracted core read 10% above its schematic at ff_hot, which leaves about 1.96 mV |
| 2 | 18, 9 | 1.63, -, 2.19 (schematic) | 1.208, 1.213, - (schematic) | 65.1, 65.4, - | missed at ff_hot |
| 3 | 12, 6 | 1.19, -, 1.59 (schematic); 1.27, 1.14, 1.76 (extracted) | 1.724, 1.739, 1.601 (schematic); 1.588, 1.614, 1.410 (extracted) | 62.5, 62.5, 61.8 (extracted) | met, not taken |

On that copy signoff/biquad.toml passed (DRC, LVS, extraction, corner_frequency and the layout fault), and with the core extracted and without mismatch the rows that C1 and C2 touch read as below (`signoff sim` on copies of signoff/residual_monitor.toml).

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain, least and greatest (dB) | -0.055, -0.007 | -0.048, -0.005 | -0.187, -0.075 |
| tracking error (mV) | 0.98 | 0.94 | 1.13 |
| supply current while tracking (uA) | 0.336 | | |
| offset after calibration (mV), final code | 0.11, 66 | 0.004, 66 | 0.06, 78 |
| offset after calibration over eight seeds, worst (mV) | 0.26 | | |
| offset before trim over eight seeds (mV), sample sigma | -10.7 to +8.1, 6.0 | | |
| filter start, y after 4 s (mV) | 0.002 | 0.013 | 0.0008 |
| model against transistors, f3db (%) | 9.5 | 8.7 | 6.8 |

The model's margin became thin. Its f3db sat 9.5% low at tt, and leaving out the 2.08 and 1.23 pF of wiring that it adds on x and y would bring it within 1.4%, so part of that wiring may be counted twice, which weighs more against the smaller capacitors. The cause is not isolated. Gm1, Gm2 and their bias are unchanged, and the model bench's open-loop gain reads as before (530.7, 645.6 and 179.7), so the untrimmed offset spread (rct_offset bench) and pulse rejection (rect bench) were not rerun. The noise that reaches vout from 0.05 to 5 Hz rose from 0.28 to 0.38 mV at tt and from 0.33 to 0.45 mV at ff_hot, since the filter passes a wider band, and the comparator decides on that noise during calibration.

Attempt 3 is not taken. It meets the stretch row by moving the corner of what is specified as a 1 Hz low-pass to 1.6 Hz, it leaves the locked model_agreement row at 9.5% against 10% with the cause of the model's low f3db unknown, and it gives the comparator a third more noise. The route that keeps the corner scales Gm3 and Gm4 by a factor k together with C2, which leaves f0 and Q unchanged and lowers the figure by the square root of k, so ff_hot's 3.39 mV needs k of about 3.5: a stack current of about 1.1 nA a side in each of the two cells and C2 near 88 pF, about 40 more MIM units. A fourth attempt tried it on the schematic core with k = 3 (three rct instances for each of Gm3 and Gm4, their bias at 3 nA from six quarter units each, C2 at 42 units), in a copy of the cells of commit 8fea4dc, before the chains of four in rct_matched (`signoff sim` on a copy of the configuration, noise and ac benches). The input noise fell to 1.37 mV at tt and 1.82 mV at ff_hot, as the square root of k predicts (1.33 and 1.79), while f3db stayed at 0.824 and 0.764 Hz and the 50 Hz attenuation at 71.9 and 70.6 dB. With the core extracted the first cut read 9% above its schematic at ff_hot, which would leave about 1.98 mV, so k = 4 is the least safe choice. It would add six rct cells (about 0.45 mm2 at the present rct's 0.074 mm2) and 42 MIM units to the core, and about 35 nA of supply current by hand, and has not been drawn, so the row stays open with the first cut's figures.

**Noise of rct per pA/V.** The kit's model gives a single long nfet more than the shot noise of its current. A mirror of one diode and one copy carries 2 q I of shot noise per device at the copy's drain in weak inversion, so 4 q I in all. At 325 pA and tt (.noise at 4 Hz, decks outside CI under build/) a 75/20 nfet mirror gave 4.44 times 2 q I, a 75/4 mirror 5.17, the same mirror with each device as four 75/20 in series 1.97, and rct's 500/12 pfet mirror 2.25. rct's own output current noise (the cell with its bias, inputs and output held at vcm, noise from 3 to 4 Hz, Gm at 3 Hz and the open-loop gain at 1 mHz) then reads as below, in units of 2 q I at 325 pA, with the vcasn replica's M16 and M26 chained in the same way at a quarter of the width (copies of the cells of commit d4428fb, and the chain taken on commit 6f75846).

| M16 and M26 of rct | tt: noise (units), Gm (pA/V), noise per Gm (A2/Hz per A/V) | ff_hot: noise, Gm, noise per Gm | ff_hot open-loop gain |
|---|---|---|---|
| one 75/20 (first cut) | 6.95, 181.4, 3.99e-18 | 6.65, 137.3, 5.04e-18 | 290 |
| four 75/20 in series | 4.77, 194.2, 2.56e-18 | 4.70, 143.9, 3.40e-18 | |
| four 37.5/20 in series | 4.80, 200.5, 2.49e-18 | 4.75, 148.7, 3.33e-18 | |
| four 18.75/20 in series | | 4.80, 152.7, 3.27e-18 | 961 |
| four 20/20 in series (taken) | 4.92, 209.3, 2.45e-18 | 4.76, 151.7, 3.27e-18 | 966 |

The chain lowers the noise per pA/V by a third at both corners. It needs more gate voltage, which lifts sp by about 0.1 V (0.216 to 0.314 V at tt and 0.145 to 0.250 V at ff_hot for the 20/20 chain), so M15 sees more source voltage and Gm rises by 10 to 15%, and M26 is saturated at ff_hot, which is the gain fix that rct_matched took. With the chain, M27 and M28 give 1.09 units each, each M26 chain 1.0, each M15 pair 0.2 and each M16 chain 0.17, 4.95 units in all at tt, so the output branch is now at the shot noise of its four mirror devices. rct's M16 and M26 are chains of four 20/20 (1600 um2 a chain against the first cut's 1500 um2, on the 5 nm grid), and the vcasn replica's xr16 and xr26 chains of four 5/20.

**Capacitors at y and two cells each for Gm3 and Gm4.** With the chains in rct, C1 and C2 were swapped towards y and Gm4, then Gm3, doubled by more rct cells, each on its own 1 nA bias output (ib_gm3b and ib_gm4b, two quarter units each). Runs of `signoff sim` on the schematic core at the configuration's tolerances (reltol 1e-4), outside CI, for attempts 4 and 5 on the cells of commit d4428fb edited in a worktree and for attempt 6 on commit 6f75846 (the first cut's row is a run on d4428fb):

| attempt | Gm3, Gm4 (rct cells) | C1, C2 (units) | noise tt, ss_cold, ff_hot (mV) | f3db tt, ss_cold, ff_hot (Hz) | 50 Hz tt, ff_hot (dB) | DC gain at ss_cold, 8 seeds (dB) | model against transistors tt, ss_cold, ff_hot (%) |
|---|---|---|---|---|---|---|---|
| first cut | 1, 1 | 27, 14 | -, -, 2.99 | | | | 5.96 at ff_hot |
| 4 | 1, 2 | 14, 27 | 1.13, -, 1.63 | 0.792, -, 0.717 | 71.4, 70.7 | | |
| 5 | 1, 2 | 12, 27 | 1.01, -, 1.45 | 0.909, -, 0.816 | 70.2, 69.6 | -0.83 to -0.09 | 9.43, 8.40, 9.36 |
| 6 | 2, 2 | 24, 27 | 1.04, 0.95, 1.49 | 0.988, 0.979, 0.885 | 69.6, 69.0 | -0.09 to +0.05 | 7.24, 6.45, 7.07 |

Attempt 5 met every row it ran, with two thin margins. At DC x moves Gm4/Gm3 times as far from vcm as y, twice here, so with y 200 mV above vcm x sits near 1.3 V, which at ss_cold is 0.3 V below the 1.62 V supply, and the least gain, always in the top 50 mV segment of the sweep, fell to -0.83 dB on one seed (-0.09 to -0.83 dB over the eight, against -0.07 dB in the first cut's CI run). The model also read 9.4% below the transistors at tt and ff_hot, because rct_matched puts 2.2 pF of output capacitance at 1 Hz (2.7 pF at the model's 10 Hz) on each of Gm1 and Gm2, a fifth of C1 at 12 units. Attempt 6 doubles Gm3 as well and C1 with it, to 24 units, which keeps w0, and with Gm3 equal to Gm4 x equals y at DC. Its Q reads 0.710, 0.707 and 0.746 in the model bench at tt, ss_cold and ff_hot (0.669, 0.669 and 0.701 in attempt 5). It is taken. Gm3's current noise doubles, and C1/Gm3 stays, so by hand the noise rises by the square root of 4/3 over attempt 5, while the run read 3% more.

On attempt 6 the other rows that the change reaches read as below (`signoff sim` on the schematic core at the configuration's tolerances, outside CI, commit 6f75846, with the replica loop bench's option of the Bias section). The Gm1 cell and vcasn1 are unchanged.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| open-loop gain, Gm3 and Gm4 (model bench) | 1212, 1210 | 1118, 1126 | 947, 946 |
| least open-loop gain of the four (Gm1) | 941 | 981 | 454 |
| DC gain over eight seeds, least and greatest (dB) | -0.099, +0.063 | -0.089, +0.045 | -0.109, +0.028 |
| filter start, y after 4 s (mV) | 0.0069 | 0.0026 | 0.0002 |
| tracking error (mV) and supply current (uA), nominal | 1.18, 0.349 | | |
| offset after calibration over eight seeds, worst (mV) | 1.15 | 0.90 | 0.98 |
| offset before trim over eight seeds (mV), sample sigma | -6.0 to +6.0, 4.13 | -5.5 to +6.6, 4.08 | -8.2 to +10.1, 5.95 |
| calibration with vcm late, offset after (mV) | 0.17 | | |
| pulse rejection (mV) | 1.66 | 1.52 | 1.44 |
| Gm1 systematic offset (mV) | 0.72 | 0.66 | 2.33 |
| bias output error (%), replica loop margin (deg) | 2.03, 87.43 | 0.83, 87.4 | 3.22, 88.12 |

Every row met that the schematic core can judge, except the 1 mV stretch row of the offset after calibration, which tt seed 5 misses at 1.15 mV (the row is already missed in the CI run of commit 2b8da9a, at 1.28 mV at ff_hot, where the comparator's own sigma of 0.58 mV is the largest term). The untrimmed spread is smaller on the schematic core than the CI run's 7.9, 7.8 and 9.3 mV with the core extracted, so these calibration figures say nothing about the extracted core. The Gm1 cell's offset deck (rct_offset) at ff_hot reads 8.61 mV against 8.49 mV for commit d4428fb in the same setting, with every device's share 1.3% higher because its Gm reads 161.3 against 163.4 pA/V. The bias that Gm1 sees is the same in both (vcasn1 0.14101 V and ib_gm1 10.263 nA, bias bench), and so is the model bench's Gm1 (161.23 pA/V), so the move is not in the cell or its bias. The deck starts every operating point from its own short power-up, and where in that start the move arises was not traced. The supply current compares with 0.336 uA in the CI run of commit 2b8da9a (core extracted). By hand each added rct cell draws about 6.3 nA (1 nA on ib, two followers at 2.3 nA and two mirror branches at 0.33 nA), 12.7 nA for the two.

## Simulator settings

**abstol.** At abstol = 1e-19 ngspice found no operating point once the bias and a transconductor shared a deck, and fell back silently to a transient operating point that left vcasp at 1.79 V and y at 0 V. The same setting made the transient time step collapse (0.6 ms of the rectification bench in five minutes). abstol = 1e-15 converges and runs the rectification bench in 43 s, and 1e-16 against 1e-15 moved Gm, V_E and the stack current by under 0.1%. The project uses 1e-15, 1 fA against a smallest measured difference of about 0.4 pA.

**Start of the rectification bench.** After a 0.5 s power-up the held current at ss_cold still settles from 0.7 pA away with a time constant of about 60 ms, the same in the pulsed, quiet and stepped runs, because each starts from the same power-up. The difference of two runs read over the same window cancels most of it (the 300 ms reference of attempt 1 reads 1.54 mV over 20 to 60 ms and 1.52 mV over 100 to 300 ms). With attempt 2's cell and 60 ms records read over 20 to 60 ms in all three runs, a 1 s start in place of 0.5 s moved ss_cold from 1.524 to 1.475 mV, just over a tenth of the row's margin (0.048 mV). The bench therefore starts from a 1 s power-up, after which the quiet current read over 2 to 10 ms and over 20 to 60 ms agreed within 0.4 fA (35.4 and 35.1 fA), so its quiet and stepped runs are 10 ms long. With attempt 1, doubling the start to 2 s moved ss_cold from 1.554 to 1.464 mV, twice a tenth of the margin (0.045 mV), so the start is not shown to be long enough. The move lies in the quiet run alone, whose current went from 14.1 to 35.0 fA while the pulsed run's moved by 2.4 fA. With the quiet and stepped runs read over the same 20 to 60 ms as the pulsed run, the two starts gave 1.542 and 1.479 mV. In a 60 ms quiet record after the 1 s start the held current stayed at 14.1 fA for 40 ms and then stepped to 21.2 fA at a breakpoint of the zero-amplitude pulse sources, as the reference at ff_hot did, so the rest state of the quiet run appears to be fixed only to about 20 fA (0.09 mV at ss_cold) at this tolerance. The start's own step limit moves the quiet current as much as its length: with 10 ms steps in place of 1 ms, a 2 s start gave 1.552 mV (quiet 14.0 fA, 4.1 CPU minutes) and a 4 s start 1.526 mV (20.8 fA, 7.6 CPU minutes) at ss_cold, on the circuits of commit c0bf917 (quiet and stepped runs over 20 to 60 ms). Over the five starts tried ss_cold reads 1.479 to 1.554 mV with no trend in the length, so the spread is the resolution of the quiet run and not an unsettled start. The bench takes the 2 s start at 10 ms steps, whose doubling moved the figure by 0.026 mV, under a tenth of the margin, at about 4 CPU minutes a corner. ngspice drops the optran setting at a reset and then tries Newton's method and gmin stepping first, which at ss_cold overflowed the res_xhigh_po expressions of the trim load and failed the run, so the deck gives optran again after every reset. The runs are copies of the bench deck outside CI.

**Operating point of the whole filter.** With the filter loop closed, Newton's method, gmin stepping and source stepping all failed or ended on the saturated solution (x and y near 0 V), and a node set taken at tt started Newton with every PMOS mirror starved at ss_cold. A node set of x, y and vout alone held at ff_hot and failed at ss_cold, and a .dc continuation on a bench-only conductance from x and y to vcm held down to 3 nS and failed at 1 nS. ngspice starts the operating point of every analysis afresh, so no continuation carries into .ac or .noise. The AC, noise and DC gain benches now start every analysis from a 2 s power-up transient of the whole circuit from 0 V with init low (optran with no Newton, gmin or source stepping), which is how the circuit itself reaches its working point. Each bench refuses a start with y more than 0.25 V from vcm (50 mV in the AC and noise benches, about five times the untrimmed offset's sigma at the output) and an analysis whose own gain at its lowest frequency is more than 3 dB from 0 dB. At tt, where Newton still converges, the power-up start moved f3db by 0.1% and the DC gain by 0.002 dB.

**DC gain sweep.** Newton failed at every step of the first .dc sweep at ss_cold. A transient staircase of 4 s levels then left the ends of the range creeping by up to 0.5 mV a second, a slow mode of the integrators, so half the seeds failed its settling check. The DC gain now comes from a .dc sweep continued from the power-up start, with 1 POhm on every node. The first point, 50 mV below the range, only starts the continuation, because the power-up transient ends before the filter is at DC. Over 24 seeds the gain lies between -0.16 and +0.05 dB.

**DC gain against the length of the start.** A 1 s power-up start in place of 2 s, tried to save CPU time, moved the DC gain of the continuation over the 24 seeds from -0.16..+0.05 dB to -0.60..+0.42 dB. A unique DC solution would not depend on where Newton starts, so the continuation lands on slightly different points. The bench keeps the 2 s start, whose figures agree with the AC bench's gain at 1 mHz, and the cause is open. With the core extracted the same comparison over the eight tt seeds gave -0.087 to +0.039 dB for the 2 s start and -0.97 to +0.37 dB for a 1 s start, and setting reltol to 1e-6 for the .dc alone left the 1 s figures within 0.02 dB of where they were, so the sweep's own tolerance is not the cause (runs outside CI with copies of the dc deck).

**Where the 1 s start goes wrong.** On tt seed 2 both sweeps were dumped node by node (copies of the dc deck outside CI). With the core extracted (commit 938ef5d) the 1 s start leaves y 98 mV from the 2 s start's value at the start point, 6.8 mV off at the first measured point and 2.8 to 3.1 mV off over the remaining seven, so the first segment reads -0.65 dB. Only x, y and the nodes they drive differ by more than 60 uV, and vt agrees within 7 uV. On the schematic core (commit 4a817a7, +0.376 dB against +0.040 dB) Gm1's output currents agree within 20 fA between the sweeps and Gm2's differ by about 0.5 pA, and the drain currents into x sum to 1.8 pA at every point of the 1 s sweep against 2.3 pA in the 2 s sweep. One of the two sweeps therefore holds x out of balance by about 0.5 pA at points that ngspice accepted as converged. A higher iteration limit (itl2 = 1000, with nobypass) changed nothing, and reltol 1e-7 with vntol 1e-12 and abstol 1e-18 stopped the power-up transient itself. The 2 s start agrees with the ac bench's gain at 1 mHz and stays in the bench.

**Saturated solution at start-up.** From x = y = 0 V with init low the filter returns to its working point within 3 mV after 2 s and 0.03 mV after 4 s at all three corners (start bench), so the saturated solution is a start point of Newton's method and not a state of the circuit.

**Strobe regeneration in the whole-circuit transient.** The calibration run stopped with "time step too small" at the first comparator strobe, the trouble node moving between the set-reset latch, the controller's bridge outputs and the supply source. A comparator alone with a 10 us clock edge reproduced it. A charge tolerance of 1e-21 C was the cause (1e-16 C, 2 uV on 50 pF, passes), together with the 20 ms step limit, which let the solver arrive at a strobe from far away. The whole-circuit benches now use chgtol = 1e-16 and a 1 ms step limit, and the controller's bridge outputs have 10 us edges, because with 1 us edges one run in three still stopped at a strobe. A calibration run at tt then takes 4.0 CPU minutes.

**Cost of the whole-circuit runs.** At reltol 1e-6 and a 1 ms step limit a calibration run took 62,000 time points and 17 to 25 CPU minutes with mismatch, and half of its devices were DAC units. With the DAC at one device a bit, reltol 1e-4, a 5 ms step limit, KLU and a start from the discharged circuit (uic), a calibration run takes 2.2 to 2.9 CPU minutes at the three corners with mismatch and its figures move by far less than a tenth of their margin against the tight run. The track record was cut to 1.4 s of pulses and a 10-period window, for 2.5 to 2.9 CPU minutes a run. The settings come from the halving record (doc/tolerance_halving.md).

**Strobe stop at a long step limit.** ngspice merges breakpoints closer than 5e-5 of the step limit and stops below a step of 1e-11 of it, so at a 20 ms limit the merge distance equals the 1 us edges of the clock and reset sources. The whole-circuit decks keep the limit at 5 ms (250 ns merge distance), and none of about 30 runs at 5 or 10 ms stopped. This explanation comes from the simulator's source and was not confirmed by a 20 ms run.

**Singular operating point at t = 0.** With every source at zero the operating point of the whole circuit is singular at the trim DAC's load and was reached only through gmin stepping, whose iterates pass through the res_xhigh_po expressions. The whole-circuit decks start from the discharged circuit with uic, which gave the same waveform to six digits over the first 4 s.

**Filter state against the step limit.** Halving the calibration deck's step limit from 5 ms to 2.5 ms moved the offset before trim by 0.33 mV and the final code by one, while the 1 ms and 5 ms runs agree within 0.004 mV. Only x and y differ between the runs. The cause inside the simulator is not found, and the move exceeds a tenth of the 1 mV stretch row's margin (recorded in the halving record).

**Coinciding breakpoints.** With the clock's first edge at 1 ms, exactly where the supply ramp ends, the run stopped at that edge. The clock now starts at 2 ms.

**Faults of the halving tool.** Adding the comparator to the halving record showed two faults of tools/halving.py. It read a deck's step limit across a line break ("tran 1u $&stop" followed by a comment), and it judged a figure sitting exactly on its limit (no reset flips against at most 0) as a missed limit. The step limit is now read from its own line, a figure on its limit holds when it does not move, and a deck's own .option tolerance is the one halved, because it wins over the configuration's. Each has a test.

**Filter start behind the comparator's 1 MOhm branches.** The first clean-clone CI run with every change merged (commit 282878d) failed filter_start at ss_cold: ngspice had not finished the 8 s start after 20 minutes. The bench held x and y at 0 V by .ic and took its operating point with the supply up. With the comparator's input branches at 1.0 MOhm that operating point failed Newton, gmin stepping and source stepping at ss_cold, and the transient fallback's start then advanced only a few points a minute. A copy of the deck with the branches at 0.1 MOhm found its point by gmin stepping and ran the first second in 38 CPU seconds, while res_xhigh_po bodies of the same 1 MOhm crawled as res_high_po did, so the value and not the resistor's model sets it. The bench now ramps the supply, vcm, iref, the input and the static controls from 0 V in 1 ms and runs with uic, as the cal bench does, so x and y still start at 0 V. It takes 65 to 71 CPU seconds a corner and reads 0.001, 0.031 and 0.006 mV after 4 s at tt, ss_cold and ff_hot (runs outside CI on commit c48f834 and the CI run on commit f736a45).

## Buffer

**Phase margin with the comparator branch.** The loop-gain bench loaded the buffer with 5 pF alone. With the comparator's input branch on the output as in the analog top (94 kOhm, three 30 um MIM units and the comparator), the phase margin reads 67.0 to 67.2 deg at the three corners instead of 73.8 deg, close to the 68 deg found by hand.

**Half Miller capacitance no longer caught.** With the comparator branches at 1.0 MOhm the buffer with one of its two Miller units left out keeps 58.2, 59.1 and 56.7 deg of phase margin at tt, ss_cold and ff_hot, against 51.1 to 51.8 deg with the 0.1 MOhm branches, so the fault miller_capacitor_half no longer fails the 55 deg row and stands in signoff/pending. Both units drawn at 12 um a side give 46.7, 47.8 and 44.6 deg, and that slip is the fault miller_side_half (buffer_ac on patched copies of commit f26876d, schematic, outside CI).

**Silent fallback operating point.** The first loop-gain bench reported 22 dB of loop gain and a 2.7 Hz unity-gain frequency from a transient operating point. A node set at 0.9 V and a higher iteration limit fixed it, and the bench now prints nothing when the operating point is more than 10 mV off.

## Comparator

**Hysteresis of 2.3 mV.** A NAND set-reset latch loaded the StrongARM outputs with a capacitance that depended on the held state. An inverter on each StrongARM output now feeds a NOR latch, so both outputs see equal loads.

**Static current of 1.3 nA.** Minimum-length logic devices leaked (0.42 nA for one off pfet at tt). Every logic device is now at L = 0.5 um, for 4 to 10 pA at tt.

**Reference branch that did not track the next stage.** A 5.43 pF MIM on inn matched vout only while the next stage was a kit MIM of the same corner. With an ideal 5 pF next stage the threshold moved to +0.91 mV at ss_cold and -1.07 mV at ff_hot. Both comparator inputs now reach the StrongARM through equal res_high_po and MIM branches (inp from vout, inn from vcm), so the kickback sees equal impedances whatever hangs on vout.

**Systematic threshold of -0.93 mV.** The reference branch had 5.00 pF while vout presents 5.43 pF at high frequency (the 5 pF next stage plus the buffer's output), against a common-mode kick of about 30 mV. The reference capacitor is now 5.43 pF.

**Time step too small at the strobe.** Voltage-source branches that carry almost no static current could not converge at the strobe edges. The threshold bench gives every source a small steady current through a bleed resistor and drives the clock through 10 kOhm.

**Held output lost while the latch resets (simulator).** The threshold bench counted up to 14 of 61 periods at ss_cold, and some in tt seeds, in which the held output changed between a decision and the next strobe. Each change is one accepted step of 5 to 8 ns at a clock edge in which the regenerated latch, or the NOR latch with set and reset both low, lands in its other state with its inputs steady. At reltol 1e-5 or 1e-6, or with a 20 ns step limit, no period changed and the thresholds agree to five digits, so the bench runs at reltol 1e-5 and the cell is unchanged.

**Decisions read at the first output edge.** Under mismatch the threshold bench read up to 4 mV between its up and down thresholds, and one seed found no downward flip, because the first output edge after the ramp started was taken as the decision and the buffer's offset moved the ramp. Each decision is now read 5 us before its strobe ends, as the controller reads cmp, and the ramp is centred where vout equals inn.

**Offset of 0.58 mV sigma.** The offset after calibration missed the 1 mV stretch row (1.28 mV worst, ff_hot seed 2), and the comparator's own offset was its largest term. Its threshold sigma over eight seeds was 0.58, 0.58 and 0.57 mV at tt, ss_cold and ff_hot, which the 16/4 input pair alone explains. The kit draws each device's threshold with a sigma of 3.356 mV um over the square root of its area for nfet_01v8 (5.856 for pfet_01v8), times a small geometry factor, so a 16/4 device has 0.41 mV and the pair 0.59 mV. The budget allows 0.25 mV for the whole comparator. The input pair is now 64/16 (1024 um2), which gives 0.101 mV a device and 0.143 mV for the pair. The other devices were weighed by a 50 mV source in series with one gate in copies of the threshold bench at tt. On the latch nmos it moved the threshold by 1.40 mV, a gain of 36 from the pair's integration, so the nmos pair's 2.61 mV (4/1 devices) adds 0.07 mV. On the latch pmos it left both readings where they were, and the bench resolves about 0.1 mV, so the pmos pair's 7.4 mV (2/1 devices) adds under 0.015 mV. The pmos pair conducts only once the decision is made. Each threshold is read to within half a ramp level (0.1 mV), which adds about 0.04 mV to the spread of their mean, so the expected figure is 0.17 mV.

**Held output lost at each strobe's end.** With a 48/12 or 64/16 pair and the former 0.42/0.5 precharge devices the held output changed in all 62 periods of the threshold bench at tt. When the strobe fell, the pair's gates released their channel charge, so its drains (dp, dn) rose more slowly than xp and xn, and the latch nmos on the held side pulled xp to about 1.0 V, which set the NOR latch. The dp and dn precharge devices are now 2/0.5, so dp and dn lead, and no period changed at any corner.

**Systematic threshold of -0.36 mV at ff_hot.** With the 64/16 pair each strobe edge moves a few pC of channel charge through the gates (8.6 pF of gate oxide a device, by hand), so at tt the inputs stepped by up to -140 mV when the strobe rose and +300 mV when it fell, and vout by -80 and +200 mV, against about 13 mV before. The 0.1 MOhm branches let vout (the buffer and the 5 pF next stage) and vcm (its source) pull the two inputs back at different rates within the branch time constant of under a microsecond, while the decision was still being made. The nominal threshold read -0.130, +0.013 and -0.364 mV at tt, ss_cold and ff_hot. Both branch resistors are now 1000 um of res_high_po (1.0 MOhm), so the kick stays on the mims for about 10 us, past the decision, and the threshold reads -0.058, -0.016 and +0.011 mV. The inputs now step by up to -210 and +360 mV together and vout by -50 and +120 mV at tt, and 0.1 ms before each strobe vout again follows the ramp's slope to within 2 uV. The buffer's phase margin with these branches reads 68.4, 68.8 and 67.7 deg (67.0 to 67.2 before), because the branch is a resistor in series with its capacitance at the buffer's unity-gain frequency.

| attempt | pair | dp, dn precharge | branch resistors | threshold sigma, eight seeds (mV) | nominal threshold (mV) | reset flips |
|---|---|---|---|---|---|---|
| 1, the cell before | 16/4 | 0.42/0.5 | 0.1 MOhm | 0.58, 0.58, 0.57 | 0.024, 0.019, 0.057 (magnitudes) | 0 |
| 2 | 48/12 and 64/16 | 0.42/0.5 | 0.1 MOhm | not run | -0.127 and -0.130 (tt) | 62 of 62 (tt) |
| 3 | 64/16 | 2/0.5 | 0.1 MOhm | 0.127, 0.115, 0.143 | -0.130, +0.013, -0.364 | 0 |
| 4, commit f26876d | 64/16 | 2/0.5 | 1.0 MOhm | 0.141, 0.132, 0.124 | -0.058, -0.016, +0.011 | 0 |

Figures are at tt, ss_cold and ff_hot, from the threshold bench (benches/comparator.sp) with the comparator and buffer as schematics at the bench's own reltol of 1e-5 (`signoff sim signoff/residual_monitor.toml comparator --samples 8`, outside CI). Attempt 1's sigma is the earlier record and was not rerun. Attempts 2 and 3 ran on uncommitted edits that became commit f26876d, attempt 2 on copies of the tt deck alone. The sigma is that of the mean of the upward and downward thresholds over the eight fixed seeds, which gives a sigma to about +/-25%. Eight more seeds on commit f26876d (`--seed 2`) read 0.167, 0.153 and 0.175 mV, and the sixteen together 0.157, 0.141 and 0.149 mV, against the 0.17 mV expected by hand. Every one of the 48 seeds held its output through reset and read its two thresholds within 0.11 mV of each other.

The current in reset rose from 10 to 176 pA at tt (170 and 196 pA at ss_cold and ff_hot). It is the tail node charging through the larger pair after the strobe falls: at tt the current falls from 1.05 nA 0.05 ms after the edge to 0.10 nA 0.45 ms after it while the tail rises from 0.55 to 0.61 V, so it keeps falling through a reset that lasts longer than the bench's 0.5 ms. The current while a decision is held stays at 1 to 23 pA.

With attempt 4 the calibration bench (`signoff sim signoff/residual_monitor.toml cal --corner CORNER --samples 8`, core extracted, the configuration's tolerances, outside CI on commit f26876d) leaves at most 0.57 mV after the search over the 24 seeds, against 1.28 mV before, with every calibration taking 25.8 s and no code at a rail.

| seed | tt before, after (mV), code | ss_cold before, after (mV), code | ff_hot before, after (mV), code |
|---|---|---|---|
| 1 | -12.81, 0.152, 40 | -12.15, 0.061, 44 | -14.52, 0.107, 33 |
| 2 | +3.57, 0.568, 71 | +4.23, 0.367, 71 | +2.75, 0.354, 70 |
| 3 | +13.92, 0.066, 89 | +14.37, 0.054, 87 | +18.66, 0.004, 104 |
| 4 | +7.49, 0.008, 78 | +8.27, 0.216, 77 | +8.84, 0.207, 83 |
| 5 | +0.57, 0.067, 65 | +1.03, 0.049, 65 | +3.30, 0.247, 71 |
| 6 | +3.73, 0.007, 70 | +4.36, 0.249, 70 | +3.47, 0.323, 70 |
| 7 | +7.20, 0.019, 76 | +7.41, 0.000, 75 | +7.96, 0.146, 80 |
| 8 | -1.23, 0.043, 61 | -0.78, 0.077, 62 | +0.76, 0.041, 65 |

On the same commit the tracking bench at tt reads 1.33 mV of tracking error and 0.336 uA of supply current, and the ac bench 0.814 Hz and 76.1 dB (nominal, core extracted, outside CI), against 1.32 mV, 0.336 uA, 0.817 Hz and 76.1 dB in the CI run on commit 2b8da9a. With the deck's reltol halved to 5e-6 the nominal thresholds moved by at most 0.003 mV at tt and ff_hot and no period changed (copies of the threshold deck, commit f26876d).

**Drain nodes above the supply at each strobe.** When the strobe rose, dp and dn went 740, 780 and 687 mV above vdd at tt, ss_cold and ff_hot within about 15 ns and came down only after about 200 ns, forward biasing the p+ drains of the precharge pfets into their n-well at every strobe. The pair is in weak inversion during reset, with the tail floated up to 0.62 V at tt. When the tail device pulls the tail down, the channels of the 1024 um2 pair fill, and the drains' share of that charge is drawn from dp and dn, which the precharge has just released, until the junctions clamp them. At 10 ns the tail has fallen by only 90 mV at tt while dp is already 0.66 V above vdd. Because the charge follows the channel's area and the swing of its gate-source voltage, neither a 256/4 pair of the same area nor a stronger tail was tried, and a run with each pair device split into four 64/4 in series (a coarse non-quasi-static model) still gave +0.67 V at tt.

The attempts held the precharge of all four latch nodes after the strobe rose, until the channel had filled, and returned it with the strobe when it fell. A 1/0.5 pfet and a stack of nfets discharged a MIM capacitor (lateb), and an inverter of 2/0.5 and 1/0.5 devices sharpened the edge for the precharge gates. The excursion is the figure dp_overshoot_mv of the threshold bench, the highest of v(dp) and v(dn) less the supply over the whole run.

| attempt | precharge release | tail | latch nmos | dp, dn above vdd (mV) | threshold sigma at tt, seeds 1 and 2 (mV) | nominal threshold (mV) |
|---|---|---|---|---|---|---|
| 1, commit 38fb754 | with the strobe | 0.42/4 | 4/1 | 740.3, 779.6, 687.4 | 0.141, 0.167 | -0.058, -0.016, +0.011 |
| 2 | two 0.42/20 nfets in series, 0.8 pF | 0.42/4 | 4/1 | 15.2 (tt) | not run | not run |
| 3, commit e41d02a | four 0.42/4 nfets in series, 0.8 pF | 0.42/4 | 4/1 | 15.3, 14.7, 16.1 | 0.292, 0.209 | -0.058, -0.016, +0.011 |
| 4 | earlier release, 0.2 pF | 0.42/4 | 4/1 | 710 (tt) | not run | not run |
| 5 | four 0.42/4 nfets in series, 3.2 pF | four 0.42/4 in series | 4/1 | 3.9 (tt) | 0.284, 0.300 | +0.342 (tt) |
| 6 | as attempt 3 | 0.42/4 | 16/4 | 15.3, 14.7, 16.1 | 0.170, 0.123 | +0.042, -0.016, +0.011 |

Figures are at tt, ss_cold and ff_hot from the threshold bench (benches/comparator.sp) with the comparator and buffer as schematics at the bench's reltol of 1e-5 (`signoff sim signoff/residual_monitor.toml comparator`, nominal, and `--corner tt --samples 8` with and without `--seed 2`, outside CI). Attempt 1's sigma is the earlier record on commit f26876d, whose comparator is the same. Attempts 2 and 4 ran on 2.6 ms copies of the tt deck, which hold the first two strobes, and attempts 5 and 6 on edits of commit e41d02a. Attempt 2 stopped at ss_cold in the kit's parameter check (Pclm negative in the bin of the 0.42/20 nfet). Attempt 4 let go at 80 ns at tt, while the tail was still falling, and dp rose to the junction as before. Attempt 3 released the precharge at 0.27, 0.42 and 0.19 us, with the tail settled near 0.19 V, left every nominal threshold within 0.0001 mV and the input kick where it was (-205 mV at the rising strobe and +358 mV at the falling one, on both inputs, in the 2.6 ms copy at tt), and held its output through every reset, but its sigma at tt rose to 0.292 mV over the first eight seeds, against the 0.25 mV budget (ss_cold and ff_hot not run with mismatch). With the late release the pair begins to integrate at the full tail current of about 7 uA (by hand), in moderate inversion, instead of while its current builds up near weak inversion, so its gain before regeneration falls and the latch nmos pair's 2.6 mV weighs more, which attempt 6 bears out. Attempt 5 quartered the tail current to restore that gain, but it moved the nominal threshold to +0.34 mV and the sigma rose further. Attempt 6 kept the release of attempt 3 and drew the latch nmos pair at 16/4, about 0.65 mV for the pair by the kit's sigma. The sigma at tt returned to 0.170 and 0.123 mV, with no reset flip, but ss_cold read 0.253 mV over the first eight seeds and 0.174 mV over the second draw (`--seed 2`), so the 0.25 mV budget was missed at ss_cold. ff_hot read 0.203 and 0.224 mV, against 0.124 and 0.175 mV on commit f26876d. Every one of its 48 seeds held its output through reset and kept dp and dn within 16.4 mV of the supply.

The cell stays as on commit 38fb754, and the excursion is accepted. The comparator strobes only during calibration, seven times after each power-on, and each excursion lasts about 200 ns, so the forward-biased drains conduct for about 1.4 us in all. The charge they pass into the n-well at vdd is part of the pair's channel charge, about 1.1 pC a device at tt by the inputs' 205 mV step on their 5.4 pF. The threshold bench still prints dp_overshoot_mv (740.3, 779.6 and 687.4 mV at tt, ss_cold and ff_hot on commit 38fb754 with the measurement added, nominal), which no row limits. A release late enough to remove the excursion lowers the pair's gain before regeneration, and a latch nmos pair larger than 16/4 was not tried.

## Layout

**One MIM unit extracted.** Magic refuses a cell placed exactly on a copy of itself, and every unit was first generated at the same spot. Each device is now generated at its own place.

**Pins read at the cell's centre.** findlabel missed in a freshly loaded child cell, so every pin came back as the cell's middle. The script selects the top cell first and stops when a label is missing.

**Wire capacitance on Gm1's stack top.** Metal1 along every source and drain strip of M15 put 2.05 pF on tp, 1.84 pF of it to sp. The strips use li along their length, which leaves 0.91 pF on tp.

**MIM units extract high.** Magic adds about 79 fF from each unit's top plate to its bottom plate, although the capm electrode lies between them, so C1 and C2 extract 5.5% and 6.6% high with their channels. In a run of signoff/biquad.toml outside CI on the layout of commit 40a9ef6 with its fingers merged, f3db reads 0.770, 0.775 and 0.674 Hz at tt, ss_cold and ff_hot, 6.6%, 5.6% and 11.5% below the schematic. The MIM units explain tt and ss_cold, and at ff_hot the rest is junction leakage (below). The 50 Hz attenuation reads 76.5, 76.3 and 75.9 dB there, 4.6, 4.1 and 5.3 dB above the schematic. At tt, removing the 129 fF between x and y alone brings it to 74.2 dB, and removing every capacitance on x and y to 73.0 dB with f3db at 0.821 Hz, within 0.4% of the schematic's 0.824 Hz. The remaining 1.2 dB comes from capacitance elsewhere in the core, and the 86 fF from x to Gm1's and Gm2's nr and pgate move neither figure (single ac runs at tt outside CI, made as described under junction areas).

**A schematic block in the analog configuration.** With bias, trim_dac, buffer, comparator and tgate listed as cells without layouts, signoff held corner_frequency unmet whatever the figure. signoff/biquad.toml lists the core alone and brings the other blocks in through its spice include.


**Contacts that made every check slow.** Each check reads the flattened core into Magic, and the read took 160 s of the 250 s extraction. Almost all of it went on 513,000 local-interconnect contact cuts: the generator covered each 100 um source and drain strip with contacts, and the tap columns and guard rings were painted as continuous contact strips, one cut every 0.34 um. Removing the 427,000 via3 cuts of the MIM top plates saved 6 s, removing every licon cut left a 3 s read, and keeping one in five gave 30 s. The strips now have contacts over a fifth of their length (the generator's least coverage) with local interconnect along the whole strip, and the tap and ring contacts are single cuts every 1.7 um. With 134,000 cuts the read takes 45 s, and a run of signoff/biquad.toml outside CI on the layout of commit 40a9ef6 took 5.9 CPU minutes (DRC 96 s, LVS 74 s, extraction 73 s) instead of about 50. By hand, the spread resistance this adds to a strip is a few kilohms, against nanoampere currents.

**Junction areas of the extracted fingers.** Magic's netlist gives each finger the whole area and perimeter of both strips beside it, so a strip shared by two fingers counts twice, and the merged devices carry about twice the drawn junction area (348 um2 against 174 um2 on M27's drain). At ff_hot, where the junctions leak most, halving the areas of the multi-finger devices moved f3db from 0.674 to 0.729 Hz and the DC gain from -0.154 to -0.069 dB; removing the wire capacitance inside the four transconductors moved f3db by 0.8% (0.679 Hz), and removing the capacitance on x and y by 7.4% (0.724 Hz). The extracted core therefore falls 11.5% below the schematic's 0.762 Hz at ff_hot from the MIM units' extra capacitance and the doubled junction leakage on the picoampere nodes. The sign-off keeps Magic's areas, the side with more leakage. These are single ac runs at ff_hot outside CI (`signoff sim -D merged=FILE signoff/biquad.toml ac --corner ff_hot`) on netlists edited from build/extracted/biquad_merged.spice of the layout of commit 40a9ef6.

**Junction leakage offset at ff_hot.** The first clean-clone CI run with the drawn core in the models configuration (commit 40a9ef6) missed offset_after_cal at ff_hot. The offset before trim read +51 to +77 mV over the eight seeds, the search ended at code 127 with 19 to 47 mV left, and the tracking error was 34 mV. At ff_hot without mismatch the whole circuit's operating point gave +58.8 mV on the extracted core, +1.7 mV on the schematic and -1.7 mV with the core's junction areas removed. The junction currents of the extracted devices showed 5 pA more leakage on sp than on sr and 6 pA more on np than on nr in each rct_matched. M15's row held sixteen p units against fifteen r units (p4, fourteen r8 p8 pairs, r8, p4), and each unit has its own end strips, so sp carried one more 100 um strip than sr. M36's row did the same to np. At 60 C a strip leaks a few picoamperes, which Gm1 and Gm2 (156 pA/V) turn into tens of millivolts. Both rows now give each side the same number of units (M15 as p4, seven r8 p8 pairs, r4 r4, seven p8 r8 pairs, p4; M36 as five p4 r4 pairs and five r4 p4 pairs), and rct's rows were balanced the same way. The operating point at ff_hot then reads +0.5 mV, with x 0.7 mV from vcm (outside CI, on the layout of commit 2557e58 before its antenna diodes). The layout review found the same imbalance by counting strips in the GDS. At tt the operating point at reltol 1e-4 put the extracted core 4.7 mV below the schematic (-4.1 against +0.6 mV), with or without its junction areas. At reltol 1e-6 both read -2.3 mV, so that difference lies in the operating point's tolerance and not in the layout. These operating points come from a deck outside the project (the ac bench's power-up start followed by op and prints), run with `signoff sim` on copies of the configuration.

**Antenna on init.** The init track runs 743 um on met3 across the core and reaches only the two enable inverters' gates, a met3 ratio of 4992 against the kit's 400 in Magic's antenna check. Each tgate now has an n+ diode (sky130_fd_pr__diode_pw2nd_05v5, 0.45 um square) from en to the substrate beside its pad, and the same check, run outside CI on the layout of commit 2557e58, reports no violation.

**Rectification figure against the tolerance.** The pulse rejection figure is a difference of sub-picoampere mean currents, and it creeps up as the tolerances tighten. At tt it read 1.577 mV at the configuration's reltol of 1e-4, 1.699 at 5e-5, 1.680 at 2.5e-5 (abstol 2.5e-16), 1.725 at 1.25e-5 and 1.743 mV at 1e-5 (abstol 1e-16), and at the last setting 1.892 mV at ss_cold and 1.257 mV at ff_hot, against 1.725 and 1.027 in CI. The row (at most 2 mV) holds at every setting tried, but the CI figure is about 0.17 mV low. The tightest setting took 5.5 CPU minutes at tt and over a quarter of an hour at ff_hot, so the bench stays at the configuration's settings and the record of these runs (outside CI on commit 9f3875e, with copies of the rect deck) stands in signoff/pending. The bench now sets its own tolerance on shorter records (pulse rejection at a tight tolerance, under the transconductor).

**Core area.** The first drawn core measured 1120 x 1081 um (1.21 mm2). Each rct_matched took 317 x 809 um with 41% of it under working gates, each rct 230 x 511 um with 23%, because M27 and M28 stood as single 500 um fingers in a column of their own beside a block 270 um tall. The MIM array (363 x 231 um) lay above the routing channel over no device, and 0.378 mm2 of the top cell's box (31%) lay outside every instance, most of it above the two rct cells and beside the array. These are instance boxes read from the GDS with KLayout. Three compactions followed, each checked by `make layout extracted` and a run of signoff/biquad.toml outside CI, and every one passed DRC in Magic and in the KLayout deck, LVS (143 devices and 15 ports) and corner_frequency.

| attempt | commit | area (mm2) | f3db tt, ss_cold, ff_hot (Hz) |
|---|---|---|---|
| drawn core before compaction | 0ac73ea | 1.212 | 0.680 least (ff_hot), 0.777 greatest |
| rct's M27 and M28 folded | 25dbf9c | 1.103 | 0.769, 0.775, 0.679 |
| Gm3 over Gm4 in a column | ba1df4b | 0.918 | 0.772, 0.775, 0.681 |
| MIM array over Gm1 and Gm2 | ac19334 | 0.726 | 0.770, 0.771, 0.680 |

rct's M27 and M28 are now eight 62.5/12 units each in two checkerboard rows above the pmos cascodes, inside the cell's n ring and on one gate band, so rct measures 180 x 411 um. The wider rows moved the p ring's right side, and Magic's LU.2 rule (n diffusion within 15 um of a p tap) then flagged the last mirror diode row, which now ends in a tap column. The schematic keeps M27 and M28 as one 500/12 device each, which LVS matches after merging the units, and the extracted netlist still merges into 88 devices.

Gm3 stands over Gm4 in a column beside Gm2. Gm4's pins reach the channel on met4 risers over Gm3, which has no met3 or met4 of its own, and Gm3's vss rail joins the vss strap at the right edge.

The MIM array then moved below the channel, over the pmos mirrors of Gm1 and Gm2 and about 130 um from Gm1's ve trunk. Its bottom plates form one vss sheet on met3 between x and y on met4 and the cells' met1 and met2, and no other met3 or met4 lies under it. Its x and y joins rise on met4 to their tracks, a met3 strap takes the sheet to a new vss track at the bottom of the channel, and the init switches sit above the channel. On this layout the ac bench (`signoff sim signoff/residual_monitor.toml ac`, outside CI) reads 75.9, 75.8 and 75.3 dB at 50 Hz against 76.4, 76.3 and 76.0 dB before. The calibration bench at ff_hot over the eight seeds (`signoff sim signoff/residual_monitor.toml cal --corner ff_hot`, outside CI on commit ac19334) leaves at most 1.22 mV after the search against 1.29 mV in the last CI run, with -6.6 to +22.1 mV before trim (sigma 8.0 mV), final codes 47 to 114 and none at a rail, so the moved array and cells add no junction imbalance on the picoampere nodes.

The core holds 0.264 mm2 of working gates and 0.060 mm2 of dummy gates, 36% and 8% of its 0.726 mm2. To fit 0.3 mm2 with the MIM array over the devices, 88% of the core would have to lie under working gates. M15's 0.15 um fingers fill only 31% of their own row at a 0.48 um pitch, and every diffusion needs a tap within 15 um, so a gate density of about 60% (about 0.44 mm2) is as far as a tighter drawing of these sizes can go. The rct_matched cell itself was not redrawn.

**Core for the doubled Gm3 and Gm4.** Gm3 and Gm4 became two rct cells each, rct's M16 and M26 chains of four 20/20 devices, C1 and C2 24 and 27 units, and rct_matched's follower sinks four units a side. rct now holds its chains in four rows of four 20/20 units between dummies, one chain position a row (the bottom devices lowest, the top devices next to the input stacks), so each channel between two rows carries only the chain nodes that the two rows share and the gate tracks, and the cell grew from 411 to 443 um in height. Rows of eight would have widened rct from 180 to about 250 um. Two rows of rct cells stand 892 um tall beside Gm1 and Gm2 (828 um), and every run below passed DRC in Magic and in the KLayout deck, LVS, extraction, corner_frequency, attenuation_50hz and the layout fault (signoff/biquad.toml, outside CI).

| attempt | commit | area (mm2) | f3db tt, ss_cold, ff_hot (Hz) | 50 Hz (dB) |
|---|---|---|---|---|
| the two Gm4 cells side by side under the two Gm3 cells, beside Gm2, switches above the channel | 76a79a8 | 0.967 | 0.926, 0.921, 0.801 | 72.7, 72.6, 72.4 |
| init switches under the channel, in the strip above Gm1 and Gm2 | 36bcb90 | 0.955 | 0.926, 0.924, 0.801 | 72.7, 72.5, 72.4 |

Under the channel the met2 drop from each switch's a pad first rose across the switch's own enb route on met2, which LVS reported as x and y shorted to enb, so a now rises to its track on met4. Four rct cells in one row over Gm1 and Gm2 were estimated at 740 x 1320 um (about 0.98 mm2) and not drawn. The channel's 2 um track pitch (about 0.01 mm2 at 1.4 um) and the 6 um gaps between cells (about 0.004 mm2 at 2 um) were left as they are, because closer tracks raise the coupling from init to y (design review, L13). The strip of 67 x 651 um above Gm1 and Gm2 holds only the switches, and it goes away only if rct falls by 32 um in height, which these sizes do not allow. The gates take 0.319 mm2 (105,348 um2 in each rct_matched and 27,020 um2 in each rct, from the cells' w and l), a third of the core.

In the second layout every pair of picoampere nodes of each cell (sp and sr, np and nr, tp and tr, and the chain nodes of M16 and M26) carries the same junction area in the merged netlist, and the drawn areas of the chain units (5.8 um2 and 40.58 um on each side) and the sink units (1.16 um2 and 8.58 um) equal what the cells give. The init track now leaves the core on the left, 528 um of met3 (perimeter 1057 um, 845 um2 of side area at 0.8 um) to four gates of 0.063 um2, a ratio of 3355, because on the right it would have run about 900 um and reached about 5700 against the 4650 that the 5.12 um2 of diode allows (the met3 ANTENNADIFFSIDEAREARATIO of the kit's technology LEF, by hand from the GDS). With this core extracted, the models configuration's noise bench reads 1.10, 1.00 and 1.60 mV at tt, ss_cold and ff_hot, against 1.04, 0.95 and 1.49 mV on the schematic core (Filter noise), and its ac bench 0.926, 0.924 and 0.801 Hz and 72.7, 72.5 and 72.4 dB (`signoff sim signoff/residual_monitor.toml noise ac --corner tt,ss_cold,ff_hot --samples 0`, configuration tolerances, outside CI on commit 36bcb90). In the extracted netlist of that commit init couples 8.9 fF to y, against 35 fF before (design review, L13), because it now runs beside y only over Gm2, x couples 146 fF to y, and ve couples 27.6 fF to vt and nothing to x or y. The cover of the MIM array's vss sheet over Gm1's and Gm2's M27 and M28 (design review, L20) was not measured again.
