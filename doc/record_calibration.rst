Calibration record
==================

The search was recorded at targets from 0.40 to 0.50 V in steps of 0.01 V at the locked corners, with the
reference pixel at 1 nA. Each run holds the power-up search, one 1 nA frame and the blanking search after it
(``--currents 1e-09 --vtarget V``). Every figure comes from the real-number model (model/column_model.sv) under
column_logic, with its parameters fitted at that corner from the transistor netlists, the pixel and cds_amp
extracted from their layouts and the other cells from their schematics.

scripts/records.py wrote this calibration record in the records run at commit efadfdf (``make records``, which
runs ``python3 scripts/records.py transfer temperature calibration``). The run took 6 min 17 s of wall time and
11 min 53 s of CPU time on 2 cores.

==========  ===============  =============  ====================  ==================  ===================  =================
target (V)  tt code (ideal)  tt error (mV)  ss_cold code (ideal)  ss_cold error (mV)  ff_hot code (ideal)  ff_hot error (mV)
==========  ===============  =============  ====================  ==================  ===================  =================
0.40        22 (22)          -6.05          44 (44)               -4.85               5 (5)                -2.30
0.41        23 (23)          -6.53          45 (45)               -5.83               6 (6)                -2.30
0.42        24 (24)          -7.01          46 (46)               -6.80               7 (7)                -2.31
0.43        25 (25)          -7.49          47 (47)               -7.77               8 (8)                -2.31
0.44        26 (26)          -7.97          48 (48)               -8.75               9 (9)                -2.31
0.45        27 (27)          -8.45          50 (50)               -0.70               10 (10)              -2.32
0.46        28 (28)          -8.93          51 (51)               -1.67               11 (11)              -2.32
0.47        29 (29)          -9.41          52 (52)               -2.65               12 (12)              -2.32
0.48        31 (31)          -0.38          53 (53)               -3.62               13 (13)              -2.33
0.49        32 (32)          -0.86          54 (54)               -4.59               14 (14)              -2.33
0.50        33 (33)          -1.34          55 (55)               -5.57               15 (15)              -2.33
==========  ===============  =============  ====================  ==================  ===================  =================

The code is the one that the blanking search leaves, and the ideal code is the model's largest code whose
settled reference column lies below the target. The error is the model's settled reference column at the
searched code less the target. A truncating search leaves it between one step (about 10 mV) below the target and
the comparator's offset above it.

The searched code is the ideal code at every target and corner, and the largest reference error is -9.41 mV (tt
at 0.47 V).

The specification's bounds at its 0.45 V target, 1 LSB of code error and 30 mV of reference error, are applied
at every target, and a run beyond either is listed below as a fault.

Faults and failures
-------------------

Every run completed, and no figure left the windows above.
