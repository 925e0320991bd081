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

The analog macro `marxo_ana` holds the core, the gate bias, the tail mirror, the squaring buffer and the logic's
switched supply and clear (`marxo_pwr`), and is drawn whole by `layout/marxo_ana.py` (116.1 x 116.4 um in
`signoff run signoff/marxo_ana.toml` on the tree of commit 57d232d). Power-down (EN low) opens IBIAS and the tail's path,
grounds the mirror gate and the divider's output, clamps XG to VSS and cuts the buffer's supply with CLKRAW held
low. When EN rises again the clamp lets go over about 0.2 us, and for about a microsecond a pump from VDD holds
XG's bias up while the crystal may still ring, so EN may rise at any moment of the ring-down. The edge counter,
clock-ok and the glitch-free clock gate (`marxo_ctl`) are built and routed. A Verilog-A model of the sustaining
amplifier (`model/marxo_amp.va`), fitted at each corner from the extracted macro, runs the start-up from 1 nA of
motional current, and `marxo_ctl` then counts the run's CLKRAW in Icarus. Its count, `EDGES` = 8192, is set on
the model so that CLKOK rises with XG at half its running amplitude or more (68.6 to 72.0% over the corners in
run K). `osc` carries the logic too, so the transistor run sees CLK and CLKOK; `pd`, `powerup` and `powerup_fast`
carry it as transistors on its switched supply. `signoff/pending` lists what is still open.

![marxo_ana as drawn](doc/marxo_ana_layout.png)

## Results

Every figure below is from the `.ci/run` of commit ea18594 on a clean clone with an empty HOME (run K, 1267 s
on 8 cores) unless the row names another run. `signoff/marxo.toml` simulates the drawn macro's extracted netlist
in every bench that holds it: Magic's extraction (capacitance only) with each transistor's parallel fingers
merged into one finger times the kit's multiplier m by `layout/merge_fingers.py`, which simulates exactly as
Magic's own netlist (`rn` the same to 1e-9) in half the time
([notes/extracted-osc-time.md](notes/extracted-osc-time.md)). The buffer's own benches run the buffer's schematic
with the wire loads of the drawn macro's extraction beside it
([notes/buffer-toggle-extracted.md](notes/buffer-toggle-extracted.md)). `signoff/marxo_ana.toml` judges the drawn
macro on Magic's netlist as it is. "tt" is 1.2 V and 27 C; the worst is taken over tt, ss_cold (1.08 V, -40 C),
ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). The rows of the `model` bench come from the model, fitted in the
same run from the extracted macro. The macro now holds `marxo_pwr`, and `pd`, `powerup` and `powerup_fast` carry
the routed logic as transistors. Run J is the `.ci/run` of commit 86a510f (2421 s), whose `osc` stopped at
ss_hot and whose `powerup` ran the crystal's arm (notes/osc-ss-hot-first-step.md); outside `osc` and the
`powerup` benches its figures equal run K's. Run S is `signoff sim signoff/marxo.toml model --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic -j 2` on commit 0648728, on the schematic because the drawn
macro did not hold marxo_pwr then.

`signoff run signoff/marxo_ana.toml` ends SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match (90
devices, 11 ports), and `rn` at the four corners (193.0, 212.8, 169.4 and 180.8 ohm at tt, ss_cold, ss_hot and
ff_hot), with the project's own LU.b (9.79 um at most) and wide-metal spacing (no error) rows and the planted
missing substrate ties caught by both. `signoff run signoff/marxo.toml` ends SIGNOFF OPEN: 47 of 54 rows are met, the
seven `powerup` and `powerup_fast` rows stand on `signoff/pending` with the runs that ngspice stopped, five of the
six planted faults are caught, and the sixth is the listed miss of the one-finger T1 under `runs_tt`. `signoff/pending`
also holds the review's slow-ramp fault (P2), the running current's missing logic share, and the `tool:` row on
signoff's netlist label. `.ci/run` exits 0.

