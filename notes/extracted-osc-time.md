# The whole-circuit benches too slow on the extracted macro

Once `marxo_ana` was drawn, `signoff/marxo.toml` was to simulate its extracted netlist in every bench that holds
the macro (`rn`, `osc`, `pd`, `pn`, `reen`). On Magic's netlist one 16 us search run of `osc` took about seven
CPU minutes, and `osc` as a whole (three search runs and a 60 us measured run at a 0.1 ns step) would have run
past its time limit; a full `.ci/run` on the schematic already took 63 minutes (3796 s) on 8 cores, against the
30 minutes allowed.

## Cause

Two, measured on one deck, `osc`'s circuit at ff_hot for 4 us at a 0.1 ns step (40,000 points), one ngspice a
core (the first two ran side by side, the third alone):

| netlist of marxo_ana | transistors in the macro | time |
|---|---|---|
| schematic | 43 instances (T1 one instance of 40 fingers) | 62 s |
| Magic's extraction | 115 instances, one a finger | 119 s |
| Magic's extraction, parallel fingers merged (into ng, the first merge below) | 38 instances | 56 s |

- The time goes into the transistor models, about 1.4 ms a point, and Magic writes a transistor for every gate
  finger: T1 alone is 40 instances and the tail's output units 12. With the fingers merged the 250 wiring
  capacitors stay, and the run takes no longer than the schematic's.
- The benches simulated far more time than their figures need: 108 us for `osc`, 48 us for `pn`'s search, all
  at a 0.1 ns step (T/737).

## Fix

- `layout/merge_fingers.py` merges Magic's parallel fingers (same model, gate, bulk, length and width, same
  two diffusion nets) into one finger with the kit's multiplier m, whose junction areas and perimeters are the
  group's means side by side, and leaves out the four shorted dummies. `make build` writes it from
  `signoff extract`, and `signoff/marxo.toml` names it as `marxo_ana`'s `extracted` netlist, which signoff
  matches to the schematic before it is simulated. `rn` on it equals `rn` on Magic's own netlist to 1e-9
  (193.03 ohm at tt, 169.09 ohm at ss_hot). The kit's mismatch scales with m w l, so a merged transistor
  draws the spread of its fingers' sum. `signoff/marxo_ana.toml` keeps Magic's own netlist.
- A first merge gave each group `ng` fingers instead of m. It ran as fast, but PSP's handling of fingers
  within one instance read 1.2 to 1.4% more negative resistance than Magic's separate fingers at the four
  corners (195.70 against 193.03 ohm at tt, in one CI run and in a run of `rn` on both netlists; merging T1
  alone gave 195.28). The schematic's T1, one instance of 40 fingers, is modelled the same way.
- The step is 0.2 ns (T/369) in `osc`, `pn`, `reen` and `xtal`. The trapezoidal rule keeps the crystal's
  energy at any step and moves the frequency by -(w h)^2/12, -24 ppm (`xtal` reads -24.4 ppm at tt, row
  `xtal_freq` 30 ppm). At 0.18 ns the old circuit once stopped at ff_hot (notes/osc-ff-hot-timestep.md); 40 us
  runs of the present extracted macro at 0.2 ns from 0.9 mA ran through at all four corners.
- `osc` searches with the two bounding runs only, of 12 us each with the growth read over 8 to 12 us, and
  measures 16 us after 10 us of settling: 50 us in all, against 108. A decay at the low bound ends the search
  there, so a dead amplifier costs 38 us. The straight line in 1/A through the two bounds lands a few percent
  below the running current (notes/running-amplitude.md); the measured run prints how far from its own
  growth (`im_err_pct`, project row `osc_current`, 5% at most) beside the drift (`osc_drift`).
- `pd` rings down for 18 us after EN falls instead of 38, at 0.2 ns: the crystal's current falls over
  0.4 ms, so XG's lowest comes in the clamp's first microseconds.

A first version (searches of 16 us, a 32 us measured run) took 10.2 to 10.9 minutes a corner for `osc` at the
four corners with two other runs on the machine (`signoff sim ... osc --corner tt,ss_cold,ss_hot,ff_hot
--samples 0 -j 4`, extracted); every osc row was met, `im_err_pct` -2.7 to -3.1% and the drift 0.70 to 0.78%
per 100 us. Its CI run took 30.4 minutes, with two of the three T1 fault builds failing early (below), so the
benches were cut again as above.

## Two fault builds

signoff builds the planted faults in copies side by side. The kit's PCell library writes its preprocessed
modules into the temporary folder under fixed names, so one KLayout removed a file that another was reading
(`FileNotFoundError: /tmp/via_stack_code_pre.py`); the Makefile gives each build its own `TMPDIR` in
`build/tmp`. The one-finger T1 then drew a source strap too short to reach the XS port and the tail's drop,
which LVS refused; the XS strap now always spans the port, the drop and every source strip, which leaves the
forty-finger layout unchanged (an XOR of the two GDS on every layer is empty).
