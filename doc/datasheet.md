# giant-tau residual-voltage monitor

giant-tau returns the DC residual of a stimulation electrode (ve) at its output (vout), with the biphasic pulse train removed. A 1 Hz second-order Gm-C low-pass built from reverse cascode transconductors (Gm1 and Gm2 as one matched cell each, Gm3 and Gm4 as two smaller cells each) filters the electrode voltage, and a unity-gain buffer drives the next stage. At power-on a successive-approximation controller trims the first transconductor's offset through a 7-bit current-steering DAC, deciding each bit with a StrongARM comparator. The IP is built on the sky130A PDK and runs from 1.62 V to 1.98 V between 0 C and 60 C.

## Block diagram

```
 ve ──┬──[tgate: cal]── vcm
      │   biquad core (drawn):
      │     Gm1(inp=ve, inr=vt) ──► x ◄── Gm2(inp=vcm, inr=y)      C1 43.7 pF at x
      │     Gm3(inp=x,  inr=vcm) ──► y ◄── Gm4(inp=vcm, inr=y)      C2 49.1 pF at y
      │     (Gm3 and Gm4 two rct cells each)
      │     x, y ──[tgate: init]── vcm
      │                                y ──► [buffer] ──► vout (5 pF) ──► [comparator] inp
      │                          vcm ──[1.0 MOhm, 5.45 pF]─────────────► [comparator] inn ──► cmp
      │            [trim_dac] ──► vt, 0.57 mV a step, 2 MOhm to vcm
 iref 10 nA ──► [bias] ──► ib_*, vcasn (Gm3, Gm4), vcasn1 (Gm1, Gm2), vcasp
 clk 1 Hz, rst_n ──► [cal_ctrl] ──► init, cal, code[6:0], cmp_clk, done ◄── cmp
```

## Pins

The analog macro is residual_monitor (cells/residual_monitor.sp); the controller cal_ctrl (rtl/cal_ctrl.sv) is placed beside it in the digital domain.

| pin | direction | function |
|---|---|---|
| ve | analog in | electrode voltage, through the electrode's series resistance |
| vout | analog out | filtered residual, drives up to 5 pF. While calibrating each cmp_clk edge kicks it, at tt by about -36 mV at the rising edge and +119 mV at the falling edge (-31 and +90 mV at ss_cold, -44 and +158 mV at ff_hot), and it is back within 0.1 mV 0.4 ms later (comparator bench with a 1 us strobe edge through 10 kOhm, schematic, commit 0391f8b) |
| vcm | analog in | common-mode reference, 0.9 V, sinks the trim DAC's constant current (below) |
| iref | analog in | 10 nA reference current into the bias block |
| code0 to code6 | digital in | trim code from the controller |
| init | digital in | holds x and y at vcm while high |
| cal | digital in | shorts ve to vcm and adds the DAC's half-unit sink while high |
| cmp_clk | digital in | comparator strobe, evaluates while high |
| cmp | digital out | comparator decision, 1 when vout is above vcm |
| vdd, vss | supply | 1.62 V to 1.98 V, ground |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 60 | C |
| vcm | 0.9 | 0.9 | 0.9 | V |
| iref | | 10 | | nA |
| clock of cal_ctrl | | 1 | | Hz |
| load on vout | | | 5 | pF |
| input range around vcm | -200 | | 200 | mV |
| delay from vcm within 1 mV of its final value to the rise of rst_n | 0 | | | s |
| delay from iref settled (every bias output within 1 mV) to the rise of rst_n | 0 | | | s |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high passives) and ff_hot (ff, 1.98 V, 60 C, low passives).

### The vcm pin

vcm is the reference of the calibration and of every transconductor, and it carries the trim DAC's steered current at every code, 17.3 to 17.4 nA at tt, 17.6 to 17.7 nA at ss_cold and 17.0 to 17.1 nA at ff_hot, within 0.9% over the 128 codes (benches/dac.sp, schematic, outside CI on commit d4428fb). The other blocks take no DC current from vcm. That current flows through the source impedance of the vcm reference, so vcm sits below the potential of the electrode's return by the current times that impedance, and the residual read against vcm carries the difference. For 0.1 mV the source impedance must be at most 5.6 kOhm. The calibration removes only the monitor's own offset (vout against ve), which the drop does not move. The cal and track testbenches feed vcm through 10 kOhm and take the return at the ideal 0.9 V source, so vcm sits about 0.17 mV below the return there, and their offset and tracking figures, read as vout against ve, do not include it. vcm must not rise before vdd, because the switches on vcm have p-type diffusions that would then forward-bias into their vdd well.