| row | limit | tt | worst over the corners | bench, netlist |
|---|---|---|---|---|
| rn, negative resistance at 13.56 MHz | >= 140 ohm | 193.0 ohm | 169.4 ohm, ss_hot | `rn`, extracted |
| rn_mismatch, 30 fixed-seed samples | >= 140 ohm | | 166.7 ohm, ss_hot sample 16 | `rn`, extracted |
| freq | 13.553 to 13.567 MHz | 13.55630 MHz | 13.55626 MHz, ss_cold | `osc`, extracted |
| duty | 45 to 55 % | 49.66 % | 50.13 %, ss_cold | `osc`, extracted |
| idd_run, VDD plus IBIAS | <= 600 uA, tt | 165.4 uA | | `osc`, extracted, the logic in Icarus (its own current is not counted: `signoff/pending`) |
| runs_tt and runs, good cycles | >= 99 % | 100 % | 100 % at every corner | `osc`, extracted |
| osc_drift (project) | within 2 %/100 us | 0.53 %/100 us | 0.55 %/100 us, ss_cold | `osc`, extracted |
| osc_current (project), window against the running current | within 5 % | -2.3 % | -2.4 %, ss_cold | `osc`, extracted |
| clk_early (project), CLK edges while CLKOK is low | <= 0 | 0 | 0 at every corner | `osc`, extracted, logic with a count of 256 |
| clk_lost (project), CLKRAW edges not passed after CLKOK | 0 to 1 | 0 | 0 at every corner | `osc`, extracted, logic with a count of 256 |
| clk_short (project), shortest CLK high phase over the period | >= 45 % | 49.61 % | 49.61 %, tt | `osc`, extracted, logic with a count of 256 |
| highest XG above VDD (project) | <= 0.3 V | 0.05 V | 0.07 V, ss_hot | `osc`, extracted |
| lowest XG (project) | >= -0.3 V | 0.23 V | 0.16 V, ss_cold | `osc`, extracted |
| oxide (project), on XG, XS, buffer input | <= 1.5 V | 1.25 V | 1.36 V, ff_hot | `osc`, extracted |
| phase_noise (stretch, a Leeson estimate) | <= -130 dBc/Hz | -143.1 dBc/Hz | -142.8 dBc/Hz, ss_hot | `pn`, extracted |
| ipd, power-down, settled, the macro, the logic and the load | <= 0.5 uA, ff_hot | | 0.137 uA, ff_hot | `pd`, extracted, logic as transistors |
| ipd_analog (project), the macro alone | <= 0.25 uA, ff_hot | | 0.100 uA, ff_hot | `pd`, extracted |
| pd_xg (project), lowest XG in power-down | >= -0.3 V | -0.030 V | -0.041 V, ss_hot | `pd`, extracted |
| ipd_logic (project), marxo_ctl on VDDL in power-down | <= 0.2 uA, ff_hot | | 2.1e-5 uA, ff_hot | `pd`, extracted, logic as transistors |
| powerup_clk, powerup_clkok, powerup_fast_clk, powerup_fast_clkok (project), highest CLK and CLKOK over VDD ramps of 10 and 1 us | <= 10 % of VDD | 1.78 %, 0.71 % | open: see below | `powerup`, `powerup_fast`, extracted, logic as transistors |
| powerup_clear, powerup_fast_clear (project), VDDL at 90% to ENL's rise | >= 0 us | 11.69 us | open: see below | `powerup`, `powerup_fast`, extracted, logic as transistors |
| powerup_brownout (project), ENL low after VDD returns from a 10 us loss | >= 10 us | 13.01 us | open: see below | `powerup`, extracted, logic as transistors |
| reen_xg (project), lowest XG on re-enable | >= -0.3 V | -0.059 V | -0.080 V, ss_cold | `reen`, extracted |
| reen_xg_top (project), highest XG above VDD after EN rises | <= 0.3 V | 0.142 V | 0.205 V, ss_hot | `reen`, extracted |
| reen_bufin_bottom and reen_bufin_top (project) | -0.3 V to VDD + 0.3 V | -0.113, 0.084 V | -0.154 V ss_cold, 0.104 V ss_hot | `reen`, extracted |
| reen_t1_vdg and reen_t1_vgs (project), T1's oxide | <= 1.5 V | 1.26, 0.83 V | 1.35 V, 0.92 V, ff_hot | `reen`, extracted |
| buf_start, buf_stable, buf_toggle, buf_noise_margin, buf_duty, buf_idd | as in the datasheet | | met at every corner | buffer benches, schematic with the extraction's wire loads |
| model_rn, the model's R_n against the transistors' | <= 10 % | 0.17 % | 0.29 %, ss_hot | `model`, model and extracted |
| model_growth (project), envelope growth against (R_n - R1)/(2 L1) | within 10 % | -0.37 % | -0.38 %, ss_cold | `model`, model |
| clkok_time, EN to CLKOK from 1 nA | <= 3 ms | 1.293 ms | 1.423 ms, ss_hot | `model`, model with the RTL |
| clkok_time_fast (stretch) | <= 1.5 ms | 1.293 ms | 1.423 ms, ss_hot | `model`, model with the RTL |
| clkok_amplitude (project), XG at CLKOK over its running amplitude | >= 50 % | 70.1 % | 68.6 %, ss_hot | `model`, model with the RTL |
| model_kick (project), the model's motional current 20 us after EN from 1 nA against the transistors' | within 25 % | -5.8 % | -15.4 %, ss_cold | `model`, model and extracted |
| logic_bench, failed checks of the Icarus testbench | <= 0 | 0 | no corners | `logic`, RTL |
| logic_reset, unknown CLK or CLKOK from the first EN low on | <= 0 | 0 | no corners | `logic`, RTL |
| slack_slow, worst of setup and hold, 5% derate | >= 0 ns | | 0.388 ns, hold, slow Liberty | `flow`, routed |
| slack_fast, worst of setup and hold, 5% derate | >= 0 ns | | 0.133 ns, hold, fast Liberty | `flow`, routed |
| routed, routing DRC and antenna violations | <= 0 | 0 | no corners | `flow`, routed |

