# Sensitivity bench stopped at ff_hot

bufsense ran through at tt and ss_cold but stopped at ff_hot with "timestep too small, trouble with node en",
each time while the driven buffer was toggling rail to rail:

| integration | maximum step | record | stopped at |
|---|---|---|---|
| trap | 0.2 ns | 41 us | 29.4 us |
| gear | 0.2 ns | 41 us | 21.2 us |
| gear, 20 fF on EN | 0.2 ns | 41 us | 10.5 us |
| gear | 0.1 ns | 41 us | ran through |

Cause: not pinned down. The enable node holds only the 1 kohm feed and two gates, and the run also went through
with a plain exponentially growing sine in place of the behavioural ramp, or with EN fed through 1 ohm. The
stop comes at a random edge of the toggling buffer, so we treat it as a convergence failure of the kit's MOS
models at 0.2 ns steps and not as a circuit fault.

Fix: gear with a 0.1 ns maximum step, and the ramp stops at 50 mV (21 us), 2.5 times the largest toggle
amplitude over the corners. The toggle amplitude at ff_hot reads 20.34 mV from the 41 us record and from the 21 us one. This halves the
time spent toggling, and so the exposure to the failure.
