Front-end current at fast, attempt 2
====================================

A pull-up alone with a stronger inverter: 5.56 to 5.62 mA at fast, slow Rin over 60 ohm, 1.84 to
2.15 GHz with high resistors against fast transistors (same runs, d68e0b3).

The cause and all three attempts are in the design failures, section "Front-end current at fast".