### Power-up order

The bias reference copies are cascoded from vcm, so every bias current needs vcm above about 0.55 V. vcm may come up after the supply (from a reference buffer or an RC), but rst_n must rise only after the supply is up and vcm is within 1 mV of its final value. The reset synchroniser and the controller's three-cycle wait put the first comparator decision 6.5 to 7.5 s after the rise of rst_n, depending on the phase of the clock, and init falls 2 to 3 s after it. The order therefore carries a margin of about 4 s, shown by the runs below.

The search trims the offset at the supply and temperature of that moment, and the code is held until rst_n falls, which returns it to 64 and raises init and cal. A new search starts when rst_n rises again. The held code does not follow a later change of supply or temperature, so rst_n is taken low and raised again after either has moved. In a nominal tt part the offset at code 64 before the search is 1.32 mV at 27 C and 1.8 V, 1.93 mV at 0 C and 1.62 V and 2.46 mV at 60 C and 1.98 V, and the searches end on codes 66, 67 and 68. A code found at 27 C and 1.8 V and held therefore leaves about 1.1 mV at 60 C and 1.98 V. These are cal bench runs on a copy of signoff/residual_monitor.toml with the two tt corners added, core extracted, on commit 95aa9f0, outside CI. Mismatch seeds were not run at these points.

The runs use benches/cal_vcm_late.sp, the whole circuit with the biquad core extracted. The supply and iref rise in 1 ms, vcm rises through 10 kOhm and 10 uF (100 ms) from the time vcm_start, the electrode's return is vcm, and rst_n rises at 1.2 s. That is 0.8 s before a clock edge, so the first decision falls 7.3 s after rst_n. With vcm_start at 0.3 s, vcm is within 1 mV at 0.98 s and every bias output (vcasn, vcasn1, vcasp and the six currents, read as voltages on their loads) is within 1 mV of its working point 0.43 to 0.51 s after vcm passes 0.55 V. At tt those end values agree to 1 uV with a rerun of the same deck whose vcm starts at 0 s. The calibration then ends 25.8 s after rst_n with 0.12, 0.03 and 0.19 mV left at tt, ss_cold and ff_hot (`signoff sim signoff/residual_monitor.toml cal_vcm_late` on commit 24948d9, project rows offset_after_cal_vcm_late and cal_time_vcm_late).

A later vcm_start releases rst_n before vcm has settled. The table gives the offset after calibration in mV and the final code, for the nominal circuit and for mismatch seed 3, whose code without the delay lies below 64. ff_hot is the worst corner for this case, since its filter is the slowest (0.68 Hz) and its untrimmed offset the largest. The nominal runs are `signoff sim ... cal_vcm_late --corner X --at vcm_start=T` and the seed 3 runs are signoff's seed 3 deck with vcm_start changed, all on the circuits of commit 24948d9, outside CI.

| vcm_start (s) | rst_n after vcm settled (s) | tt | ff_hot | tt, seed 3 | ff_hot, seed 3 |
|---|---|---|---|---|---|
| 0.3 | +0.22 | 0.12, 66 | 0.19, 77 | 1.13, 31 | 1.11, 30 |
| 2.5 | -1.98 | 0.10, 66 | | | |
| 4.5 | -3.98 | 0.10, 66 | 0.19, 77 | | |
| 5.5 | -4.98 | 0.10, 66 | 0.19, 77 | | |
| 6.5 | -5.98 | 1.96, 63 | 0.19, 77 | 1.13, 31 | 1.24, 30 |
| 7.0 | -6.48 | 0.10, 66 | | 16.67, 64 | 14.50, 64 |
| 7.5 | -6.98 | 0.10, 66 | | 1.13, 31 | |
| 8.5 | -7.98 | 0.10, 66 | | 16.66, 64 | 14.50, 64 |
| 9.5 | -8.98 | 0.21, 66 | | | |

With vcm settling up to 4.98 s after rst_n the bias has settled at least 1.9 s before the first decision, and every run ends on the code of the run without delay. At 5.98 s the bias settles only 0.9 s before the first decision. init has already released x and y while the bias was off, so the filter is still returning to its working point when the search starts, and the tt run ends three codes low (1.96 mV). At 6.48 s seed 3 takes its first bit with vout 32 mV (tt) and 29 mV (ff_hot) above ve, keeps it and ends at code 64 with 16.7 and 14.5 mV. When vcm arrives after the first decision (7.98 s) the first bit is decided with the bias off, where vout reads above vcm, so the bit is kept and seed 3 ends at code 64 (16.7 mV at tt, 14.5 mV at ff_hot). A run whose code without the delay is 64 or more keeps the right first bit by chance at these delays, which is why the nominal runs pass there. The least delay that was seen to calibrate within 3 mV in every run is therefore -5.98 s, and -4.98 s leaves every code unchanged. With the clock at its worst phase the first decision comes 0.8 s sooner, which leaves about 4 s of margin behind the 0 s required.

