Column model
============

model/column_model.sv is a real-number SystemVerilog model of the column for Icarus Verilog (``iverilog
-g2012``). It takes the same frame controls as the transistor column, so column_logic drives it directly, and
it serves the records that are too long for the transistors. Its parameters are module parameters. The
defaults are the fits at tt, and the command bench ``model`` (scripts/model_bench.py) fits every parameter
from block runs at the corner under study, runs the model through a transfer sweep and compares it with the
transistor transfer curve at the same corner.

Equations
---------

Each pixel, the main one and its reference twin, has its own FD and the same equations.

- While its reset is asserted, FD sits at VREF less ``RESET_RESISTANCE`` times the photocurrent. When the reset
  is released, FD steps up by ``RELEASE_STEP``.
- After release, ``C_FD dFD/dt = -(I_photo - I_feedback)`` with
  ``I_feedback = (I_sat(VREF - follower) + WELL_LEAKAGE)(1 - exp(-(VREF - FD)/Ut))``. I_sat is the feedback
  transistor's current at its source-gate voltage (see below). ``WELL_LEAKAGE`` is the saturation current of
  FD's p+ drains in the n-well at VREF. Once the release step has lifted FD above VREF, the drain term turns both
  currents round and pulls FD back towards VREF.
- The follower output is ``FOLLOWER_GAIN FD + FOLLOWER_OFFSET`` and drives the feedback gate. The column is
  ``COL_GAIN FD + COL_OFFSET``, held between the load's floor ``COL_FLOOR`` and the select's clip
  ``COL_CLIP``. With no pixel selected the column sits at the floor, and with both selected the higher pixel
  sets it.
- While az is high out is VCM. The column level is the reset level when az falls. While smp is high after
  that, out is ``VCM + AMPLIFIER_OFFSET + AMPLIFIER_GAIN (reset level - col)``. When smp falls, out holds that
  level plus ``HOLD_STEP`` and then moves by ``HOLD_COUPLING`` times the column's change since the hold. out is
  clipped to ``OUT_LOW`` and ``OUT_HIGH``.
- On each rising cmp_clk, cmp_out latches ``col + COMPARATOR_OFFSET > vtarget``.
- VREF is ``SUPPLY (94.5 + code)/189 + BUFFER_OFFSET`` and follows the code at once.

Feedback transistor
-------------------

The feedback transistor follows the EKV interpolation from weak to strong inversion, with its source and n-well
at VREF and its gate at the follower output:

.. math::

   I_{sat} = I_s \ln^2\left(1 + e^{(V_{sg} - V_t)/(2 n U_T)}\right), \qquad
   V_{sg} = V_t + 2 n U_T \ln\left(e^{\sqrt{I/I_s}} - 1\right)

The second form gives the settled source-gate voltage at a photocurrent, which the settled levels, the ideal
code and the knee use. Well below I_s the current grows a decade for every n U_T ln 10 of source-gate voltage,
and well above it the law becomes the square law.

==========  ==============================  =============================================================
symbol      parameter                       meaning
==========  ==============================  =============================================================
I_s         ``FEEDBACK_SPECIFIC_CURRENT``   specific current, where weak and strong inversion meet (A)
V_t         ``FEEDBACK_THRESHOLD``          threshold, the magnitude of the source-gate voltage (V)
n           ``FEEDBACK_SLOPE``              slope factor
U_T         ``TEMPERATURE``                 thermal voltage kT/q at the model's temperature
V_sg        VREF less the follower output   source-gate voltage (V)
==========  ==============================  =============================================================

The three parameters are fitted at the corner (see below), and U_T follows ``TEMPERATURE``. Between the fitted
points the law is smooth, so exposures and photocurrents off the bench's grid need no table.

Integration
-----------

The pixels are integrated in steps of ``TIME_STEP`` (100 ns) and up to every edge of a control or a
photocurrent, so each edge acts on a state that is exactly up to date. Each step is an exponential-Euler step of
the linearised FD equation, because the loop's time constant at 100 nA is about 10 ns. A 25 ms transfer run of
16 frames takes about 6 s.

Ports
-----

