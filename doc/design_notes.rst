Design notes
============

Failures met while designing the column, each with its cause and fix. Each was seen in a schematic
simulation at the corner named, or in the layout checks and extracted simulations of a drawn cell.

Native follower above its own gate
   A 2 um by 0.5 um nfet_03v3_nvt follower runs at a negative gate-source voltage at 4 uA (-0.07 V at tt,
   -0.2 V at ff_hot), so the reset level sat above VREF and above the select clip (about 1.07 V at tt for a
   2 um select). The follower is now 1 um by 0.9 um, the longest bin, at 0.17 to 0.31 V, and the select is
   20 um wide, which moves the clip to 1.03 V at ss_cold and leaves 97 mV of margin there.

Feedback loop could not be opened in a bench
   The feedback gate and the follower output were one net inside the pixel, so no probe could be placed
   between them. The feedback gate is now a port of its own, tied to the follower output in column.spice.

Feedback transistor in moderate inversion
   A pfet_01v8 that passes 1 nA near 0.7 V of source-gate voltage is close to threshold, so the logarithmic
   region falls at about 140 mV per decade instead of 65 to 100. A wide device in weak inversion would need
   a VREF below the DAC's lowest tap at ff_hot. The 0.84 um by 4 um device (two fingers) is kept. The column
   still reaches 0.15 V at 100 nA, which the load tolerates with four 8 um by 1 um units near weak inversion.

OTA missing under signoff
   signoff includes only the netlists of cells that a deck instantiates, so the OTA inside cds_amp was an
   unknown subcircuit. The OTA symbol is now a subcircuit, and its definition is written into
   cds_amp's netlist.

PMOS input pair without headroom
   A pfet_01v8 pair needs 1.17 V of source-gate voltage at ss_cold, leaving under 50 mV for the tail at
   1.71 V. The pair is pfet_01v8_lvt with the bodies on the tail.

Open-loop gain read 25 dB low
   The 1 kH inductor that closed the OTA's DC loop loaded the output at 10 Hz. It is 1 GH.

Amplify-phase loop gain read -155 dB
   With az low the summing node has no DC path, so the operating point railed the OTA. The ota_loop bench
   adds a 1 Tohm resistor from out to the summing node, whose corner lies below 1 Hz.

Clock edges counted twice in d_cosim
   An adc_bridge with in_low below in_high passes through the unknown state, which Verilog counts as a
   second rising edge. Every bridge into the logic has one threshold at half the supply.

Reset at time zero not seen by the logic
   d_cosim passes the initial input state without an event, so a reset that is high from time zero never
   makes an edge. The reset synchroniser samples reset on every clock edge.

Search request lost after reset
   The reset synchroniser holds the logic for two rising edges after reset falls. The benches raise start
   at least two clocks after reset falls.

Code read as zero at time zero
   Dividing the code nodes by v(vdd) failed at t = 0, where the supply ramp starts. The benches compare each
   code node with half the largest supply value.

Column bench saw only one cell
   A command bench's netlist holds only the cells named in its cell key, so the code sweep did not find
   column_bias. The column and calibration benches list every leaf cell.

Noise analyses aborted
   ngspice's .noise needs an input source with an AC value. The noise bench adds a dedicated one that drives
   nothing.

DAC tap switches dead at mid-rail
   A minimum nfet_01v8 and pfet_01v8 transmission gate measured 1.3 Mohm at half the supply at ss, 1.71 V,
   -40 C, where the taps near 0.9 V sit. The tap and row switches are nfet_01v8_lvt and pfet_01v8_lvt, 15 to
   40 kohm.

Comparator kickback
   A tail switch that turned on in about 1 ns moved the input pair's channel charge onto inp, 40 to 60 mV on
   the column line. Long clock switches then coupled the clock into the tail node. The tail is now a minimum
   switch in series with an always-on 0.42 um by 15 um limiter, and the internal nodes are equalised by a
   complementary switch. While the decision is open the kickback is 1.5 to 6.3 mV. A 10 to 30 mV kick remains
   at the start of precharge, after the decision is latched, and decays with the line's 1.7 ns time constant.

Long devices refused by the ss models
   pfet_01v8 and nfet_01v8 at W = 0.42 um and L = 20 um stop the ss corner with "Pclm is not positive". No
   device in the column is longer than 15 um.

