# Power-up bench stopped where a Schmitt trigger switches

The first `powerup` runs (`signoff sim signoff/marxo.toml powerup --corner tt --schematic`) stopped with
"timestep too small, trouble with node xref.dref" in both ramps: at 24.95 us of the 10 us ramp, where the
clear's slow node crosses the Schmitt trigger's rising threshold and ENL rises, and at 0.387 us of the 1 us
ramp, where the buffer's Schmitt trigger settles while VDD passes 0.46 V. The named node, the bench
reference's diode, moves slowly at both points; the nodes that move fastest there are the Schmitt triggers'.

Attempts on copies of the deck, most of them the 1 us ramp to 2 us:

| attempt | result |
|---|---|
| 100 fF on the host's bias line, as in `osc` | the 10 us ramp stops at 24.95 us again |
| the reference's current source starting after the ramp | stops at 0.407 us |
| gmin 1e-10, rshunt 1e12, itl4 100, maximum step 20 ns | stops at the same time, to six digits |
| maximum step 10 ns | runs through |
| gear set after `reset` | runs through |

Cause: the deck set `option method=gear` before the loop's `alterparam` and `reset`. `reset` loads the
circuit again with the deck's own options, so every run went under trap, and the options tried after that
never reached the simulator either, which is why the failure time did not move. Under trap the step
collapses on the Schmitt triggers' regenerative switch.

Fix: the option follows `reset` in the loop. Gear of second order at up to 50 ns runs both ramps through.
`pd` already set its option after its `reset`.
