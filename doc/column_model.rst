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

The feedback transistor's source-gate voltage, with its source and n-well at VREF and its gate at the follower
output, is a cubic in the logarithm of its current about 1 nA:

.. math::

   V_{sg} = V_1 + U_T \left(n \ell + \frac{m}{2} \ell^2 + \frac{q}{3} \ell^3\right), \qquad
   \ell = \ln\frac{I_{sat}}{I_1}

so its slope factor, the source-gate voltage per neper of current over U_T, is n + m l + q l^2. It rises with
the current as the device leaves weak inversion and its mobility falls, from about 1.2 at 1 pA to 2.7 at 100 nA
at tt. Outside the fitted currents the slope factor is held at the nearer end's, so the law goes on as a
straight line in l. The model reads it both ways: the settled source-gate voltage at a photocurrent, for the
ideal code, and the current at a source-gate voltage, by Newton's method kept inside a bracket,
for the integration.

==========  ==============================  =============================================================
symbol      parameter                       meaning
==========  ==============================  =============================================================
I_1         ``FEEDBACK_CURRENT``            current of the law's origin, 1 nA (A)
V_1         ``FEEDBACK_VOLTAGE``            source-gate voltage at I_1 (V)
n           ``FEEDBACK_SLOPE``              slope factor at I_1
m           ``FEEDBACK_SLOPE_RISE``         rise of the slope factor per neper of current
q           ``FEEDBACK_SLOPE_CURVATURE``    curvature of the slope factor per neper squared
..          ``FEEDBACK_LOW_CURRENT``,       the fitted range, outside which the slope factor is held (A)
            ``FEEDBACK_HIGH_CURRENT``
U_T         ``TEMPERATURE``                 thermal voltage kT/q at the model's temperature
V_sg        VREF less the follower output   source-gate voltage (V)
==========  ==============================  =============================================================

V_1, n, m and q are fitted at the corner (see below), and U_T follows ``TEMPERATURE``. The law is smooth between
the fitted points, so exposures and photocurrents off the bench's grid need no table.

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
``knee_current(integration_time)``   photocurrent where the gain of FD integrated over the integration time,
                                     from the released reset level, falls to half its gain in the dark, or
                                     0 where no current from 1 fA to 100 nA does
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
current and the drain term taken out of each photocurrent, over the transfer sweep's currents from 1 pA to
100 nA. Above 100 nA the feedback carries no frame of the sweep, and its bend there would cost accuracy below.
Points with FD within 3 U_T of VREF are left out, because their channel current is a small difference of the
photocurrent and the well current. The law is linear in V_1, n, m and q, so the fit is one linear least-squares
solution. It fails with fewer than six points, with two points at one current, or with a slope factor outside 1
to 5 anywhere in the fitted range, where the law would no longer rise with the current. The well current is the current into FD from 2 U_T above VREF up to the release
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
feedback_voltage_v           the fitted V_1
feedback_slope               the fitted n
feedback_slope_rise          the fitted m
feedback_slope_curvature     the fitted q
feedback_residual_mv         largest residual of the law's source-gate voltage over the fitted points, apart
                             from error_mv
follower_residual_mv         largest residual of the column's line fit
cpu_s                        CPU time of the bench and everything it ran
===========================  ===============================================================================

These figures come from the bench ``model`` run by ``signoff sim signoff/column.toml model --corner
tt,ss_cold,ff_hot`` and ``signoff sim benches/crossings.toml model --corner ss_hot_low_vdd``, on the circuits of
commit 63b36ab and this model, with the extracted pixel and cds_amp and the other cells from their schematics.

============================  ========  ========  ========  ==============
figure                        tt        ss_cold   ff_hot    ss 1.71 V 85 C
============================  ========  ========  ========  ==============
error_mv                      3.54      7.95      4.33      4.45
sensitivity_mv_per_pa         30.24     30.56     28.04     25.06
slope_1n_10n_mv               127.2     113.3     132.8     137.9
slope_10n_100n_mv             148.5     116.1     164.0     169.5
knee_pa                       9.73      11.62     9.12      7.44
log_reference_v               0.9905    1.0177    0.9856    0.8923
log_reference_error_mv        0         0         0.04      0.04
code (ideal)                  27 (27)   49 (49)   9 (9)     23 (23)
c_fd_ff                       27.26     27.28     27.18     27.35
well_leakage_fa               0.58      0.02      149.9     140.5
feedback_voltage_v            0.7082    0.8564    0.5919    0.6169
feedback_slope                1.976     2.389     1.702     1.767
feedback_slope_rise           0.1385    0.0830    0.1283    0.1357
feedback_slope_curvature      0.0040    -0.0122   0.0138    0.0129
feedback_residual_mv          2.2       3.4       1.5       2.0
follower_residual_mv          2.0       3.3       2.3       2.2
cpu_s                         274       279       265       264
============================  ========  ========  ========  ==============

Most of the CPU time is the transfer deck. The bench ``model_alone`` runs the same fit and model without it
(30 s at tt), and the project's row model_sensitivity reads that bench. The held output carries the law's
residual almost one for one, because double sampling cancels VREF but not the source-gate voltage. At tt the
model lies within 3.6 mV of the transistors at every point. At ss_cold it lies above them at every point from
1 pA to 100 nA, by up to 7.9 mV at 20 nA and 7.6 mV at 50 pA, where the law's residual is 3.4 mV and the
follower line's 3.3 mV.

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
Above 100 nA the law goes on with the slope factor that it has at 100 nA, which is not fitted there.