The planted faults run in the same CI, each a patch applied to a copy (`tests/faults/`):

| fault | caught by | figure in run K |
|---|---|---|
| T1 typed as one finger | `rn` | 68.1 ohm at ss_hot, 83.3 ohm at tt |
| the same, against `runs_tt` | listed miss | still runs the crystal with 100% good cycles at tt |
| the same, against `clkok_time` | `clkok_time` | 3.05 ms, the run's end as a bound, at two corners (2.73 ms at the least) |
| T1's drain on XS, a dead amplifier | `runs_tt` | 0% good cycles at tt |
| the tail with one output unit instead of six | `clkok_time` | R_n falls to about R1; 3.05 ms, the run's end as a bound, at every corner |
| the clock gate as a plain AND | `logic_bench` | 40 failed checks (24 before the power-up cases) |

The one-finger T1 still starts the crystal, but slowly, so the slip that `clkok_time` must catch is that one. In
run I the model bench stopped before the start-up run of the one-unit tail, which signoff counts as no catch. The
bench now runs the start-up to CLKOK or to 3.05 ms, just past the limit, and a run that reaches 3.05 ms without
CLKOK, with the replayed logic's CLKOK low as well, prints 3.05 ms as `t_clkok_ms`, a bound, with the line
"model bench: CLKOK never rose within the start-up run's 3.05 ms: t_clkok_ms is that bound, and EN to CLKOK is
longer; clkok_amplitude has no figure". Run F applied each patch to a copy of the tree of commit 57d2684 and ran
`signoff sim signoff/marxo.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic -j 1` there (the
drawn macro did not hold marxo_pwr then, so `make build` stopped at the extraction and the copies built only the
model). With one tail unit R_n is 36.5, 42.8, 30.5 and 32.9 ohm at tt, ss_cold, ss_hot and ff_hot against R1 =
35 ohm, the model's crystal grows at 138 and 585 per second at tt and ss_cold and decays at the hot corners, and
the bench prints 3.05 ms at all four, so `clkok_time` fails and `signoff/pending` no longer lists the case. The
one-finger T1 prints 2.568 ms at tt, 3.05 ms at ss_cold and ss_hot, and 2.707 ms at ff_hot.

Run K took 1267 s on 8 cores: 21 s of tests, 786 s of `signoff/marxo.toml`'s rows and 398 s of its faults, the
build and `signoff/marxo_ana.toml` the rest. Run J took 2421 s (rows 1882 s, faults 443 s): its `powerup` decks
still held the resting crystal's arm, which held their step near 1 ns, and `powerup` at ss_cold reached its
20-minute limit while the other seven powerup runs took 6 to 9 minutes each; without the arm each takes 1 to 2
minutes ([notes/powerup-options-after-reset.md](notes/powerup-options-after-reset.md)).

