Slicers' input common mode at slow transistors and 0 C, attempt 2
=================================================================

A load about 15 % larger (1.9u rppd with 1.2u rhigh): 0.347 V, with 37 mV of tail margin at slow
against 50 (recorded with ba36f27).

The cause and all three attempts are in the design failures, section "Stage 2 common mode at cold".
