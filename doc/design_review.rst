Design review
=============

The column plan was read against the specification by reviewers who had no part in it, working concrete
cases by hand from the kit's model cards. A second reading added cases 2.1 and 2.2. The table keeps each
finding with its severity, the fix or the reason for none, and the bench figure that covers it. Figures
named here are printed by the benches of ``signoff/column.toml``; the results themselves are in the README.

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
     - Select in an isolated p-well with its body on col, 20 um wide. The follower is narrow and at the
       longest model bin, which raises its gate-source voltage to 0.17 to 0.31 V, so the reset level sits
       98 mV below the clip at ss_cold and 330 mV below it at tt.
     - ``pixel_levels.clip_margin_mv`` (own row, at least 50 mV) and ``pixel_levels.reset_col``; ``transfer.min_step_mv``
   * - R5
     - The FD budget of 4 fF for devices was false; a wide follower costs sensitivity.
     - Blocks sensitivity
     - Narrow follower, shared-drain feedback transistor, minimum reset switch.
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
       and temperature and the ISP has no marker of where it lies. The transfer bench shows it: out at 1 nA
       lies 398 mV above out at 1 pA at tt, 456 mV at ss_cold and 373 mV at ff_hot, with the searched code
       holding the column at 0.45 V in each.
     - Loses the purpose of the calibration
     - A double-sampled reference frame after each search, passed to the ADC as the logarithmic reference,
       with a row on the main pixel's 1 nA output less that level. Not built yet, listed in
       signoff/pending as ``log_reference``.
     - Pending
   * - 2.2
     - A blanking search that fails (reference left unselected drives the code to 63) still passes every
       transistor row, because VREF cancels in the span.
     - Hides a broken calibration
     - The column bench sweeps all 64 codes for the ideal code first and withholds ``span_mv`` unless
       both searched codes lie within 1 LSB of it. Own rows ``search_powerup`` and ``search_blanking``
       hold the two code errors.
     - ``column.powerup_code_error_lsb``, ``column.blanking_code_error_lsb``