Run I took 1358 s on 8 cores: 27 s of tests, 827 s of rows and 472 s of faults, the longest of which is the
one-finger T1's `model` bench at the four corners in turn (471 s). Run H had spent 832 s on the rows and 826 s
on the faults. On the machine of run I, the `.ci/run` of commit 29a86cc, which already ran the model's start-up
at T/50 with CLKRAW kept digital ([notes/model-startup-event-damping.md](notes/model-startup-event-damping.md)),
took 2136 s (rows 1218 s, faults 764 s). Run I adds shorter enable and toggle runs in the model bench, a `bufsense`
that stops at the toggle and runs it without its quiet buffer, the rows of the longest benches first, and the
tests on every core.

The model bench now replays the start-up's EN and CLKRAW into marxo_ctl after the run instead of running Icarus
beside it ([notes/model-startup-logic-replay.md](notes/model-startup-logic-replay.md)). In run S it took 40 to 53 s
a corner, two corners at a time. The one-finger T1's chain, the build and then the model bench at the four corners
in turn on one core, took 228 s on the schematic in run F, where only the model was built (54 to 58 s a corner, the
start-up run with its replay 14 to 19 s), and 232 s with the build on the extraction of the macro before marxo_pwr
(run E: the patch on a copy of commit 8ca262c with the bench of commit 57d2684; 54 to 60 s a corner, CLKOK at 2.732
ms at tt and 2.883 ms at ff_hot, 3.05 ms printed as the bound at ss_cold and ss_hot). Each ran beside other runs.

`osc` finds the running motional current itself from two bounding runs before its measured run (`im_run_ma`):
0.664 mA at tt, 0.610 mA at ss_cold, 0.630 mA at ss_hot and 0.692 mA at ff_hot (run K). The measured window lies 2.1
to 2.4% below the current that its own growth gives (`osc_current`). `pn` runs the same search for its signal power.
The transistor start-up from 1 nA (`make startup`) stopped at the first CLKRAW edges at T/100
([runs/startup.txt](runs/startup.txt), [notes/startup-timestep.md](notes/startup-timestep.md)) and is not run
again: the start-up moves to the model.

## Crossings

`make crossings` runs the block benches once at ten crossings of the specification's ranges (slow and fast at both
ends of supply and temperature, sf and fs, and passives against transistors), on the extracted macro and the
buffer's schematic, and then `osc` at the crossing of least negative resistance and the one whose buffer duty is
furthest from 50%. It writes [runs/crossings.txt](runs/crossings.txt), failures included. In its last run, on
commit c697da1 (the buffer's benches with the drawn macro's wire loads, `osc` with the logic, before `osc`
gave the host's bias line 100 fF, which moved its figures at tt by under 0.01 points: drift 0.387 %/100 us
and window -1.69 % with it, 0.387 and -1.70 without), every bench ran
through and every row held at every crossing. The least negative resistance was 168.5 ohm (ss devices with bcs
passives, 1.08 V, 85 C), the lowest buffer duty 48.0% (fs, 1.08 V, -40 C) and the smallest buffer toggle
amplitude 27.1 mV (ss, 1.32 V, 85 C). Two re-enable figures came closest to their limits, 35 mV short each: T1's
drain-to-gate voltage, 1.465 V of 1.5 V (ff devices with wcs passives, 1.32 V, -40 C), and XG's top after EN
rises, 0.265 V above VDD (ff, 1.08 V, 85 C). `osc` at the two chosen crossings ran with 100% good cycles, its
window 1.8 to 1.9% from the running current, XG's top at most 0.064 V above VDD, no CLK edge before CLKOK and
its shortest CLK high phase 48.4% of the period.

## Clock-ok and the output gate

`marxo_ctl` (`rtl/marxo_ctl.sv`, SystemVerilog) sits behind the squaring buffer. EN is brought into the CLKRAW
domain by two flip-flops, which then release a counter of CLKRAW's rising edges. After `EDGES` counted edges
CLKOK rises, so it rises on the (`EDGES` + 2)th rising edge of CLKRAW after EN, and it stays high until EN falls.
CLK is CLKRAW through the kit's latch clock gate `sg13g2_lgcp_1`, enabled by CLKOK, so the first pulse on CLK is
a whole one. EN low clears every flip-flop at once, and CLKOK also gates the latch's output, so CLK falls with EN
even in a high phase. `EDGES` is 8192, set on the amplifier model so that XG has reached half its running
amplitude by CLKOK at every corner (69.0% at ss_hot, the least). The counter has 13 bits, and the block holds 16
flip-flops.

