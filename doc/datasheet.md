# MARXO datasheet

MARXO is a 13.56 MHz crystal oscillator macro for the reader front end of an ISO 14443 RFID chip, on IHP SG13G2
`sg13_lv` devices at 1.2 V. It is a Colpitts three-point oscillator. The crystal runs from XG to ground, and two
load capacitors off chip close the loop: 10 pF from XG to XS and 60 pF from XS to ground. One wide NMOS, T1,
sustains the oscillation with its drain at VDD and its source at XS, where an NMOS tail mirror sinks 122 uA. A
PMOS divider biases T1's gate near 0.6 VDD through an rhigh grid resistor, and an AC-coupled, self-biased
squaring buffer turns XG into the rail-to-rail clock CLKRAW.

The analog macro `marxo_ana` is drawn (116.1 by 116.4 um in `signoff run signoff/marxo_ana.toml` on the tree of
commit 57d232d), and its rows are signed off on its extracted netlist.
The edge counter, clock-ok and the glitch-free clock gate (`marxo_ctl`, pins CLK and CLKOK) are built and
routed. A Verilog-A model of the sustaining amplifier, fitted at each corner from the extracted macro, runs the
start-up, the logic counts its CLKRAW in Icarus, and the count N = 8192 is set on it. Each figure below names the run
that made it and whether it comes from the schematic (transistors with junction areas, and estimated wire loads
where the row says so), the extracted layout or the model, simulated in ngspice 45 with the kit's models. `signoff/pending` lists what is still open.

## Pins

| pin | direction | function |
|---|---|---|
| XG | analog | gate of T1; the crystal to ground and 10 pF to XS off chip |
| XS | analog | source of T1 and drain of the tail; 60 pF to ground off chip |
| IBIAS | input | 25 uA reference current sunk by the macro while EN is high |
| EN | input | high runs the oscillator, low powers every block down |
| CLKRAW | output | squared crystal clock, held low while EN is low |
| CLK | output | CLKRAW through a latch clock gate, from the first whole pulse after CLKOK rises; low while CLKOK is low |
| CLKOK | output | clock-ok: high from the (N + 2)th rising edge of CLKRAW after EN rises until EN falls, N = 8192 |
| VDD, VSS | supply | 1.2 V core supply and ground, one ground for substrate and circuits |

