Calibration record
==================

The search was recorded at targets from 0.40 to 0.50 V in steps of 0.01 V at the locked corners, with the
reference pixel at 1 nA. Each run holds the power-up search, one 1 nA frame and the blanking search after it
(``--currents 1e-09 --vtarget V``). Every figure comes from the real-number model (model/column_model.sv) under
column_logic, with its parameters fitted at that corner from the transistor netlists, the pixel and cds_amp
extracted from their layouts and the other cells from their schematics.

scripts/records.py wrote this calibration record in the records run at commit 40dea69 with uncommitted changes
(``make records``, which runs ``python3 scripts/records.py transfer temperature calibration``). The run took 8
min 18 s of wall time and 13 min 2 s of CPU time on 2 cores.

==========  ===============  =============  ====================  ==================  ===================  =================
target (V)  tt code (ideal)  tt error (mV)  ss_cold code (ideal)  ss_cold error (mV)  ff_hot code (ideal)  ff_hot error (mV)
==========  ===============  =============  ====================  ==================  ===================  =================
0.40        21 (21)          -8.31          44 (44)               -3.32               4 (4)                -7.08
0.41        22 (22)          -8.79          45 (45)               -4.30               5 (5)                -7.08
0.42        23 (23)          -9.27          46 (46)               -5.29               6 (6)                -7.09
0.43        25 (25)          -0.23          47 (47)               -6.27               7 (7)                -7.09
0.44        26 (26)          -0.71          48 (48)               -7.25               8 (8)                -7.09
0.45        27 (27)          -1.19          49 (49)               -8.23               9 (9)                -7.09
0.46        28 (28)          -1.67          51 (51)               -0.19               10 (10)              -7.09
0.47        29 (29)          -2.15          52 (52)               -1.18               11 (11)              -7.10
0.48        30 (30)          -2.63          53 (53)               -2.16               12 (12)              -7.10
0.49        31 (31)          -3.11          54 (54)               -3.14               13 (13)              -7.10
0.50        32 (32)          -3.59          55 (55)               -4.12               14 (14)              -7.10
==========  ===============  =============  ====================  ==================  ===================  =================

The code is the one that the blanking search leaves, and the ideal code is the model's largest code whose
settled reference column lies below the target. The error is the model's settled reference column at the
searched code less the target. A truncating search leaves it between one step (about 10 mV) below the target and
the comparator's offset above it.

The searched code is the ideal code at every target and corner, and the largest reference error is -9.27 mV (tt
at 0.42 V).

The specification's bounds at its 0.45 V target, 1 LSB of code error and 30 mV of reference error, are applied
at every target, and a run beyond either is listed below as a fault.

Faults and failures
-------------------

Every run completed, and no figure left the windows above.
