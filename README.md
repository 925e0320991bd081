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

`signoff/marxo_ana.toml` judges the drawn macro: `rn` there simulates the netlist that Magic extracts from
`layout/marxo_ana.py` (capacitance only). `signoff/marxo.toml` still simulates the macro's schematic, now without
estimated wire loads, because on the extracted macro `osc` takes about three times as long, beyond CI's time;
`signoff/pending` lists that. "tt" is 1.2 V and 27 C; the worst is taken over tt, ss_cold (1.08 V, -40 C),
ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). No figure comes from the model, which is not built yet.

`signoff run signoff/marxo_ana.toml` ends SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match, and `rn`
at the four corners on the extracted macro (193.3, 212.8, 169.1 and 180.9 ohm at tt, ss_cold, ss_hot and ff_hot),
with the project's own LU.b (6.2 um at most) and wide-metal spacing (no error) rows and the planted missing
substrate ties caught by both. On the extracted macro `pd` read 0.111 uA settled at ff_hot (0.072 uA the macro,
XG -0.031 V at its lowest) in a run of `.ci/run` that was stopped before its end. The full `signoff run
signoff/marxo.toml` on this commit had not finished when these figures were written: the table names the run
that made each figure.

| row | limit | tt | worst over the corners | bench, netlist, run |
|---|---|---|---|---|
| rn, negative resistance at 13.56 MHz | >= 140 ohm | 193.3 ohm | 169.1 ohm, ss_hot | `rn`, extracted, marxo_ana.toml |
| rn_mismatch, 30 fixed-seed samples | >= 140 ohm | | 169.9 ohm, ss_hot sample 12 | `rn`, schematic before the layout, A |
| freq | 13.553 to 13.567 MHz | 13.55662 MHz | 13.55662 MHz at every corner | `osc`, schematic before the layout, A |
| duty | 45 to 55 % | 49.78 % | 50.15 %, ss_cold | `osc`, schematic before the layout, A |
| idd_run, VDD plus IBIAS | <= 600 uA, tt | 165.8 uA | | `osc`, schematic before the layout, A |
| runs_tt and runs, good cycles | >= 99 % | 100 % | 100 % at every corner | `osc`, schematic before the layout, A |
| osc_drift (project) | within 2 %/100 us | -0.03 %/100 us | -0.21 %/100 us, ss_cold | `osc`, schematic before the layout, A |
| highest XG above VDD (project) | <= 0.3 V | 0.06 V | 0.08 V, ss_hot | `osc`, schematic before the layout, A |
| lowest XG (project) | >= -0.3 V | 0.20 V | 0.12 V, ss_cold | `osc`, schematic before the layout, A |
| oxide (project), on XG, XS, buffer input | <= 1.5 V | 1.26 V | 1.38 V, ff_hot | `osc`, schematic before the layout, A |
| phase_noise (stretch, a Leeson estimate) | <= -130 dBc/Hz | -143.5 dBc/Hz | -143.2 dBc/Hz, ff_hot | `pn`, extracted at tt (-143.48), schematic elsewhere, A |
| ipd, power-down, settled | <= 0.5 uA, ff_hot | | 0.113 uA, ff_hot | `pd`, schematic, B |
| ipd_analog (project), the macro alone | <= 0.25 uA, ff_hot | | 0.073 uA, ff_hot | `pd`, schematic, B |
| pd_xg (project), lowest XG in power-down | >= -0.3 V | -0.031 V | -0.042 V, ss_hot | `pd`, schematic, B |
| reen_xg (project), lowest XG on re-enable | >= -0.3 V | -0.060 V | -0.080 V, ss_cold | `reen`, schematic, E |
| reen_xg_top (project), highest XG above VDD after EN rises | <= 0.3 V | 0.154 V | 0.210 V, ss_hot | `reen`, schematic, E |
| reen_bufin_bottom and reen_bufin_top (project) | -0.3 V to VDD + 0.3 V | -0.135, 0.171 V | -0.177 V ss_cold, 0.185 V ss_hot | `reen`, schematic, E |
| reen_t1_vdg and reen_t1_vgs (project), T1's oxide | <= 1.5 V | 1.26, 0.81 V | 1.35 V, 0.92 V, ff_hot | `reen`, schematic, E |
| buf_start, buf_stable, buf_toggle, buf_noise_margin, buf_duty, buf_idd | as in the datasheet | | met at every corner and crossing | buffer benches, schematic, C |
| model_rn, clkok_time, clkok_time_fast | | | not built: they need the model | pending |
| logic_bench, logic_reset, slack_slow, slack_fast, routed | | | not built: they need `marxo_ctl` | pending |

