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

The first round named no cause: it moved with the step sequence rather than with any one setting.

## Second round: the extracted macro and the repaired marxo_pwr

The bench is now two benches, one ramp each, so that CI runs them side by side: `powerup` (10 us ramp, EN low
from 45 to 50 us, then VDD lost from 85 to 97 us, 110 us) and `powerup_fast` (1 us ramp, EN low from 38 to
43 us, 78 us). Each has one run, so no `reset` stands between the options and the transient any more. Hand
decks below are copies of a `signoff sim` run's deck with the `.control` block changed, run from
`build/exp/<name>` with that run's `spice` folder. At tt, on the 1 us ramp to 24 us unless stated; "stops"
means 'timestep too small', named node `xref.dref` unless stated.

On the drawn macro's extraction (marxo_pwr before the repair, run folder `build/pu_tt0`), which has the wire
capacitance of the Schmitt trigger's nodes (2 to 3 fF each on `nx`, `px` and `clr`) and of the logic's pins:

| deck | setting | result |
|---|---|---|
| e2, e3 | trap | stops at 18.352 us; the 10 us ramp at 25.149 us |
| a | trap, 2 ns maximum step | stops at 18.351 us |
| b, c | trap with KLU; gear | stop at 18.348 us |
| t1 | trap, itl4 = 100 | stops at 18.352 us, the same step sequence |
| t3 | trap, reltol 1e-3 | stops at 0.435 us, VDD at 0.52 V, early in the ramp |
| f1, f3 | trap, trtol 1; trtol 3 | stops at 18.341 us; runs through (168 s) |
| e1, f2 | gear trtol 1; the same at reltol 1e-3 | runs through (324 s); stops at 18.319 us |
| g2, g1, g3 | trap, chgtol 1e-16; the same at reltol 1e-3, both ramps | runs through (151 s); stops at 18.343 and 25.138 us |
| h1 | trap, the crystal's motional arm left out | stops at 18.332 us (21 s) |
| k1, k3 | h1 with the logic's CLK and CLKOK on nodes of their own; with 1 pF on ENL | stop at 18.322 and 18.314 us |
| m2, m1, k4 | h1 without XMclk; without XMok; without both | stops at 18.335 us; stops at 0.444 us; runs through |
| n1, m3 | h1 with chgtol 1e-16; with gear trtol 1 | stops at 18.294 us; runs through |

On the schematic of the repaired marxo_pwr (commit 240b39f merged), the motional arm left out (`build/exp/r_*`):
trap stops at 18.150 us, gear at a truncation tolerance of 1 at 18.151 us, of 2 at 18.124 us, trap at 0.5 at
18.139 us, trap with chgtol 1e-20 and trtol 1 at 18.112 us; trap with chgtol 1e-18 runs through. Without the
four NMOS that `clr` drives at VSS (XMnl2, XMr, XMclk, XMok) trap stops at 0.460 us, where the logic's
latches settle as VDDL passes 0.55 V (`build/exp/ydump`, their nodes move 0.2 to 0.3 V in the last accepted
step), and gmin 1e-9, KLU, pivrel 0.1 or rshunt 1e9 stop at the same point to six digits. With the motional arm,
at tt: the benches under `signoff sim` stop at 18.154 us (`powerup_fast`, `build/pf_tt_s`) and 24.949 us
(`powerup`, `build/pu_tt_s`) with chgtol 1e-16, and at 0.438 us and 24.956 us at the default (`build/pf_tt_s2`,
`build/pu_tt_s2`); copies of `powerup_fast`'s deck stop at 18.157 us under trap at trtol 3, 18.158 us under
backward Euler and 18.158 us under gear at trtol 1, and `powerup`'s under gear at trtol 1 at 24.951 us
(`build/hand_pf_*`, `build/hand_pu_gear1`). Up to the stop, the 1 Mohm holds keep CLK at 1.53% of VDD
(0.243 us, VDD at 0.29 V) on the 1 us ramp and 0.28% on the 10 us ramp, CLKOK at 0.45% and 0.33%. The
Schmitt trigger alone, with its input on an ideal ramp and an inverter and a hold NMOS as load, switches at
0.783 V and runs through.

