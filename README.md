# MARXO

MARXO is a 13.56 MHz crystal oscillator macro for the reader front end of an ISO 14443 RFID chip, on IHP SG13G2
`sg13_lv` devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is a Colpitts three-point oscillator with the
crystal from XG to ground, 10 pF from XG to XS and 60 pF from XS to ground off chip. One wide NMOS, T1, sustains
the oscillation with its drain at VDD. T1 is sized by critical transconductance from the negative-resistance
model of the three-point circuit, with a safety factor of four on the crystal's motional resistance.

```
  VDD ──┬───────────────┬──────────────────────────┬───────────────
        │ drain         │                          │
   ┌────┴────┐    ┌─────┴──────────┐        ┌──────┴───────────┐
   │ core T1 │    │ bias T3, T4    │        │ buf  C_ac, Rf,   │
   └─┬─────┬─┘    │ divider k·VDD  │        │ inverters,       ├──▶ CLKRAW
 gate│     │src   └─────┬──────────┘        │ Schmitt trigger  │
 XG ●┴─────┼──────── Rg (rhigh) ────────────▶                  │
     │     │                                └──────────────────┘
     │  XS ●────── T2 ◀─ T5 ◀── IBIAS 25 uA     (tail, 1:5 into six units, C4 on the mirror gate)
 crystal  60 pF        (10 pF XG-XS)            EN ──▶ every block
```

The analog macro `marxo_ana` holds the core, the gate bias, the tail mirror and the squaring buffer, and is
drawn whole by `layout/marxo_ana.py` (98.5 x 84.7 um). Power-down (EN low) opens IBIAS and the tail's path,
grounds the mirror gate and the divider's output, clamps XG to VSS and cuts the buffer's supply with CLKRAW held
low. When EN rises again the clamp lets go over about 0.2 us, and for about a microsecond a pump from VDD holds
XG's bias up while the crystal may still ring, so EN may rise at any moment of the ring-down. The edge counter,
clock-ok and the glitch-free clock gate (`marxo_ctl`) and the model are not built yet; `signoff/pending` lists
everything still open.

![marxo_ana as drawn](doc/marxo_ana_layout.png)

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads); the
bench named in the last column made it. "tt" is 1.2 V and 27 C; the worst is taken over tt, ss_cold (1.08 V,
-40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). No figure here comes from an extracted layout or from
the model: neither exists yet.

The rows of `rn`, `osc` and `pn` come from `signoff sim signoff/marxo.toml BENCH --corner CORNER --samples 0`
(`--samples 30` for rn_mismatch) on the present tail and divider
([notes/running-amplitude.md](notes/running-amplitude.md)). The other rows come from the CI run of commit
60b9b62 (`signoff run signoff/marxo.toml` on a clean clone). The buffer benches and `xtal` hold no block that
changed since, but the `pd` rows (ipd, pd_xg) were made with the previous tail and divider and have not been
run again.

