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
     │  XS ●────── T2 ◀─ T5 ◀── IBIAS 25 uA     (tail, 1:6, C4 on the mirror gate)
 crystal  60 pF        (10 pF XG-XS)            EN ──▶ every block
```

The analog macro `marxo_ana` holds the core, the gate bias, the tail mirror and the squaring buffer. Power-down
(EN low) opens IBIAS, grounds the mirror gate and the divider's output, clamps XG to VSS and cuts the buffer's
supply with CLKRAW held low. The edge counter, clock-ok and the glitch-free clock gate (`marxo_ctl`) are not
built yet, nor is the layout; `signoff/pending` lists everything still open.

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads) at the
typical corner, tt, 1.2 V, 27 C, unless the row says otherwise. The run that made it is named beside it.

| row | limit | figure | run |
|---|---|---|---|
RESULTS_TABLE

`make startup` records the long start-up from 1 nA of motional current at every corner in
[runs/startup.txt](runs/startup.txt).

## Use

The oscillator at the typical corner, printing frequency, duty cycle, good cycles, current and the node
extremes from `osc`, then the negative resistance from `rn`:

```
make run
```

It also writes `build/run/osc_start.png`, the first microsecond of XG and CLKRAW (below, from the same run,
schematic, tt). The copy in `doc/` was written by `measure/plot_start.py`.

![XG and CLKRAW at the start of osc](doc/osc_start.png)

The measurement and sizing tests:

```
make test
```

`make run` takes about a quarter of an hour on one core. `CORNER=ss_hot make run` runs another corner of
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
