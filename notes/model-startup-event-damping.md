# Digital events slow the model's growth after the first edge

When the count was raised from 4096 to 8192, the start-up deck of the model bench was first run on past CLKOK
with the count of 4096, so that XG's amplitude could be read at every candidate count in one run. At tt that run
read 295 mV on XG at 1.2205 ms, the time at which the run with a count of 8192 raised CLKOK, while that run read
313 mV there. The same deck with the buffer's threshold set out of reach (10 V, so that CLKRAW never toggles)
read 353 mV at the same moment, and 211 mV at 0.918 ms, where the bench with its toggling CLKRAW reads 194 mV.
Changing the print step from 0.5 ns to 100 ns changed nothing (312.91 mV both ways).

Cause: every edge of CLKRAW, and of CLK once CLKOK is high, is an event of the digital part of the deck, and
ngspice puts a breakpoint on it. The trapezoidal rule restarts with a first-order step after every breakpoint,
and that step loses a little of the crystal's energy. Two to four such steps a period act as a few ohms more of R1,
so from the first edge on the crystal grows more slowly than the amplifier makes it.

Fix: none in the deck. The growth up to the first edges has no events, and the count that follows is fixed, so
t_clkok_ms is not affected. XG's amplitude at CLKOK is read low, by about 11% at tt, so `clkok_amplitude`
(62.2% at tt, 61.1% at ss_hot, the least, in the runs of the final model bench) errs on the safe side. The model's
running amplitude comes from a deck without the logic and is not affected. `osc` shows the same effect of the
logic's events on its measured growth (`notes/osc-logic-one-icarus-run.md`).
