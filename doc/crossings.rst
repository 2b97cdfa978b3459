Crossings
=========

The lock's corners pair slow transistors with cold, low supply and high passives, and fast transistors with
hot, high supply and low passives. The specification's ranges also allow the crossings below, so each block's
shortest bench was run once at each of them, outside CI. The corners are defined in ``benches/crossings.toml``,
which includes ``signoff/column.toml`` and adds them, and each run was made as::

   signoff sim benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER

The pixel and cds_amp are simulated from their extracted layouts, every other cell from its schematic. Every run
was made on the circuits of commit 2e06d01.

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

Every block kept working at every crossing, and the rows of ``signoff/column.toml`` that these benches print
(select_clip_margin, vref_stability, amplifier_stability) were met, so no crossing was added as a row.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Block, bench and figure
     - ss_cold_low_rc
     - ff_hot_low_vdd
     - ff_hot_high_rc
     - ss_hot_low_vdd
   * - pixel, pixel_levels: select clip margin after release (mV, row at least 50)
     - 98.6
     - 357.1
     - 523.6
     - 348.4
   * - pixel, pixel_levels: codes to spare below the search
     - 50.2
     - 20.6
     - 9.6
     - 23.4
   * - pixel, pixel_levels: codes to spare above the search
     - 12.8
     - 42.4
     - 53.4
     - 39.6
   * - pixel, pixel_levels: FD capacitance (fF)
     - 26.3
     - 26.1
     - 26.1
     - 26.4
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
