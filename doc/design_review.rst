Design review
=============

The column plan was read against the specification by reviewers who had no part in it, working concrete cases
by hand from the kit's model cards. A second reading added cases 2.1 and 2.2. R33 to R42 come from a later
review of the signed-off column, run again at further corners and over mismatch, and of the plan's layout and
modes, and R43 to R47 from a review of its margins, with the same decks at nine more corners and the
calibration over 60 mismatch samples at ss_cold and ff_hot. R48 comes from a reading of the documents
against the benches behind their figures. The table keeps each finding with its severity,
the fix or the reason for none, and the bench figure that covers it. Figures named here are printed by the benches of ``signoff/column.toml``; the results
themselves are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - C1 was thought to keep the previous reset level until the signal sample. The slew behind it was
       quoted 1000 times too slow: the column settles at 3.3 mV/ns, well inside a microsecond.
     - Withdrawn
     - None needed. C1 follows the column from the start of reset for the sake of R2.
     - ``column.span_mv``, ``transfer.min_step_mv`` at tt
   * - R2
     - A reset sample taken after release lets FD droop at I/C_FD before the sample, 33 mV at 50 to 100 nA
       at ss_cold against an 18 mV logarithmic step.
     - Blocks monotonic
     - The reset level is sampled while the pixel is still in reset: az falls half a clock before rst_b
       rises.
     - ``transfer.min_step_mv`` at ss_cold (50 to 100 nA step)
   * - R3
     - The first trial after release waits on FD, which falls at 30 to 39 mV/us; at ss_cold the MSB
       decision came before FD had fallen.
     - Blocks reference accuracy
     - The reference is released with the previous code held for 2 clocks, each bit takes 3 clocks, and
       C1 is off the line during a search.
     - ``calibration.code_error_lsb`` started from code 63; ``strobe`` lines print col at each strobe
   * - R4
     - The select switch may clip the reset level at ss, 1.71 V, -40 C.
     - Blocks monotonic if it clips
     - Select in an isolated p-well with its body on col, four 7.5 um fingers. The follower is at the
       longest model bin and 2.5 um wide (R45), so its gate-source voltage of 0.13 to 0.31 V keeps the
       reset level below the clip at every corner run; the margins are in the README and doc/crossings.rst.
     - ``pixel_levels.clip_margin_mv`` (own row, at least 50 mV) and ``pixel_levels.reset_col``; ``transfer.min_step_mv``
   * - R5
     - The FD budget of 4 fF for devices was false; a wide follower costs sensitivity.
     - Blocks sensitivity
     - Follower no wider than the knee margin needs (R45), shared-drain feedback transistor, small reset
       switches.
     - ``transfer.sensitivity_mv_per_pa`` at tt
   * - R6
     - VCM on the DAC string moves the held output at every search trial.
     - Output glitches in blanking
     - VCM has its own res_high_po divider.
     - ``column.blanking_deviation_mv``
   * - R7
     - A kit junction as the photodiode leaks about 9 pA at 85 C, and the default gmin adds about 1 pA.
     - Blocks monotonic and dark offset at ff_hot
     - The photodiode is a current source beside a cap_mim_m3_1; every bench sets gmin to 1e-15 S.
     - ``dark.fd_drift_mv`` at ff_hot
   * - R8
     - With plain autozero the OTA offset reaches out one to one.
     - Blocks dark offset
     - The OTA offset is stored on C2 during autozero; input pair of at least 5 um2.
     - ``dark.offset_mv``, 30 samples at tt
   * - R9
     - The search truncates, so quantisation is 0 to -1 LSB.
     - Margin
     - The budget carries a whole LSB; the ideal code is the ideal comparator's result.
     - ``calibration.code_error_signed_lsb``
   * - R10
     - A 0.5 MHz gain-bandwidth does not settle a 0.68 V step in 5 us.
     - Margin
     - Gain-bandwidth of at least 1 MHz.
     - ``ota_loop.unity_gain_mhz``, ``ota_loop.phase_margin_deg``
   * - R11
     - CPU time of the longer benches was underestimated.
     - Margin
     - Budget of 6 to 10 s of CPU per simulated millisecond; signoff runs samples in parallel.
     - ``cpu_s`` of every bench
   * - R12
     - After double sampling VREF cancels, so the search holds the column levels, not the double-sampled
       knee.
     - No row fails
     - The model characterises the knee at each corner. The model is not built yet and stands in
       signoff/pending.
     - The model bench (pending)
   * - R13
     - A narrow follower cannot bring the ss reset level 50 mV under a body-effected select clip.
     - Blocks monotonic at ss_cold
     - As R4.
     - As R4; ``pixel_loop.phase_margin_deg`` at ff_hot
   * - R14
     - With the offset stored on C2, VCM reaches out with a gain of 2.
     - Margin
     - 2 pF on VCM; the noise budget carries the gain of 2.
     - ``noise.vcm_term_uv``; ``column.blanking_deviation_mv``
   * - R15
     - A fixed-size MIM photodiode follows the capacitor corner.
     - Margin
     - The bench sizes the MIM from the kit's capacitor parameters to 20 fF at every corner.
     - ``pixel_levels.photodiode_ff`` at each corner
   * - R16
     - The column slew was misquoted; the first trial from code 63 at ss needs 0.87 V of FD travel.
     - Cosmetic
     - Figures corrected.
     - ``calibration`` at ss_cold from code 63, col at each strobe
   * - 2.1
     - After double sampling the code cancels, so a chip's logarithmic region still moves with threshold
       and temperature and the ISP has no marker of where it lies. Out at 1 nA lay 398, 456 and 373 mV
       above out at 1 pA at tt, ss_cold and ff_hot, with the searched code holding the column at 0.45 V.
     - Loses the purpose of the calibration
     - A log reference frame after each search double-samples the reference pixel and holds that level on
       out for 20 clocks. See R22 and R24.
     - ``log_reference.error_mv`` (own row ``log_reference``)
   * - 2.2
     - A blanking search that fails (reference left unselected drives the code to 63) still passes every
       transistor row, because VREF cancels in the span.
     - Hides a broken calibration
     - The column bench sweeps all 64 codes for the ideal code first and withholds ``span_mv`` unless
       both searched codes lie within 1 LSB of it. Own rows ``search_powerup`` and ``search_blanking``
       hold the two code errors.
     - ``column.powerup_code_error_lsb``, ``column.blanking_code_error_lsb``
   * - R17
     - VREF was the string's tap, near 100 kohm, and every pixel's photocurrent flows out of it. VREF fell
       0.9 LSB in a blanking search with 100 nA on the main pixel, and from 500 nA to 2 uA the held output
       fell with light because the reset level followed VREF while col had clipped at 0 V.
     - Calibration moves with the scene's light
     - A unity-gain buffer (vref_buffer) drives VREF from the tap. The bench photodiodes carry a small kit
       junction, so FD stops near -0.6 V instead of running to -39 V.
     - ``vref_load.vref_droop_mv``, ``vref_load.overrange_min_step_mv`` (own rows ``vref_droop``,
       ``overrange``); ``vref_loop.phase_margin_deg`` (own row ``vref_stability``);
       ``pixel_levels.junction_leakage_pa``
   * - R18
     - The feedback transistor works near threshold, so the logarithmic slope is 110 to 148 mV per decade
       against the 65 to 100 mV that the specification describes, and its small area carried much of the
       fixed pattern at 10 nA.
     - Weaker compression, fixed pattern near its limit
     - The inversion level stays, because a weak-inversion device does not fit the window of R27. The
       device is two single fingers of 0.5 um by 4 um (4 um2 against 3.4 um2), which keeps its 1 nA
       source-gate voltage inside the window. Four fingers cost the pixel loop its phase margin, and longer
       fingers leave the window (doc/design_notes.rst).
     - ``transfer.slope_1n_10n_mv`` (stretch row ``log_slope``), ``transfer.slope_10n_100n_mv``,
       ``fpn.output_mv``
   * - R19
     - The pixel held the four inverters of rst_b and sel, eight of its twelve transistors.
     - Layout and area
     - The inverters form the row_driver cell outside the pixel. The pixel holds the reset, feedback,
       follower and select devices only.
     - LVS of the drawn pixel (signoff/pixel.toml)
   * - R20
     - ``column.blanking_deviation_mv`` took the extremes of out over a window that caught 50 ns select
       glitches and the next frame's autozero edge.
     - Misleading figure
     - The figure is the largest change of the settled held output at the six strobes of the blanking
       search, each found on cmp_clk.
     - ``column.blanking_deviation_mv``
   * - R21
     - The comparator decided about 3 mV wrong without mismatch, from kickback of the latch pair onto the
       column while the decision was open.
     - Calibration code near its limit once mismatch is added
     - A preamplifier (a PMOS pair with 150 kohm res_high_po loads, 2 uA) sits between the
       inputs and the StrongARM latch and isolates the column from the latch.
     - ``comparator_decision.kickback_open_mv``; ``calibration.ref_error_mv`` over 30 samples (own row
       ``reference_mismatch``)
   * - R22
     - See 2.1.
     - Loses the purpose of the calibration
     - Log reference frame after each search, held on out for the ADC.
     - ``log_reference.error_mv`` (own row ``log_reference``)
   * - R23
     - A buffer with an NMOS pair and a pfet_01v8 mirror leaves saturation near 1.2 V at ss, 1.71 V,
       -40 C, below the 1.31 V that the search needs there.
     - Blocks calibration at ss_cold
     - The buffer's input range covers every tap at every corner (see doc/design_notes.rst).
     - ``calibration.vref_tracking_mv`` over all 64 codes (own row ``vref_tracking``)
   * - R24
     - The log reference was overwritten by the next frame's autozero within a clock of its sample.
     - The marker never reaches the ISP
     - The reference integrates for 5 clocks after its reset sample and out holds it for 20 clocks before
       the next frame's reset.
     - ``log_reference.error_mv`` read at the end of the hold; ``log_reference.hold_droop_mv``
   * - R25
     - The follower's mismatch does not cancel in the logarithmic region, so the main output less the
       reference carries two pixels' spread (9 to 13 mV sigma estimated).
     - A 10 mV sigma limit would fail
     - The mismatch row is a stretch row at 17 mV sigma, and the feedback transistor's area is raised.
     - ``log_reference.error_signed_mv`` over 30 samples (stretch row ``log_reference_mismatch``)
   * - R26
     - The main pixel's reset switch carries the main pixel's photocurrent, and at low search trials at
       ss_cold its gate drive is only the trial VREF.
     - Overrange margin, calibration moving with light
     - The reset switch is 2.5 um by 0.15 um, sized for less than 10 mV at 2 uA with the calibrated VREF
       at every corner.
     - ``vref_load.reset_drop_mv`` and ``vref_load.bright_search_error_lsb`` (own rows ``reset_drop``,
       ``bright_search``)
   * - R27
     - A weak-inversion feedback transistor spreads its 1 nA source-gate voltage over the corners by more
       than the window between the lowest tap plus 3 codes at ff_hot and the select clip at ss_cold.
     - Would block monotonic at ss_cold or calibration at ff_hot
     - The inversion level of the first cut is kept (R18).
     - ``pixel_levels.clip_margin_mv`` (own row ``select_clip_margin``), ``pixel_levels.code_spare_low``
       and ``code_spare_high``

