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

Every figure below comes from the `.ci/run` that was made on a clean clone of commit 3631452 with an empty
HOME, with the seeds that signoff fixes. The pixel and cds_amp are simulated from their extracted layouts and
every other cell from its schematic. tt is tt, 1.8 V, 27 C; ss_cold is ss, 1.71 V, -40 C with high resistors and
capacitors; ff_hot is ff, 1.89 V, 85 C with low ones. The noise rows are taken at 85 C at each process and supply
corner, and the mismatch rows over 30 samples at tt. Each of the three configurations ended SIGNOFF PASS, and the
whole `.ci/run` took 24 min 49 s on 8 cores, 21 min 41 s of it in the column's specification. The datasheet
(doc/datasheet.rst) lists every row at each corner with its limit and margin, from the same run.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typical, function | column.span_mv | at least 300 mV | 672.9 | 681.6 | 670.5 |
| monotonic | transfer.min_step_mv | at least 5 mV | 28.2 | 29.1 | 26.5 |
| sensitivity | transfer.sensitivity_mv_per_pa | at least 25 mV/pA at tt | 29.9 | (31.2) | (25.0) |
| reference_accuracy | calibration.ref_error_mv | at most 30 mV | 0.36 | 1.76 | 6.24 |
| calibration_code | calibration.code_error_lsb | at most 1 LSB | 0 | 0 | 0 |
| dark_offset | dark.offset_mv, sigma of 30 samples | at most 3 mV | 0.18 | | |
| dark_noise | noise.output_uv at 85 C, a .noise estimate | at most 800 uV rms | 582 | 579 | 587 |
| power | column.power_uw | at most 120 uW at tt | 66.5 | | |
| fpn_10na (stretch) | fpn.output_mv, sigma of 30 samples | at most 12 mV | 11.86 | | |
| amplifier_stability | ota_loop.phase_margin_deg | at least 60 deg | 85.0 | 89.7 | 83.3 |
| pixel_loop_stability | pixel_loop.phase_margin_deg | at least 45 deg | 55.8 | 54.1 | 57.8 |
| model_agreement | model.error_mv | at most 20 mV | 12.5 | 13.8 | 12.7 |
| logic_bench, logic_checks, logic_reset | logic.failures, checks, reset_unknowns | 0, at least 64, 0 | 0, 22122, 0 | | |
| flow_setup, flow_hold | flow.setup_slack_ns, hold_slack_ns | at least 0 ns | 2498.5, 0.169 | | |
| flow_route | flow.route_violations | 0 | 0 | | |
| search_powerup, search_blanking | column code less the ideal code | at most 1 LSB | 0, 0 | 0, 0 | 0, 0 |
| select_clip_margin | pixel_levels.clip_margin_mv, after release | at least 50 mV | 330.2 | 98.6 | 523.6 |
| release_step | dark.release_step_mv | at most 10 mV | 0.60 | 1.29 | 2.93 |
| dark_drift | dark.dark_drift_mv, over a 1 ms dark frame | at most 10 mV | 0.06 | 0.05 | 1.13 |
| hold_droop | column.hold_droop_mv | at most 1 mV | 0.33 | 0.27 | 0.58 |
| vref_droop | vref_load.vref_droop_mv | at most 2 mV | 0.25 | 0.20 | 0.40 |
| overrange | vref_load.overrange_min_step_mv | at least -2 mV | -1.43 | -1.28 | -1.45 |
| reset_drop | vref_load.reset_drop_mv | at most 10 mV | 3.21 | 3.10 | 3.12 |
| bright_search | vref_load.bright_search_error_lsb | at most 1 LSB | 0 | 0 | 0 |
| vref_stability | vref_loop.phase_margin_deg | at least 60 deg | 83.1 | 87.7 | 80.8 |
| vref_tracking | calibration.vref_tracking_mv | at most 10 mV | 0.25 | 0.25 | 0.43 |
| reference_mismatch | calibration.ref_error_mv, each of 30 samples | at most 30 mV | 12.5 at worst | | |
| code_mismatch | calibration.code_error_lsb, each of 30 samples | at most 1 LSB | 1 at worst | | |
| comparator_offset_sigma | comparator_decision.offset_mv, sigma of 30 samples | at most 3 mV | 2.59 | | |
| log_reference | log_reference.error_mv | at most 10 mV | 0.005 | 0.000 | 0.95 |
| log_reference_mismatch (stretch) | log_reference.error_signed_mv, sigma of 30 samples | at most 17 mV | 14.7 | | |
| log_slope (stretch) | transfer.slope_1n_10n_mv | 65 to 100 mV | 130.2 | 110.3 | 135.0 |
| model_sensitivity | model_alone.sensitivity_mv_per_pa | at least 25 mV/pA at tt | 28.3 | | |