At the other corners, with the decks of commit 8f53570 (trap, chgtol 1e-16) in `signoff sim ... --schematic
--samples 0` (`build/pf_3c`, `build/pu_2c`, `build/pu_sscold`):
`powerup_fast` stops at 17.782 us at ss_cold and 28.252 us at ss_hot, each its first release, and runs through
at ff_hot (403 s on one core): CLK 0.61% and CLKOK 0.64% of VDD at most, ENL 24.09 us after VDDL's 90% and
24.31 us after EN's second rise, 13.0 and 10.7 us before EN's fall and the run's end. `powerup` stops at its first release at ss_cold (24.977 us); at ss_hot it
passes its first release (ENL 35.27 us, 26.27 us after VDDL's 90%, 9.7 us before EN falls) and stops at
50.278 us, just after EN's second rise, named node `en`. `powerup` runs through at ff_hot (439 s): CLK 0.61% and CLKOK 0.64% of
VDD at most, ENL 22.42 us after VDDL's 90% and 24.31 us after EN's second rise, 13.6 and 10.8 us before EN's
fall and VDD's loss, and ENL still low when the run ends 13.1 us after VDD is back at 90%, a bound on
`brownout_low_us` (VDDL and ENL at 0 V from 90 to 96 us, CLK at most 8 mV after the loss). A copy of `powerup_fast` at tt with chgtol 1e-18
(`build/hand_pf_chg18`) passes the first release (ENL 17.26 us after VDDL's 90%, CLK 1.53%) and stops at the
second, 60.436 us.

What this rules out:
- Wire capacitance: the extraction stops where the schematic does, at the same `clr` level.
- Options lost at `reset`: trtol, chgtol and the method each move the stop, so they reach the transient.
- The crystal: without its motional arm the run stops at the same point, only faster (21 s).
- The linear solver, pivoting, gmin, shunts and the iteration limit: the same stop to six digits.
- The logic's outputs and ENL's load: moving them or loading ENL with 1 pF leaves the stop.

What it shows: every stop falls at the start of a regenerative switch: the clear's Schmitt trigger (`clr` at
1.10 to 1.15 V with `slow` at 0.783 V), or the logic's latches settling while VDDL passes about 0.5 V, in both
cases at a step that the step control had just lengthened. From the last accepted point no step down to 1e-19 s converges,
so the stop is not a step too large for the switch: a tighter truncation tolerance or a smaller maximum step
(2 ns, trtol 0.5, chgtol 1e-20) only shifts where the switch is met, and each setting that ran through one
case stopped in another.

Cause: still not found. It lies at the onset of regenerative switching (and, once at ss_hot, at EN's edge)
in the kit's PSP model as ngspice 45 runs it through OSDI. The model has no voltage limiting (no `$limit` in
the kit's psp103.va), so a Newton attempt into the switch may go astray; but this ngspice is built with its
predictor, which starts every attempt from the accepted points, so why no shorter step recovers is not
explained. On the repaired schematic no setting tried runs through at tt.

Open: the decks run trap at a charge tolerance of 1e-16 C, which carries both ramps to the first release on
the repaired schematic (the default stops the 1 us ramp at 0.438 us), and the rows `powerup_clk`, `powerup_clkok`, `powerup_clear`, `powerup_brownout` and the
`powerup_fast` rows stand in `signoff/pending`.

## Third round: the bench's reference, and shorter runs

Every stop that ngspice reported named the bench reference's diode node `xref.dref` or the IBIAS pin. Hand decks
of the 1 us ramp at tt without the crystal's arm, on the extraction before the repaired band was drawn, ran to
24 us with an ideal 25 uA source or a 20 kohm resistor into IBIAS, with the mirror's source rising with its
supply, with 20 pF on its diode, or with a resistor in place of that source; the mirror as it was stopped at
18.29 us. On the benches at the four corners (`signoff sim ... powerup powerup_fast --corner
tt,ss_cold,ss_hot,ff_hot -j 8`, extracted macro with the repaired band) the rising source still stopped
`powerup` at tt (41.3 us, EN's second rise) and `powerup_fast` at ss_cold (14.2 us). With a 30 kohm resistor from
the bench supply in place of the mirror, six of the eight runs went through and two stopped, now naming the
IBIAS node: `powerup` at ss_hot at 28.7 us (the first release) and `powerup_fast` at ss_cold at 14.2 us. So the
reference is part of what the failing Newton iteration meets, not the cause; the decks keep the resistor,
which carries more corners, and the rows stay in `signoff/pending` until every corner runs through. The runs
now end 21 us after the last event at the slowest release (13 to 21 us since the clear's stack was shortened,
`notes/pwr-review-repairs.md`): `powerup` takes EN low from 36 to 41 us and loses VDD from 68 us, ending at
93 us; `powerup_fast` takes EN low from 30 to 35 us and ends at 62 us.

## Fourth round: the crystal's arm out, for time

In run J (the `.ci/run` of commit 86a510f) `powerup` at ss_cold had not finished after 20 minutes and `powerup`
at ss_hot and `powerup_fast` at ss_cold stopped as before; the other five ran in 6 to 9 minutes each, the most of
any bench, and CI took 2421 s. Without the crystal's motional arm and with `rshunt=1e12` (as `osc` now runs),
each run took 1 to 2 minutes on the same extraction (`signoff sim ... powerup powerup_fast --corner
tt,ss_cold,ss_hot,ff_hot -j 3`): `powerup` ran through at tt, ss_hot and ff_hot and stopped at ss_cold
(21.38 us), `powerup_fast` ran through at tt and ff_hot and stopped at ss_cold (14.14 us) and ss_hot (21.63 us).
Where both ran, the figures agree within 0.5%: at tt CLK 1.784% against 1.788% of VDD, the clear's margin 11.687
against 11.693 us. The rows see nothing of a crystal at rest, so the decks keep its loads and leave the arm out.
`rshunt` alone did not carry the stops through.