| port | direction | function |
|---|---|---|
| EN | input | high runs the block, low clears it asynchronously and holds CLK and CLKOK low |
| CLKRAW | input | the squaring buffer's clock, 13.56 MHz, held low by the macro while EN is low |
| CLK | output | CLKRAW from the first whole pulse after CLKOK rises, low before |
| CLKOK | output | high from the (`EDGES` + 2)th rising edge of CLKRAW after EN rose until EN falls |

The testbench `tb/marxo_ctl_tb.sv` drives a behavioural CLKRAW through a quiet start, runt pulses at the
buffer's threshold, a growing duty, the running clock and stops in either level, with EN glitches and EN falling
during start-up and in a high phase. It checks after every change of an input or output that CLKOK rises on
exactly the right edge and not before, that CLK passes only whole CLKRAW pulses once CLKOK was already high, and
that EN low clears CLK and CLKOK at once. It counts every unknown on CLK and CLKOK from the first EN low on.
`tb/logic_bench.py` compiles it with Icarus (`iverilog -g2012`) and the kit's cell models, runs it with a count
of 16 and with the RTL's own count, and prints the summed `failures` and `unknown_outputs`:

```
python3 tb/logic_bench.py
```

`flow/run.sh` runs the stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2, `flow/config.mk`,
`flow/marxo_ctl.sdc`) on three cores into `build/flow/work`, then times the routed design with OpenSTA at the slow
(1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty, one corner a session, with a 5% derate on cells and nets
and the flow's extracted parasitics. It prints the worst of setup and hold slack at each corner and the routing
DRC and antenna violations left:

```
flow/run.sh build/flow
```

The logic's rows in the Results table come from run I (equal to run H's), and the same figures from `signoff sim
signoff/marxo.toml logic flow --corner tt --samples 0` on commit ad18e55; they have no process corner, and the
flow times the slow and fast Liberty itself. Both testbench runs, with 16 and with 8192 edges, passed every
check with no unknown output. The worst setup slack is EN's release against its bound of a quarter period,
17.74 ns at the slow corner and 18.03 ns at the fast one, and the worst of each corner is the hold slack of
count[10] on its own feedback. The routed block has 80 standard cells, 1510 um2 of them, in a core of 5240 um2 (die 11757 um2,
most of it the margin for the stock power ring), and the flow with its timing takes about a minute. The planted
AND in place of the latch
(`tests/faults/logic_and_gate.patch`) fails `logic_bench` in CI (24 failed checks in run I), as it did when first applied to a copy by hand: it failed 24 checks, two for each of the
six times that CLKOK rose: CLK rose on the very CLKRAW edge that raised CLKOK. The clean RTL passes. CLKOK's second gate at the output AND is not timed by OpenSTA, and needs no check, because CLKOK rises
only while the latch holds its output low and falls only with EN.

## Logic supply and power-up

`marxo_pwr`, inside `marxo_ana`, feeds `marxo_ctl` from a switched supply VDDL through a PMOS header (40 um by
0.3 um) that is off in power-down, where an NMOS holds VDDL at VSS; 10 pF of MOS capacitance on VDDL carries the
logic's edges. It also gives the logic its clear ENL, the NOR of EN and a slow clear: ENL falls with EN, and it
rises 13 to 21 us after EN rises, or after VDD rises with EN high, once a stack of long PMOS devices has charged
4 pF past a Schmitt trigger, after which a weak PMOS holds that node at the rail. While the clear holds, two NMOS
devices hold CLK and CLKOK low, and a 1 Mohm rhigh resistor on each holds them below those devices' threshold
while VDD is still rising. A detector powered from charge held on a 0.15 pF MIM capacitor empties the slow node
when VDD falls with EN high, so the clear runs again in full when VDD returns. `cells/marxo.sp` is the IP: the
macro with the routed logic on VDDL, its EN pin on ENL. The review of this plan, its faults and their repairs are
in [doc/design_review.rst](doc/design_review.rst) (N6, N7, P1 to P4) and
[notes/pwr-review-repairs.md](notes/pwr-review-repairs.md).

| macro port | direction | function |
|---|---|---|
| ENL | output | the logic's clear, low while EN is low and for 13 to 21 us after EN or VDD rises |
| VDDL | output | the logic's supply, VDD through the header while EN is high, VSS in power-down |
| CLK, CLKOK | input | the logic's outputs, held low by the macro while the clear holds |

