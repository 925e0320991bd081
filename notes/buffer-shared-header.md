# Bias loop of the buffer through a shared supply header

The gain stage, the Schmitt trigger and the output inverter first hung on one power-down header
(8/0.13 um). With the two inverters of the first cut, bufloop read a loop gain of -4.9 at 1 kHz at tt, so the
self-bias loop was positive and the input bias had no stable point. With one inverter on the shared header the
loop was negative again, but it changed from corner to corner:

| corner | shared header | own header |
|---|---|---|
| tt | 22.6 dB, 90.6 deg | 28.6 dB, 80.1 deg |
| ss_cold | 33.0 dB, 62.5 deg | 30.7 dB, 69.4 deg |
| ss_hot | 23.6 dB, 86.9 deg | 28.7 dB, 74.1 deg |
| ff_hot | 37.4 dB, 56.8 deg | 26.3 dB, 83.9 deg |

(DC loop gain and phase margin.) At ff_hot the shared header misses the 60 degree row.

Cause: the Schmitt trigger's input rests at the gain stage's trip point, where both of its stacks conduct.
Their current, about 19 uA at tt, follows that input and flows through the header's on-resistance, and the
gain stage's output follows its supply. This is a second path around Rf, and its sign and size depend on the
corner. At ff_hot it nearly doubles the unity-gain frequency (22.8 against 11.9 MHz), where the gain stage's
output pole costs the margin.

Fix: the gain stage has its own header (4/0.13 um). The loop is then set by the inverter and Rf alone, with
69 to 84 degrees over the corners.
