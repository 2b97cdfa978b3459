# Diglux

Diglux is a wide-dynamic-range pixel column for SKY130 at 1.71 to 1.89 V and -40 to 85 C. A linear-logarithmic
pixel integrates its photocurrent on the floating diffusion (FD) for 1 ms. A PMOS feedback transistor from VREF
to FD, gated by the follower output, compresses strong light logarithmically, so the output stays unsaturated and
monotonic from 1 pA to 100 nA. The position of the logarithmic region depends on VREF and on the feedback
transistor's threshold, so a reference twin of the pixel, driven at 1 nA, is held at 0.45 V on the column line by
a 6-bit successive-approximation search of VREF. The search runs at power-up and in every frame's blanking. A
switched-capacitor double-sampling amplifier of gain one reads the column for the column-parallel ADC that
follows.

```
                                            vtarget (0.45 V)
                                                  |
  pd ------ [pixel] -----+                        v
  pd_ref -- [pixel] -----+--- col ---+---- [comparator] --- cmp_out ---> [column_logic]
  (reference twin)       |           |            ^                          |  |
                 [column_bias]       |            +------- cmp_clk ----------+  |
                      ^              +---- [cds_amp] ---> out (to the ADC)      |
                    ibias                      ^                                |
                                          vcm [dac]                             |
  vref (both pixels) <-- [vref_buffer] <-- [dac] <---- code[5:0] ---------------+
```

## Blocks

| cell | source | contents |
|---|---|---|
| pixel | xschem/pixel.sch, layout/pixel.tcl | pfet_01v8 reset to VREF, nfet_03v3_nvt follower (1 um by 0.9 um), nfet_01v8 select in an isolated p-well with its body on col, pfet_01v8 feedback transistor (four single fingers sharing their drains on FD) |
| column_bias | xschem/column_bias.sch | diode at the 1 uA bias input, 4 uA column load, 2 uA for the OTA |
| pixel | xschem/pixel.sch | pfet_01v8 reset to VREF, nfet_03v3_nvt follower (1 um by 0.9 um), nfet_01v8 select with its body on col, pfet_01v8 feedback transistor (two fingers sharing the drain on FD), input inverters for rst_b and sel |
| column_bias | xschem/column_bias.sch | diode at the 1 uA bias input, 4 uA column load, 2 uA for the OTA, the 1 uA tail of the VREF buffer |
| ota | xschem/ota.sch | two-stage Miller OTA with a PMOS (lvt) input pair, 14 uA |
| cds_amp | xschem/cds_amp.sch, layout/cds_amp.tcl | C1 = C2 = 0.5 pF in four cap_mim_m3_1 units each, autozero with the OTA offset stored on C2 |
| comparator | xschem/comparator.sch | StrongARM latch with a PMOS input pair and an SR latch |
| dac | xschem/dac.sch | res_high_po string from VSS to VDD with a row-column tap decoder for VREF, and a separate divider for VCM |
| vref_buffer | xschem/vref_buffer.sch | unity-gain buffer from the DAC tap to VREF: nfet_01v8 pair with a pfet_01v8_lvt mirror, pfet_01v8_lvt common-source output with a res_high_po sink, Miller compensation, 2.9 pF of decoupling, about 6.5 uA |
| column | spice/column.spice | the cells above, wired, with the estimated loads of the column line and VREF |
| column_logic | logic/column_logic.sv | the 6-bit search, run in ngspice through d_cosim and Icarus |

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
| code0 to code5 | digital in | DAC code from the search logic, code5 the MSB |
| cmp_clk | digital in | comparator strobe, high evaluates |
| cmp_out | digital out | latched decision, high when col is above vtarget |
| out | analog out | VCM + (C1/C2)(reset level - signal level), rising with light |

## Search logic

| port | direction | description |
|---|---|---|
| clk | in | 100 kHz, both edges used |
| reset | in | active high, asserted at once, released on a rising edge after two clocks |
| start | in | a search starts at the first rising edge with start high while idle |
| cmp_out | in | sampled on the rising edge that ends each bit |
| code[5:0] | out | 32 after reset; changes only on rising edges |
| cmp_clk | out | rises on the falling edge of each bit's third clock, falls on the next rising edge |
| busy | out | high for exactly the 20 clocks of a search |

A search holds the previous code for two clocks while the reference settles, then tries each bit for three clocks,
MSB first. A bit is kept while cmp_out is low.

## Results