The benches simulate the logic as transistors: `make build` types the flow's routed netlist out as SPICE over
the kit's standard cells (`flow/logic_spice.py`, `build/marxo_ctl.spice`, 80 cells and 924 transistors). `pd`
runs the macro as before and then an operating point of the logic's transistors on VDDL with its pins at the
levels that the settling run ends with. It prints the macro's share (`ipd_ana_ua`, VDD and IBIAS less the
standard-cell load), the logic's (`ipd_logic_ua`) and their sum with the load (`ipd_ua`); the drift row still
compares the two late windows of the settling run. `powerup` ramps VDD and the host's supply from 0 in 10 us with
EN high and the crystal at rest, takes EN low from 36 to 41 us, then loses VDD (to 0 V in 1 us, off 10 us, back
in 1 us) from 68 us and runs to 93 us; `powerup_fast` ramps in 1 us, takes EN low from 30 to 35 us and runs to
62 us. Each prints the highest CLK and CLKOK in % of VDD, the time from VDDL's reaching 90% of VDD to ENL's rise
after the ramp and after EN rises again, and the room from each release to the next event (EN's fall, VDD's loss
or the run's end), which shows that both releases fell inside the run; `powerup` also prints the time ENL stays
low after VDD returns (`brownout_low_us`, a bound when the run ends first) (`measure/powerup_post.py`). Both feed
IBIAS from the bench supply through 30 kohm in place of the fixture's mirror.

`pd` in run K (extracted macro, the logic as transistors; the power-down rows are judged at ff_hot):

| figure | ff_hot | row |
|---|---|---|
| ipd_ua, macro, logic and standard-cell load | 0.137 uA | ipd, <= 0.5 uA |
| ipd_ana_ua, the macro alone | 0.100 uA | ipd_analog, <= 0.25 uA |
| ipd_logic_ua, marxo_ctl on VDDL | 2.1e-5 uA | ipd_logic, <= 0.2 uA |
| ipd_drift_pct, later window against the earlier | 0.000 % | ipd_settled, within 5 % |
| VDDL at the end of the settling run | 11.6 uV | |

In power-down the header leaves VDDL at microvolts, so the logic draws picoamperes where it would draw 0.757 uA
on VDD. The macro's share rose from the 0.072 uA of run I to 0.100 uA with `marxo_pwr` (`marxo_pwr` and the
enable inverter leak about 34 nA at ff_hot in hand runs of the cell, 17 nA of it the header).

`powerup` and `powerup_fast` are not signed off: at some corners ngspice stops the transient with 'timestep too
small' where a trigger switches (the clear's Schmitt trigger, or the logic's latches as VDDL rises), naming the
IBIAS node, under every integration method and tolerance tried, on the schematic as on the extraction, and with
different bench references; settings that carried one case through stopped another
([notes/powerup-options-after-reset.md](notes/powerup-options-after-reset.md)). In run K:

| bench, corner | highest CLK | highest CLKOK | VDDL at 90% to ENL's rise, after the ramp / after EN | ENL low after VDD returns | room to the next event |
|---|---|---|---|---|---|
| `powerup` (10 us), tt | 1.78 % | 0.71 % | 11.69 / 13.22 us | 13.01 us | 15.3, 13.9 us |
| `powerup`, ss_cold | stopped at 21.4 us, the first release | | | | |
| `powerup`, ss_hot | 1.92 % | 0.89 % | 19.62 / 21.03 us | 13.1 us, the run's end | 7.4, 6.1 us |
| `powerup`, ff_hot | 0.79 % | 0.61 % | 14.10 / 16.03 us | 13.1 us, the run's end | 12.9, 11.1 us |
| `powerup_fast` (1 us), tt | 1.49 % | 0.42 % | 12.98 / 13.14 us | | 16.1, 13.9 us |
| `powerup_fast`, ss_cold | stopped at 14.1 us, the first release | | | | |
| `powerup_fast`, ss_hot | stopped at 21.6 us, the first release | | | | |
| `powerup_fast`, ff_hot | 0.72 % | 0.61 % | 15.76 / 16.03 us | | 13.3, 11.0 us |

The limits are 10% of VDD for CLK and CLKOK, 0 us for the clear's margin and 10 us for the brownout row.

Where a run went through, every row holds: CLK and CLKOK stay below 2% of VDD from the first microvolt of the
ramp (the 1 Mohm holds; 8.9 and 12.1% before them), the clear ends 11.7 us or more after VDDL reaches 90%, and
after a 10 us loss of VDD ENL stays low 13 us or more. Hand runs of `marxo_pwr` with the logic as its load
capacitance cover the stopped corners' release (12.8 us at ss_cold and 20.6 us at ss_hot after EN,
[notes/pwr-review-repairs.md](notes/pwr-review-repairs.md)). The rows stand in `signoff/pending`.


