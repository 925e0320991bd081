# Second inverter put the buffer's noise on the Schmitt trigger

The first cut had two inverters at their trip point ahead of the Schmitt trigger. With the gain stage on a
header of its own (so that the bias loop is stable), bufsense at tt gave:

| gain stages | toggle_mv | noise_uv | noise_margin |
|---|---|---|---|
| two inverters | 0.63 | 30700 | 5.4 |
| one inverter | 13.6 | 1900 | 77.6 |

Cause: the second inverter also rests at its trip point, so it multiplies both the signal and the first stage's
noise by its own gain before the hysteresis. A 0.63 mV sine at XG then toggles CLKRAW rail to rail, and the
30.7 mV rms at the Schmitt trigger's input leaves only 5.4 sigma to the nearer trip point. Such a buffer clocks
the counter on its own noise while XG is still quiet, long before the crystal has any amplitude.

Fix: one inverter, with Rf around it, drives the Schmitt trigger directly. Its gain of about 27 still takes a
12 to 20 mV sine at XG over the hysteresis at every corner, and the duty stays within 49.6 to 49.9% from 350 to
600 mV at XG.
