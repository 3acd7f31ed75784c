baffle-link datasheet
=====================

baffle-link is a 16-bit die-to-die transmit-and-receive slice at 2 Gb/s per bit with a forwarded
1 GHz half-rate clock, in IHP SG13G2 1.2 V CMOS (sg13_lv), for 25 mm of fine-line organic
package trace. This sheet covers the analog data and clock path. The logic (serialiser,
deserialiser, training sequencer, registers) is not built yet.

Every figure names the bench that printed it and says schematic (transistors with kit models
and estimated wire loads), model or extracted. No block is extracted yet, and the statistical
model is not built yet, so every figure here is schematic or from the package model.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDTX
     - Temperature
   * - typical
     - tt
     - 1.20 V
     - 0.60 V
     - 27 C
   * - slow
     - ss
     - 1.14 V
     - 0.57 V
     - 105 C
   * - fast
     - ff
     - 1.26 V
     - 0.63 V
     - 0 C

Lane
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Bench, kind
   * - PRBS7 errors at 2 Gb/s
     - 0 in 254 bits
     - 0 in 254 bits
     - 0 in 254 bits
     - lane, schematic
   * - Front-end eye height
     - 184 mV
     - 130 mV
     - 224 mV
     - lane, schematic
   * - Front-end eye width
     - 0.86 UI
     - 0.83 UI
     - 0.91 UI
     - lane, schematic
   * - Energy per bit
     - 8.58 pJ
     - 6.73 pJ
     - 11.31 pJ
     - lane, schematic
   * - Delay code (margin below, above)
     - 25 (25, 6)
     - 26 (26, 5)
     - 8 (8, 23)
     - lane, schematic

The lane figures are from the lane bench of ``signoff run`` on the schematic. The lane compares
254 bits at each corner, which proves no low error rate. The energy covers the transmit and receive data path of one bit (tree, driver, pad, front end,
parked replica and dummy front end, DAC, bias, limiting stages, slicers and demux), its delay
line, and one sixteenth of both clock paths, each from its own supply over the compared bits.
The serialiser's inputs are bench sources, so the logic's energy is not in it.

Receiver pad, trim and deskew
-----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Bench, kind
   * - Return loss, 10 MHz to 1 GHz, minimum
     - 22.7 dB
     - 15.2 dB
     - 22.7 dB
     - rl, schematic
   * - Termination at 10 MHz
     - 51.5 ohm
     - 63.5 ohm
     - 43.2 ohm
     - rl, schematic
   * - DAC step, largest, at the pad
     - 1.22 mV
     - 1.07 mV
     - 1.35 mV
     - dac, schematic
   * - DAC range, smaller side, at the pad
     - 71.9 mV
     - 62.4 mV
     - 80.7 mV
     - dac, schematic
   * - Deskew range, code 0 to 31
     - 426 ps
     - 548 ps
     - 366 ps
     - deskew, schematic
   * - Deskew step, largest
     - 16.3 ps
     - 20.0 ps
     - 14.3 ps
     - deskew, schematic

Package model
-------------

The 25 mm trace is a coupled RLGC ladder with skin-effect and dielectric-loss branches
(``baffle/channel.py``), with the victim between two aggressors and a separate guarded clock
line. Between 50 ohm ports it loses 4.01 dB at 1 GHz, far-end crosstalk from each aggressor is
-26.0 dB, and its DC resistance is 30 ohm (``benches/channel_ac.sp``). No compliance with a
standard is claimed.
