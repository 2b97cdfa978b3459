Design notes
============

Failures met while designing the column, each with its cause and fix. Each was seen in a schematic
simulation at the corner named.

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