Comparison in a control block wrote a file
   In ngspice's control language ``>`` inside ``let`` is an output redirect, which left no vector. The
   benches use ``gt``.

Benches slow with the DAC in the column
   The DAC's 511 devices made a time point about ten times dearer, and a transient step of 0.2 us capped the
   internal step at 0.2 us, so the whole-column bench took 284 s of CPU. The benches now give 2 us as the
   step, which moved no figure by more than 0.1 mV, and run the logic clock only through reset and the
   searches. The whole-column bench takes 125 s at tt.

Rows refused without a schematic path
   The first full signoff run refused the transfer, noise, ota_loop, pixel_loop and pixel_levels rows with
   "pixel has no schematic", although each bench ran under ``signoff sim``. signoff asks for the schematic
   netlist of every cell when it varies a corner condition. The configuration now names the xschem netlists
   as both the netlist and the schematic.

Kit drawing procedures painted nothing
   With ``units microns`` set in Magic, ``box width`` returns microns, which the kit's ``sky130::nwell_draw``,
   ``deep_nwell_draw``, ``via1_draw`` and ``mcon_draw`` convert again as internal units. Every box looked too
   small to them, so the first GDS had no well ring, deep n-well, via or metal contact, and Magic reported the
   two PMOS wells 0.41 um apart (nwell.2a). The warning went to stderr only. layout/pixel.tcl keeps Magic's
   default units and gives every coordinate with a ``um`` suffix.

Column benches still simulated the schematic pixel
   In signoff/column.toml, which is of kind models, the ``netlist`` key of [library] serves every cell and
   takes precedence over a cell's ``layout`` key, so ``signoff sim`` included build/pixel.spice. The pixel's
   [[cell]] entry sets ``netlist = ""`` as well, and the column benches now include the extracted pixel.

Pixel configuration could not run the column's pixel bench
   benches/pixel_levels.sp instantiates row_driver and column_bias, which signoff/pixel.toml does not list, so
   ngspice stopped on an unknown subcircuit. The pixel configuration runs benches/pixel_levels_cell.sp instead.
   It drives the row lines from ideal sources through 1 kohm and loads the column with an ideal 4 uA sink, so
   its row judges the pixel alone.

Feedback fingers modelled apart from their device
   Magic extracts every finger as a device of its own, and the kit's model bins give a pfet_01v8 of W = 0.84 um
   in two fingers a 1 nA source-gate voltage 60 mV lower at ss_cold than two separate 0.42 um fingers, so the
   extracted pixel would not have simulated like its schematic. DC sweeps of the source-gate voltage at 1 nA
   also refused W = 1.1 um to 1.68 um in two fingers at L = 4 to 8 um ("Pclm is not positive"). The pixel's devices are now
   single-finger instances, which are exactly what the extraction gives.

Four feedback fingers cost the pixel loop its margin
   Four 0.5 um fingers (8 um2) sat deeper in weak inversion at 100 nA, which raised the loop's crossover from 6.9
   to 8.0 MHz and left 41.4 deg of phase margin at ss_cold in a schematic run of pixel_loop, against 45. A wider
   follower (2 um) gave back 3 deg and a 6 uA column load 2.5 deg. Two fingers (4 um2) give 51.6 deg and keep
   the 1 nA source-gate voltage inside the window (clip margin 97 mV at ss_cold, 9.6 codes spare at ff_hot).
   Longer fingers, which would have scaled the area further, raise the source-gate voltage at ss_cold by 60 to
   130 mV in the kit's long-channel bins.

Held output fell above 1 uA
   With one 2.5 um reset switch the vref_load bench (extracted pixel, other cells schematic) showed 6.2 to 6.5
   mV of reset drop at 2 uA and a held output that fell by 2.5 to 2.8 mV from 1 to 2 uA at every corner
   (overrange row at -2 mV), because the reset level follows the switch's drop once the column has reached its
   floor. The reset switch is now two 2.5 um devices.

