# Diglux

Diglux is a wide-dynamic-range pixel column for SKY130 at 1.71 to 1.89 V and -40 to 85 C. A linear-logarithmic
pixel integrates its photocurrent on the floating diffusion (FD) for 1 ms. A PMOS feedback transistor from VREF
to FD, gated by the follower output, compresses strong light logarithmically, so the output stays unsaturated and
monotonic from 1 pA to 100 nA. The position of the logarithmic region depends on VREF and on the feedback
transistor's threshold, so a reference twin of the pixel, driven at 1 nA, is held at 0.45 V on the column line by
a 6-bit successive-approximation search of VREF. The search runs at power-up and in every frame's blanking, and a
unity-gain buffer drives VREF from the DAC so that the pixels' photocurrents do not move it. After each search
the reference pixel is double-sampled itself and that level, the log reference, is held on out for the ADC, so
that the ISP can read where 1 nA lies in the chip's present logarithmic region. A switched-capacitor
double-sampling amplifier of gain one reads the column for the column-parallel ADC that follows.

```
                                            vtarget (0.45 V)
                                                  |
  pd ------ [pixel] ---+                          v
  pd_ref -- [pixel] ---+--- col ---+------ [comparator] --- cmp_out ---> [column_logic]
  (reference twin)     |           |              ^                          |  |
       ^        [column_bias]      |              +------- cmp_clk ----------+  |
       |            ^              +------ [cds_amp] ---> out (to the ADC)      |
  [row_driver]    ibias                        ^                                |
                                        vcm [dac, own divider]                  |
  vref (both pixels) <-- [vref_buffer] <-- [dac] <-------- code[5:0] -----------+
```

## Results

