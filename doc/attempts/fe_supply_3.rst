Front-end current at fast, attempt 3
====================================

More degeneration with a larger RF: 5.76 to 5.96 mA at fast, slow Rin over 60 ohm and the same
bandwidth loss (same runs, d68e0b3).

The cause and all three attempts are in the design failures, section "Front-end current at fast".