Comparator kickback while the decision is open
   The latch pair's kickback reached the column while the decision was still open, 3.6 mV at tt in the
   comparator_decision bench on the schematic, and 21 mV at the start of precharge. A preamplifier now sits in
   front of the latch: a pfet_01v8_lvt pair at 2 uA from column_bias with 150 kohm res_high_po loads, whose
   outputs near 0.15 V give the latch pair its full drive. In the same bench the kickback while open fell to
   0.44 to 1.4 mV and the overall kickback to 0.8 to 1.9 mV over tt, ss_cold and ff_hot, at 46 to 74 ns of
   decision time.

Multi-finger devices against the extraction
   Magic extracts every finger of a generated device as a device of its own. Plain ngspice gives a
   pfet_01v8 of 8 um by 2 um in two fingers 7% less current at the OTA's bias than two single-finger
   devices of 4 um by 2 um, while signoff's HSPICE compatibility mode makes them equal. The OTA's tail,
   second stage and input pair are drawn in the schematic as single-finger units, so the schematic and
   the extraction hold the same devices. The amplifier's figures moved by less than 0.2 deg and 0.1 mV.

Nulling resistor extracted as a generic poly resistor
   LVS found res_generic_po where the schematic has res_high_po. Selecting Magic's full DRC style had
   also switched the GDS output style, which then dropped the resistor's implant. The layout script
   writes the GDS before it checks DRC.

Guard rings of neighbouring devices
   Devices abutted on their guard rings failed Magic's DRC on the ring contacts (mcon.2), and at 0.4 um
   apart on the ring taps (diff/tap.3). Devices that share a well sit 0.5 um apart, where their wells
   still merge. The two input devices then reached the tail only through their well, which LVS refuses,
   so a metal1 bridge joins their rings.

Digital PMOS well without a tap
   The n-well drawn across the digital PMOS row to merge the device wells failed nwell.4, because Magic
   checks a drawn well apart from the taps inside the devices. A tap to vdd sits at the row's end.

Amplifier gain 0.6% low after extraction
   The first extraction gave a gain of 0.9942 at tt against 0.9996 on the schematic. The summing node
   ran beside out for 7 um at the feedback switch (1.8 fF across C2) and came down past a c2f plate
   (1 fF more on C2 than on C1). The feedback switch now takes sum straight up to the capacitors'
   metal4, the sum and out tracks are 1.6 um apart, and a vss shield separates the summing node from the
   c2f plate. The gain is 0.9979 to 0.9982 over the corners.

Held output following the column
   On the extracted netlist a 0.8 V column step after the sample moved the held output by 2.9 mV at tt,
   against 0.08 mV on the schematic, because c1l and col ran side by side across the channel (2 fF).
   c1l now leaves the input switch at once and runs 1 um from col, which brings the step to 1.6 mV. Most
   of the remaining 1.1 fF lies between the switch's own source and drain contacts, which the device
   model lacks.

Amplify-phase loop gain lost at ff_hot
   On the extracted netlist the ota_loop bench found no amplify crossing at ff_hot. The summing node
   leaks 1.5 pA into the junctions of its switches, which the 1 Tohm hold resistor could not supply, so
   the OTA railed. The hold resistor is 10 Gohm, and the crossing is the first falling one, since below
   the resistor's corner near 30 Hz the loop gain through C2 starts under 0 dB.

Benches with an OTA of their own
   The flat extracted netlist of cds_amp holds no ota subcircuit, so the standalone OTAs of the
   cds_amp_step and ota_loop benches were unknown. The step bench no longer has one, since its supply
   current is the amplifier's own (the inverters draw no static current), and column.toml lists ota as
   a cell for the loop bench's open-loop gain.

VREF buffer phase margin short at ff_hot
   The first compensation of the VREF buffer, a 15 by 15 um Miller capacitor with a 10 kOhm nulling
   resistor, crossed over at 3.5 MHz with 54 deg of phase margin at ff_hot. A nulling resistor of 1/gm only
   removes the right-half-plane zero, and the output pole (the output stage's gm over the 1.5 pF of
   decoupling, near 6 MHz) stayed close to the crossover. A 20 by 20 um capacitor with about 19 kOhm moved
   the zero into the left half plane and gave 68 to 77 deg, before the noise fix below enlarged the
   capacitor again.

VREF buffer above its current budget
   With six output units and six nfet sink units the buffer drew 10.2 to 11.0 uA. Each sink unit runs with
   VREF on its drain, far above its diode's drain, and carried about 1.2 uA instead of 1 uA. The resistor
   sink of the next entry replaced the units, and the buffer now draws 6.5 to 6.9 uA with its tail.