Every figure below comes from the `.ci/run` that was made on a clean clone of commit 40dea69 with an empty
HOME, with the seeds that signoff fixes. The pixel and cds_amp are simulated from their extracted layouts and
every other cell from its schematic. tt is tt, 1.8 V, 27 C; ss_cold is ss, 1.71 V, -40 C with high resistors and
capacitors; ff_hot is ff, 1.89 V, 85 C with low ones. The noise rows are taken at 85 C at each process and supply
corner, and the mismatch rows over 30 samples at tt. Each of the three configurations ended SIGNOFF PASS, and the
whole `.ci/run` took 14 min 7 s on 8 cores, 11 min 40 s of it in the column's specification. The datasheet
(doc/datasheet.rst) lists every row at each corner with its limit and margin, from the same run.
A second `.ci/run` on a clean clone of commit a29b9a1, made after a change to the model's code that moves none of
its results, printed the same figure at every row and corner, ended SIGNOFF PASS in each configuration and took
16 min 35 s, 14 min 6 s of it in the column's specification.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typical, function | column.span_mv | at least 300 mV | 737.9 | 741.9 | 734.0 |
| monotonic | transfer.min_step_mv | at least 5 mV | 28.2 | 29.1 | 27.9 |
| sensitivity | transfer.sensitivity_mv_per_pa | at least 25 mV/pA at tt | 30.55 | | |
| sensitivity_corners | transfer.sensitivity_mv_per_pa | at least 27 mV/pA | 30.55 | 30.00 | 28.27 |
| reference_accuracy | calibration.ref_error_mv | at most 30 mV | 0.18 | 1.58 | 6.06 |
| calibration_code | calibration.code_error_lsb | at most 1 LSB | 0 | 0 | 0 |
| dark_offset | dark.offset_mv, out less the column's own VCM, sigma of 30 samples | at most 3 mV | 0.15 | | |
| dark_noise | noise.output_uv at 85 C, a .noise estimate | at most 800 uV rms | 529 | 522 | 536 |
| power | column.power_uw | at most 120 uW at tt | 66.5 | | |
| fpn_10na (stretch) | fpn.output_mv, sigma of 30 samples | at most 12 mV | 6.23 | | |
| fpn_margin | fpn.output_mv, sigma of 30 samples | at most 10 mV | 6.23 | | |
| amplifier_stability | ota_loop.phase_margin_deg | at least 60 deg | 85.0 | 89.7 | 83.3 |
| pixel_loop_stability | pixel_loop.phase_margin_deg | at least 45 deg | 60.1 | 58.4 | 61.8 |
| model_agreement | model.error_mv | at most 20 mV | 3.54 | 7.95 | 4.33 |
| model_error | model.error_mv | at most 10 mV | 3.54 | 7.95 | 4.33 |
| logic_bench, logic_checks, logic_reset | logic.failures, checks, reset_unknowns | 0, at least 64, 0 | 0, 22122, 0 | | |
| flow_setup, flow_hold | flow.setup_slack_ns, hold_slack_ns | at least 0 ns | 2498.5, 0.169 | | |
| flow_route | flow.route_violations | 0 | 0 | | |
| search_powerup, search_blanking | column code less the ideal code | at most 1 LSB | 0, 0 | 0, 0 | 0, 0 |
| select_clip_margin | pixel_levels.clip_margin_mv, after release | at least 50 mV | 307.4 | 75.1 | 503.1 |
| release_step | dark.release_step_mv | at most 10 mV | 1.34 | 0.68 | 3.73 |
| dark_drift | dark.dark_drift_mv, over a 1 ms dark frame | at most 10 mV | 0.05 | 0.05 | 1.11 |
| hold_droop | column.hold_droop_mv, log reference and the 1 pA and 100 nA frames | at most 1 mV | 0.35 | 0.28 | 0.58 |
| vref_droop | vref_load.vref_droop_mv | at most 2 mV | 0.25 | 0.20 | 0.40 |
| overrange | vref_load.overrange_min_step_mv | at least -2 mV | -1.44 | -1.20 | -1.47 |
| reset_drop | vref_load.reset_drop_mv | at most 10 mV | 3.21 | 3.10 | 3.12 |
| bright_search | vref_load.bright_search_error_lsb | at most 1 LSB | 0 | 0 | 0 |
| vref_stability | vref_loop.phase_margin_deg | at least 60 deg | 83.1 | 87.7 | 80.8 |
| vref_tracking | calibration.vref_tracking_mv | at most 10 mV | 0.25 | 0.25 | 0.43 |
| reference_mismatch | calibration.ref_error_mv, each of 30 samples | at most 30 mV | 13.0 at worst | | |
| code_mismatch | calibration.code_error_lsb, each of 30 samples | at most 1 LSB | 1 at worst | | |
| comparator_offset_sigma | comparator_decision.offset_mv, sigma of 30 samples | at most 3 mV | 2.59 | | |
| log_reference | log_reference.error_mv | at most 10 mV | 0.005 | 0.000 | 0.95 |
| log_reference_mismatch (stretch) | log_reference.error_signed_mv, sigma of 30 samples | at most 17 mV | 7.78 | | |
| log_slope (stretch) | transfer.slope_1n_10n_mv | 65 to 100 mV | 130.2 | 110.3 | 135.0 |
| model_sensitivity | model_alone.sensitivity_mv_per_pa | at least 25 mV/pA at tt | 30.24 | | |

The stretch row log_slope is not met: the feedback transistor stays near threshold, because a device in weak
inversion spreads its 1 nA source-gate voltage over the corners by more than the window between the lowest DAC
tap at ff_hot and the select clip at ss_cold (see doc/design_review.rst, R18 and R27). It gates nothing. The
figures that no row gates (slopes, knee, knee margin, log reference and its hold, power at the other corners,
the fitted feedback law, the CPU time of each bench) are in the datasheet. The whole-column run at tt below shows
the power-up search, the log reference frame and its hold, the 1 pA frame, the blanking search and the 100 nA
frame (`make column`).

![whole column at tt](doc/column_transient.png)

The crossings of the specification's ranges were run once outside CI with each block's shortest bench, and the
transfer deck at the crossings, fs and sf for the sensitivity and the knee margin, which meet the goal of
22 mV/pA at every corner run, 25.5 mV/pA at the least (ss, 1.71 V, 85 C; doc/crossings.rst). The model's transfer
record covers the crossings too (doc/record_transfer.rst). The design's failures and their fixes are in
doc/design_notes.rst, and the review's findings with the runs that cover them in doc/design_review.rst.

