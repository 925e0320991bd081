# Digital events slowed the model's growth after the first edge

When the count was raised from 4096 to 8192, the start-up deck of the model bench was first run on past CLKOK with
the count of 4096, so that XG's amplitude could be read at every candidate count in one run. At tt that run read
295 mV on XG at 1.2205 ms, the time at which the run with a count of 8192 raised CLKOK, while that run read 313 mV
there. The same deck with the buffer's threshold set out of reach (10 V, so that CLKRAW never toggles) read 353 mV
at the same moment, and 211 mV at 0.918 ms, where the bench with its toggling CLKRAW reads 194 mV. Changing the
print step from 0.5 ns to 100 ns changed nothing (312.91 mV both ways).

Cause: the deck brought CLKRAW back to the analog side through a `dac_bridge`, only to measure its tenth rising
edge. The bridge puts a breakpoint at the start and the end of every output ramp, and the trapezoidal rule restarts
with a first-order step after every breakpoint, which loses a little of the crystal's energy. Four such steps a
period act as a few ohms more of R1, so from the first edge on the crystal grew more slowly than the amplifier made
it. The bridges into the logic and the logic itself cost nothing: with CLKRAW kept digital, the same deck at tt
(T/100) read 353.1 mV at CLKOK, as the run that never toggles, and CLKOK at 1.22058 ms (1.22057 ms with the
bridge).

Fix: CLKRAW stays digital, and a `d_fdiv` whose output falls on the tenth rising edge marks that edge with one
transition. With the breakpoints gone the step could also be raised from T/100 to T/50: at tt XG read 352.6 mV at
CLKOK and CLKOK came at 1.2232 ms, and the run took 45 s on one core against 72 s. With the bridge, T/50 read 256.8
mV, so the two changes go together. Steps of T/33 and T/25 ran in 42 and 43 s, as the truncation-error control then
sets the step. At T/50 that control rejects many steps, which the logic's shim cannot follow, so the deck runs with
trtol at 7 (`notes/model-startup-time-reversal.md`). The growth deck, the known answer for this integration, runs
at the same step: its growth at tt went from 11.478 to 11.433 per ms, -0.37% from (R_n - R1)/(2 L1) against +0.02%
at 0.1 ns. These runs were made by hand on copies of the bench's decks at tt; `clkok_amplitude` in the bench rose
from 62.2% to 70.1% at tt.