Dark noise over its limit with the VREF buffer
   With an nfet sink mirrored five to one from the buffer's own bias diode, VREF carried 344 uV rms at tt,
   85 C, and noise.output_uv rose to 823 uV at tt and 858 uV at ff_hot. The white noise of the bias chain
   was multiplied by the mirror ratio and reached VREF above the loop's crossover, and the 0.85 pF Miller
   capacitor left about 110 uV of the pair's noise in band. The sink is now four 50 kOhm res_high_po units,
   the column_bias leg is the pair's tail, the Miller capacitor is 35 by 35 um (about 2.5 pF) and the
   decoupling two units. noise.output_uv is then 654, 639 and 668 uV at tt, ss_cold and ff_hot, against
   638, 624 and 651 uV without the buffer.

Loop bench found no AC plots
   ngspice numbers the plots of every analysis in one sequence, so after the search's operating points the
   first AC run of vref_loop was ac9, and names such as ac1 found nothing. The bench keeps ``$curplot``
   after each run and reads the earlier plot through it.

Droop read in steps of 10 uV
   A level passed between plots through ``set`` and ``$&`` keeps six digits, so the difference of two
   1.1 V levels came out as 0.2 mV flat. The droop and the offset are now taken inside one plot.

Log reference read 11 to 14 mV high with the drawn amplifier
   The log_reference bench deselected the reference pixel on the same edge as the end of its sample, so col
   fell to 0 V while the input switch of the extracted cds_amp was still opening, and the held log reference
   rose by 13.5 mV at tt (0.4 mV on the schematic). The reference now stays selected for one clock after smp
   falls, as the main pixel does after its own sample.

