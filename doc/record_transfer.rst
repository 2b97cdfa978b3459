Transfer record
===============

The column's held output was recorded from 1 pA to 2 uA at ten points a decade (``--currents dense``), each
frame after a search at the 0.45 V target, at the locked corners and at the four crossings. Every figure comes
from the real-number model (model/column_model.sv) under column_logic, with its parameters fitted at that corner
from the transistor netlists, the pixel and cds_amp extracted from their layouts and the other cells from their
schematics.

scripts/records.py wrote this transfer record and record_transfer.csv in the records run at commit 40dea69 with
uncommitted changes (``make records``, which runs ``python3 scripts/records.py transfer temperature
calibration``). The run took 8 min 18 s of wall time and 13 min 2 s of CPU time on 2 cores.

==============  =========  ============  ==============  ==================  ===============  =================  ===========  =================
corner          knee (pA)  1-10 nA (mV)  10-100 nA (mV)  smallest step (mV)  between          above 100 nA (mV)  at 2 uA (V)  log reference (V)
==============  =========  ============  ==============  ==================  ===============  =================  ===========  =================
tt              9.73       127.2         148.5           7.9                 1 pA to 1.26 pA  -0.5               1.4176       0.9905
ss_cold         11.62      113.3         116.1           7.9                 1 pA to 1.26 pA  11.0               1.3949       1.0177
ff_hot          9.12       132.8         164.0           7.3                 1 pA to 1.26 pA  -0.5               1.3660       0.9856
ss_cold_low_rc  11.62      113.3         116.0           7.9                 1 pA to 1.26 pA  11.0               1.3946       1.0176
ff_hot_low_vdd  8.83       132.7         163.9           7.3                 1 pA to 1.26 pA  -0.5               1.3133       0.9284
ff_hot_high_rc  9.11       132.9         164.0           7.3                 1 pA to 1.26 pA  -0.5               1.3665       0.9855
ss_hot_low_vdd  7.44       137.9         169.5           6.9                 1 pA to 1.26 pA  -0.7               1.3091       0.8923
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
