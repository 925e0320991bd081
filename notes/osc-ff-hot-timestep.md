# Running bench stopped at ff_hot

`osc` at ff_hot, with trap and a maximum step of 0.18 ns (T/400), stopped at 15.8 us of 60 with "timestep too
small, timestep 2.25e-22, trouble with node ib_src" (CI run, schematic). The other three corners ran through with
100% good cycles. Each attempt below is one `signoff sim signoff/marxo.toml osc --corner ff_hot` on a copy:

| attempt | change | result |
|---|---|---|
| 1 | 10 fF of estimated wiring on IBIAS inside the tail cell | stops at 50.6 us, trouble with the bench reference's diode node |
| 2 | 1 pF on the bench reference's output, the host's bias line | stops at 1.4 us, trouble with ib_src |
| 3 | maximum step 0.1 ns (T/737) | runs through: 13.55667 MHz, duty 49.94%, 100% good cycles, 221 uA |

Cause: a convergence failure of the kit's MOS models under trap at the larger step, not a fault of the circuit.
The node ngspice names moves with small changes that leave the circuit's behaviour alone, and a capacitor on the
named node makes it worse, so the named node is where Newton gave up and not a weak node of the design.

Fix: `osc` runs at a maximum step of 0.1 ns, within the plan's T/400 or less. `xtal`, which must integrate as
`osc` does, moved with it; the trapezoidal rule's frequency error there falls from -19.8 to -6.3 ppm at tt,
as (w h)^2/12 predicts (20 and 6 ppm).

## A coarser step again

When the whole-circuit benches moved to the extracted macro, the 0.1 ns step doubled CI's time for no figure
that needs it, so `osc`, `pn`, `xtal` and `reen` went to 0.2 ns (T/369), where trap's frequency error is
-24 ppm (`xtal` reads -24.4 ppm at tt against its 30 ppm row). That is a little coarser than the plan's T/400
(0.18 ns, -20 ppm), which fixed no figure beyond that row. On the present circuit, extracted with its fingers
merged, 40 us runs from 0.9 mA of motional current at 0.2 ns ran through at all four corners (a deck of
`osc`'s circuit run by hand), and so did `osc` in `signoff sim` and in CI.