Review of the frame sequencer
-----------------------------

The frame sequencer and a dead band in the search (a blanking result one code from the code in use kept the
code in use) were read against the specification and the plan by a reviewer who had no part in them, with
testbenches of the reviewer's own in Icarus and a synthesis in Yosys. Every control edge matched the plan's
"Operation" table. The findings below were fixed before the benches were run at the corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - With the dead band, a search that lands 1 code low after power-up (ideal 26, result 25) and a warming
       of about 5 K (ideal 27, result 26) keeps code 25, 2 codes from ideal, for as long as the conditions
       hold. Slow drift gave -2 in 6 of every 10 frames.
     - Blocks calibration_code
     - The dead band is removed and every search result is applied. The code alternation that it was meant
       to stop is recorded in doc/design_notes.rst.
     - The logic bench checks every search against the model's ideal code, including steps of one and two
       codes.
   * - R29
     - The dead band widens the search's error from 0 to -1 LSB into -2 to +1 LSB, which takes about 10 mV
       from the reference accuracy budget and one tap from the select clip margin at ss_cold.
     - Loses margin
     - As R28.
     - ``calibration.ref_error_mv`` (rows ``reference_accuracy``, ``reference_mismatch``)
   * - R30
     - main_valid fell on the edge where az and smp rise, and reference_valid on the edge where sel, az and
       smp rise, so an ADC that converts until the window closes sees out move as it closes.
     - Loses margin
     - Each window closes on the falling edge half a clock before the next sample starts.
     - The logic bench checks both windows at every half clock.
   * - R31
     - The step counter was 7 bits wide, so an integration of more than 127 clocks never ended.
     - Cosmetic at 100 clocks
     - The counter is sized from the longest step.
     - Elaboration of column_logic
   * - R32
     - Yosys's own SystemVerilog reader rejected the functions that return a value with ``return``.
     - Blocks a flow with the default reader
     - The functions assign their names, and the flow reads the sources with the slang frontend.
     - The ``flow`` bench
   * - R33
     - The held output drifted while the ADC converts it: 5.0 mV over the log reference's 20-clock hold at
       ff_hot, up to 1.4 mV over the blanking search, and 1.1 to 1.6 mV over 200 us with cds_amp alone,
       against an ADC step of about 1 mV.
     - Loses margin
     - The input switch is a T switch whose middle node is clamped to VCM in hold, a p+ leakage twin on the
       summing node returns the n+ leakage of the autozero switches, and the OTA's bias passes an RC filter.
       Each path is in doc/design_notes.rst.
     - ``column.hold_droop_mv`` (row ``hold_droop``, every corner), ``log_reference.hold_droop_mv``
   * - R34
     - The reset's release left FD 64 to 70 mV above VREF. At ss_cold the dark frame's highest column
       level then sat about 46 mV above the level that the select clip margin was read at, and at ff_hot FD
       relaxed back by 67 mV over a 1 ms dark frame, which cut the 1 to 5 pA sensitivity to 17.9 mV/pA.
     - Loses margin
     - The reset gate rises in 2 to 6 ns through a long pull-up in row_driver, and a metal-1 line beside FD,
       driven in antiphase, takes the remaining charge back through 0.67 fF of drawn coupling. The reset
       pair shares one drain on FD.
     - ``dark.release_step_mv`` and ``dark.dark_drift_mv`` (rows ``release_step``, ``dark_drift``, every
       corner), ``pixel_levels.clip_margin_mv`` after release, ``transfer.sensitivity_mv_per_pa`` printed
       at ff_hot
   * - R35
     - The comparator's offset, about 8 mV sigma with kickback, moved the searched code by up to 2 codes
       over 30 mismatch samples at ss_cold and ff_hot, and the reference error reached 24.0 mV against 30 mV.
     - Loses margin
     - The preamplifier pair is three 4 um by 1 um pfet_01v8 units a side with 400 kohm loads and 125 fF on
       each output, for an offset sigma under 3 mV.
     - ``comparator_decision.offset_mv`` (row ``comparator_offset_sigma``, 30 samples),
       ``calibration.code_error_lsb`` (row ``code_mismatch``, each of 30 samples at tt)
   * - R36
     - The model's feedback transistor was a table of 20 source-gate voltages, which cannot follow exposure
       or temperature between its points.
     - Cosmetic
     - The model writes the feedback transistor as a law fitted by the model bench at each corner; its
       present form is given under R43.
     - ``model.error_mv`` (row ``model_agreement``, every corner), the fitted parameters printed
   * - R37
     - The README gave its results only after blocks, ports, logic, flow and layout, and a stray log lay at
       the project's root.
     - Cosmetic
     - The README opens with the design, its block diagram and its results; the log is removed.
     - Reading the README
   * - R38
     - Standby cannot reach 1 uA while an ideal source still drives 1 uA into the bias input.
     - Blocks standby (not built yet)
     - bias_enable from column_logic for the chip's bias generator, modelled in the benches as a pfet mirror
       output with its own enable.
     - The standby bench of the exposure and standby modes, not built yet
   * - R39
     - Entering standby at S would power the amplifier down while the ADC converts the last main sample.
     - Breaks one sample at each entry (not built yet)
     - Standby, read at S, takes effect at S + 20 clocks, after main_valid falls.
     - The logic bench and the standby bench of the modes, not built yet
   * - R40
     - A held calibration code would move the column by about 1.9 mV/C as the die drifts.
     - Blocks function after a drift
     - None needed: every blanking searches, as the specification asks, and no hold mode is built.
     - ``column.blanking_code_error_lsb`` (row ``search_blanking``)
   * - R41
     - At 85 C the n-well junction on FD opposes photocurrents under about 1 pA in any exposure.
     - Loses low-light response at 85 C
     - The reset and feedback drains share FD, which halves that junction (built). A long-exposure bench
       budgeted from the junction balance comes with the exposure mode, not built yet.
     - ``dark.dark_drift_mv`` at ff_hot; the long-exposure bench, not built yet
   * - R42
     - CI passes 30 minutes once every cell is extracted and the modes' benches are added.
     - Blocks the 30-minute aim
     - The DAC's decoder, which cost more simulation time than the rest of the column, is cut from 296 to
       138 transistors. The time of each closing CI run is recorded, and cells move to extraction one at
       a time when they are drawn, not built yet.
     - The CI time in the README
   * - R43
     - The model lost accuracy when its feedback table became the transistor's law: model_agreement read
       12.5, 13.8 and 12.7 mV against 2.5, 1.7 and 6.6 mV with the table. The law was fitted from 1 pA to
       2 uA, where mobility reduction bends the curve, so its slope factor came out at 1.67 and it left an
       S-shaped residual of 17.3 mV around 1 nA. At ss, 1.71 V, 85 C the model reported no knee, because it
       judged the knee on the settled logarithmic level while the pixel settles in about 2 ms there.
     - Every curve drawn from the model carries about 13 mV of error
     - The law is a cubic in the logarithm of the current about 1 nA, V_SG = V_1 + U_T (n l + m l^2/2 +
       q l^3/3) with l = ln(I/1 nA), fitted by linear least squares over 1 pA to 100 nA. Its largest residual
       is 2.2, 3.4 and 1.5 mV at tt, ss_cold and ff_hot. The knee is judged on the gain of the
       frame-integrated FD level, which finds 7.44 pA at ss, 1.71 V, 85 C with a model error of 4.45 mV there
       (model bench on the circuits of commit 63b36ab).
     - ``model.error_mv`` (own row ``model_error``, at most 10 mV at every corner), ``model.feedback_residual_mv``
       printed apart; the model bench at ss, 1.71 V, 85 C in doc/crossings.rst
   * - R44
     - No planted circuit fault failed a row of the model. The 11 um follower moved the model's sensitivity
       at tt only from 28.3 to 25.4 mV/pA, which still meets 25 mV/pA.
     - The model's rows were never shown to catch a slip
     - A planted fault wires one C1 unit to C2 in cds_amp's schematic and layout alike, so LVS passes and
       C1/C2 is 3/5. The model takes it up through the amplifier gain that it fits and reads 18.1 mV/pA at tt
       against 30.2 mV/pA unpatched (model_alone on a patched copy of the circuits of commit 63b36ab with
       the fitted law above, extracted cds_amp).
     - The fault's entry in ``signoff/column.toml``, failing ``model_sensitivity``
   * - R45
     - The knee margin, the reset level less the calibrated 1 nA level, spread from 0.32 V at fs, 27 C to
       0.53 V at sf. VREF cancels from it, so the search cannot move it. The 1 to 5 pA sensitivity followed,
       from 16.3 mV/pA at ss, 1.71 V, 85 C to 32.3 mV/pA, with 25.0 mV/pA at ff_hot. At ss_cold only 48.6 mV
       could be spent before the select clip margin reached 50 mV.
     - Low-light response halves at two corners, ff_hot on its limit
     - The follower is 2.5 um wide, which lowers its gate-source voltage by about 60 mV, and the select
       has four 7.5 um fingers, which raise its clip at ss_cold by 34 mV. The attempts are in
       doc/design_notes.rst.
     - ``transfer.sensitivity_mv_per_pa`` (own row ``sensitivity_corners``, at least 27 mV/pA at every
       corner), ``pixel_levels.clip_margin_mv`` (row ``select_clip_margin``); sensitivity and knee margin at
       the crossings, fs and sf in doc/crossings.rst
   * - R46
     - fpn.output_mv read 11.86 mV against its 12 mV stretch limit, and a sigma of 30 samples moves by about
       13 % from one draw to the next. It is the main pixel's follower and feedback mismatch, which double
       sampling and the calibration do not remove.
     - The stretch figure stood on one draw
     - The follower's area grew from 0.9 to 2.25 um2. A dc mismatch bench showed the follower carrying most
       of the pattern, so the feedback kept its size.
     - ``fpn.output_mv`` (own row ``fpn_margin``, at most 10 mV, 30 samples at tt), a second seed in the
       datasheet
   * - R47
     - The release-step compensation exists only in the layout. The schematic has the compensation port and
       no element, because the 0.67 fF lies between metal-1 lines, so a run of the pixel's schematic carries
       the 41 to 44 mV step that the layout takes back.
     - Cosmetic
     - None. A capacitor in the schematic would enter LVS, and one beside the column's wire loads would stay
       in the extracted runs and double the correction. The schematic's note states the coupling, and every
       bench simulates the pixel's extraction.
     - None needed
   * - R48
     - The documents gave hold_droop without its frames, which hold no light above 100 nA, and dark_offset
       without its reference, the column's own VCM.
     - Misleads a user
     - The README and the datasheet name both.
     - None needed
