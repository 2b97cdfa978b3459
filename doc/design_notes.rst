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
