# Power-up bench stopped where a Schmitt trigger switches

The first `powerup` runs (`signoff sim signoff/marxo.toml powerup --corner tt --schematic`) stopped with
"timestep too small, trouble with node xref.dref" in both ramps: at 24.95 us of the 10 us ramp, where the
clear's slow node crosses the Schmitt trigger's rising threshold and ENL rises, and at 0.387 us of the 1 us
ramp, where the buffer's Schmitt trigger settles while VDD passes 0.46 V. The reference's diode node moves
slowly at both points; the nodes that move fastest there are the Schmitt triggers' and the logic's clear input.
Moving the reference after the IP in the deck made ngspice name `ibias` instead, so the named node says only
where the convergence test gave up.

## Options lost at reset

The deck set `option method=gear` before the loop's `alterparam` and `reset`. `reset` loads the circuit again
with the deck's own options, so every run went under trap, and every option tried after that (gmin, rshunt,
itl4, a 20 ns step) left the failure time unchanged to six digits. The option now follows `reset`.

## Convergence at the clear's release

With the option applied, attempts on copies of the deck, the 10 us ramp unless stated:

| attempt | result |
|---|---|
| gear, 50 ns | through the first release, stops at the second (92.43 us of a 120 us run) |
| gear, 20 ns | stops at the second release |
| gear, truncation tolerance 1 | through both releases of the 10 us ramp (343 s to 95 us); the 1 us ramp stops at its first release, 18.15 us |
| gear, truncation tolerance 3 | stops where VDDL rises after EN, 75.25 us |
| backward Euler at 50, 10 and 5 ns, with KLU, or with pivrel 0.1, gmin 1e-10 or rshunt 1e12 | stops at the first release |
| backward Euler, abstol 1e-10 and vntol 1e-5 | through the first release of the 10 us ramp, stops at the second (67.4 us of an 85 us run); the 1 us ramp stops at its first, 18.14 us; ss_cold's 10 us ramp stops at its first, 24.86 us |
| backward Euler, abstol 1e-10 alone | stops at the first release |
| the logic left out, its outputs on nodes of their own, or the logic on VDD | through the first release, backward Euler, one run each |

At the last accepted point the clear's Schmitt trigger had switched halfway in one 0.45 ns step, and no
smaller step from there converged. Under gear at the default tolerance the crystal's ring after EN's edges,
about 1 mV at XG, held the step near 2.5 ns, and at a truncation tolerance of 1 near 1.2 ns, so the 10 us ramp
alone took about 9 minutes.

Cause: not found. It moves with the step sequence rather than with any one setting, and the runs that pass
the release show the same switch, so it points at Newton's iteration through the switch rather than at the
circuit. The runs without the logic, or with its outputs or supply moved, passed once each, which may be
chance.

Open: the deck keeps gear at a truncation tolerance of 1, the only setting that ran the 10 us ramp through
(tt and ff_hot, 85 us each, about 9 minutes a ramp). Its 1 us ramp stops at the release at tt, ss_cold's 10 us
ramp had not finished within 20 minutes, and a whole corner would take about 18 minutes where the bench may
take 6, so the three `powerup` rows stand in `signoff/pending`.