Five planted faults, each a patch in tests/faults/ that signoff applies to a copy, were caught in that run: the
select drawn without its deep n-well (select_clip_margin), one C1 unit wired to C2's plate in the layout alone
(LVS of cds_amp), the follower drawn 25 um wide in the schematic and the layout (select_clip_margin at ss_cold,
where the wider follower lifts the dark level into the select's clip), az held one clock too long, so that the
autozero opens after the reset is released (logic_bench), and one C1 unit wired to C2 in cds_amp's schematic and
layout alike, so that LVS still matches and C1/C2 is 3/5 (model_sensitivity: the model, fitted to the patched
extracted cds_amp, read 18.15 mV/pA at tt in the fault run of the release run of commit 40dea69 named under
Release, against 30.24 mV/pA unpatched).

`signoff/pending` is empty. signoff runs only the benches that a row reads, so the block benches `cds_amp_step`
(in the column's configuration), `dac_codes`, `logic_cosim` and `vref_tracking` did not run in CI, and
`comparator_decision` ran over its 30 mismatch samples at tt only.

## Blocks

| cell | source | contents |
|---|---|---|
| pixel | xschem/pixel.sch, layout/pixel.tcl | a two-finger 2.5 um pfet_01v8 reset device to VREF whose fingers share their drain on FD, two 0.5 um by 4 um pfet_01v8 feedback fingers sharing the drain on FD, nfet_03v3_nvt follower (2.5 um by 0.9 um), four 7.5 um nfet_01v8 select fingers in an isolated p-well with the body on col, and a metal-1 compensation line beside FD (0.67 fF, in the extraction only) |
| row_driver | xschem/row_driver.sch | inverter pairs that buffer rst_b and sel for one pixel row, outside the pixel; the reset gate rises in 2 to 6 ns through a 5 um long pull-up, and an inverter one stage behind it drives the compensation line in antiphase |
| column_bias | xschem/column_bias.sch | diode at the 1 uA bias input, 4 uA column load, 2 uA for the OTA, 1 uA each for the VREF buffer's tail and the comparator's preamplifier bias |
| ota | xschem/ota.sch | two-stage Miller OTA with a PMOS (lvt) input pair, 14 uA, its bias through an RC filter of four long nfet_01v8 in series and 1.1 pF |
| cds_amp | xschem/cds_amp.sch, layout/cds_amp.tcl | C1 = C2 = 0.5 pF in four cap_mim_m3_1 units each, autozero with the OTA offset stored on C2, a T input switch whose middle node is clamped to VCM while out holds, a p+ leakage twin on the summing node, the OTA drawn inside |
| comparator | xschem/comparator.sch | preamplifier (three 4 um by 1 um pfet_01v8 units a side, eight 50 kohm res_high_po units a side as loads, 125 fF MIM on each output, about 1.5 uA), StrongARM latch with a PMOS input pair, SR latch |
| dac | xschem/dac.sch | res_high_po string from VSS to VDD with 64 lvt PMOS tap switches on eight row lines, chosen by a NAND3 column decoder on code0 to code2 and a three-level PMOS tree on code3 to code5, and a separate divider for VCM |
| vref_buffer | xschem/vref_buffer.sch | unity-gain buffer from the DAC tap to VREF: nfet_01v8 pair with a pfet_01v8_lvt mirror, pfet_01v8_lvt common-source output with a res_high_po sink, Miller compensation, 2.9 pF of decoupling, about 6.5 uA |
| column | spice/column.spice | the cells above, wired, with the estimated loads of the column line and VREF |
| column_logic | logic/column_logic.sv, logic/column_search.sv | the frame sequencer and the 6-bit search, run in ngspice through d_cosim and Icarus |

The VREF taps run from 0.5 VDD to 0.833 VDD in 63 steps of VDD/189. The buffer follows every tap within 1 mV at
every corner and crossing, and holds VREF within 0.6 mV from no light to 2 uA on the main pixel.

## Ports of the column

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ibias | input | 1 uA from the chip's bias generator, sunk by column_bias |
| vtarget | input | 0.45 V calibration target |
| pd, pd_ref | analog | FD of the pixel and of the reference, where the photodiode attaches |
| rst_b, sel | digital in | main pixel reset (low resets) and select |
| ref_rst_b, ref_sel | digital in | the same for the reference pixel |
| az, smp | digital in | amplifier autozero and input connection |
| code0 to code5 | digital in | DAC code from the frame logic, code5 the MSB |
| cmp_clk | digital in | comparator strobe, high evaluates |
| cmp_out | digital out | latched decision, high when col is above vtarget |
| out | analog out | VCM + (C1/C2)(reset level - signal level), rising with light; after each search it holds the log reference |

## Frame logic

column_logic (logic/column_logic.sv) runs every frame from a 100 kHz clock, and column_search
(logic/column_search.sv) holds the 6-bit search that it starts. Every frame bench takes the controls of the
column from column_logic in ngspice through d_cosim and Icarus, and the calibration bench runs column_search
alone so that it can start a search from code 63.

| port | direction | description |
|---|---|---|
| clk | in | 100 kHz, both edges used |
| reset | in | active high, asserted at once, released on a rising edge after two clocks |
| cmp_out | in | comparator decision, sampled on the rising edge that ends each bit |
| code[5:0] | out | DAC code, 32 after reset, changes only on rising edges |
| cmp_clk | out | rises on the falling edge of each bit's third clock, falls on the next rising edge |
| rst_b, sel | out | main pixel reset (low resets) and select |
| ref_rst_b, ref_sel | out | the same for the reference pixel |
| az, smp | out | amplifier autozero and input connection |
| main_valid | out | high while out holds the main pixel's sample, during each blanking search |
| reference_valid | out | high while out holds the log reference |

After reset the sequencer runs the power-up search, the log reference frame and its hold, and then repeats the
frame below. S is the rising edge that starts a search, and the frame is 151 clocks (1.51 ms).

| clocks from S | step | controls |
|---|---|---|
| 0 to 20 | search | ref_sel and ref_rst_b high, main pixel in reset with sel low; the previous code is held for 2 clocks, then each bit takes 3 clocks and is strobed on the falling edge of its third clock; main_valid high from 0 to 19.5 after every search but the first |
| 20 to 27 | log reference frame | ref_rst_b low, az and smp high; az falls at 21.5, ref_rst_b rises at 22, smp falls at 27 |
| 27 to 48 | log reference hold | ref_sel and ref_rst_b fall at 28; reference_valid high from 28 to 47.5 |
| 48 to 50 | reset | sel, az and smp high, rst_b low; az falls at 49.5 |
| 50 to 150 | integration | rst_b rises at 50, smp falls at 150, exactly 100 clocks later |
| 150 to 151 | sample | sel and rst_b stay high for one clock, then the next search starts |

A pixel's select and reset never move on the edge where smp falls, because the column step would reach the
held output. Each valid window closes half a clock before the edge that starts the next sample.

## Logic flow

column_logic is placed and routed by the kit's stock OpenROAD-flow-scripts on sky130hd. `make flow` runs
scripts/run_flow.sh with flow/config.mk in build/flow on two cores and prints the figures that
scripts/flow_bench.py reads from the flow's metrics. The bench `flow` of signoff/column.toml runs the same in its
own folder. Every file in logic/ except the testbench is synthesised. Yosys reads them with its slang frontend,
which reads the SystemVerilog enumeration of the steps.

Timing is repaired and reported at two corners in one run: slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C). Both carry a 5% derate on cell and net delays, 0.95 early and 1.05 late. flow/column_logic.sdc is read
again once the clock tree is built, so that the port budgets count from the mean clock arrival at the registers,
and timing is repaired only then, with a hold margin of 0.1 ns.

| port | budget |
|---|---|
| clk | 10 us period, both edges used |
| cmp_out | arrives 0 to 1 us after the falling edge |
| reset | at most 5 us to the synchroniser, with no removal check |
| every output | settled 2.5 us ahead of the next rising edge |

The outputs launched on the falling edge (cmp_clk, az, main_valid, reference_valid) therefore have 2.5 us and
set the worst setup slack. The figures below come from the flow bench of the run named under Results.

| figure | value |
|---|---|
| setup slack, worse corner | 2498.53 ns |
| hold slack, worse corner (removal check of the synchronised reset) | 0.169 ns |
| detailed-route and antenna violations | 0 |
| cells, fill excluded | 337, of which 99 are tap cells |
| die | 94.2 um x 94.2 um, 8876 um2 |
| CPU time of the bench | 174 s, with the flow on 2 cores |

## Layout

The pixel and cds_amp are drawn by short Magic Tcl scripts from the kit's device generators (`make layout` writes
build/pixel.gds and build/cds_amp.gds). In the pixel the reset and feedback devices share one n-well tied to
VREF, the native follower sits in the substrate, and the four select fingers sit in an isolated p-well tied to
col inside a deep n-well ringed at vdd. The two reset fingers share one drain on FD, as do the two feedback
fingers, which halves the p+ junction on FD. FD is one metal-1 bar away from the reset and select gate lines, and
the compensation line from row_driver runs in metal-1 beside it, for 0.67 fF of extracted coupling. In
cds_amp C1 and C2 are eight 7.75 um units placed ABBA over BAAB inside a ring of dummy units whose plates are
tied to vss. The switches, the input inverters and the OTA sit in two rows below them, with the Miller capacitor
and the capacitor of the OTA's bias filter to the right. Every device of a drawn cell is a single finger in its schematic too, because Magic extracts each
finger as a device of its own and the kit's model bins differ between a multi-finger device and its fingers.

