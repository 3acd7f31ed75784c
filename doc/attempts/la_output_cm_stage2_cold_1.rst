Slicers' input common mode at slow transistors and 0 C, attempt 1
=================================================================

The 56u stage-2 pair in place of the 48u pair and l=0.18u tail that cause it: stage 1 gain 2.26 at
fast transistors, 105 C and 1.14 V (recorded with 9be2a96 and ba36f27).

The cause and all three attempts are in the design failures, section "Stage 2 common mode at cold".