Release step set by the charge tolerance
   The release step of the pixel (FD's jump when rst_b rises) came out 84.0 mV at tt in a bench of the pixel
   alone with ngspice's default step control, 77.5 mV in the transfer deck and 68.3 mV with steps of at most
   1 ns, and 70.4 mV at 0.02 ns and below. In the same deck an XSPICE inverter that drives nothing moved it
   from 83.9 to 77.4 mV. Driven by the sequencer, the dark bench then read a sigma of 8.7 mV over 30
   samples at tt, against 0.79 mV with code 32 from the bench, and one sample moved by 10 mV when only the
   saved vectors changed. The reset gate rises in under 2 ns, and ngspice's default charge tolerance of
   10 fC is a third of a volt on 27 fF, so the step control never held the charge on FD. Every bench now
   sets chgtol to 0.1 fC. The same dark sample then agreed within 0.2 mV at reltol 1e-3 and 1e-4, and the
   sigma fell to 0.41 mV. At 1 fC the sigma was 0.88 mV, so the tighter tolerance stays, at about 10% more
   CPU time. The step of about 56 mV in the column is ten times the few millivolts that the
   plan expected. It is a fixed offset of every frame and of the log reference alike.

Model dark level at ff_hot
   With the feedback transistor's table alone, the model's held output at 1 pA lay 14 mV under the
   transistors at ff_hot. After the release FD sits 75 mV above VREF, which forward-biases the p+ drains of
   the reset and feedback devices in the n-well at VREF, and at 85 C their saturation current of 0.66 pA
   pulls FD most of the way back to VREF within the frame. The model now has this well current, with the
   same drain term as the channel, fitted from FD held from 0.1 V below to 0.12 V above VREF. The largest
   error at ff_hot fell to 5.8 mV.

Model knee lost at ff_hot
   The model's knee first came out as 1 fA at ff_hot. It was bisected between 1 fA and 1 uA, but at 85 C the
   logarithmic level of a current under about a picoampere lies above the released reset level, so the
   lower bound was not in the linear region. The search now steps down from 1 uA to the first current that
   integrates linearly and bisects from there.

Garbled rows in a deck's output
   In a run of the follower deck the cpu_time line, printed through ``shell``, landed in the middle of a row
   of ngspice's block-buffered output, where it would garble a parsed row. The model bench runs ngspice under
   ``stdbuf -oL``.

Digital clock ran Icarus backwards
   A d_osc clock in place of the analog pulse halved the CPU time of a frame (13.6 s against 28.9 s for
   the fpn deck at tt), but the transfer bench stopped with "time reversal in Icarus Shim VPI" at the first
   trial code of each blanking search. The analog step that reached a clock edge was rejected after
   d_cosim had already advanced Icarus to it. The clock stays an analog pulse, whose breakpoints keep the
   steps at each edge short.

Calibration code alternating between neighbours
   With the frame sequencer, the vref_load bench at tt read 9.8 mV of VREF droop and a -9.4 mV overrange
   step. The reference column at code 27 lay 0.4 mV under the target, so successive blanking searches
   ended on 26 and 27 in turn, and above 500 nA the held output follows VREF because the column sits on
   the load's floor. A dead band that kept the code in use for a result one code away removed it, but it
   can hold the code 2 codes from ideal when a search itself lands 1 code low, so it was taken out again.
   With the charge tolerance corrected (see the release step above) the same bench keeps code 27 in every
   frame, and the search applies every result.

Whole CI run over 30 minutes
   With every frame bench driven by the sequencer, the clock runs through each 1 ms integration, and each
   transfer frame carries its blanking search and log reference frame. The first clean-clone run of
   .ci/run took 30 min 12 s on 8 cores, with 212 CPU-minutes in all, most of it in the column's
   configuration (calibration 45, model 34, transfer 31, log_reference 25, fpn 22, dark 21 CPU-minutes).
   The clocked transients now select KLU, which took 12% less CPU time on the column bench and 30% less on
   the calibration search with the same figures. Two earlier changes had already cut the time: the frame
   clock's edges are 500 ns (16% less CPU time a frame than 5 ns edges, same figures), and the planted
   follower fault is judged by a bench that fits and runs the model without the transfer deck (55 s against
   700 s at tt). The next clean-clone run, on commit 3dc1b26, took 23 min 24 s with the same figures.

Compensation device too large for the sensitivity
   A pfet_01v8 of half the reset width with both ends on FD, driven in antiphase one stage after the reset
   gate, read 0 mV of release step in a pixel bench at ngspice's default reltol, but that bench stepped over
   the row driver's 0.2 ns edge. Resolved in the column, it over-compensated by 9 to 15 mV, because only about
   40% of the reset channel reaches FD. At 2.0 um the step was -1.6 to +3.4 mV, but FD gained 5 fF of gate and
   junction and the extracted netlist 2.2 fF more, since Magic gives a device with both ends on one node that
   node's whole diffusion as source area. The transfer bench then read 24.0 mV/pA at tt. The reset gate now
   rises in 2 to 6 ns through a 5 um long pull-up in row_driver, which leaves 41 to 44 mV on FD at every
   corner, and a metal-1 line beside the FD bar, driven in antiphase, takes it back through 0.67 fF of drawn
   coupling. The extracted pixel reads a release step of 0.6 to 2.9 mV and a dark drift of 1.1 mV or less at
   tt, ss_cold and ff_hot (dark bench, nominal), and FD holds 26.2 fF against 27.3 before.

Release charge misplaced at the default reltol
   A bench of the pixel alone with the row driver read release steps that moved by up to 15 mV with the
   time step, because the driver's 0.2 ns edge, before the long pull-up, fell inside one step. The pixel level benches set
   reltol to 1e-4, which agreed with a column run whose steps resolved the edge within 0.5 mV.

Comparator offset from the lvt preamplifier pair
   The kit's pfet_01v8_lvt varies 10.89 mV um in threshold against 5.86 mV um for pfet_01v8, so the 4 um by
   1 um lvt pair alone gave about 7.7 mV of the comparator's 7.9 mV offset sigma, and its gain was 1.6, not
   4. The pair is now pfet_01v8, three 4 um by 1 um units a side, into eight 50 kohm units a side for a gain
   of 4.3 to 6.7. The comparator_decision bench reads an offset sigma of 2.54 to 2.65 mV over 30 samples at
   tt, ss_cold and ff_hot (schematic comparator).

Kickback through a wider preamplifier pair
   A 20 um2 pfet_01v8 pair alone raised the kickback to 6.0 mV at tt and 8.0 mV at ff_hot, because the
   latch's clock edges swing the preamplifier outputs by -100 to +160 mV. A 125 fF cap_mim_m3_1 on each
   output holds them, and the pair stays at 12 um2, because at ss_cold the column's lag behind the bench's
   own input step grows with the pair's capacitance. Kickback is 0.79 to 1.16 mV.

Held output leaking into the column line
   At ff_hot out moved 5.0 mV over the log reference's 20-clock hold. The input switch's off channel and
   its drain junction on the C1 node passed the column line's slow settle into the held charge, and at
   85 C the junction leakage grew with the column's swing. The input switch is now a T switch: two
   switches in series whose middle node is clamped to VCM by a third while out holds, so the inner switch
   sees no more than VCM across it.

Column steps through the OTA's bias
   The column line's steps during the blanking search reached out through the shared bias line and the
   OTA's current sources, 1.4 mV at worst. The OTA's bias now passes a filter of four long nfet_01v8 in
   series (0.23 to 0.44 Mohm over the corners) into a 1.1 pF MIM capacitor to vdd, about 3 us.

Summing-node junctions at 85 C
   The n+ drains of the autozero switch and its dummy on the summing node leak at 85 C, and with cds_amp
   alone out drifted by 1.1 to 1.6 mV over 200 us. A p+ junction of the same
   area on the summing node, a leakage twin, returns that current. Magic's extraction gives a device with
   both ends on one node that node's whole diffusion area, so the twin's area was set from the extracted
   netlist, not from the drawn device.

Leakage of the inner PMOS by its gate
   The inner switch's PMOS half leaked through gate-induced drain leakage in hold, growing with its gate
   voltage over the C1 node. It is a minimum device.

Clamp passing column coupling into VCM
   With the middle node clamped to VCM, each column step coupled through the outer switch's overlap into
   VCM, which the amplifier takes as its reference. The clamp's gate rises only once both input switches
   are off.

Whole CI run over 30 minutes again
   The first clean-clone run with the release-step pixel and the new comparator took 37 min 21 s, 33 min
   of it in the column's specification. A run of the fpn deck at tt under ngspice's rusage spent 25.8 s of
   its 36.8 s of analysis in loading devices, and with the DAC replaced by an ideal stand-in the same deck
   took 11.3 s against 40.4 s, with the same output to 0.01 mV. The DAC's 296 transistors, most of them
   in the two NAND3 decoders, the select inverters and the NMOS halves of the tap switches, cost more than
   the rest of the column. The taps never fall below mid-rail, so each tap switch is now an lvt PMOS alone
   (about 40 kohm at the lowest tap at ss, 1.71 V, -40 C), the row lines are picked by a three-level PMOS
   tree on code3 to code5 in place of the row decoder and its switches, and the true bits come from the
   code pins. The DAC has 138 transistors, the fpn deck takes 24.7 s at tt with the same 557.24 mV, and the
   dac_codes bench reads the same taps, with the largest step settling in 2.05 us at ss_cold against 1.07 us
   (schematic DAC, nominal). A search bit lasts three clocks (30 us). The next clean-clone run, on commit
   3631452, took 24 min 49 s, 21 min 41 s of it in the column's specification, with every row met.

Planted follower fault passed the model's sensitivity
   The CI run on the release-step pixel failed its faults check: the planted 11 um follower took the model's
   sensitivity at tt from 28.3 to 25.4 mV/pA (model_alone, C_FD from 26.2 to 32.9 fF), which still meets
   the specification's 25 mV/pA. The wider follower also needs less gate-source voltage, so the column's
   dark level at ss_cold rises to 24.3 mV under the select clip (pixel_levels, against at least 50 mV), and
   the fault is now judged by select_clip_margin. It still moves the model's C_FD and sensitivity.

Model run stopped where the pixel has no knee
   With the device law, the transfer record's run at ss_hot_low_vdd stopped with "the model has no knee". The
   release step there is -0.7 mV, and at 85 C the feedback's channel and its n-well junction carry about as
   much as the linear ramp of a picoampere, so the ramp lies under the logarithmic level at every current.
   The model reports a knee of 0 in that case, the model bench takes it, and the records list it as a fault
   of that corner instead of losing the corner's transfer curve.

Knee margin short at 85 C
   The reset level less the calibrated 1 nA level, the knee margin, was 0.40 V at ff_hot and 0.32 to 0.34 V
   at fs, 27 C and at ss, 1.71 V, 85 C, where the feedback transistor's channel at the reset level and the
   n-well junction on FD took the 1 to 5 pA sensitivity down to 25.0, 17.4 and 16.3 mV/pA. VREF cancels
   from the margin, so the search cannot move it, and at ss_cold the reset level rises one for one with it
   towards the select's clip, with 48.6 mV to spare. The width of the follower (at L = 0.9 um, the longest
   bin) and of the select fingers were swept in a bench of the pixel with its row driver and column_bias
   that frames 1 and 5 pA for 1 ms, on a copy of the extracted pixel netlist with both widths as
   parameters, which read the same figures as the extracted pixel within 0.1 mV/pA. Three attempts:

   .. list-table::
      :header-rows: 1

      * - Follower, select fingers
        - 1 to 5 pA at tt / ss_cold / ff_hot (mV/pA)
        - fs, 27 C and ss, 1.71 V, 85 C (mV/pA)
        - select clip above the reset level at ss_cold (mV)
      * - 1 um, 4 x 5 um (signed-off pixel)
        - 29.9 / 31.4 / 24.9
        - 17.4, 16.3
        - 97.2
      * - 1.5 um, 4 x 5 um
        - 30.8 / 30.9 / 27.3
        - 23.1, 21.8
        - 72.8
      * - 2 um, 4 x 5 um
        - 30.8 / 30.2 / 28.1
        - 25.8, 24.3
        - 59.1
      * - 2 um, 4 x 7.5 um
        - not run / 30.8 / 28.1
        - not run
        - 84.4
      * - 2.5 um, 4 x 7.5 um
        - 30.7 / 30.3 / 28.4
        - 27.2, 25.6
        - 74.2
      * - 3 um, 4 x 7.5 um
        - 30.5 / 29.8 / 28.4
        - 28.0, 26.2
        - 66.8

   The follower's gate-source voltage at 4 uA fell by about 60 mV at every corner for 2.5 times the width,
   not by more at 85 C, because the native device runs above threshold there. Past 2.5 um its gate adds
   as much capacitance on FD as its margin adds response, so ff_hot stays near 28.4 mV/pA. The pixel now has
   a 2.5 um follower and four 7.5 um select fingers, whose extraction reads 30.6, 30.0 and 28.3 mV/pA in the
   transfer bench at tt, ss_cold and ff_hot, a select clip margin of 75 mV at ss_cold, and a pixel loop
   margin of 60.1 deg at tt (58.4 and 61.8 deg at ss_cold and ff_hot in the parametrised copy).

