Transfer record
===============

The column's held output was recorded from 1 pA to 2 uA at ten points a decade (``--currents dense``), each
frame after a search at the 0.45 V target, at the locked corners and at the four crossings. Every figure comes
from the real-number model (model/column_model.sv) under column_logic, with its parameters fitted at that corner
from the transistor netlists, the pixel and cds_amp extracted from their layouts and the other cells from their
schematics.

scripts/records.py wrote this transfer record and record_transfer.csv in the records run at commit efadfdf
(``make records``, which runs ``python3 scripts/records.py transfer temperature calibration``). The run took 6
min 17 s of wall time and 11 min 53 s of CPU time on 2 cores.

==============  =========  ============  ==============  ==================  ===============  =================  ===========  =================
corner          knee (pA)  1-10 nA (mV)  10-100 nA (mV)  smallest step (mV)  between          above 100 nA (mV)  at 2 uA (V)  log reference (V)
==============  =========  ============  ==============  ==================  ===============  =================  ===========  =================
tt              6.74       113.4         148.3           7.8                 1 pA to 1.26 pA  -0.5               1.3636       0.9337
ss_cold         9.10       103.4         129.2           8.1                 1 pA to 1.26 pA  -0.5               1.4028       0.9575
ff_hot          4.64       123.4         165.6           6.7                 1 pA to 1.26 pA  -0.5               1.3389       0.9252
ss_cold_low_rc  9.11       103.4         129.1           8.1                 1 pA to 1.26 pA  -0.5               1.4023       0.9575
ff_hot_low_vdd  4.22       123.3         165.5           6.6                 1 pA to 1.26 pA  -0.5               1.2837       0.8678
ff_hot_high_rc  4.64       123.4         165.6           6.7                 1 pA to 1.26 pA  -0.5               1.3394       0.9251
ss_hot_low_vdd  0.00       128.4         171.0           4.5                 1 pA to 1.26 pA  -0.7               1.2527       0.8180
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

- ss_hot_low_vdd: no knee: the pixel is logarithmic from the lowest current
