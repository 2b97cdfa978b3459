Diglux pixel column
===================

Diglux is a wide-dynamic-range pixel column for SKY130 at 1.71 to 1.89 V and -40 to 85 C. It reads one
linear-logarithmic pixel through a switched-capacitor double-sampling amplifier of gain one, and gives an
unsaturated, monotonic output from 1 pA to 100 nA of photocurrent in a 1 ms integration, for a column-parallel
single-slope ADC that follows.

The pixel integrates its photocurrent on the floating diffusion (FD). A PMOS feedback transistor from VREF to
FD, gated by the follower output, starts to conduct as the output falls, so strong light settles FD on a
logarithmic level instead of saturating it. The position of that level depends on VREF and on the feedback
transistor's threshold. A reference twin of the pixel, driven at 1 nA, is therefore held at the calibration
target (0.45 V) on the column by a 6-bit successive-approximation search of VREF, at power-up and in the
blanking of every frame. After each search the reference pixel is double-sampled itself, and out holds that
level, the log reference, for the ADC. The ISP reads the main pixel's output against it.

Block diagram
-------------

::

                                              vtarget (0.45 V)
                                                    |
    pd ------ [pixel] ---+                          v
    pd_ref -- [pixel] ---+--- col ---+------ [comparator] --- cmp_out ---> [column_logic] <--- clk, reset
    (reference twin)     |           |              ^                        |   |   |
         ^        [column_bias]      |              +------- cmp_clk --------+   |   +--> main_valid,
         |            ^              +------ [cds_amp] ---> out (to the ADC)     |        reference_valid
    [row_driver]    ibias                  ^      ^                              |
         ^                          vcm [dac]    az, smp <-----------------------+
         +--- rst_b, sel, ref_rst_b, ref_sel <-----------------------------------+
    vref (both pixels) <-- [vref_buffer] <-- [dac] <-------- code[5:0] ----------+

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - pixel
     - a two-finger 2.5 um pfet_01v8 reset device to VREF and two 0.5 um by 4 um pfet_01v8 feedback fingers,
       each pair sharing its drain on FD, an nfet_03v3_nvt follower (2.5 um by 0.9 um), four 7.5 um nfet_01v8
       select fingers in an isolated p-well with the body on col, and a compensation line beside FD; drawn
       and extracted
   * - row_driver
     - inverter pairs that buffer rst_b and sel of one pixel row, a reset edge of 2 to 6 ns and the
       compensation line in antiphase
   * - column_bias
     - 1 uA bias input, 4 uA column load, legs for the OTA, the VREF buffer and the comparator
   * - cds_amp
     - C1 = C2 = 0.5 pF in cap_mim_m3_1 units placed common-centroid, autozero with the OTA offset stored on
       C2, a T input switch clamped to VCM in hold, two-stage Miller OTA with a filtered bias; drawn and
       extracted
   * - comparator
     - preamplifier with a 12 um2 pfet_01v8 pair a side and a gain of 4.3 to 6.7, StrongARM latch with an
       SR latch
   * - dac
     - res_high_po string from VSS to VDD with lvt PMOS tap switches, a NAND3 column decoder and a PMOS row
       tree, and a separate divider for VCM
   * - vref_buffer
     - unity-gain buffer from the DAC tap to VREF, with 2.9 pF of decoupling
   * - column_logic
     - frame sequencer and 6-bit search, synthesised for sky130_fd_sc_hd

Pins
----

.. list-table:: Pins of the column (spice/column.spice)
   :header-rows: 1
   :widths: 20 14 66

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - ibias
     - input
     - 1 uA from the chip's bias generator, sunk by column_bias
   * - vtarget
     - input
     - calibration target, 0.45 V
   * - pd, pd_ref
     - analog
     - FD of the pixel and of the reference, where the photodiode attaches
   * - rst_b, sel
     - digital in
     - main pixel reset (low resets) and select, from column_logic
   * - ref_rst_b, ref_sel
     - digital in
     - the same for the reference pixel
   * - az, smp
     - digital in
     - amplifier autozero and input connection
   * - code0 to code5
     - digital in
     - DAC code, code5 the MSB
   * - cmp_clk
     - digital in
     - comparator strobe, high evaluates
   * - cmp_out
     - digital out
     - latched decision, high when col is above vtarget
   * - out
     - analog out
     - VCM + (C1/C2)(reset level - col), rising with light; the log reference after each search