| cell | area | configuration | row on the cell alone (extracted, tt / ss_cold / ff_hot) |
|---|---|---|---|
| pixel | 295 um2 | signoff/pixel.toml | select clip margin after release 308.0 / 72.9 / 506.8 mV, at least 50 |
| cds_amp | 6117 um2 | signoff/cds_amp.toml | gain 0.9974 / 0.9977 / 0.9971, from 0.99 to 1.01 |

Both configurations check DRC in the KLayout and Magic decks, LVS and the extraction (capacitance only). The
column's configuration simulates both extracted netlists in every bench. The pictures are drawn by
`make layout_png`.

![pixel layout](doc/pixel_layout.png)

![cds_amp layout](doc/cds_amp_layout.png)

## Real-number model

model/column_model.sv models the column in real-number SystemVerilog for Icarus, driven by column_logic. The
feedback transistor's source-gate voltage is a cubic in the logarithm of its current about 1 nA,
V_SG = V_1 + U_T (n l + m l^2/2 + q l^3/3) with l = ln(I/1 nA), so that its slope factor n + m l + q l^2 steepens
from picoamperes to nanoamperes as the transistor's does. V_1, n, m and q are fitted by linear least squares to
the pixel's block run from 1 pA to 100 nA at each corner, and the model inverts the law by Newton's method. The
knee is where the gain of the FD level integrated over the frame has halved. The command bench `model` fits its
parameters from block runs at each corner, runs the model through the transfer sweep and compares it with the
transistor transfer curve at the same corner, and the bench `model_alone` runs the same fit and model without
the transfer deck (doc/column_model.rst). These figures come from the run above.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model.error_mv (rows model_agreement, at most 20 mV, and model_error, at most 10 mV) | 3.54 | 7.95 | 4.33 |
| model_alone.sensitivity_mv_per_pa (row model_sensitivity, at least 25 mV/pA at tt) | 30.24 | | |
| model.knee_pa | 9.73 | 11.62 | 9.12 |
| model.feedback_voltage_v (V_1) | 0.708 | 0.856 | 0.592 |
| model.feedback_slope (n) | 1.976 | 2.389 | 1.702 |
| model.feedback_slope_rise (m) | 0.138 | 0.083 | 0.128 |
| model.feedback_slope_curvature (q) | 0.0040 | -0.0122 | 0.0138 |
| model.feedback_residual_mv, the law's largest error over the fitted points | 2.22 | 3.36 | 1.52 |
| model.follower_residual_mv | 1.96 | 3.29 | 2.31 |
| CPU time of the model bench (s) | 256 | 262 | 252 |

