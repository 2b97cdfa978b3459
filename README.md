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
  vref (both pixels) <------------ [dac] <------------ code[5:0] ---------------+
```

## Blocks

| cell | source | contents |
|---|---|---|
| pixel | xschem/pixel.sch | pfet_01v8 reset to VREF, nfet_03v3_nvt follower (1 um by 0.9 um), nfet_01v8 select with its body on col, pfet_01v8 feedback transistor (two fingers sharing the drain on FD), input inverters for rst_b and sel |
| column_bias | xschem/column_bias.sch | diode at the 1 uA bias input, 4 uA column load, 2 uA for the OTA |
| ota | xschem/ota.sch | two-stage Miller OTA with a PMOS (lvt) input pair, 14 uA |
| cds_amp | xschem/cds_amp.sch | C1 = C2 = 0.5 pF in four cap_mim_m3_1 units each, autozero with the OTA offset stored on C2 |
| comparator | xschem/comparator.sch | StrongARM latch with a PMOS input pair and an SR latch |
| dac | xschem/dac.sch | res_high_po string from VSS to VDD with a row-column tap decoder for VREF, and a separate divider for VCM |
| column | spice/column.spice | the cells above, wired, with the estimated column-line load |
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

RESULTS

## Tools and commands

The project needs ngspice 45 with d_cosim and Icarus support, xschem with the SKY130 PDK under `$PDK_ROOT`, Icarus
Verilog, Python 3 with pytest, and `signoff`, the sign-off command installed on this kind of machine. Only a
signoff run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make column` | netlists the cells, builds the logic, runs the whole-column bench at tt and draws `doc/column_transient.png` |
| `make test` | builds everything from source, runs the tests of the measurement scripts, then `signoff run signoff/column.toml` |

`bash .ci/run` installs what the tests need and calls `make test`.
