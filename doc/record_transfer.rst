Transfer record
===============

The column's held output was recorded from 1 pA to 2 uA at ten points a decade (``--currents dense``), each
frame after a search at the 0.45 V target, at the locked corners and at the four crossings. Every figure comes
from the real-number model (model/column_model.sv) under column_logic, with its parameters fitted at that corner
from the transistor netlists, the pixel and cds_amp extracted from their layouts and the other cells from their
schematics.

scripts/records.py wrote this transfer record and record_transfer.csv in the record_transfer run at commit
365e496 (``make record_transfer``, which runs ``python3 scripts/records.py transfer``). The run took 4 min 16 s
of wall time and 7 min 33 s of CPU time on 2 cores.

==============  =========  ============  ==============  ==================  ===============  =================  ===========  =================
corner          knee (pA)  1-10 nA (mV)  10-100 nA (mV)  smallest step (mV)  between          above 100 nA (mV)  at 2 uA (V)  log reference (V)
==============  =========  ============  ==============  ==================  ===============  =================  ===========  =================
tt              9.41       129.9         146.1           7.7                 1 pA to 1.26 pA  -0.5               1.3631       0.9273
ss_cold         11.40      109.5         120.0           7.8                 1 pA to 1.26 pA  -0.5               1.4011       0.9587
ff_hot          7.53       134.8         161.8           3.7                 1 pA to 1.26 pA  -0.5               1.3308       0.9233
ss_cold_low_rc  11.40      109.4         119.9           7.8                 1 pA to 1.26 pA  -0.5               1.4005       0.9590
ff_hot_low_vdd  7.12       134.7         161.7           3.6                 1 pA to 1.26 pA  -0.5               1.2759       0.8651
ff_hot_high_rc  7.52       134.9         161.9           3.7                 1 pA to 1.26 pA  -0.5               1.3313       0.9228
ss_hot_low_vdd  4.61       140.6         166.7           3.1                 1 pA to 1.26 pA  -0.7               1.2452       0.8148
==============  =========  ============  ==============  ==================  ===============  =================  ===========  =================

The slopes are the output change over the decade from 1 to 10 nA and from 10 to 100 nA. The smallest step is the
smallest rise between neighbouring points up to 100 nA, where the specification requires a monotonic output. The
column after it gives the smallest step above 100 nA, which the project's overrange row holds to at least -2 mV
on the transistors. The top point is 1.995 uA. The knee is the model's, over its 1 ms integration, and the log
reference is the level held after the power-up search.

The held output at every point is in record_transfer.csv beside this file, in volts, a column a corner, with
each corner's log reference in its last row.

A run is listed below as a fault when its search lands more than 1 LSB from the ideal code, when its knee lies
outside 1 pA to 100 nA, when its log reference sits within 1 mV of a rail of out, or when its held output at 1
nA lies more than 10 mV from the log reference, the bound of the project's log_reference row.

Faults and failures
-------------------

Every run completed, and no figure left the windows above.
