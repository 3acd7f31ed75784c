Front-end current at fast, attempt 1
====================================

RD 500 or RU 350 ohm: 6.07 to 6.13 mA at fast (runs at every front-end corner, recorded with
d68e0b3).

The cause and all three attempts are in the design failures, section "Front-end current at fast".