The same rule holds for iref, because every bias output is a copy of it: rst_n must rise only after iref has settled, which puts every bias output within 1 mV of its working point about 0.55 s after iref arrives. The runs below hold vcm_start at 0.3 s and start iref at iref_start, with the rest as above (`signoff sim signoff/residual_monitor.toml cal_vcm_late --corner tt --at iref_start=T`, and signoff's seed 3 deck with iref_start changed, on the circuits of commit d4428fb, core extracted, outside CI). The table gives the offset after calibration in mV and the final code. The nominal run with iref_start at 0 is the project row offset_after_cal_vcm_late.

| iref_start (s) | rst_n after the bias settled (s) | first decision after the bias settled (s) | tt | tt, seed 3 |
|---|---|---|---|---|
| 0 | +0.31 | 7.6 | | 0.35, 90 |
| 3.2 | -2.57 | 4.7 | 0.19, 65 | |
| 5.2 | -5.05 | 2.2 | 0.19, 65 | 0.35, 90 |
| 6.2 | -6.05 | 1.2 | 1.18, 63 | 0.35, 90 |

With the bias settling 2.2 s before the first decision every run ends on its code without delay, as with a late vcm. At 1.2 s the filter is still returning to its working point and the nominal run ends two codes low. The project row reset_after_bias holds the cal_vcm_late run itself to this order at every corner in CI.

## Electrical characteristics

The source column says whether a figure comes from the schematic, from the biquad core extracted from its layout (with the other blocks as schematics) or from the model. The noise row is a stretch row and an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The 1 mV offset row is a stretch row as well.

<!-- generated by tools/datasheet.py: begin -->
Figures from the clean-clone CI run on commit f736a45. Least and greatest are over the three corners and, where the row has samples, the eight mismatch seeds of each; typical is the tt corner without mismatch, or the median of the tt seeds where the row runs with mismatch only.

| characteristic | min | typ | max | unit | runs | source |
|---|---|---|---|---|---|---|
| input-referred offset after calibration, magnitude | 0.01059 | 0.1848 | 0.4166 | mV | 24 | whole circuit, core extracted |
| the same against the 1 mV stretch row | 0.01059 | 0.1848 | 0.4166 | mV | 24 | whole circuit, core extracted |
| input-referred offset before trim | 0.3149 | 3.159 | 14.29 | mV | 24 | whole circuit, core extracted |
| calibration time, reset release to done | 25.8 | 25.8 | 25.8 | s | 3 | whole circuit, core extracted |
| offset after calibration, vcm settling after the supply | 0.01821 | 0.01821 | 0.3194 | mV | 3 | whole circuit, core extracted |
| calibration time, vcm settling after the supply | 25.8 | 25.8 | 25.8 | s | 3 | whole circuit, core extracted |
| tracking error of the DC residual under pulses | 0.3128 | 0.3128 | 1.951 | mV | 3 | whole circuit, core extracted |
| supply current while tracking | 0.4402 | 0.4402 | 0.4402 | uA | 1 | whole circuit, core extracted |
| pulse rejection of the first transconductor | 1.281 | 1.472 | 1.535 | mV | 3 | Gm1 cell and bias, schematic |
| -3 dB frequency | 0.8007 | 0.9259 | 0.9259 | Hz | 3 | whole circuit, core extracted |
| attenuation at 50 Hz | 72.44 | 72.69 | 72.69 | dB | 3 | whole circuit, core extracted |
| least DC gain over +/-200 mV | -0.08542 | -0.02852 | 0.02731 | dB | 24 | whole circuit, core extracted |
| greatest DC gain over +/-200 mV | -0.05151 | 0.03071 | 0.06169 | dB | 24 | whole circuit, core extracted |
| buffer phase margin, 5 pF | 67 | 68.44 | 69.36 | deg | 3 | buffer and comparator branch, schematic |
| replica loop phase margin | 87.47 | 87.5 | 88.14 | deg | 3 | bias loaded by the extracted core |
| input-referred noise, 0.05 to 5 Hz (stretch, .noise estimate) | 1.004 | 1.101 | 1.604 | mV | 3 | whole circuit, core extracted |
| model against transistors, f3db | 3.748 | 6.811 | 6.811 | % | 3 | model from schematic block runs and the extracted core's capacitance, against the whole circuit |
| comparator systematic threshold, magnitude | 0.01145 | 0.0579 | 0.0579 | mV | 3 | comparator and input branches, schematic |
| comparator threshold on a rising input, magnitude | 0.02941 | 0.1121 | 0.1121 | mV | 3 | comparator and input branches, schematic |
| comparator threshold on a falling input, magnitude | 0.003642 | 0.003642 | 0.06552 | mV | 3 | comparator and input branches, schematic |
| comparator rising less falling threshold, magnitude | 0.09114 | 0.1085 | 0.1085 | mV | 3 | comparator and input branches, schematic |
| trim DAC differential non-linearity, magnitude | 0.007421 | 0.007421 | 0.06359 | LSB | 3 | trim DAC and bias, schematic |
| bias output error | 0.827 | 2.03 | 3.222 | % | 3 | bias, schematic |
| least open-loop gain of a transconductor | 477.6 | 948.3 | 986.9 |  | 3 | block runs of the six transconductor cells, schematic |
| untrimmed output offset sigma of Gm1 and Gm2, by contribution | 6.613 | 6.643 | 8.707 | mV | 3 | Gm1 cell and bias, schematic |
| systematic output offset of Gm1 and Gm2, magnitude | 0.5631 | 0.5631 | 2.921 | mV | 3 | Gm1 cell and bias, schematic |
<!-- generated by tools/datasheet.py: end -->

### Calibration yield (model)

The model's calibration record (model/records.py, `make records`) draws the untrimmed offset, the comparator's offset and the filter's noise at each decision for 10,000 seeds at each corner, with the filter's parameters from the block runs of that corner and each corner's own DAC step. The untrimmed sigma is 9.3 mV and the comparator's 0.157 mV, the largest of each over the corners (cal bench over eight seeds with the core extracted, and the threshold bench over sixteen seeds on the schematic). These are runs outside CI on the circuits of commit f4e2b03.

| model figure, 10,000 seeds | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| DAC step (mV) | 0.572 | 0.637 | 0.499 | |
| residual sigma after calibration (mV) | 0.293 | 0.298 | 0.298 | |
| worst residual (mV) | 1.17 | 1.18 | 5.13 | |
| seeds beyond 3 mV | 0 | 0 | 0.04% | at most 0.01% |
| seeds beyond 1 mV | 0.05% | 0.06% | 0.09% | at most 1% |
| seeds ending at a code rail | 1 | 0 | 12 | |

At ff_hot the DAC reaches about +/-32 mV, 3.4 sigma of the untrimmed offset, so the seeds beyond that reach end at a rail and four of them lie beyond 3 mV. The 0.01% budget needs about 3.9 sigma, an untrimmed sigma of at most 8.2 mV at that corner. This figure stays open in the project's pending list.

## Curves

Every curve below is drawn by tools/datasheet.py (`make datasheet`) from the outputs of the run named above the table.

Response of ve to vout at the three corners, biquad core extracted:

![filter response](filter_response.png)

Deviation of vout from ve over +/-200 mV around vcm, eight mismatch seeds at each corner, from DC solutions:

![dc transfer](dc_transfer.png)

Calibration at tt without mismatch, trim code and vout against time from the release of reset:

![calibration](calibration.png)

Untrimmed offset of each mismatch seed against the reach of the trim DAC (grey, from the DAC bench at the same corner):

![offset against trim range](offset_seeds.png)

Tracking at tt after calibration, biphasic +/-200 mV pulses at 50 Hz carrying a 10 mV residual:

![tracking](tracking.png)

## Layout

The biquad core is drawn by layout/biquad.tcl from the PDK's device generators. Gm1 and Gm2 sit side by side in one orientation, each matched pair is interdigitated with dummies at the row ends and with the same number of units on each side, and C1 (24 units) and C2 (27 units) are one point-symmetric MIM array with a ring of dummy units. The core measures 0.955 mm2 (biquad.area_um2 in the run named above the table, 1030 x 927 um). The MIM array lies over Gm1 and Gm2, the two Gm3 cells stand over the two Gm4 cells beside them, and every signal port is on met3 at its edge. The picture is drawn by tools/layout_png.py (`make layout-png`) from the GDS of that run.

The core uses metal layers up to met4, and the top plates of C1 and C2 and the x and y wiring lie on met4 with nothing above them. A route on met5 over the core would couple straight into x and y, so met5 over the core must be left empty or carry vss only.

![biquad core layout](biquad_layout.png)