.. list-table:: Pins of column_logic (logic/column_logic.sv)
   :header-rows: 1
   :widths: 20 14 66

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - 100 kHz, both edges used
   * - reset
     - in
     - active high, asserted at once, released through a two-stage synchroniser
   * - cmp_out
     - in
     - comparator decision, sampled on the rising edge that ends each bit
   * - code[5:0]
     - out
     - DAC code, 32 after reset
   * - cmp_clk, rst_b, sel, ref_rst_b, ref_sel, az, smp
     - out
     - to the pins of the column of the same names
   * - main_valid
     - out
     - high while out holds the main pixel's sample
   * - reference_valid
     - out
     - high while out holds the log reference

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corners run
   * - Supply
     - 1.71 to 1.89 V
     - 1.8 V (tt), 1.71 V (ss_cold), 1.89 V (ff_hot)
   * - Temperature
     - -40 to 85 C
     - 27 C (tt), -40 C (ss_cold), 85 C (ff_hot)
   * - Bias current at ibias
     - 1 uA
     -
   * - Calibration target at vtarget
     - 0.45 V
     - 0.40 to 0.50 V on the model
   * - Clock at clk
     - 100 kHz
     -
   * - Photocurrent
     - 1 pA to 100 nA unsaturated, to 2 uA without a fall of the output
     -
   * - Photodiode capacitance
     - 20 fF
     -
   * - Load on out
     - 0.5 pF
     -

The corners pair ss transistors with high resistors and capacitors, and ff transistors with low ones. The
crossings of the ranges (slow and cold with low passives, fast and hot at 1.71 V, fast and hot with high
passives, slow and hot at 1.71 V) and fs and sf at 1.8 V, 27 C are recorded in doc/crossings.rst.

VREF range
----------

The DAC's string runs from VSS to VDD, so its taps are a fixed share of VDD:

.. math::

   \mathrm{VREF} = \mathrm{VDD}\,\frac{94.5 + \mathrm{code}}{189}, \qquad \mathrm{code} = 0 \ldots 63

VREF therefore spans 0.5 VDD to 0.833 VDD in 63 steps of VDD/189 (9.52 mV at 1.8 V). The VCM divider sits at
about 0.28 VDD. The VREF buffer follows every tap within the figure of the row vref_tracking below.

.. image:: vref_against_code.png
   :alt: VREF against code at the three corners

Frame and blanking timing
-------------------------

column_logic runs every frame from the 100 kHz clock. After reset it runs the power-up search, the log
reference frame and its hold, and then repeats the frame below. S is the rising edge that starts a search, and
the frame is 151 clocks, 1.51 ms. Every edge is on a clock edge, and the logic bench checks each of them at
every half clock.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Clocks from S
     - Step
     - Controls
   * - 0 to 20
     - search
     - ref_sel and ref_rst_b high at 1 nA, the main pixel in reset with sel low. The previous code is held for
       2 clocks, then each bit takes 3 clocks, MSB first, and is strobed on the falling edge of its third
       clock. A bit is kept while cmp_out is low. main_valid is high from 0 to 19.5 after every search but the
       first.
   * - 20 to 27
     - log reference frame
     - ref_rst_b low, az and smp high. az falls at 21.5, ref_rst_b rises at 22, smp falls at 27.
   * - 27 to 48
     - log reference hold
     - ref_sel and ref_rst_b fall at 28. reference_valid is high from 28 to 47.5.
   * - 48 to 50
     - reset
     - sel, az and smp high, rst_b low. az falls at 49.5, so the reset level is taken with FD clamped.
   * - 50 to 150
     - integration
     - rst_b rises at 50 and smp falls at 150, exactly 100 clocks (1 ms) later.
   * - 150 to 151
     - sample
     - sel and rst_b stay high for one clock, then the next search starts.

