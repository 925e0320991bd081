# Ring-down frequency read 8 ppm low

The crystal-alone bench read -27.6 ppm against the -19.6 ppm that trap's (w·h)^2/12 gives at 0.18 ns.

Cause: the kick leaves XG ringing about 0.37 V, and that bias leaks away through the 100 Mohm DC path
(1.6 ms) by about 5 mV over the 20 us record. Rising crossings of one fixed level then slip in phase as the
bias falls, by 5 mV over a 0.37 V amplitude, 0.013 rad across 270 cycles: -7 ppm.

Fix: cross a mid-line that follows the bias, (max + min)/2 of each cycle joined by straight lines
(`midline` in the waveform module). The bench now reads -19.8 ppm; a test plants the same drift on a
known sine and holds the error under 0.1 ppm. XG in `osc` is crossed the same way, since its gate bias
settles through the grid resistor.