The model bench at ss, 1.71 V, 85 C, run outside CI, finds the knee at 7.44 pA with an error of 4.45 mV
(doc/crossings.rst).

## Records

Records too long for CI are made from the real-number model, fitted at each corner from the transistor netlists
(the pixel and cds_amp extracted, the other cells from their schematics). scripts/records.py fits the model once
at each corner and temperature with the bench `model_fit` of benches/records.toml, which adds that bench to the
crossings' configuration, and reuses the fit for every model run there within one make run. It keeps two fits or
model runs going at once, writes its record into doc/ with the command and commit that made it, and lists every
run that failed and every figure that left its window. The target then exits non-zero. The committed records
come from one run of `make records` in the clean clone of commit 40dea69 after its `.ci/run` (the only change
in it was the whole-column plot that `make column` redraws), which took 8 min 18 s of wall time and 13 min 2 s of
CPU time with 2 cores in use, while a release run of signoff shared the machine. The single targets were last
timed at commit 365e496.

| target | writes | wall time | CPU time |
|---|---|---|---|
| `make record_transfer` | doc/record_transfer.rst and doc/record_transfer.csv: the held output at ten points a decade from 1 pA to 2 uA at tt, ss_cold, ff_hot and the four crossings, with each corner's knee, slopes, smallest step and output at 2 uA | 4 min 16 s (365e496) | 7 min 33 s |
| `make record_temperature` | doc/record_temperature.rst: the knee, the log reference and the searched code at tt and 1.8 V at -40, -10, 27, 55 and 85 C | 2 min 21 s (365e496) | 4 min 5 s |
| `make record_calibration` | doc/record_calibration.rst: the searched and ideal codes and the reference column's error at targets from 0.40 to 0.50 V at tt, ss_cold and ff_hot | 1 min 42 s (365e496) | 2 min 43 s |
| `make records` | all three from one set of fits (11 fits in all) | 8 min 18 s (40dea69) | 13 min 2 s |