A pixel's select and reset never move on the edge where smp falls, because the column's step would reach the
held output through C1's switch. The ADC converts out while main_valid or reference_valid is high. Each window
lasts 19.5 clocks and closes half a clock before the edge that starts the next sample. Above 100 nA the held
main sample can droop by more than 1 mV over its window at ff_hot.

Transfer
--------

Below the knee the pixel integrates linearly on FD (about 27.2 fF with the 20 fF photodiode), and the output
rises by 28 to 31 mV per pA over the corners. Above the knee FD settles on the feedback transistor's logarithmic level,
and the output rises by 110 to 135 mV per decade between 1 and 10 nA and by 121 to 162 mV per decade between 10
and 100 nA over the corners. The feedback transistor works near threshold, so its slope is steeper than the 65
to 100 mV per decade that the specification describes; a device in weak inversion would spread its level over
the corners by more than the window between the DAC's lowest tap at ff_hot and the select clip at ss_cold (see
doc/design_review.rst, R18 and R27). Above about 500 nA the column sits on the load's floor and the output
saturates without falling.

.. image:: transfer_model_transistors.png
   :alt: transfer curve from the transistors and the model at three corners

The transistor points come from the transfer bench and the model points from the model bench, both in the run
named under Results, with the pixel and cds_amp extracted and the other cells from their schematics. The model
is described in doc/column_model.rst, and its records over ten points a decade to 2 uA, over temperature and
over the calibration target are in doc/record_transfer.rst, doc/record_temperature.rst and
doc/record_calibration.rst.

.. image:: log_region.png
   :alt: logarithmic region from the model with the log reference of each corner

Log reference
-------------

After each search the reference pixel, still at 1 nA, is reset with the amplifier's autozero, integrates for 5
clocks until FD has settled on its logarithmic level, and is sampled. out holds that level, the log reference,
while reference_valid is high. The main pixel at 1 nA then reads the same output except for the mismatch of the
two pixels, so the ISP can place each pixel's output on the chip's present logarithmic curve. The log reference
follows temperature (from 1.060 V at -40 C to 0.939 V at 85 C at tt on the model, doc/record_temperature.rst),
which is the shift that it is there to report.

Calibration
-----------

The search sets the code for which the reference pixel's column at 1 nA lies just below vtarget, so the
reference column ends between one step (about 8 mV on the column) below the target and the comparator's offset
above it. The calibration bench starts the search from code 63 with the column at the main pixel's reset level,
the slowest case for the reference's first trial.

.. image:: calibration_search.png
   :alt: VREF and the code during the power-up search and the first blanking search at tt

VREF buffer
-----------

Every pixel's photocurrent flows out of VREF, through the reset switch while the pixel is held in reset and
through the feedback transistor in the logarithmic region. The buffer held VREF within the vref_droop figures
under Results from no light to 2 uA on one pixel, the main pixel at the top of its range. The worst of them,
0.40 mV at 2 uA at ff_hot, scales to 10 uA of total photocurrent for a 2 mV budget, so one buffer is rated for
5 pixels at 2 uA or 100 pixels at 100 nA. The buffer's loop was judged stable with one pixel at 2 uA only (row
vref_stability), so a VREF shared by more pixels must be judged again with their load. The buffer draws about
6.8 uA.

Noise
-----

The dark output noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices
are silent in transient. The reset of FD, the sampling of the column on C1 when autozero opens, the column's
noise frozen on C1 at the signal sample, and VCM, which reaches out with a gain of two, are taken one by one
and summed as root sum of squares at 85 C.

.. image:: noise_contributions.png
   :alt: noise contributions at 85 C at three corners

Layout
------