==========================  =========  ================================================
port                        type       description
==========================  =========  ================================================
photocurrent                real in    main pixel's photocurrent (A)
reference_photocurrent      real in    reference pixel's photocurrent (A), 1 nA
vtarget                     real in    calibration target (V)
rst_b, sel                  logic in   main pixel reset (low resets) and select
ref_rst_b, ref_sel          logic in   the same for the reference pixel
az, smp                     logic in   amplifier autozero and input connection
code[5:0]                   logic in   DAC code
cmp_clk                     logic in   comparator strobe
cmp_out                     logic out  high when col + offset is above vtarget
out                         real out   amplifier output (V)
==========================  =========  ================================================

A testbench can read the levels ``vref``, ``vcm``, ``fd``, ``reference_fd``, ``follower``,
``reference_follower``, ``col``, ``reset_level`` and ``held`` hierarchically, and can call these functions:

===================================  ==========================================================================
function                             result
===================================  ==========================================================================
``settled_reference_column(code)``   settled column of the reference pixel at its photocurrent, at that code
``ideal_code()``                     largest code whose settled reference column lies below vtarget, else 0
``knee_current(integration_time)``   photocurrent whose linear ramp over the integration time, from the
                                     released reset level, just reaches its settled logarithmic level, or 0
                                     where the ramp lies under that level at every current
===================================  ==========================================================================

Parameters and their block benches
----------------------------------

======================================  ====================================================================
parameters                              block bench
======================================  ====================================================================
``C_FD``, ``RELEASE_STEP``              benches/model_pixel.sp: slope of FD under 1 nA after release, and FD
                                        after a dark release simulated at 0.02 ns steps
``RESET_RESISTANCE``                    benches/model_pixel.sp: VREF less FD under reset with 2 uA
``FEEDBACK_*``, ``WELL_LEAKAGE``        benches/model_pixel.sp: settled levels from 1 pA to 2 uA at the VREF that
                                        puts the column at vtarget with 1 nA, and the current into FD held from
                                        0.1 V below to 0.12 V above VREF
``FOLLOWER_*``, ``COL_*``               benches/model_follower.sp: follower and column against FD held by a
                                        source, with the 4 uA load
``COMMON_MODE``, ``AMPLIFIER_*``,       benches/model_amplifier.sp: the extracted cds_amp with VCM from the
``HOLD_*``, ``OUT_*``                   dac, four levels after autozero, a hold, a column step after it and
                                        both ends of the swing
``SUPPLY``, ``BUFFER_OFFSET``           benches/model_dac.sp: dac and vref_buffer at eight codes
``COMPARATOR_OFFSET``                   benches/comparator_decision.sp: trip point by bisection
``TEMPERATURE``                         the corner
======================================  ====================================================================

The fits fail, and the bench with them, when a deck prints an error or leaves out a row, when the feedback no
longer holds FD between ground and VREF at 100 nA, when a DAC tap lies more than 2 mV from its ratio, or when
the amplifier's gain is not positive and linear to 2 mV. The feedback law is a least-squares fit of the
source-gate voltage over the pixel bench's points where FD settles between ground and VREF, with the well
current and the drain term taken out of each photocurrent. Points with FD within 3 U_T of VREF are left out,
because their channel current is a small difference of the photocurrent and the well current. Once I_s is held
the law is linear in V_t and n, so each trial I_s is a line fit, and I_s is scanned from 1 fA to 10 mA and then
refined by golden section. The fit fails with fewer than four points, with the best I_s at either end of the
scan, or with n outside 1 to 4. The well current is the current into FD from 2 U_T above VREF up to the release
step, less the channel of a first fit of the law that leaves the well current out.

Model bench
-----------

The bench runs the block benches through the corner's header and netlist, writes the fitted parameters into
its work folder (model_parameters.json, and model_parameters.sv as defparams), compiles column_logic, the model
and model/transfer_tb.sv in Icarus and runs the 1-2-5 sweep from 1 pA to 100 nA, one frame a point. The
testbench sets each photocurrent as main_valid rises, with the main pixel in reset, and reads the held output
5 us later. It then runs benches/transfer.sp and reads its 16 ``held`` lines. It prints:

===========================  ===============================================================================
figure                       meaning
===========================  ===============================================================================
error_mv                     largest magnitude of the model's held output less the transistors' over the sweep
sensitivity_mv_per_pa        the model's held output at 5 pA less that at 1 pA, over 4 pA
slope_1n_10n_mv              the model's output change from 1 to 10 nA
slope_10n_100n_mv            the model's output change from 10 to 100 nA
knee_pa                      the model's knee over its 1 ms integration
log_reference_v              the model's log reference, held after the power-up search
log_reference_error_mv       the model's held output at 1 nA less its log reference
code, ideal_code             the model's searched code and its ideal code
c_fd_ff, well_leakage_fa     the fitted C_FD and well current
feedback_specific_na         the fitted I_s, in nA
feedback_threshold_v         the fitted V_t
feedback_slope               the fitted n
feedback_residual_mv         largest residual of the law's source-gate voltage over the fitted points
follower_residual_mv         largest residual of the column's line fit
cpu_s                        CPU time of the bench and everything it ran
===========================  ===============================================================================

These figures come from the bench ``model`` in the closing ``.ci/run`` named in the README (commit 3631452),
with the extracted pixel and cds_amp and the other cells from their schematics.

============================  ========  ========  ========
figure                        tt        ss_cold   ff_hot
============================  ========  ========  ========
error_mv                      12.53     13.78     12.69
sensitivity_mv_per_pa         28.34     30.88     23.49
slope_1n_10n_mv               113.4     103.4     123.4
slope_10n_100n_mv             148.3     129.2     165.6
knee_pa                       6.74      9.10      4.64
log_reference_v               0.9337    0.9575    0.9252
log_reference_error_mv        0         0         0.04
code (ideal)                  27 (27)   50 (50)   10 (10)
c_fd_ff                       26.21     26.28     26.13
well_leakage_fa               0         0         129
feedback_specific_na          48.14     72.19     39.27
feedback_threshold_v          0.8766    1.0262    0.7599
feedback_slope                1.672     2.015     1.504
feedback_residual_mv          17.3      17.4      8.0
follower_residual_mv          1.9       1.3       2.3
cpu_s                         483       448       438
============================  ========  ========  ========

Most of the CPU time is the transfer deck. The bench ``model_alone`` runs the same fit and model without it
(50 s at tt), and the project's row model_sensitivity reads that bench. Most of the error is the law's residual,
which the held output carries almost one for one because double sampling cancels VREF but not the source-gate
voltage. At tt the model lies up to 12.5 mV above the transistors from 50 pA to 500 pA and up to 12.2 mV below
them from 5 nA to 50 nA, at ss_cold up to 13.8 mV above them from 20 pA to 200 pA, and at ff_hot up to 12.7 mV
below them from 10 nA to 50 nA.

Command-line use
----------------

``python3 scripts/model_bench.py bench`` and ``fit`` run under signoff, which sets the corner, header and
netlist (``--at temp=50`` on ``signoff sim`` gives another temperature). ``run`` takes the parameters of an
earlier fit and runs the model alone:

.. code-block:: sh

   python3 scripts/model_bench.py run build/sim_model_tt/spec/model/tt/model_parameters.json \
       --currents dense --vtarget 0.40 --folder build/model_dense

``--currents`` takes ``sweep`` (the 16 points), ``grid`` (the 1-2-5 grid to 2 uA), ``dense`` (ten points a decade
from 1 pA to 2 uA) or photocurrents in amperes separated by commas. It prints ``point INDEX AMPERES VOLTS`` for
each frame, then the knee, the log reference and both codes.

Limits
------

The model has no noise and no mismatch. VREF follows the code at once, the comparator decides at once, and the
held output changes only with the column's coupling. FD has no junction to ground, so above about 500 nA it
falls without limit while the column stays on its floor, which keeps out saturated. The feedback law depends
on the source-gate voltage alone, so the feedback transistor's drain voltage acts only through the drain term.
Its slope per decade rises faster with current than the narrow feedback device's does (81 to 147 mV a decade from
1 pA to 100 nA at tt), so three parameters leave a residual of up to about 17 mV, which the held output shows.