| row | limit | tt | worst over the corners | bench, netlist |
|---|---|---|---|---|
| rn, negative resistance at 13.56 MHz | >= 140 ohm | 195.4 ohm | 171.6 ohm, ss_hot | `rn`, schematic |
| rn_mismatch, 30 fixed-seed samples | >= 140 ohm | | 169.9 ohm, ss_hot sample 12 | `rn`, schematic |
| freq | 13.553 to 13.567 MHz | 13.55662 MHz | 13.55662 MHz at every corner | `osc`, schematic |
| duty | 45 to 55 % | 49.78 % | 49.78 %, tt | `osc`, schematic |
| idd_run, VDD plus IBIAS | <= 600 uA, tt | 165.8 uA | | `osc`, schematic |
| ipd, power-down | <= 0.5 uA, ff_hot | | 0.177 uA, ff_hot | `pd`, schematic |
| runs_tt and runs, good cycles | >= 99 % | 100 % | 100 % at every corner | `osc`, schematic |
| phase_noise (stretch, a Leeson estimate) | <= -130 dBc/Hz | -143.5 dBc/Hz | -143.2 dBc/Hz, ff_hot | `pn`, schematic |
| buf_start, buffer bias settling | <= 20 us | 0.24 us | 0.27 us, ss_hot | `bufstart`, schematic |
| buf_stable, bias loop phase margin | >= 60 deg | 80.1 deg | 69.4 deg, ss_cold | `bufloop`, schematic |
| xtal_freq (project), crystal alone | within 30 ppm | -6.3 ppm | run at tt only | `xtal`, no transistors |
| osc_drift (project), motional current's envelope | within 2 %/100 us | -0.03 %/100 us | -0.21 %/100 us, ss_cold | `osc`, schematic |
| lowest XG, XS, buffer input (project) | >= -0.3 V | 0.20, 0.64, 0.21 V | 0.12 V ss_cold, 0.43 V ss_cold, 0.16 V ss_hot | `osc`, schematic |
| highest XG, XS, buffer input above VDD (project) | <= 0.3 V | 0.06, -0.36, -0.20 V | 0.08 V ss_hot, -0.29 V ff_hot, -0.15 V ss_hot | `osc`, schematic |
| oxide (project), largest voltage across an oxide on XG, XS, buffer input | <= 1.5 V | 1.26 V | 1.38 V, ff_hot | `osc`, schematic |
| pd_xg (project), lowest XG in power-down | >= -0.3 V | -0.030 V | -0.042 V, ss_hot | `pd`, schematic |
| buf_toggle (project), XG swing that toggles CLKRAW | >= 5 mV | 13.6 mV | 12.1 mV, ss_hot | `bufsense`, schematic |
| buf_noise_margin (project), in rms of the buffer's noise | >= 7 | 77.6 | 64.6, ss_hot | `bufsense`, schematic |
| buf_duty (project), 350 to 600 mV at XG | 45 to 55 % | 49.63 % | 49.63 %, tt | `bufduty`, schematic |
| buf_idd (project), buffer with XG quiet | <= 120 uA | 34.7 uA | 92.6 uA, ff_hot | `bufstart`, schematic |
| model_rn, clkok_time, clkok_time_fast | | | not built: they need the model | pending |
| logic_bench, logic_reset, slack_slow, slack_fast, routed | | | not built: they need `marxo_ctl` | pending |

`osc` finds the running motional current itself before its measured run (`im_run_ma`): 0.705 mA at tt,
0.657 mA at ss_cold, 0.676 mA at ss_hot and 0.728 mA at ff_hot (same runs as its rows, schematic). `pn` runs the
same search for its signal power. `make startup` runs the long start-up from 1 nA of motional current for 2 ms at every corner. With a maximum
step of T/100 it stopped at the first CLKRAW edges at each of them, and [runs/startup.txt](runs/startup.txt)
records those failures (written by an earlier version of its generator; see the note). At T/400, the deck's step now, it ran through those edges at tt over the first 700 us,
with the 20th CLKRAW edge at 516 us ([notes/startup-timestep.md](notes/startup-timestep.md)); the 2 ms runs at
T/400 take about four hours a corner and are not recorded yet.

## Use

The Python packages first (numpy, matplotlib, pytest), then the two commands:

```
pip install -r requirements.txt
```

The oscillator at the typical corner, printing frequency, duty cycle, good cycles, current and the node
extremes from `osc`, then the negative resistance from `rn`:

```
make run
```

It also writes `build/run/osc_start.png`, the first microsecond of XG and CLKRAW (below, from the same run,
schematic, tt). The copy in `doc/` was written by `measure/plot_start.py`.

![XG and CLKRAW at the start of osc](doc/osc_start.png)

XG's first swings reach 1.59 V, above the 1.26 V of the running window, while XS and T1's gate bias move from
rest to their running levels after the bench's start at the running current; the project's extreme rows judge the running window only, and the start
from 1 nA (`make startup`) has no row for its extremes yet.

The measurement and sizing tests:

```
make test
```

`make run` takes about twenty minutes on one core, most of it the search and run of `osc`. `CORNER=ss_hot make run` runs another corner of
`signoff/marxo.limits.toml`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice 45 and
the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` installs the Python packages, builds, runs `make test` and then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The last line of a sign-off run
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Files

| path | contents |
|---|---|
| `cells/` | hand-written SPICE, one block a file |
| `benches/` | ngspice decks, one a bench, and the bench parts in `fixture.inc` |
| `measure/` | Python posts of the benches and their shared waveform measurements |
| `model/size_core.py` | critical-transconductance sizing of T1 from an operating-point run |
| `tests/` | tests of the measurements and the sizing script, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, plots |
| `notes/` | design failures met, with their causes and fixes |
| `runs/` | recorded results of the long make targets |
