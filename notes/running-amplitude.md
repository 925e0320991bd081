# XG above VDD + 0.3 V at the true running amplitude

`osc` used to start the crystal from a hand-set 0.68 mA and measure 60 us later. The amplitude is set by
the tail current alone and settles with a time constant near 2 L1/R1 (about 0.36 ms), so the run was
still drifting. Run with the present `osc` on the previous circuit (1:6 tail, wide T3), ff_hot runs at
0.895 mA of motional current, where XG's top reaches 1.715 V (VDD + 0.395 V), 1.72 V across T1's gate
oxide; the earlier deck had printed 0.70 to 0.71 mA at every corner.

Cause: with I_T = 150 uA nominal (168 uA at ff_hot) and the gate biased at 0.79 VDD at ff_hot (the wide,
short divider PMOS T3 moved node1 from 0.68 V at ss_cold to 1.04 V at ff_hot), the swing and the bias
together reached past the rail.

## Bench

`osc` finds the running motional current itself (benches/running_current.inc). It runs 16 us from 0.35 mA
and from 1.05 mA, reads the growth of the motional arm's stored energy over 10 to 16 us and takes the zero on
a straight line in 1/A. The measured run starts from that current, and the post prints the envelope's drift
over its window (`drift_pct_100us`, project row `osc_drift`, 2% per 100 us at most) and the largest voltage
across an oxide on XG, XS or the buffer input (`oxide_max_v`, project row `oxide`, 1.5 V at most). The deck
also reads the measured run's own growth and puts it on a straight line in 1/A with the bound of the other
sign, which gives the running current again; `im_err_pct` is how far the window's envelope lies from it
(project row `osc_current`, 5% at most).

Details from trial runs at tt and ff_hot:
- The settling of the bias after the bench's start adds 35 to 60 per second to the growth in the first
  5 us, about 15 at 10 us and under 5 from 13 us on (80 us runs from 0.4 and 0.9 mA at tt, the growth
  fitted against 1/A over their last 50 us).
- The straight line through the two bounds lands 2 to 3% low on this circuit and landed 4.5% low on the
  previous one (0.848 against 0.895 mA at ff_hot), because the growth is convex in 1/A. A third run there,
  bracketed again with the bound of the other sign, brought the drift of the measured window from 0.2 to
  0.5% per 100 us down to 0.2% or less. The bench had that third run and a 60 us measured run (40 us
  window from 20 us on) until the whole-circuit benches moved to the extracted macro. To fit CI's time it
  now has two search runs of 12 us, with the growth read over 8 to 12 us, and a 26 us measured run with a
  16 us window from 10 us on (notes/extracted-osc-time.md). The earlier read raises the line's zero by about
  2% while the bias still settles, and at tt and ff_hot the measured window lies 2.2% below the running
  current, drifting 0.50 to 0.54% per 100 us (`signoff sim ... osc pd --corner tt,ff_hot --samples 0`,
  extracted).

With a dead amplifier (T1's drain on XS, tried on a copy at tt) the envelope decays at both bounds, the
search says so, and the measured run from 0.35 mA gives 0% good cycles and -32% per 100 us, so `runs_tt`
and `osc_drift` fail while the deck runs through.

The first microsecond of the measured run still overshoots (XG to 1.54 V at tt on the extracted macro in
`make run`, 1.59 V at tt and 1.70 V at ff_hot on the schematic before the layout) while
XS and the gate bias move from rest to their running levels; the rows judge the window from 10 us on.

## Choice

Two changes, chosen by operating-point sweeps and then `osc` at each corner:
- The divider's T3 is 4 um / 2 um and T4 0.5 um / 2 um: node1 spans 0.60 to 0.84 V over the corners
  (k = 0.56 to 0.63) against 0.68 to 1.04 V before. The tail keeps 0.21 V at ss_cold.
- The tail's reference unit is 1.2 times an output unit, so six identical output units sink 122 uA at
  tt (107 uA at ss_cold, 133 uA at ff_hot) in place of 150 uA.

Neither change is enough alone. XG swings about 4 mV peak per uA of tail current at ff_hot, 0.674 V at
168 uA before and 0.545 V at 133 uA now. The new divider with the old tail would put XG's top near
0.84 + 0.67 = 1.51 V at ff_hot, over the 1.5 V across the oxide. The old divider (XG at 1.04 V) would need
the swing under 0.41 V for a top of 1.45 V, so about 100 uA at ff_hot and 89 uA at ss_hot, where
`model/size_core.py`, scaling the op bench's figures with the current, gives about 132 ohm of negative
resistance, under 140 ohm. These two are estimates from the runs above, not runs of their own.
Amplitude regulation was not needed.

## Figures

`signoff sim signoff/marxo.toml osc --corner C --samples 0` and `... rn ...`, schematic with estimated wire
loads, before the layout was drawn:

| corner | running current | drift per 100 us | XG top above VDD | XG bottom | oxide | rn |
|---|---|---|---|---|---|---|
| tt | 0.705 mA | -0.03% | 0.059 V | 0.200 V | 1.26 V | 195.4 ohm |
| ss_cold | 0.657 mA | -0.21% | 0.039 V | 0.123 V | 1.12 V | 216.9 ohm |
| ss_hot | 0.676 mA | -0.05% | 0.080 V | 0.145 V | 1.16 V | 171.6 ohm |
| ff_hot | 0.728 mA | 0.01% | 0.061 V | 0.291 V | 1.38 V | 182.8 ohm |
| ff, 1.32 V, -40 C | 0.741 mA | -0.02% | 0.051 V | 0.258 V | 1.37 V | |
| ss, 1.32 V, 85 C | 0.707 mA | -0.03% | 0.025 V | 0.283 V | 1.34 V | |
| ff, 1.08 V, 85 C | 0.699 mA | 0.03% | 0.114 V | 0.148 V | 1.19 V | |

Every run had 100% good cycles at 13.557 MHz with the duty within 49.7 to 50.3%, and 149 to 185 uA.
Under 30 mismatch samples (`rn --samples 30`) the negative resistance stays at 169.9 ohm or more at ss_hot
and 213.9 ohm or more at ss_cold. `pn` runs the same search and finds the same currents; its Leeson
estimate is -143.2 to -143.9 dBc/Hz at 10 kHz. The crossings were run with `--at temp=-40` and
`--at vdd=...` on the ff_hot and ss_hot corners; `rn` was not run there.
