Temperature record
==================

The knee, the log reference and the searched code were recorded at the tt process and 1.8 V from -40 to 85 C. At
each temperature the model ran the 1-2-5 sweep from 1 pA to 100 nA (``--currents sweep``) at the 0.45 V target,
with its blocks fitted at that temperature (``signoff sim benches/records.toml model_fit --corner tt --at
temp=T``, where 27 C is the tt corner itself). Every figure comes from the real-number model
(model/column_model.sv) under column_logic, with its parameters fitted at that corner from the transistor
netlists, the pixel and cds_amp extracted from their layouts and the other cells from their schematics.

scripts/records.py wrote this temperature record in the records run at commit 40dea69 with uncommitted changes
(``make records``, which runs ``python3 scripts/records.py transfer temperature calibration``). The run took 8
min 18 s of wall time and 13 min 2 s of CPU time on 2 cores.

===============  =========  =================  ============================  ============  =============  ==========
temperature (C)  knee (pA)  log reference (V)  1 nA less log reference (mV)  1-10 nA (mV)  searched code  ideal code
===============  =========  =================  ============================  ============  =============  ==========
-40              12.31      1.0603             0.0                           112.5         41             41
-10              11.11      1.0281             -0.0                          120.3         34             34
27               9.73       0.9905             0.0                           127.2         27             27
55               8.78       0.9653             0.0                           131.5         21             21
85               8.25       0.9385             0.0                           135.2         16             16
===============  =========  =================  ============================  ============  =============  ==========

The searched code is the one that the blanking search after the last frame leaves, and the ideal code is the
model's largest code whose settled reference column lies below the target. The log reference is held after the
power-up search, and the column after it gives the held output at 1 nA less the log reference. The slope is the
output change from 1 to 10 nA.

A run is listed below as a fault when its search lands more than 1 LSB from the ideal code, when its knee lies
outside 1 pA to 100 nA, when its log reference sits within 1 mV of a rail of out, or when its held output at 1
nA lies more than 10 mV from the log reference, the bound of the project's log_reference row.

Faults and failures
-------------------

Every run completed, and no figure left the windows above.
