Slicer resolution of 5 mV at slow, attempt 3
============================================

A preamplifier into the NMOS inputs of a second StrongARM: 330 ps at slow, 355 ps once its middle
nodes were reset (same runs, e6bc902).

The cause and all three attempts are in the design failures, section "Slicer resolution at slow".
