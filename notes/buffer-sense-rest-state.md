# bufsense stopped after one transition at ss_cold

When `bufsense` was made to stop its toggle run at CLKRAW's second rail-to-rail transition, counted from the rail
where it rests, and to run it without the quiet buffer, it failed at ss_cold: "CLKRAW made 1 rail-to-rail
transitions". The rest state had been read from the bench's first operating point, with the quiet buffer in the
netlist, which put the driven Schmitt trigger high. The toggle run's own operating point, found only after gmin
and source stepping failed, put it low, so the first stop condition held at once.

Cause: the Schmitt trigger is bistable at rest, and two operating points of slightly different netlists need not
pick the same state.

Fix: the toggle run pauses after its first nanosecond and reads the rest state from its own first point. The
toggle amplitudes at the four corners then equal those of the full 21 us run with both buffers to seven digits
(27.980, 35.896, 28.531 and 33.689 mV).
