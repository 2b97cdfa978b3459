Crossings
=========

The lock's corners pair slow transistors with cold, low supply and high passives, and fast transistors with
hot, high supply and low passives. The specification's ranges also allow the crossings below, so each block's
shortest bench was run once at each of them, outside CI. The corners are defined in ``benches/crossings.toml``,
which includes ``signoff/column.toml`` and adds them, and each run was made as::

   signoff sim benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER

The pixel and cds_amp are simulated from their extracted layouts, every other cell from its schematic. The
pixel's rows and the section on the knee margin come from runs on the circuits of commit 63b36ab; the other
blocks' rows come from runs on the circuits of commit 2e06d01, whose comparator, DAC, VREF buffer, cds_amp and
OTA are unchanged since.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low_rc
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.71 V
     - 85 C
     - nominal
   * - ff_hot_high_rc
     - ff
     - 1.89 V
     - 85 C
     - high
   * - ss_hot_low_vdd
     - ss
     - 1.71 V
     - 85 C
     - nominal
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - nominal
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - nominal

Every block kept working at every crossing (fs and sf were run for the pixel alone, below), and the rows of ``signoff/column.toml`` that these benches print
(select_clip_margin, vref_stability, amplifier_stability) were met, so no crossing was added as a row.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Block, bench and figure
     - ss_cold_low_rc
     - ff_hot_low_vdd
     - ff_hot_high_rc
     - ss_hot_low_vdd
   * - pixel, pixel_levels: select clip margin after release (mV, row at least 50)
     - 75.1
     - 335.2
     - 503.1
     - 310.9
   * - pixel, pixel_levels: codes to spare below the search
     - 50.2
     - 20.6
     - 9.6
     - 23.3
   * - pixel, pixel_levels: codes to spare above the search
     - 12.8
     - 42.4
     - 53.4
     - 39.7
   * - pixel, pixel_levels: FD capacitance (fF)
     - 27.31
     - 27.19
     - 27.18
     - 27.39
   * - comparator, comparator_decision: offset without mismatch (mV)
     - -0.005
     - -0.005
     - -0.005
     - -0.005
   * - comparator, comparator_decision: decision time at 1 mV (ns)
     - 71.0
     - 59.8
     - 46.6
     - 79.0
   * - comparator, comparator_decision: kickback on col (mV)
     - 0.80
     - 0.78
     - 0.91
     - 0.78
   * - comparator, comparator_decision: wrong decisions
     - 0
     - 0
     - 0
     - 0
   * - dac, dac_codes: step (mV)
     - 9.048
     - 9.047
     - 10.000
     - 9.048
   * - dac, dac_codes: largest DNL (LSB)
     - 0.0001
     - 0.0010
     - 0.0005
     - 0.0001
   * - dac, dac_codes: settling (us)
     - 1.41
     - 1.01
     - 1.27
     - 1.36
   * - vref_buffer, vref_loop: phase margin (deg, row at least 60)
     - 86.6
     - 80.6
     - 80.3
     - 82.1
   * - vref_buffer, vref_loop: droop from no light to 2 uA (mV)
     - 0.17
     - 0.46
     - 0.52
     - 0.30
   * - vref_buffer, vref_tracking: largest VREF less tap (mV, row at most 10)
     - 0.64
     - 0.67
     - 0.75
     - 0.52
   * - cds_amp, cds_amp_step: gain (row 0.99 to 1.01)
     - 0.9972
     - 0.9970
     - 0.9976
     - 0.9976
   * - cds_amp, cds_amp_step: offset (mV)
     - 0.24
     - -0.20
     - -0.51
     - -0.27
   * - ota, ota_loop: phase margin (deg, row at least 60)
     - 86.3
     - 83.4
     - 85.6
     - 80.5
   * - ota, ota_loop: open-loop gain (dB)
     - 75.3
     - 64.9
     - 69.0
     - 72.5

Knee margin and sensitivity
---------------------------

The knee margin is the column's reset level less the calibrated 1 nA level of 0.45 V; VREF cancels from it, so
it is set by the feedback's source-gate voltage at 1 nA less the follower's gate-source voltage. Each corner
was run as::

   signoff sim benches/crossings.toml transfer pixel_levels --corner CORNER -j 2 --out build/crossings/transfer

and the lock's corners by the closing CI run. The goal is 22 mV/pA from 1 to 5 pA at every corner; the own row
``sensitivity_corners`` asks 27 mV/pA at tt, ss_cold and ff_hot. Every corner run meets the goal.

.. list-table:: Knee margin and sensitivity, circuits of commit 63b36ab
   :header-rows: 1

   * - Corner
     - Sensitivity, 1 to 5 pA (mV/pA)
     - Reset level on col (V)
     - Knee margin (mV)
     - Select clip margin (mV)
     - Smallest step (mV)
   * - ss_cold_low_rc
     - 29.96
     - 0.9897
     - 540
     - 75.1
     - 29.1
   * - ff_hot_low_vdd
     - 27.86
     - 0.9032
     - 453
     - 335.2
     - 27.6
   * - ff_hot_high_rc
     - 28.28
     - 0.9107
     - 461
     - 503.1
     - 27.9
   * - ss_hot_low_vdd
     - 25.51
     - 0.8673
     - 417
     - 310.9
     - 26.3
   * - fs
     - 27.30
     - 0.8431
     - 393
     - 364.3
     - 27.0
   * - sf
     - 30.51
     - 1.0392
     - 589
     - 250.1
     - 28.2

The margin is smallest at fs and at ss, 1.71 V, 85 C, where the review measured 0.32 and 0.34 V before the
follower was widened (doc/design_notes.rst, "Knee margin short at 85 C").

The real-number model was run once at ss, 1.71 V, 85 C::

   signoff sim benches/crossings.toml model --corner ss_hot_low_vdd --out build/crossings/model

Its largest error against the transistor transfer curve is 4.45 mV, with the knee at 7.44 pA, code 23, the
law's residual 2.0 mV and the model's sensitivity 25.06 mV/pA.
