# XG above VDD + 0.3 V at the true running amplitude

`osc` used to start the crystal from a hand-set 0.68 mA and measure 60 us later. The amplitude is set by
the tail current alone and settles with a time constant near 2 L1/R1 (about 0.36 ms), so the run was
still drifting. At ff_hot, seeds of 0.68 and 1.0 mA converge toward about 0.89 mA, where XG's top reaches
about 1.71 V (VDD + 0.39 V) and T1's oxide sees more than 1.5 V.

Cause: with I_T = 150 uA and the gate biased at 0.79 VDD at ff_hot (the wide, short divider PMOS T3 moved
node1 from 0.68 V at ss_cold to 1.04 V at ff_hot), the swing and the bias together reached past the rail.

## Bench

`osc` now finds the running motional current itself (benches/running_current.inc). It runs 16 us from
0.35 mA and from 1.05 mA, reads the growth of the motional arm's stored energy over 10 to 16 us, takes the
zero on a straight line in 1/A, runs once more there and brackets the zero again with the bound of the
other sign. The measured 60 us run starts from that current, and the post prints the envelope's drift
over the last 40 us (`drift_pct_100us`, project row `osc_drift`, 2% per 100 us at most) and the largest
voltage across an oxide on XG, XS or the buffer input (`oxide_max_v`, project row `oxide`, 1.5 V at most).
A run takes about 17 minutes a corner on one core.

## Choice

Two changes, chosen by operating-point sweeps and then `osc` at each corner:
- The divider's T3 is 4 um / 2 um and T4 0.5 um / 2 um: node1 spans 0.60 to 0.84 V over the corners
  (k = 0.56 to 0.63) against 0.68 to 1.04 V before. The tail keeps 0.21 V at ss_cold.
- The tail's reference unit is 1.2 times an output unit, so six identical output units sink 122 uA at
  tt (107 uA at ss_cold, 133 uA at ff_hot) in place of 150 uA.

A lower tail alone would have cost negative resistance at every corner to pull ff_hot in; a divider alone
left XG's top within 0.1 V of the limit at ff_hot. Amplitude regulation was not needed.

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

Every run had 100% good cycles at 13.557 MHz with the duty within 49.7 to 50.2%, and 149 to 185 uA.