Fixed pattern held by the follower
   fpn.output_mv read 11.86 mV against the 12 mV stretch limit. A dc bench of the pixel with row_driver and
   column_bias, taking the reset level less the 10 nA level over 30 mismatch samples at tt, read 11.4 mV
   with the 1 um follower, 7.7 mV at 2 um, 6.9 mV at 2.5 um and 6.3 mV at 3 um, and still 2.9 mV with a
   100 um follower, which is the feedback transistor's share with the rest of the pixel. Feedback fingers
   scaled to 0.7 um by 5.6 um and 1 um by 8 um read 11.0 and 10.8 mV with the 1 um follower. The follower
   carries most of the pattern, so the area went into it alone, and the feedback was left at its size.

Model law bent by mobility reduction
   With the device law I = I_s ln^2(1 + exp((V_SG - V_t)/(2 n U_T))) fitted without weights from 1 pA to
   2 uA, the model's error against the transistors rose to 12.5, 13.8 and 12.7 mV at tt, ss_cold and
   ff_hot. Above about 100 nA mobility reduction bends the feedback transistor's curve, so the fit took a
   slope factor of 1.67 (99 mV a decade against the transistor's 130) and left an S-shaped residual of
   17.3 mV around 1 nA. The law is now a cubic in the logarithm of the current about 1 nA, fitted by linear
   least squares from 1 pA to 100 nA, whose slope factor rises with the current as the transistor's does.
   Its residual fell to 2.2, 3.4 and 1.5 mV and the model's error to 3.54, 7.95 and 4.33 mV (CI run of
   commit 40dea69). The knee is now taken where the gain of the frame-integrated FD level has halved,
   which finds 7.44 pA at ss, 1.71 V, 85 C, where the settled level had found none.