Every figure below comes from a transistor-level simulation of the schematic netlists (no layout is drawn yet):
the `signoff run signoff/column.toml` that `.ci/run` made on a clean clone of commit 40e003e, with the seeds that
signoff fixes. tt is tt, 1.8 V, 27 C; ss_cold is ss, 1.71 V, -40 C with high resistors and capacitors; ff_hot is
ff, 1.89 V, 85 C with low ones. The noise rows are taken at 85 C at each process and supply corner. That run
ended SIGNOFF OPEN, with only the rows listed in `signoff/pending` open, and its spec check took 544 s on
8 cores.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typical, function | column.span_mv | at least 300 mV | 681.6 | 687.2 | 680.4 |
| monotonic | transfer.min_step_mv | at least 5 mV | 26.8 | 28.4 | 29.1 |
| sensitivity | transfer.sensitivity_mv_per_pa | at least 25 mV/pA at tt | 33.3 | 36.8 | 26.4 |
| reference_accuracy | calibration.ref_error_mv | at most 30 mV | 0.6 | 3.9 | 5.1 |
| calibration_code | calibration.code_error_lsb | at most 1 LSB | 0 | 0 | 0 |
| dark_offset | dark.offset_mv, sigma of 30 samples | at most 3 mV | 0.24 | | |
| dark_noise | noise.output_uv at 85 C, a .noise estimate | at most 800 uV rms | 691 | 665 | 691 |
| power | column.power_uw | at most 120 uW at tt | 50.5 | 45.2 | 59.8 |
| fpn_10na (stretch) | fpn.output_mv, sigma of 30 samples | at most 12 mV | 11.8 | | |
| amplifier_stability | ota_loop.phase_margin_deg | at least 60 deg | 78.5 | 84.8 | 75.8 |
| pixel_loop_stability | pixel_loop.phase_margin_deg | at least 45 deg | 55.5 | 53.3 | 57.9 |
| search_powerup | column.powerup_code_error_lsb | at most 1 LSB | 1 | 0 | 0 |
| search_blanking | column.blanking_code_error_lsb | at most 1 LSB | 0 | 1 | 0 |
| select_clip_margin | pixel_levels.clip_margin_mv | at least 50 mV | 330 | 98 | 525 |
| logic_bench, logic_checks, logic_reset | logic.failures, checks, reset_unknowns | 0, at least 64, 0 | 0, 129, 0 | | |

The searched codes are 26 or 27 at tt, 50 or 51 at ss_cold and 9 at ff_hot, against ideal codes of 27, 50 and
9 from a sweep of all 64 codes on the same transistors. The whole-column run at tt below shows the power-up
search, the 1 pA frame, the blanking search and the 100 nA frame.

![whole column at tt](doc/column_transient.png)

The model row and the flow rows have no bench yet, and the pixel's layout, the frame sequencer, the planted faults
and the double-sampled logarithmic reference are not built. They are listed in `signoff/pending`. The logic
bench checks the search around a behavioural comparator until the real-number model exists.

signoff runs only the benches that a row reads, so the block benches `cds_amp_step`, `comparator_decision`,
`dac_codes` and `logic_cosim` are not run in CI. They were run with `signoff sim` at the three corners while the
blocks were designed: the comparator's offset sigma was 4.15 mV over 10 mismatch samples at tt, its decision
took 50 to 115 ns at 1 mV of overdrive, the DAC's step was 9.1 to 10.0 mV with a DNL under 0.04 LSB, and the
amplifier's gain was 0.9996 to 0.9998 with an offset under 0.04 mV.

## Layout

cds_amp is drawn by `layout/cds_amp.tcl` from the kit's device generators. C1 and C2 are eight 7.75 um units
placed ABBA over BAAB inside a ring of dummy units whose plates are tied to vss. The switches, the input
inverters and the OTA sit in two rows below them, with the Miller capacitor to the right.
`signoff run signoff/cds_amp.toml` checks DRC in the KLayout and Magic decks, LVS and the extraction, and holds
the amplifier's gain between 0.99 and 1.01 on the extracted netlist (capacitance only), which the column
simulates too. It ended SIGNOFF PASS. With the extracted amplifier in the column, `signoff run
signoff/column.toml` ended SIGNOFF OPEN, and every row met except those listed in `signoff/pending`.

| figure (cds_amp_step, ota_loop) | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain | extracted | 0.99788 | 0.99815 | 0.99823 |
| gain | schematic | 0.99961 | 0.99967 | 0.99979 |
| offset_mv | extracted | -0.30 | 0.18 | 0.22 |
| held output step for 0.8 V on col (droop_mv) | extracted | -1.59 | -1.37 | -1.12 |
| phase_margin_deg | extracted | 84.6 | 89.2 | 83.2 |
| phase_margin_deg | schematic | 78.6 | 84.8 | 76.0 |

![cds_amp layout](doc/cds_amp_layout.png)

## Tools and commands

The project needs ngspice 45 with d_cosim and Icarus support, xschem and Magic with the SKY130 PDK under
`$PDK_ROOT`, Icarus Verilog, Python 3 with pytest, and `signoff`, the sign-off command installed on this kind of
machine. Only a signoff run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.
`$PDK_ROOT`, Icarus Verilog, Python 3 with pytest and the klayout module, and `signoff`, the sign-off command
installed on this kind of machine. Only a
signoff run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make column` | netlists the cells, builds the logic, runs the whole-column bench at tt and draws `doc/column_transient.png` |
| `make layout` | runs each Magic script in layout/ and writes the cell's GDS into build/ |
| `make test` | builds everything from source, runs the tests of the measurement scripts, then `signoff run` on every configuration in signoff/ |
| `make test` | builds everything from source, runs the tests of the measurement scripts, then `signoff run signoff/column.toml` |
| `make layout_png` | draws the layouts into `build/` and their pictures into `doc/` |

`bash .ci/run` installs what the tests need and calls `make test`.