The sensitivity in parentheses is printed by the transfer bench at ss_cold and ff_hot, where no row holds it.

The stretch row log_slope is not met: the feedback transistor stays near threshold, because a device in weak
inversion spreads its 1 nA source-gate voltage over the corners by more than the window between the lowest DAC
tap at ff_hot and the select clip at ss_cold (see doc/design_review.rst, R18 and R27). It gates nothing. The
figures that no row gates (slopes, sensitivity at ss_cold and ff_hot, knee, log reference and its hold, power at
the other corners, the fitted feedback law, the CPU time of each bench) are in the datasheet. The whole-column run at tt below shows the power-up
search, the log reference frame and its hold, the 1 pA frame, the blanking search and the 100 nA frame (`make
column`).

![whole column at tt](doc/column_transient.png)

The crossings of the specification's ranges were run once outside CI with each block's shortest bench
(doc/crossings.rst), and the model's transfer record covers them too (doc/record_transfer.rst). The design's
failures and their fixes are in doc/design_notes.rst, and the review's findings with the runs that cover them in
doc/design_review.rst.

Four planted faults, each a patch in tests/faults/ that signoff applies to a copy, were caught in that run: the
select drawn without its deep n-well (select_clip_margin), one C1 unit wired to C2's plate (LVS of cds_amp), the
follower drawn 11 um wide in the schematic and the layout (select_clip_margin at ss_cold, where the wider
follower lifts the dark level towards the select's clip; it also takes the model's C_FD from 26.2 to 32.9 fF and
its sensitivity at tt from 28.3 to 25.4 mV/pA, which still meets model_sensitivity), and az held one clock too
long, so that the autozero opens after the reset is released (logic_bench). A fifth, added after that run, wires the
same C1 unit to C2 in cds_amp's schematic and layout alike, so LVS still matches, and in signoff's fault run of it
at commit 392a8b9 the model's sensitivity at tt, fitted to the extracted cds_amp, was 17.0 mV/pA against 28.3
without it (model_sensitivity).

