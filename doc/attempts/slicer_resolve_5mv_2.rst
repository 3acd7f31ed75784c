Slicer resolution of 5 mV at slow, attempt 2
============================================

A double-tail latch: 388 ps at best at slow (same runs, e6bc902).

The cause and all three attempts are in the design failures, section "Slicer resolution at slow".