Runs: A, `signoff sim signoff/marxo.toml BENCH --corner C --samples 0` on the present tail and divider with the
estimated wire loads of the time ([notes/running-amplitude.md](notes/running-amplitude.md)); B, the same for
`pd` and `reen` on the power-down and re-enable circuit as first built
([notes/power-down-settled-current.md](notes/power-down-settled-current.md),
[notes/re-enable-during-ring-down.md](notes/re-enable-during-ring-down.md)); C, `make crossings`
([runs/crossings.txt](runs/crossings.txt)) and the CI run of commit 60b9b62 for the four corners; D,
`signoff sim signoff/marxo.toml reen --corner tt,ff_hot` on the drawn macro with the widened charger, before
`reen` moved its window (-0.076 V at tt, -0.048 V at ff_hot); E, `signoff sim signoff/marxo.toml reen --corner
tt,ss_cold,ss_hot,ff_hot --samples 0` on this commit's schematic. Since runs A and
B the macro was drawn, the re-enable window's charger was widened to be drawn, and `reen` takes XG's and the
buffer input's tops from EN's rise on (run E).

`osc` finds the running motional current itself before its measured run (`im_run_ma`): 0.705 mA at tt,
0.657 mA at ss_cold, 0.676 mA at ss_hot and 0.728 mA at ff_hot (run A). `pn` runs the same search for its signal
power. The transistor start-up from 1 nA (`make startup`) stopped at the first CLKRAW edges at T/100
([runs/startup.txt](runs/startup.txt), [notes/startup-timestep.md](notes/startup-timestep.md)) and is not run
again: the start-up moves to the model.

## Crossings

`make crossings` runs the block benches once at ten crossings of the specification's ranges (slow and fast at both
ends of supply and temperature, sf and fs, and passives against transistors), on the schematic, and then `osc` at
the crossing of least negative resistance and the one whose buffer duty is furthest from 50%. It writes
[runs/crossings.txt](runs/crossings.txt), failures included. In its last run every row held at every crossing
except three items listed in `signoff/pending`: `pd` stopped with a timestep too small at ff devices with wcs
passives at 1.32 V and -40 C, `reen` read its tops with the older window, and `osc` at the two chosen crossings was
stopped before its end. The least negative resistance was 169.6 ohm (ss devices with bcs passives, 1.08 V, 85 C).

## Use

The Python packages first (numpy, matplotlib, pytest, klayout), then the commands:

```
pip install -r requirements.txt
```

`make build` draws the macro into `build/gds/marxo_ana.gds` with KLayout and the kit's PCells; every bench that
holds `marxo_ana` needs it. `make layout-png` redraws the picture above.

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
| `layout/` | the klayout.db script that draws `marxo_ana`, its picture, and the project's own LU.b and wide-metal spacing measurement |
| `tests/` | tests of the measurements and the sizing script, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`marxo.toml`, and `marxo_ana.toml` for the drawn macro), the locked limits and the pending list |
| `doc/` | datasheet, design review table, plots |
| `notes/` | design failures met, with their causes and fixes |
| `runs/` | recorded results of the long make targets (`startup`, `crossings`); `benches/crossings.toml` adds the crossings' corners |