`signoff/pending` is empty. signoff runs only the benches that a row reads, so the block benches `cds_amp_step`
(in the column's configuration), `dac_codes`, `logic_cosim` and `vref_tracking` did not run in CI, and
`comparator_decision` ran over its 30 mismatch samples at tt only.

## Blocks

| cell | source | contents |
|---|---|---|
| pixel | xschem/pixel.sch, layout/pixel.tcl | a two-finger 2.5 um pfet_01v8 reset device to VREF whose fingers share their drain on FD, two 0.5 um by 4 um pfet_01v8 feedback fingers sharing the drain on FD, nfet_03v3_nvt follower (1 um by 0.9 um), four 5 um nfet_01v8 select fingers in an isolated p-well with the body on col, and a metal-1 compensation line beside FD (0.67 fF, in the extraction only) |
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
| pixel | 263 um2 | signoff/pixel.toml | select clip margin after release 330.6 / 95.6 / 527.5 mV, at least 50 |
| cds_amp | 6117 um2 | signoff/cds_amp.toml | gain 0.9974 / 0.9977 / 0.9971, from 0.99 to 1.01 |

Both configurations check DRC in the KLayout and Magic decks, LVS and the extraction (capacitance only). The
column's configuration simulates both extracted netlists in every bench. The pictures are drawn by
`make layout_png`.

![pixel layout](doc/pixel_layout.png)

![cds_amp layout](doc/cds_amp_layout.png)

## Real-number model

model/column_model.sv models the column in real-number SystemVerilog for Icarus, driven by column_logic. The
feedback transistor follows its law from weak to strong inversion, I = I_s ln^2(1 + exp((V_SG - V_t)/(2 n U_T))),
with the specific current I_s, the threshold V_t and the slope factor n fitted to the pixel's block run at each
corner. The command bench `model` fits its parameters from block runs at each corner, runs the model through the
transfer sweep and compares it with the transistor transfer curve at the same corner, and the bench `model_alone`
runs the same fit and model without the transfer deck (doc/column_model.rst). These figures come from the run
above.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model.error_mv (row model_agreement, at most 20 mV) | 12.5 | 13.8 | 12.7 |
| model_alone.sensitivity_mv_per_pa (row model_sensitivity, at least 25 mV/pA at tt) | 28.3 | | |
| model.knee_pa | 6.74 | 9.10 | 4.64 |
| model.feedback_specific_na (I_s) | 48.1 | 72.2 | 39.3 |
| model.feedback_threshold_v (V_t) | 0.877 | 1.026 | 0.760 |
| model.feedback_slope (n) | 1.67 | 2.01 | 1.50 |
| model.feedback_residual_mv, the law's largest error over the fitted points | 17.3 | 17.4 | 8.0 |
| CPU time of the model bench (s) | 483 | 448 | 438 |

The model's error against the transistors is mostly the law's residual: one slope factor cannot follow the
feedback transistor's slope per decade, which steepens from picoamperes to nanoamperes.

## Records

Records too long for CI are made from the real-number model, fitted at each corner from the transistor netlists
(the pixel and cds_amp extracted, the other cells from their schematics). scripts/records.py fits the model once
at each corner and temperature with the bench `model_fit` of benches/records.toml, which adds that bench to the
crossings' configuration, and reuses the fit for every model run there within one make run. It keeps two fits or
model runs going at once, writes its record into doc/ with the command and commit that made it, and lists every
run that failed and every figure that left its window. The target then exits non-zero. The committed records
come from one run of `make records` at commit efadfdf, which took 6 min 17 s of wall time and 11 min 53 s of CPU
time on a shared 8-core machine with 2 cores in use. The single targets were last timed at commit 365e496.

| target | writes | wall time | CPU time |
|---|---|---|---|
| `make record_transfer` | doc/record_transfer.rst and doc/record_transfer.csv: the held output at ten points a decade from 1 pA to 2 uA at tt, ss_cold, ff_hot and the four crossings, with each corner's knee, slopes, smallest step and output at 2 uA | 4 min 16 s (365e496) | 7 min 33 s |
| `make record_temperature` | doc/record_temperature.rst: the knee, the log reference and the searched code at tt and 1.8 V at -40, -10, 27, 55 and 85 C | 2 min 21 s (365e496) | 4 min 5 s |
| `make record_calibration` | doc/record_calibration.rst: the searched and ideal codes and the reference column's error at targets from 0.40 to 0.50 V at tt, ss_cold and ff_hot | 1 min 42 s (365e496) | 2 min 43 s |
| `make records` | all three from one set of fits (11 fits in all) | 6 min 17 s (efadfdf) | 11 min 53 s |

The run exited non-zero for one figure outside its window: at ss_hot_low_vdd the model has no knee. The release
step there is -0.7 mV, and at 85 C the feedback transistor's channel and its n-well junction carry about as
much as the linear ramp of a picoampere, so the pixel is logarithmic from the lowest current. Every search at
every corner and target lands on its ideal code, and the reference column stays within 9.4 mV under its target
from 0.40 to 0.50 V. Over the other six corners the knee lies between 4.2 pA (ff_hot_low_vdd) and 9.1 pA
(ss_cold), and from -40 to 85 C at tt it falls from 10.1 to 3.0 pA while the searched code falls from 41 to 16.

## Datasheet plots

`make datasheet` draws these plots into doc/ with scripts/datasheet_plots.py, after the layout pictures
(`make layout_png`), and writes the datasheet's results table (doc/datasheet_results.rst) with
scripts/datasheet_table.py. It reads the results that `signoff run signoff/column.toml` leaves in
build/signoff/column (the model bench's points, the column bench's code sweep and its raw file at tt, the noise
bench at 85 C and the table of values) and doc/record_transfer.csv, and stops with a message when any of them is
missing or garbled. The committed plots and table were drawn from the run named under Results, whose transistor
figures come from the extracted pixel and cds_amp with the other cells from their schematics.

![transfer curve, transistors and model](doc/transfer_model_transistors.png)

![logarithmic region, model](doc/log_region.png)

![calibration search at tt](doc/calibration_search.png)

![VREF against code](doc/vref_against_code.png)

![noise contributions at 85 C](doc/noise_contributions.png)

## Release

`signoff run --release` was run on each configuration in the clean clone of commit 3631452, after its `.ci/run`.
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