The logic's testbench adds a power-up case (`POWERUP` in `tb/marxo_ctl_tb.sv`): EN is high from time 0 and every
flip-flop starts unknown, the block's EN pin carries ENL, low from time 0 for the clear's delay and again at
once when EN falls, and CLKRAW runs through runts and the running clock during the clear. Any unknown output,
and any CLK edge before the (`EDGES` + 2)th CLKRAW edge since the IP's EN rose, is a failure. `tb/logic_bench.py`
runs it at clear delays of 10 and 60 us, on either side of the 13 to 21 us of the clear, with counts of
16 and 8192, and every run passes (`signoff sim signoff/marxo.toml logic`: failures 0, unknown outputs 0). The
same case with the block's EN on the IP's EN and no clear fails with 203 failed checks and 401 unknown outputs
at a count of 16, the case that `tests/test_logic_bench.py` runs. `flow/run.sh` runs the routed netlist through the testbench too.

`flow/marxo_ctl.sdc` drives EN and CLKRAW from `sg13g2_inv_1` with 20 fF of wire, weaker than the buffer's
last inverter (2.5/1 um) and about as strong as the clear's NOR (two 2 um PMOS in series, 1 um NMOS). The flow still closes: worst slack
0.388 ns at the slow Liberty and 0.133 ns at the fast one, both hold, with setup slack 17.78 and 18.05 ns
(`make build/marxo_ctl.spice`, which runs `flow/run.sh build/flow`).

## Use

The Python packages first (numpy, matplotlib, pytest with pytest-xdist, klayout), then the commands:

```
pip install -r requirements.txt
```

`make build` draws the macro into `build/gds/marxo_ana.gds` with KLayout and the kit's PCells, extracts it with
`signoff extract` and merges its parallel fingers into `build/extracted/marxo_ana_merged.spice`, the netlist that
every bench holding `marxo_ana` simulates. `make layout-png` redraws the picture above.

The oscillator at the typical corner, printing frequency, duty cycle, good cycles, current and the node
extremes from `osc`, then the negative resistance from `rn`:

```
make run
```

It also writes `build/run/osc_start.png`, the first microsecond of XG and CLKRAW (below, from `make run` on
commit 16f7592, extracted, tt). The copy in `doc/` was written by `measure/plot_start.py`.

![XG and CLKRAW at the start of osc](doc/osc_start.png)

XG's first swings reach 1.54 V, above the 1.25 V of the running window, while XS and T1's gate bias move from
rest to their running levels after the bench's start at the running current. The project's extreme rows judge
the running window only, and the start from 1 nA (`make startup`) has no row for its extremes yet.

The measurement and sizing tests:

```
make test
```

`make run` took seven and a half minutes on one core beside eight other runs, most of it the search and run of
`osc`. `CORNER=ss_hot make run` runs another corner of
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
| `benches/` | ngspice decks, one a bench, the bench parts in `fixture.inc`, the buffer's wire loads in `buf_wires.inc`, and the model bench's decks in `benches/model/` |
| `measure/` | Python posts of the benches, their shared waveform measurements, and the datasheet's start-up plot (`make startup-png`) |
| `model/` | the Verilog-A model of the sustaining amplifier, its fit and the `model` bench, and `size_core.py`, the critical-transconductance sizing of T1 from an operating-point run |
| `rtl/` | `marxo_ctl`, SystemVerilog |
| `tb/` | the Icarus testbench of `marxo_ctl` and the script that runs it for the `logic` bench |
| `flow/` | the OpenROAD flow's configuration, constraints and run script for `marxo_ctl`, its sign-off timing, and the routed picture (`make ctl-png`) |
| `layout/` | the klayout.db script that draws `marxo_ana`, its picture, the merge of the extracted netlist's parallel fingers, and the project's own LU.b and wide-metal spacing measurement |
| `tests/` | tests of the measurements and the sizing script, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`marxo.toml`, and `marxo_ana.toml` for the drawn macro), the locked limits and the pending list |
| `doc/` | datasheet, design review table, plots |
| `notes/` | design failures met, with their causes and fixes |
| `runs/` | recorded results of the long make targets (`startup`, `crossings`); `benches/crossings.toml` adds the crossings' corners |