Inside the IP the macro `marxo_ana` also has ENL and VDDL (the logic's clear and switched supply) and takes the
logic's CLK and CLKOK, which it holds low while ENL is low (`cells/marxo.sp`).

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| crystal | 13.5482 MHz series resonance: C0 6 pF, L1 6.9 mH, C1 0.02 pF, R1 35 ohm |
| load capacitors | 10 pF XG to XS, 60 pF XS to ground, 1 pF of pad at each pin |
| reference | 25 uA into IBIAS from the host's bias block |
| clock load | one flip-flop clock pin and one inv_4 of the sg13g2 standard cells |

## Electrical characteristics

From the `.ci/run` of commit ea18594 on a clean clone (run K; bench in brackets). The macro, which now holds the
logic's switched supply and clear, is simulated as
extracted from its layout (Magic, capacitance only, parallel fingers merged by the kit's multiplier), the
buffer's own benches on its schematic with the wire loads of that extraction. "Range" spans tt, ss_cold
(1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). The start-up rows come from the model with
the RTL, fitted in the same run. Nothing here is measured on silicon.

| parameter | tt | range over the corners | limit |
|---|---|---|---|
| frequency (osc) | 13.55630 MHz | 13.55626 to 13.55632 MHz | 13.553 to 13.567 MHz |
| duty cycle of CLKRAW into the clock load (osc) | 49.66 % | 49.66 to 50.13 % | 45 to 55 % |
| shortest CLK high phase after CLKOK, over the period (osc, logic with a count of 256) | 49.61 % | 49.61 to 50.02 % | >= 45 % (project) |
| CLK edges while CLKOK is low; CLKRAW edges lost after CLKOK (osc) | 0; 0 | 0; 0 | 0; at most 1 (project) |
| negative resistance at the crystal, small signal (rn) | 193 ohm | 169 to 213 ohm | >= 140 ohm |
| negative resistance, 30 mismatch samples at ss_cold and ss_hot (rn) | | 167 to 219 ohm | >= 140 ohm |
| running current, VDD plus IBIAS, the analog macro (osc) | 165 uA | 147 to 192 uA | <= 600 uA at tt |
| power-down current settled, VDD plus IBIAS, the macro, the logic and the clock load (pd) | 0.003 uA | 0.137 uA at ff_hot, 0.100 uA the macro alone | <= 0.5 uA at ff_hot |
| phase noise at 10 kHz, Leeson estimate from .noise (pn) | -143.1 dBc/Hz | -143.4 to -142.8 dBc/Hz | <= -130 dBc/Hz (stretch) |
| XG swing, lowest to highest (osc) | 0.23 to 1.25 V | 0.16 to 1.36 V | -0.3 V to VDD + 0.3 V |
| highest XG above VDD (osc) | 0.05 V | 0.04 to 0.07 V | <= 0.3 V |
| largest voltage across an oxide on XG, XS or the buffer input (osc) | 1.25 V | 1.12 to 1.36 V | <= 1.5 V |
| motional current, running, found by the bench (osc) | 0.664 mA | 0.610 to 0.692 mA | |
| drift of the motional current's envelope (osc) | 0.53 %/100 us | 0.50 to 0.55 %/100 us | within 2 %/100 us |
| lowest XG while ringing down in power-down (pd) | -0.030 V | -0.041 to -0.030 V | >= -0.3 V |
| lowest XG with EN high again 8 us after it fell (reen) | -0.059 V | -0.080 to -0.028 V | >= -0.3 V |
| highest XG above VDD after EN rises again (reen) | 0.14 V | 0.07 to 0.21 V | <= 0.3 V |
| buffer bias settling after EN (bufstart, schematic with wire loads) | 0.27 us | 0.18 to 0.31 us | <= 20 us |
| buffer bias loop phase margin (bufloop, schematic with wire loads) | 87 deg | 83 to 89 deg | >= 60 deg |
| smallest XG swing that toggles CLKRAW (bufsense, schematic with wire loads) | 28.0 mV | 28.0 to 35.9 mV | >= 5 mV |
| buffer noise margin, hysteresis over its rms input noise (bufsense, schematic with wire loads) | 135 | 110 to 151 | >= 7 |
| buffer supply current with XG quiet (bufstart, schematic with wire loads) | 34.7 uA | 4.7 to 92.6 uA | <= 120 uA |
| start-up time, EN to clock-ok from 1 nA, N = 8192 (model with the RTL) | 1.29 ms | 1.29 to 1.42 ms | <= 3 ms (stretch 1.5 ms) |
| XG's amplitude at CLKOK over its running amplitude (model with the RTL) | 70.1 % | 68.6 to 72.0 % | >= 50 % (project) |

## Crystal requirements

The macro is designed for the crystal in the operating conditions (C0 6 pF with 10 pF and 60 pF of load). With
these loads the smallest negative resistance at the crystal is 169.1 ohm at ss_hot, and 166.1 ohm in the worst of
30 mismatch samples there (`rn`, extracted, run H). A crystal with a motional
resistance up to 42 ohm therefore still sees four times its R1 at every corner, and up to 41 ohm under mismatch;
R1 up to 166 ohm would still start, without that margin. A larger C0 or larger load capacitors lower the
negative resistance: the figures hold for these values only. Over the corners, from run H:

| negative resistance at the crystal (rn, extracted) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| nominal devices (ohm) | 193.0 | 212.8 | 169.1 | 180.9 |
| worst of 30 mismatch samples (ohm) | | 208.4 | 166.1 | |
| largest R1 with four times margin, nominal devices (ohm) | 48 | 53 | 42 | 45 |

The drive level is set by the tail current. At the running motional current that `osc` finds (0.616 to
0.699 mA over the corners, 0.671 mA at tt) the crystal dissipates I^2 R1 / 2, 6.6 to 8.6 uW (7.9 uW at tt) with
R1 = 35 ohm.

## Operation

With EN high the tail sinks 122 uA from XS, six output units mirroring the 25 uA at IBIAS from a reference of
1.2 units (107 uA at ss_cold to 133 uA at ff_hot), and the divider holds T1's gate at 0.56 to 0.63 VDD through
the grid resistor Rg (about 370 kohm). T1 runs in weak inversion, where its transconductance per
unit of current is highest. Small-signal, the three-point circuit then shows the crystal a negative resistance of
several times R1, and the oscillation grows from noise until the tail current limits it. In steady state XG swings
0.48 to 0.52 V peak around its bias over the corners, and nothing but the tail current sets that amplitude. The
tail current and the divider were set together so that XG's top stays 0.22 V or more below VDD + 0.3 V and
0.14 V or more below the 1.5 V across T1's oxide at 1.32 V (`notes/running-amplitude.md`).

T1 was sized by critical transconductance. `model/size_core.py` evaluates the admittance at the crystal terminals,

    Y = jw C_0 + jw C_a (G_s + jw C_b) / (g_m + G_s + jw (C_a + C_b)),   R_n = -Re(1/Y),

with C_0 the crystal's shunt plus everything from XG to AC ground, and G_s = g_mb + g_ds1 + g_ds2 at XS, all read
from an operating-point run of the transistors. It finds the g_m where R_n equals R1, the g_m where R_n is four
times R1, and the width of T1 and the tail current that follow. T1 is forty 10 um fingers of 0.2 um length.

The buffer couples XG through a 123 fF MIM capacitor into one inverter held at its trip point by an rhigh feedback
resistor. A Schmitt trigger follows, then an output inverter that drives CLKRAW. The hysteresis is sized against
the gain stage's own noise, so that CLKRAW stays still while XG carries only microvolts after EN rises, and it
starts toggling on a 13.56 MHz swing of 27 to 35 mV at XG over the corners (extracted). In the drawn macro the
input and the gain stage's output run side by side on neighbouring Metal3 tracks, and their 8.5 fF, multiplied by
the stage's gain of about 27, halves the gain from XG. The buffer's schematic alone toggles at about 14 mV, so its
benches carry the extraction's wire loads (`notes/buffer-toggle-extracted.md`). A grounded track between the two
would bring the threshold to about 17 mV; no row asks for it.

## Clock-ok and the output clock

EN is synchronised into the CLKRAW domain by two flip-flops, which then release a counter of CLKRAW's rising
edges. CLKOK rises on the (N + 2)th rising edge after EN, two edges for the synchroniser and N counted, and CLK
follows CLKRAW from the next whole pulse on. N = 8192 was set on the amplifier model so that XG has reached half
its running amplitude by CLKOK at every corner: the model's start-up reaches CLKOK 1.29 to 1.42 ms after EN,
with XG at 69 to 72% of its running amplitude (run K) (see the model's section). On the earlier start-up deck, which lost
some of the crystal's energy at every CLKRAW edge and so read 61 to 64% with 8192 edges, 4096 edges gave 37 to
43%, and 6144 about 49 to 53% in a run carried on past CLKOK.

| EN | state | CLKOK | CLK | supply current, VDD plus IBIAS |
|---|---|---|---|---|
| low | power-down, CLKRAW held low, the logic's supply off | low | low | 0.003 uA at tt, 0.137 uA at ff_hot (settled, the logic included) |
| high | the clear, 13 to 21 us after EN or VDD rises | low | low | about the running current |
| high | start-up, fewer than N + 2 edges of CLKRAW since EN rose | low | low | about the running current |
| high | running | high | CLKRAW, whole pulses only | 165 uA at tt, 147 to 192 uA over the corners, the analog macro |
| falls | any | low at once | low at once, which may cut a high phase short | falls to the power-down current |

The power-down current counts the macro, the logic as transistors on its switched supply and the clock load
(`pd`, extracted, run K). The running current is the analog macro's (`osc`, extracted, the logic in Icarus); the
logic adds its own, about 9.6 uA on average at tt in a hand run of its transistors on the schematic (OpenROAD's
power report of the routed block: 19.1 uW at the slow corner with the flow's default activity), and the 1 Mohm
holds draw 1.2 uA from the logic while CLKOK is high and 0.6 uA on average on CLK; no CI bench prints that sum
(`signoff/pending`).

Runt pulses of CLKRAW count as edges. A low pulse on EN of 6 ns or more clears the count and holds the clear for its
full delay, and the count starts again after it. The Icarus testbench (RTL, counts of 16 and 8192) fails no check and sees no unknown output from the
first EN low on. The routed block (OpenROAD, 80 standard cells and 1510 um2 of them, 16 flip-flops, in a core
of 5240 um2) has no routing or antenna violation, with a worst slack of 0.389 ns at the slow Liberty and
0.134 ns at the fast one under a 5% derate, both hold slacks of a counter bit on its own feedback (run H,
and the same in `signoff sim` of the `logic` and `flow` benches on commit ad18e55). The picture is the routed
block from that flow run, inside the stock flow's margin for its power ring (`make ctl-png`).

On the transistors, `osc` carries the logic through d_cosim in its measured run, compiled with a count of 256 so
that CLKOK rises inside the window, 19.04 us into the run. There CLK has no edge while CLKOK is low, loses no
CLKRAW edge once the latch has opened, and its shortest high phase is 49.6 to 50.1% of the period over the
corners, so the gate cuts no pulse (rows `clk_early`, `clk_lost` and `clk_short`).

![marxo_ctl as routed](marxo_ctl_routed.png)

## Power-down and re-enable

EN low opens the IBIAS path with two stacked switches, opens the tail's path to XS, grounds the mirror gate,
opens the divider's top and grounds its output, clamps XG to VSS through an NMOS of under 100 ohm, and cuts the
buffer's supply with CLKRAW held low. The crystal rings down with the time constant 2 L1/R1, about 0.4 ms, after
EN falls, and the clamp keeps XG within a few tens of millivolts of VSS while it does (row pd_xg). The power-down
current is the settled one: XS (71 pF) drains through the tail's leakage for about 2 ms at ff_hot, and `pd`
averages the current over 3.0 to 3.5 ms and 3.5 to 4.0 ms and requires the two to agree within 5%.

EN may rise again at any moment of the ring-down. The clamp then lets go over about 0.2 us, and for about a
microsecond a pump from VDD, an NMOS whose gate sits one threshold above VSS, sources current into XG whenever XG
reaches VSS, so XG's bias is back within two or three crystal cycles instead of the 6 us that Rg alone would
take. The pump's window rearms at once when EN falls, so a short low pulse on EN needs no minimum length
(`notes/re-enable-during-ring-down.md`; the pulse cases are in `doc/design_review.rst`).

## Logic supply and clear

`marxo_ctl` runs from VDDL, which `marxo_pwr` switches from VDD through a PMOS header (40 um by 0.3 um) while EN
is high and holds at VSS in power-down, so the logic's 0.757 uA of leakage at ff_hot (16 flip-flops and the clock
tree, on VDD) is not drawn; the header itself leaks about 17 nA there. 10 pF of MOS capacitance on VDDL carries
the logic's edges. The logic's clear ENL is the NOR of EN and a slow clear: it falls with EN, for a pulse of any
length, and rises 13 to 21 us after EN rises, or after VDD rises with EN high, once a stack of long PMOS devices
has charged 4 pF past a Schmitt trigger, so the logic starts from zero on a supply that has already risen. While
the clear holds, two NMOS devices hold CLK and CLKOK low, and a 1 Mohm rhigh resistor on each holds them below
the devices' threshold while VDD is still rising (it draws 1.2 uA from the logic while its pin is high). A loss
of VDD with EN high empties the slow node, from charge held on a small MIM capacitor, so the clear runs again in
full when VDD returns.

| | |
|---|---|
| EN at power-up | either level; with EN high the clear holds the logic 13 to 21 us after VDD rises past about 0.4 V |
| VDD ramp | 10 us or faster with EN high; on a slower ramp hold EN low until VDD is within its range (the clear's delay is an RC from VDD: on a 1 ms ramp it ends at VDD = 0.54 to 0.63 V, an open item in `signoff/pending`) |
| EN low | 6 ns or more: ENL falls at once and the full clear delay follows at every corner; a shorter pulse reaches the logic only as a pulse on ENL of its own length |
| loss of VDD with EN high | a fall in about 1 us to 0.4 V or below (0.3 V at ff_hot), held 2 us or more: the clear runs again in full; a dip that stays above 0.5 V leaves the logic running, and one `dfrbpq_1` kept its state at 0.3 V at every corner; on slower falls the detector trips lower (0.21 to 0.39 V on a 1 ms fall), and at ff_hot on falls of 100 us or slower the slow node empties only through its own leakage (hand runs on the schematic, `notes/pwr-review-repairs.md`) |

| figure (run K, extracted, the logic as transistors) | tt | ff_hot | limit |
|---|---|---|---|
| power-down current, the macro, the logic and the standard-cell load (pd) | 0.003 uA | 0.137 uA | <= 0.5 uA at ff_hot |
| the macro alone (pd) | 0.002 uA | 0.100 uA | <= 0.25 uA at ff_hot (project) |
| the logic on VDDL (pd) | 5e-9 uA | 2.1e-5 uA | <= 0.2 uA at ff_hot (project) |

On VDD ramps of 10 us and 1 us with EN high (`powerup`, `powerup_fast`, run K, extracted, the logic as
transistors), CLK and CLKOK stay below 2% of VDD from the start of the ramp (1.92% at most), the clear ends
11.7 to 19.6 us after VDDL reaches 90% of VDD and 13.1 to 21.0 us after EN rises again, and after a 10 us loss of
VDD ENL stays low 13.0 us or more. ngspice stopped three of the eight runs where a trigger switched (`powerup`
at ss_cold, `powerup_fast` at ss_cold and ss_hot), so those rows stay open in `signoff/pending`; hand runs of
`marxo_pwr` release the clear 12.8 us (ss_cold) and 20.6 us (ss_hot) after EN.

The header's drop in running is about 1.5 mV on average with the logic's 10 uA (67 to 154 ohm over the corners),
and one 0.7 pC edge of the logic takes VDDL to 1.243 V at ff_hot and 1.004 V at ss_cold with the decoupling's
channel resistance, about 76 mV below the 1.08 V at which the slow Liberty times the logic (hand runs on the
schematic, not in CI; the second from the review in `doc/design_review.rst`).

## Sustaining-amplifier model

`model/marxo_amp.va` describes the macro as the crystal sees it: T1, the tail, the gate bias and the power-down
between XG, XS, EN, VDD and VSS. `make build` compiles it with OpenVAF into `build/marxo_amp.osdi`, which the
model decks load with `pre_osdi`. It stands in for the transistors in runs too long for them, such as the
crystal's growth from a small current and the start-up from EN to clock-ok.

The model is written as its equations, every voltage referred to VSS:

- T1 is an EKV transconductor, i_D = I_S (F(x_f) - F(x_r)) (1 + lambda v_DS) with F(x) = ln^2(1 + e^(x/2)),
  x_f = (v_G - V_0 - n v_S)/(n U_T) and x_r the same at the drain. Referred to the bulk, it carries
  g_mb = (n - 1) g_m.
- C_gs from XG to XS, C_sb from XS to VSS, and C_gd from XG to VDD in series with R_gd, which holds the loss of
  the buffer's input at 13.56 MHz.
- The tail sinks (I_T + g_T (v_XS - V_S0)) tanh(v_XS |v_XS| / V_sat^2) from XS.
- The divider gives k VDD behind R_g, which includes the divider's own resistance.
- EN passes a tanh threshold into four first-order states that rise with their own time constants: the tail
  (tau_tail), the divider (tau_bias), the clamp's gate (tau_clamp) and the re-enable pump's window, which closes
  t_pump after EN rises. In power-down every state falls with tau_tail. No event, timer or transition is used,
  because OpenVAF compiles them wrongly.
- The clamp is an EKV NMOS from XG to VSS with T1's n, I_C (F(x_c) - F(x_c - v_XG/U_T)) with
  x_c = (v_gate - V_TC)/(n U_T), its gate falling from VDD as e^(-t/tau_clamp) after EN rises, less its leak
  with the gate at VSS, which k and R_g already hold.
- While the window is open the pump, an NMOS follower with XG for its source, sources
  I_pump F((V_P - v_XG)/U_T)/F(V_P/U_T) into XG: I_pump at VSS, falling as the square of V_P - v_XG in strong
  inversion and by e for each U_T in weak.

### Fit

The `model` bench fits every parameter at each corner from runs of the extracted macro at that corner, reached
only through its pins, with no figure typed in and nothing kept between runs:

- the operating point and the `.ac` of `rn`, which give the transistors' R_n;
- XG's and XS's admittance matrix at 13.56 MHz, without the loads, for C_gs, C_gd, R_gd and C_sb;
- DC sweeps with XG and XS held at their operating point: the gate swept at XS and at XS + 30 mV gives n from
  the gate's shift at equal current, then I_S and V_0 within a factor of four of T1's current; the tail alone
  (T1 off) gives I_T, g_T and V_sat; VDD + 20 mV gives lambda; XG's current gives k and R_g; EN swept gives the
  threshold; XG swept in power-down gives the clamp's resistance at full gate, a check on the clamp's fit;
- an EN step after 2.9 us of power-down with the pins held: the tail's settling gives tau_tail, XG held at VSS
  and at 0.1 V gives I_pump, V_P and t_pump, and the clamp's release at 0.1 V gives tau_clamp, V_TC and I_C, the
  least squares of the log of its current from 0.8 down to 0.002 of it;
- the crystal's kick run: EN rising from power-down with 1 nA in the crystal and the loads free, as the start-up
  begins. The divider's tau_bias is searched on the model until its XG reaches 63% of its way to its running
  bias when the transistors' does; where the model's other parts already raise XG as slowly, tau_bias stays at
  the search's shortest, 1 ns.

The fitting and measuring code is `model/fit.py` and `model/bench.py`, with tests in `tests/test_model_fit.py`
and `tests/test_model_bench.py`. `tests/test_model_va.py` holds the compiled model to its own equations, the
operating point and R_n of a case worked by hand.

Parameters fitted at each corner (run below):

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| I_S, specific current (uA) | 163.7 | 172.5 | 374.2 | 203.0 |
| V_0, threshold (V) | 0.297 | 0.398 | 0.336 | 0.210 |
| n, slope factor | 1.096 | 1.099 | 1.102 | 1.092 |
| lambda (1/V) | 3.95 | 3.00 | 3.57 | 4.36 |
| C_gs, C_gd, C_sb (fF) | 215, 419, 290 | 218, 409, 311 | 209, 414, 278 | 217, 414, 273 |
| R_gd (kohm) | 1.85 | 3.15 | 2.88 | 1.56 |
| I_T (uA), g_T (uS), V_sat (V) | 121.8, 40.0, 0.082 | 106.3, 55.7, 0.064 | 117.2, 37.8, 0.097 | 132.4, 30.3, 0.101 |
| k, R_g (kohm) | 0.599, 431 | 0.559, 637 | 0.592, 495 | 0.626, 283 |
| EN threshold (V), clamp at full gate, power-down sweep (ohm) | 0.629, 32.4 | 0.567, 38.5 | 0.569, 45.5 | 0.700, 32.7 |

The enable's parameters took their present form after run I, with the clamp and the pump as EKV devices and
tau_bias fitted to the kick run (`notes/model-enable-kick.md`). The drawn macro did not hold marxo_pwr then, so
these come from the model bench on the schematic of commit 0648728 (run S: `signoff sim signoff/marxo.toml model
--corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic -j 2`):

| parameter (run S, schematic) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tau_tail, tau_clamp, tau_bias (ns) | 43.9, 567, 1 | 55.4, 162, 1 | 53.3, 190, 1 | 34.6, 365, 130 |
| I_C (uA), V_TC (V) of the clamp | 131, 0.819 | 24.8, 0.185 | 58.7, 0.303 | 140, 0.823 |
| clamp at full gate on the model, against the power-down sweep (ohm) | 31.6, 32.4 | 41.2, 38.5 | 47.7, 45.5 | 31.8, 32.7 |
| RMS error of the clamp's release, log of its current (%) | 2.7 | 5.0 | 3.6 | 2.4 |
| I_pump (uA), V_P (mV), t_pump (us) | 291, 90.6, 0.65 | 154, 60.3, 0.84 | 214, 50.8, 1.17 | 511, 128, 0.46 |

R_g here is the resistance that XG sees at DC, so at ff_hot it also holds the clamp's leakage.

### Agreement

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| R_n of the transistors, extracted (ohm) | 193.0 | 212.8 | 169.1 | 180.9 | |
| R_n of the model (ohm) | 193.4 | 212.4 | 168.6 | 181.1 | |
| model against transistors (model_rn, %) | 0.17 | 0.16 | 0.29 | 0.14 | <= 10 |
| envelope growth on the model (1/ms) | 11.433 | 12.810 | 9.647 | 10.551 | |
| (R_n - R1)/(2 L1) from the model's R_n (1/ms) | 11.476 | 12.859 | 9.681 | 10.589 | |
| growth against it (model_growth, %) | -0.37 | -0.38 | -0.36 | -0.36 | -10 to 10 |
| change of the growth from the first half of the window to the second (%) | -0.005 | -0.009 | -0.003 | -0.003 | |
| T1's g_m at the operating point, .ac of the transistors and model (mS) | 3.497, 3.534 | 3.958, 3.959 | 3.001, 2.994 | 3.240, 3.274 | |
| XG's rise from power-down to 63% of its way after EN, transistors and model (us; run S, schematic) | 3.54, 3.70 | 7.89, 8.01 | 3.79, 4.06 | 1.92, 1.92 | |
| largest difference of XG after EN rises, model against transistors (mV; run S, schematic) | 16 | 8.5 | 14 | 12 | |
| crystal's motional current 20 us after EN from 1 nA, transistors and model (nA; run S, schematic) | 17.5, 16.0 | 10.3, 8.7 | 16.8, 16.6 | 31.4, 29.7 | |
| model against transistors (model_kick, %; run S, schematic) | -8.7 | -16.2 | -1.5 | -5.4 | -25 to 25 |

The EN step rings the crystal up before it grows, and the start-up grows from that kick, so the bench reads
the crystal's motional current 20 us after EN (sqrt 2 times its RMS over 27 periods) on a kick run of the
transistors and one of the model, both from power-down with 1 nA in the crystal, trap at T/50 as the start-up.
Before the clamp and the pump took their EKV forms, the model's kick was 1.4 to 3.2 times the transistors' on the
extracted macro and the start-up reached CLKOK about 70 us early (`notes/model-enable-kick.md`).

The growth is read from the motional arm's stored energy (L1 i^2 + C1 v^2, with C1's voltage taken from its rest
level) over 10 to 60 us of a 60 us trap run at the start-up's step of T/50, started from 1 uA of motional current, under a
millivolt on XG, so the amplifier stays linear. The model starts there from its operating point, so nothing
settles in the window, as the two halves show. At T/50 the growth reads 0.36 to 0.38% below (R_n - R1)/(2 L1),
where a 0.1 ns step read 0.01 to 0.03% above it.

The model keeps n = 1 + g_mb/g_m, 1.10 at every corner, which sets G_s and so R_n. In weak inversion the
transistors' current rises more slowly with the gate than that n implies (the tt gate sweep of the same run
gives a slope factor of 1.27), so the fit places T1 nearer moderate inversion, its forward current 0.09 to
0.18 of I_S, to match g_m at the operating point. Its current stays within 5.8 to 9.0% of the transistors' for currents within a factor
of ten of the operating one, and departs further beyond that. The large-signal figures of the model, its running
amplitude in particular, are therefore checked against the transistors: the running motional current on the
model lies within 1.6% of the one `osc` finds on the extracted macro (start-up table below).

### Start-up from EN

The same bench starts the model from EN with 1 nA in the crystal's motional arm (trap at T/50 with trtol 7,
vntol 1 nV, abstol 1e-15). The buffer is represented by its toggle amplitude: a copy of XG, high-passed at 0.16 MHz, sets a
latch above that amplitude and clears it below its negative, so CLKRAW toggles once XG's swing exceeds it, and
EN low holds CLKRAW low. The amplitude is measured in the same run on the extracted macro's own buffer, with a
13.56 MHz sine at XG growing 10 mV/us through 35 ohm, as the peak swing in the period that ends at CLKRAW's second
rail-to-rail transition. The deck writes EN and CLKRAW as ngspice sees them, and `rtl/marxo_ctl.sv` then counts
CLKRAW from EN in Icarus on those events replayed (`benches/model/marxo_ctl_replay.sv`); CLKOK's rise there is
the figure. A divider of CLKRAW in the deck, at the same edge, only ends the run and places the window on XG, and
the bench fails when the two differ by more than 10 ns (4.4 to 5.0 ns in run S) or when one rises and the other
does not (`notes/model-startup-logic-replay.md`). The run ends at CLKOK or at 3.05 ms, just past clkok_time's
limit. A run that reaches 3.05 ms without CLKOK, with the logic's CLKOK low as well, prints 3.05 ms as
t_clkok_ms, a bound below EN to CLKOK that fails the row, with a line saying that CLKOK never rose within the
run, and no clkok_amplitude.

| figure (model, start-up deck) | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| toggle amplitude of the macro's buffer at XG, extracted (mV) | 27.4 | 34.8 | 27.3 | 33.3 | |
| tenth CLKRAW edge after EN (ms) | 0.619 | 0.658 | 0.749 | 0.602 | |
| EN to CLKOK (clkok_time, ms) | 1.224 | 1.262 | 1.353 | 1.207 | <= 3, stretch <= 1.5 |
| XG's amplitude at CLKOK (mV) | 353 | 329 | 325 | 375 | |
| motional current at CLKOK (uA) | 473 | 439 | 436 | 503 | |
| running motional current on the model (mA) | 0.679 | 0.614 | 0.636 | 0.710 | |
| running motional current on the transistors (osc, extracted, mA) | 0.671 | 0.616 | 0.636 | 0.699 | |
| XG's running amplitude on the model (mV) | 503 | 456 | 471 | 526 | |
| XG's amplitude at CLKOK over the running one (clkok_amplitude, %) | 70.1 | 72.0 | 69.0 | 71.3 | >= 50 |

The table is run I's, before the model's kick fit. In run S, on the schematic with the present model, the
buffer toggles at 13.6, 14.7, 12.5 and 20.3 mV (the schematic has none of the extraction's wire loads), CLKOK rises
1.227, 1.210, 1.326 and 1.259 ms after EN at tt, ss_cold, ss_hot and ff_hot, with XG at 66.7, 67.9, 63.6 and
68.8% of its running amplitude.

![start-up on the model](startup_model.png)

The bias rises within a few microseconds of EN, and that step itself rings the crystal up to about 30 nA, so the
growth starts from there. The crystal then grows as e^(t/tau) with tau = 2 L1/(R_n - R1), and reaches the
buffer's toggle amplitude 0.6 to 0.75 ms after EN. The count of 8192 edges takes 0.60 ms more, while the tail
current bends the growth towards the running amplitude. The slowest corner is ss_hot, where R_n is least.

The running amplitude on the model is found as `osc` finds it on the transistors: runs of 40 us from a seeded
motional current at 0.35 and 1.05 mA, then the zero of the envelope's growth on a straight line in 1/A, until
the envelope drifts by 0.1% per 100 us or less (0.03% or less here). It agrees with the transistors' running
current within 1.6% at every corner. XG's amplitude is half its peak-to-peak, over the last microsecond before
CLKOK and over the last 2 us of the running run. CLKRAW stays in the digital part of the deck, and a divider
marks its tenth rising edge: a bridge of CLKRAW back to the analog side put breakpoints on every edge, and the
integration lost a little of the crystal's energy at each, so the amplitude at CLKOK read about 11% low at tt
(`notes/model-startup-event-damping.md`). The deck keeps XSPICE's truncation tolerance at 7 so that it rejects
almost no step, because the logic in Icarus cannot step back (`notes/model-startup-time-reversal.md`).

The parameter tables above come from one run of `signoff sim signoff/marxo.toml model --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/model` on commit 730915c, with the enable's times and the
agreement table from run I, whose fit equals that run's but for the enable. The start-up table comes from run I,
and the plot from `make startup-png` on the tree of commit 29042a6, whose figures equal run I's. Transistors
extracted, model fitted in the same run.

## Layout

`marxo_ana` is drawn whole by `layout/marxo_ana.py` with the kit's PCells, 116.1 by 116.4 um (within its
120 by 120 um budget). T1's forty fingers sit in one row inside a substrate-tie ring of their own, the tail's
reference and six output units in one row about the reference with a dummy at each end, and the small devices in
an NMOS and a PMOS row around a band of Metal3 tracks. The capacitors are MIM and the resistors folded rhigh.

The logic's supply and clear (`marxo_pwr`) take a band 25.5 um tall below the analog blocks: the four MOS
decoupling capacitors and the clear's 4 pF capacitor Cs in one row with substrate ties between them, then an NMOS
and a PMOS row about tracks of their own, the header and the supply-loss detector's three PMOS ending the PMOS row
and the charging stack above it. The detector's PMOS sit in an n-well of their own tied to vh, 2.4 um from the VDD
well; its 0.15 pF MIM capacitor lies over the NMOS row, its four weak NMOS in series on one active. The 1 Mohm
rhigh pull-downs of CLK and CLKOK lie below the band, each folded in eight stripes of 41.47 um (340 um as LVS
counts the bends), both ends facing right; the model counts the bends shorter and simulates each about 1% below
340 um. The logic sits at the right edge. Its pins leave there, from the bottom: CLKOK, CLK and ENL at 11.8 to
13.0 um, VDDL (27.5 to 31.1 um), a second pin of the macro's VSS beside it (31.7 to 37.6 um) and CLKRAW at 41.5 um.
VDDL runs from the header's drains on a Metal2 and Metal3 plate 8.8 um tall, 3.6 um tall above the detector's PMOS,
to its pin, and on a Metal3 strap, 2.2 um wide past the rows and 3.65 um wide over the capacitors, to the four
decoupling capacitors. Their return current reaches the second VSS pin from the band's VSS rail (Metal1 under a
Metal2 strap 1.6 um wide) on a Metal4 strap 1.5 um wide up the right edge, so the logic's VSS joins beside its
VDDL. The slow node (Cs's gate, the stack's end, the discharge NMOS, the detector's NMOS that empties it, the
keeper and the Schmitt trigger's inputs) sits at the left end of the rows on the highest track; the clock pins'
tracks are the lowest and start right of its devices, and the pull-downs reach them from below on Metal4 near the
right edge.

Every row that holds the macro is signed off on its extracted netlist (capacitance only). In
`signoff run signoff/marxo_ana.toml` on the tree of commit 57d232d (SIGNOFF PASS) the kit's DRC deck is clean, LVS
matches (90 devices and 11 ports: VSS's two pins are one port), the project's own script measures 9.79 um at most
from any N+ area to a substrate tie (LU.b) and no error in the space beside wide metal, and both planted missing
ties are caught. R_n of the extracted macro is 193.0, 212.8, 169.1 and 180.8 ohm at tt, ss_cold, ss_hot and ff_hot
in that run, and 193.0 ohm at tt in `signoff sim signoff/marxo.toml rn --corner tt --samples 0` on the same tree
(merged extraction).

![marxo_ana as drawn](marxo_ana_layout.png)

## What changed for 1.2 V

MARXO starts from the Colpitts three-point oscillator published as "Crystal Controlled CMOS Oscillator for
13.56 MHz RFID Reader" (Motakabber and Ibrahimy), sections 3 and 4 and its Table 1, which runs on 2.2 V in a
0.18 um process. The crystal, the two load capacitors and the negative-resistance design with a safety factor of
four are kept. The bias and the sizes are not.

| | published design | MARXO |
|---|---|---|
| supply | 2.2 V | 1.2 V (1.08 to 1.32 V) |
| gate bias | VDD/2 from two PMOS of 0.6/4 um | 0.56 to 0.63 VDD from a PMOS divider behind an rhigh grid resistor of 280 to 640 kohm |
| T1 | 13/0.2 um, 5.6 mA/V at 150 uA | forty 10/0.2 um fingers, 3.5 mS at 122 uA (tt), weak inversion |
| tail | mirrored from 300 uA at 1:0.5 | six units mirrored from 25 uA at 1:5 through a reference of 1.2 units, long devices |
| mirror gate filter | 5 pF | 2.4 pF MIM |
| power | 1.25 mW | 0.20 mW (165 uA at tt, osc, extracted) |
| phase noise at 10 kHz | -139.5 dBc/Hz | -143.1 dBc/Hz at tt (Leeson estimate from .noise) |
| also on chip | an analog buffer | power-down with XG clamp and re-enable pump, squaring buffer, edge counter, clock-ok and clock gate |

At VDD/2 and 1.08 V the gate would sit at 0.54 V, and a T1 in strong inversion would need most of that as
gate-source voltage, leaving XS too close to ground for a tail in saturation. The gate therefore sits near
0.6 VDD, and T1 is made wide enough to run in weak inversion, where its gate-source voltage is low and its g_m
per unit of current is close to the ceiling (28.7 of 30.7 per volt at tt, `op`). Four times R1 then needs 2.44 mS
(`model/size_core.py`), which 122 uA gives with margin at every corner. The tail uses 2 um long devices with a
saturation voltage of 0.14 to 0.20 V, so that XS can swing low, and its current was set together with the
divider so that the running swing keeps T1's oxide and XG's top within their limits at 1.32 V. The 25 uA
reference at 1:5 keeps the host's bias branch small. Power-down, the squaring buffer and the logic have no
counterpart in the published design.

## Application notes

- The frequency is not trimmed. It follows the load by f_s C1/(2 (C_0 + C_L)^2), about -0.5 kHz per pF of C_L
  (a hand estimate from the plan's crystal, not a run).
- Stop using CLK and CLKRAW before taking EN low, because power-down may shorten the last high phase.
- EN may be high or low while VDD rises; with EN high the supply should rise within 10 us, or EN be held low until
  VDD is within its range (the clear's delay is an RC from VDD). Hold EN low for 6 ns or more to power down.
- The buffer's bias settles within 0.3 us of EN rising (row buf_start). From 1 nA of motional current CLKOK
  rises 1.29 to 1.42 ms after EN on the model with the logic (N = 8192, run K), with the tenth CLKRAW edge at
  T10. On the transistors the 20th CLKRAW edge came 516 us after EN at tt (a 700 us run of the start-up
  deck, schematic, `notes/startup-timestep.md`).
