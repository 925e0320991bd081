# Model bench stopped on the one-finger T1 at ss_cold

The planted one-finger T1 (`tests/faults/t1_one_finger.patch`) is meant to fail `clkok_time`: its model starts
the crystal, but slowly (3.45 ms to CLKOK at ss_hot in a trial run). In the first CI run with that fault the
model bench stopped at ss_cold, before any figure, on "source stepping failed" in `sweep_transistors`, and
signoff counts a stopped run as no catch.

Cause: the deck solved two operating points at once with XG and XS held at the macro's free operating point
(T1's drain step) and two more for the power-down sweeps, which start from EN low. With one 10 um finger, T1
carries the tail's current in strong inversion, and at ss_cold gmin and source stepping both failed at those
points. ngspice then fell back on a transient operating point, which the bench refuses, because a buffer
found that way can rest with its latches half-way.

Fix:
- The drain step is read off gate sweeps at XG's bias (`meas dc ... find ... at=`), which carry their solution
  up from XG 0.35 V lower, instead of being solved there at once. On the design the figures are the same to
  the fourth digit (tt: -2.8436 nA in both ways).
- The enable and clamp sweeps moved to `benches/model/sweep_powerdown.sp`. Both start from EN low, where the
  buffer is off, so the bench lets a transient operating point pass in that deck alone, provided that every
  one of them finished (`check_log(..., fallback=True)`, with tests).