Every run completed, and no figure left its window. Every search at every corner and target lands on its
ideal code, and the reference column stays within 9.3 mV under its target from 0.40 to 0.50 V. Over the seven
corners the knee lies between 7.44 pA (ss_hot_low_vdd) and 11.62 pA (ss_cold), and from -40 to 85 C at tt it
falls from 12.3 to 8.3 pA while the searched code falls from 41 to 16.

## Datasheet plots

`make datasheet` draws these plots into doc/ with scripts/datasheet_plots.py, after the layout pictures
(`make layout_png`), and writes the datasheet's results table (doc/datasheet_results.rst) with
scripts/datasheet_table.py. It reads the results that `signoff run signoff/column.toml` leaves in
build/signoff/column (the model bench's points, the column bench's code sweep and its raw file at tt, the noise
bench at 85 C and the table of values) and doc/record_transfer.csv, and stops with a message when any of them is
missing or garbled. The committed plots and table were drawn from the release run of signoff/column.toml that followed the run
named under Results in the same clone and printed the same figures, and from the records above. Their
transistor figures come from the extracted pixel and cds_amp with the other cells from their schematics.

![transfer curve, transistors and model](doc/transfer_model_transistors.png)

![logarithmic region, model](doc/log_region.png)

![calibration search at tt](doc/calibration_search.png)

![VREF against code](doc/vref_against_code.png)

![noise contributions at 85 C](doc/noise_contributions.png)

## Release

`signoff run --release` was run on each configuration in the clean clone of commit 40dea69, after its `.ci/run`.
Their last lines were:

```
SIGNOFF PASS cds_amp: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS pixel: 5 passed; not applicable: lef, rebuilt, goals, faults
SIGNOFF PASS column: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

## Tools and commands

The project needs ngspice 45 with d_cosim and Icarus support, xschem and Magic with the SKY130 PDK under
`$PDK_ROOT`, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (with Yosys's slang plugin), Python 3, and `signoff`, the sign-off command installed on this kind of machine. Only
a signoff run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`. On a fresh machine of this kind, set up with:

```
apt-get update && apt-get install -y make
python3 -m pip install pytest matplotlib klayout
```

| command | what it does |
|---|---|
| `make column` | the main job: netlists the cells, draws the layouts, builds the logic, runs the whole-column bench at tt and draws `doc/column_transient.png` |
| `make test` | builds everything from source, runs the tests of the measurement scripts, then `signoff run` on every configuration in signoff/ |
| `make layout` | runs each Magic script in layout/ and writes the cell's GDS into build/ |
| `make layout_png` | draws the pictures of the layouts into doc/ |
| `make flow` | runs column_logic through the OpenROAD flow in build/flow and prints its slack and route figures |
| `make records` | writes the transfer, temperature and calibration records into doc/ from the model (`make record_transfer`, `record_temperature` and `record_calibration` write one each) |
| `make datasheet` | draws the datasheet plots into doc/ from a signoff run of signoff/column.toml and the transfer record |
| `signoff sim benches/crossings.toml BENCH --corner NAME` | runs one bench at one crossing |

`bash .ci/run` installs what the two commands need and runs `make column` and `make test`.
