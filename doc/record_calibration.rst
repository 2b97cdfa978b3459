Calibration record
==================

The search was recorded at targets from 0.40 to 0.50 V in steps of 0.01 V at the locked corners, with the
reference pixel at 1 nA. Each run holds the power-up search, one 1 nA frame and the blanking search after it
(``--currents 1e-09 --vtarget V``). Every figure comes from the real-number model (model/column_model.sv) under
column_logic, with its parameters fitted at that corner from the transistor netlists, the pixel and cds_amp
extracted from their layouts and the other cells from their schematics.

scripts/records.py wrote this calibration record in the record_calibration run at commit 365e496 (``make
record_calibration``, which runs ``python3 scripts/records.py calibration``). The run took 1 min 42 s of wall
time and 2 min 43 s of CPU time on 2 cores.

==========  ===============  =============  ====================  ==================  ===================  =================
target (V)  tt code (ideal)  tt error (mV)  ss_cold code (ideal)  ss_cold error (mV)  ff_hot code (ideal)  ff_hot error (mV)
==========  ===============  =============  ====================  ==================  ===================  =================
0.40        21 (21)          -7.52          44 (44)               -5.62               4 (4)                -6.47
0.41        22 (22)          -8.01          45 (45)               -6.62               5 (5)                -6.48
0.42        23 (23)          -8.49          46 (46)               -7.62               6 (6)                -6.48
0.43        24 (24)          -8.97          47 (47)               -8.63               7 (7)                -6.49
0.44        25 (25)          -9.45          49 (49)               -0.64               8 (8)                -6.49
0.45        27 (27)          -0.42          50 (50)               -1.64               9 (9)                -6.49
0.46        28 (28)          -0.90          51 (51)               -2.64               10 (10)              -6.50
0.47        29 (29)          -1.38          52 (52)               -3.65               11 (11)              -6.50
0.48        30 (30)          -1.86          53 (53)               -4.65               12 (12)              -6.51
0.49        31 (31)          -2.35          54 (54)               -5.65               13 (13)              -6.51
0.50        32 (32)          -2.83          55 (55)               -6.66               14 (14)              -6.51
==========  ===============  =============  ====================  ==================  ===================  =================

The code is the one that the blanking search leaves, and the ideal code is the model's largest code whose
settled reference column lies below the target. The error is the model's settled reference column at the
searched code less the target. A truncating search leaves it between one step (about 10 mV) below the target and
the comparator's offset above it.

The searched code is the ideal code at every target and corner, and the largest reference error is -9.45 mV (tt
at 0.44 V).

The specification's bounds at its 0.45 V target, 1 LSB of code error and 30 mV of reference error, are applied
at every target, and a run beyond either is listed below as a fault.

Faults and failures
-------------------

Every run completed, and no figure left the windows above.
