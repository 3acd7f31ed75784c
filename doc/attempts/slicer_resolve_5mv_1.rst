Slicer resolution of 5 mV at slow, attempt 1
============================================

Wider or longer latch devices, bulk ties, a larger tail and a larger clock inverter: under 15 ps
each off 480 ps at slow (runs at slow on a copy of the cell, recorded with e6bc902).

The cause and all three attempts are in the design failures, section "Slicer resolution at slow".
