Slicers' input common mode at slow transistors and 0 C, attempt 3
=================================================================

A fifth of each load in rhigh: 0.307 V at slow and 0 C, but 0.263 V with the passives at best case
against slow transistors at 0 C and stage 1 at 0.458 V against 0.45 at the other end (the corners
and the passives' crossings on e6bc902, recorded with ba36f27).

The cause and all three attempts are in the design failures, section "Stage 2 common mode at cold".