The pixel and cds_amp are drawn by Magic Tcl scripts from the kit's device generators (layout/pixel.tcl,
layout/cds_amp.tcl). The pixel holds its reset and feedback devices in one n-well at VREF, each pair with its two
fingers on one drain at FD, the native follower in the substrate, and the select in an isolated p-well tied to col
inside a deep n-well. A metal-1 line from row_driver beside the FD bar couples 0.67 fF onto FD in antiphase with
the reset gate, which takes back the reset devices' charge at release. In cds_amp, C1 and C2 are
eight 7.75 um cap_mim_m3_1 units placed ABBA over BAAB inside a ring of dummy units, with the switches and the
OTA below. Both pass DRC and LVS in their own configurations (signoff/pixel.toml, signoff/cds_amp.toml), and
every column bench simulates their extracted netlists.

.. image:: pixel_layout.png
   :alt: pixel layout

.. image:: cds_amp_layout.png
   :alt: cds_amp layout

Model
-----

model/column_model.sv is a real-number SystemVerilog model of the column that column_logic drives as it drives
the transistors. Its parameters are fitted from block simulations at the corner under study by the bench
``model``, which then compares the model's transfer curve with the transistors' at the same corner
(rows model_agreement and model_error). The feedback transistor's source-gate voltage is a cubic in the
logarithm of its current, fitted from 1 pA to 100 nA, and the knee is judged on the FD level integrated over
the frame. The records too long for CI run on it. doc/column_model.rst gives its equations, ports
and use.

Results
-------

Every figure of this section comes from the ``.ci/run`` made on a clean clone of commit 40dea69 with an empty
HOME, with the seeds that signoff fixes. The pixel and cds_amp are simulated from their extracted layouts and
every other cell from its schematic. tt is tt, 1.8 V, 27 C; ss_cold is ss, 1.71 V, -40 C with high resistors
and capacitors; ff_hot is ff, 1.89 V, 85 C with low ones. The noise rows are taken at 85 C at each process and
supply corner, and the mismatch rows over 30 samples at tt. The dark offset is taken against the column's own
VCM, and the mismatch of the VCM divider adds to out itself. The margin is the distance from the figure to its
limit, positive inside it. The table is written by ``make datasheet`` (scripts/datasheet_table.py) from the
values of the release run of the column's configuration made in the same clone after it, which printed the same
figures as that run at every row and corner.

.. include:: datasheet_results.rst

Figures that no row gates
-------------------------

The same run printed these figures. Those of the transistors come from the extracted pixel and cds_amp with the
other cells from their schematics, and those of the model from the model bench.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - slope from 1 to 10 nA (transistors, mV per decade)
     - 130.2
     - 110.3
     - 135.0
   * - slope from 10 to 100 nA (transistors, mV per decade)
     - 146.4
     - 120.9
     - 162.1
   * - reset level on col (transistors, V)
     - 0.941
     - 0.990
     - 0.911
   * - knee margin, reset level less the 0.45 V target (transistors, mV)
     - 491
     - 540
     - 461
   * - knee over 1 ms (model, pA)
     - 9.7
     - 11.6
     - 9.1
   * - dark output less VCM (transistors, mV)
     - -0.70
     - 1.54
     - -0.52
   * - log reference held after each search (transistors, V)
     - 0.991
     - 1.015
     - 0.987
   * - change of the held log reference over its hold (mV)
     - 0.24
     - 0.23
     - 0.58
   * - change of the held main sample over the blanking search (1 pA and 100 nA frames, mV)
     - 0.35
     - 0.28
     - 0.37
   * - searched code, power-up and blanking (ideal code)
     - 27, 27 (27)
     - 50, 50 (50)
     - 9, 9 (9)
   * - codes to spare below and above the search (transistors)
     - 27.0, 36.0
     - 50.2, 12.8
     - 9.6, 53.4
   * - supply power (uW)
     - 66.5
     - 60.5
     - 74.3
   * - FD capacitance with the 20 fF photodiode (transistors, fF)
     - 27.25
     - 27.31
     - 27.18
   * - fitted feedback law: V_1 (V), n, m, q (model)
     - 0.708, 1.976, 0.138, 0.0040
     - 0.856, 2.389, 0.083, -0.0122
     - 0.592, 1.702, 0.128, 0.0138
   * - largest residual of the fitted law (model, mV)
     - 2.22
     - 3.36
     - 1.52

