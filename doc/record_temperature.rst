Temperature record
==================

The knee, the log reference and the searched code were recorded at the tt process and 1.8 V from -40 to 85 C. At
each temperature the model ran the 1-2-5 sweep from 1 pA to 100 nA (``--currents sweep``) at the 0.45 V target,
with its blocks fitted at that temperature (``signoff sim benches/records.toml model_fit --corner tt --at
temp=T``, where 27 C is the tt corner itself). Every figure comes from the real-number model
(model/column_model.sv) under column_logic, with its parameters fitted at that corner from the transistor
netlists, the pixel and cds_amp extracted from their layouts and the other cells from their schematics.

scripts/records.py wrote this temperature record in the records run at commit efadfdf (``make records``, which
runs ``python3 scripts/records.py transfer temperature calibration``). The run took 6 min 17 s of wall time and
11 min 53 s of CPU time on 2 cores.

===============  =========  =================  ============================  ============  =============  ==========
temperature (C)  knee (pA)  log reference (V)  1 nA less log reference (mV)  1-10 nA (mV)  searched code  ideal code
===============  =========  =================  ============================  ============  =============  ==========
-40              10.10      1.0082             0.0                           101.9         41             41
-10              8.59       0.9726             -0.0                          107.3         35             35
27               6.74       0.9337             0.0                           113.4         27             27
55               5.22       0.9016             0.0                           118.6         22             22
85               2.96       0.8729             0.0                           125.3         16             16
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