The stretch row log_slope (65 to 100 mV per decade from 1 to 10 nA) is missed at every corner, for the reason
given under Transfer. Over the 30 mismatch samples of the calibration bench the searched code lay at most 1 code
from the ideal code of the same sample, which is taken with an ideal comparator, and the reference column stayed
within 13.0 mV of the target. The comparator's input-referred offset over its own 30 samples has a sigma of
2.59 mV, with 0.79 mV of kickback on col.

The fixed pattern at 10 nA, the sigma of 30 mismatch samples at tt (rows fpn_10na and fpn_margin), was 6.23 mV
with signoff's fixed seed in that run and 4.73 mV with ``--seed 2`` in a run of the fpn bench alone outside CI
(``signoff sim signoff/column.toml fpn --seed 2``, circuits of commit 63b36ab), against 11.86 mV before the
follower was widened.

Knee margin and sensitivity
---------------------------

The knee margin is the column's reset level less the calibrated 1 nA level (the 0.45 V target). VREF cancels
from it, so the search cannot move it: it is the feedback transistor's source-gate voltage at 1 nA less the
follower's gate-source voltage, and it sets the 1 to 5 pA sensitivity, because the less of it there is, the
more the feedback conducts below the knee. The lock's corners come from the run above, the others from the
transfer and pixel_levels benches run once outside CI on the circuits of commit 63b36ab (doc/crossings.rst),
all with the pixel and cds_amp extracted and the other cells from their schematics.
Every corner run meets the goal of 22 mV/pA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Sensitivity, 1 to 5 pA (mV/pA)
     - Knee margin (mV)
     - Select clip margin (mV)
   * - tt
     - 30.55
     - 491
     - 307.4
   * - ss_cold
     - 30.00
     - 540
     - 75.1
   * - ff_hot
     - 28.27
     - 461
     - 503.1
   * - ss, 1.71 V, -40 C, low passives
     - 29.96
     - 540
     - 75.1
   * - ff, 1.71 V, 85 C
     - 27.86
     - 453
     - 335.2
   * - ff, 1.89 V, 85 C, high passives
     - 28.28
     - 461
     - 503.1
   * - ss, 1.71 V, 85 C
     - 25.51
     - 417
     - 310.9
   * - fs, 1.8 V, 27 C
     - 27.30
     - 393
     - 364.3
   * - sf, 1.8 V, 27 C
     - 30.51
     - 589
     - 250.1

CPU time
--------

.. list-table:: CPU time of each bench in that run (s); mismatch benches give the mean of their 30 samples
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - samples
   * - column
     - 67
     - 82
     - 58
     -
   * - transfer
     - 217
     - 213
     - 203
     -
   * - model (fits, model run and transfer deck)
     - 256
     - 262
     - 252
     -
   * - model_alone
     - 33
     -
     -
     -
   * - calibration
     - 43
     - 59
     - 37
     - 40
   * - dark
     - 13
     - 14
     - 12
     - 15
   * - fpn
     -
     -
     -
     - 14
   * - log_reference
     - 13
     - 12
     - 13
     - 16
   * - comparator_decision
     -
     -
     -
     - 10
   * - vref_load
     - 104
     - 110
     - 102
     -
   * - pixel_loop
     - 25
     - 50
     - 17
     -
   * - noise (at 85 C)
     - 2
     - 3
     - 2
     -
   * - vref_loop
     - 2
     - 3
     - 2
     -
   * - ota_loop, pixel_levels
     - 2
     - 2
     - 2
     -
   * - flow (on two cores)
     - 116
     -
     -
     -

The whole ``.ci/run`` took 14 min 7 s on 8 cores, of which the column's specification took 11 min 40 s. The
logic bench, which has no corners, ran once in Icarus.
