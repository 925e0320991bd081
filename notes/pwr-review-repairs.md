# marxo_pwr: supply loss, short EN pulses, CLK at power-up, slow ramps

Four faults of `cells/marxo_pwr.sp`, their causes and fixes. Every figure is from hand runs of ngspice 45 on the
schematic of marxo_pwr with marxo_ana's enable inverter, at tt, ss_cold, ss_hot and ff_hot of
`signoff/marxo.limits.toml`, with `.options method=gear reltol=1e-4`. The hand decks are kept outside the project:
`brownoutn_<corner>_<off>`, `glitch_<corner>` and `rampn_<corner>_<ramp>` on the cell before the fixes,
`bo_<corner>_<off>_<level>`, `dip_<corner>_<level>`, `fall_<corner>_<fall>`, `steps_<corner>`, `glitch_<corner>`,
`reen_<corner>`, `ramp_<corner>_<ramp>`, `powerup_<corner>_<ramp>`, `pdop_ff_hot`, `pdlogic_ff_hot` and
`ret_<corner>` on both, marked `_orig` where they ran the cell before the fixes. Unless a deck names another
load, the logic is 1 pF on VDDL and 60 fF on ENL, and EN is driven through 1 kohm.

## P1: a short loss of VDD with EN high gave no clear

VDD fell to 0 V in 1 us, stayed off 10 us and came back in 1 us. `slow` was still at 0.51 to 0.56 V when VDD
came back (`brownoutn_<corner>_10`), above the Schmitt trigger's falling threshold (0.363, 0.439, 0.399 and
0.506 V at ss_cold, tt, ss_hot and ff_hot, `schmitt_<corner>`). `clr` never rose and ENL stayed high, although
VDDL had fallen to microvolts.

Cause: nothing empties `slow` while EN is high. The drain-to-well junction of the stack's last PMOS and the
reversed stack only bring it down to a diode drop above the falling VDD.

Fix: a supply-loss detector beside XMdis, powered from charge held on 0.15 pF. A PMOS diode with its well on
the held node `vh` charges it to VDD's peak, and no junction returns it to a falling VDD. The PMOS Mbp (source
vh, gate VDD) raises `bo` once VDD falls about a threshold below vh, a latch on vh cuts bo's pull-down, and Mbo
empties `slow`. The latch draws nothing once set, and resets through Mr when VDD is back with `clr` high, so
the full delay starts from VDD's return.

After the fix, VDD falling in 1 us and coming back in 1 us (`bo_<corner>_<off>_<level>`):

| VDD while off | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 V for 10 us: `slow` when VDD comes back, ENL's release after VDD is back | 0 V, 17.2 us | 0 V, 16.8 us | 0 V, 27.3 us | 0 V, 24.0 us |
| 0 V for 2 us | 0 V, 17.2 us | 0 V, 16.8 us | 0 V, 27.3 us | 0 V, 24.0 us |
| 0.3 V for 100 us | 0.014 V, 17.0 us | 0 V, 16.7 us | 0 V, 27.2 us | 0.058 V, 23.5 us |
| 0.3 V for 20 us | 0 V, 17.1 us | 0 V, 16.7 us | 0 V, 27.1 us | 0.025 V, 23.8 us |
| 0 V for 1 ms | 0 V, 17.1 us | 0 V, 16.8 us | 0 V, 27.2 us | 0 V, 24.0 us |

In each case `clr` rises to VDD and ENL is low when VDD comes back, and ENL rises after the full delay.

VDD falling to 0.3 V for 100 us: the latch sets during the fall, `slow` is emptied, VDDL follows VDD to 0.3 V
through the header, and the logic is cleared when VDD returns. Whether the flip-flops would have lost their
state: `ret_<corner>` holds a `sg13g2_dfrbpq_1` at 1 with D at 0 (and another at 0 with D at 1), CLK low, its
inputs buffered from the same supply, through a dip of 100 us. Nominal devices keep both states at 0.3 V at
every corner; the 1 is lost at 0.10 V (tt, ss_hot) and 0.15 V (ff_hot), and kept at 0.05 V at ss_cold.
Mismatch was not simulated. The assumption is that the logic may lose its state below 0.3 V, twice the worst
nominal level, so a clear at 0.3 V is a safe choice rather than a needed one.

Where the detector sets: VDD to a level for 10 us after a 1 us fall (`dip_<corner>_<level>`) gives the clear at
0.4 V and below at tt, ss_cold and ss_hot, and at 0.3 V and below at ff_hot; from 0.5 V (0.4 V at ff_hot) it gives
none, and `slow` stays at 0.62 to 0.86 V. On a steady fall to 0 V (`fall_<corner>_<fall>`), the VDD at which `bo`
passes 0.25 V:

| fall | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 us | 0.471 V | 0.415 V | 0.519 V | 0.339 V |
| 10 us | 0.370 V | 0.453 V | 0.414 V | 0.225 V |
| 100 us | 0.287 V | 0.443 V | 0.318 V | does not set; `slow` at 0.30 V 19 us after VDD reaches 0 V |
| 1 ms | 0.206 V | 0.389 V | 0.226 V | does not set; `slow` leaks below 0.2 V at VDD = 0.175 V |

The level falls with the slew because the latch sets only once the weak pull-down's current drops below
0.15 pF times VDD's slew. At ff_hot on slow falls `slow` empties through its capacitor's own gate leakage
instead. Both stay above the levels where the flip-flops lose their state in the nominal runs above, but at
ff_hot with falls of 100 us or slower the margin is small or rests on leakage.

No false clear: VDD from 1.32 V down to 1.03 V in steps of 50 mV with 1 ns edges, 10 us apart, then between
1.03 and 1.08 V (`steps_<corner>`): `bo` stays below 1.4 mV, `clr` below 2 mV and ENL at 1.03 V or above at
every corner.

Power-down current at ff_hot, EN low: enable inverter and cell, operating point (`pdop_ff_hot`), 33.8 nA against
36.4 nA before; with the routed logic as transistors, transient (`pdlogic_ff_hot`), 38.6 nA against 41.2 nA.
The detector adds no measurable current.

## P4: short EN-low pulses at ss_cold did not clear

EN low for 1 to 5 ns left `slow` at 0.46 to 0.96 V, `clr` quiet and ENL high (`glitch_ss_cold` before the fix).

Cause: ENL came only from `slow` through the Schmitt trigger, and XMdis needs several nanoseconds to empty 4 pF.

Fix: ENL = NOR(ENB, clr) in static CMOS. ENL is low whenever EN is low; `slow` only sets the release.

After the fix (`glitch_<corner>`, EN low through 1 kohm with 1 ns edges): ENL falls to 0 V for every width from
1 ns at every corner. The shortest EN-low pulse that takes `slow` below the falling threshold is 6 ns at ss_cold
(0.346 V against 0.363 V) and at ss_hot (0.322 V against 0.399 V), 3 ns at tt (0.416 V against 0.439 V) and 1 ns at
ff_hot (0.499 V against 0.506 V): 6 ns at every corner, and 8 ns empties it below 0.1 V everywhere. A shorter pulse
clears the logic through ENL alone and releases it at once.

## CLK and CLKOK rose with VDD at power-up

With VDD ramping from 0 and EN high, CLK followed VDD until VDD reached about 0.3 V: the host's clock load couples
it up and nothing conducts below the NMOS threshold (`powerup_<corner>_<ramp>_orig`, the routed logic as
transistors and the host's `bench_load` on CLK).

Fix: a 1 Mohm rhigh (0.5 x 340 um) from CLK and from CLKOK to VSS. Running cost: 1.2 uA while the pin is high,
about 0.6 uA on CLK at 50% duty and 1.2 uA on CLKOK; none in power-down.

| CLK peak, before and after | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 10 us ramp | 104.9, 3.6 mV | 170.7, 5.0 mV | 104.8, 4.0 mV | 14.9, 1.6 mV |
| 1 us ramp | 140.2, 17.4 mV | 196.6, 33.5 mV | 144.3, 15.9 mV | 58.5, 7.7 mV |

CLKOK peaks at 1.4 to 5.7 mV after the fix (2.7 to 10.6 mV before). The worst, 33.5 mV, is 3.1% of 1.08 V.
These decks tie EN to VDD and stop at 15 us, before ENL's release: with EN through 1 kohm or past the release
every method tried stopped with 'timestep too small' where the logic leaves its reset.

## P2: on slow supply ramps the clear ends at about half the supply

The delay is an RC from VDD, so on a ramp much slower than the delay `slow` follows VDD and ENL rises early.

| ENL's release, VDD at that moment | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 ms ramp, before (`rampn_<corner>_1000`) | 0.575 V | 0.650 V | | 0.594 V |
| 1 ms ramp, after (`ramp_<corner>_1000`) | 0.575 V | 0.650 V | 0.634 V | 0.594 V |
| 100 us ramp, after (`ramp_<corner>_100`) | 1.066 V | 1.03 V | 1.08 V | 1.32 V |

Open. The supply-loss detector compares VDD with its own held peak, so on a rising supply it never fires. A
level detector on the kit's thresholds spreads too far: a 0.15/0.13 um NMOS carries 50 nA at about 0.51 V
at ss_cold and 0.22 V at ff_hot, so a level set below 1.08 V at ss_cold releases at about half that at ff_hot, no
later than the RC does now (0.594 V). Holding ENL to a level that lies close below 1.08 V at every corner needs
a reference independent of the thresholds.

## Unchanged behaviour

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ENL's release after EN rises from 50 us of power-down (`reen_<corner>`), before and after | 17.42, 17.43 us | 16.99, 16.98 us | 27.47, 27.51 us | 23.93, 24.30 us |
| 10 us ramp, ENL's release after VDDL at 90% (`ramp_<corner>_10`), before and after | 15.95, 15.95 us | 15.96, 15.97 us | 26.25, 26.27 us | 22.06, 22.42 us |
| 1 us ramp, the same (`ramp_<corner>_1`) | 17.24, 17.25 us | 16.86, 16.87 us | 27.34, 27.36 us | 23.74, 24.09 us |

At ff_hot the release moves by 0.4 us: `slow` settles only 27 mV above the rising threshold there (the
capacitor's gate leakage of 114 nA against the stack), so any added leakage on `slow` stretches the last part of
the charge. In the settled running state at ff_hot the Schmitt trigger's input sits that close to its threshold
and the trigger draws about 10 uA (operating point, EN high); this was so before the fixes.

## Design failures met on the way

- The held node on a 6 x 6 um NMOS gate capacitor: the gate leaked 71 nA at ff_hot and doubled the power-down
  current. The capacitor is the kit's MIM.
- A simple inverter on vh with a 0.15/1 um NMOS pull-down: the kit's long NMOS has the lower threshold
  (1.8 uA at 0.4 V at tt, against 0.13 uA for 0.13 um), so during the fall vh drained through it at VDD's own
  slew and `bo` never rose; VDD to 0.3 V gave no clear at tt, ss_hot and ff_hot. The pull-down is four 0.13 um
  NMOS in series, and the latch cuts it once set.
- Mbo at 0.5 um leaked 10.6 nA into `slow` at ff_hot and moved ENL's release there from 23.9 to 27.3 us; at
  0.13 um it leaks about 1.6 nA.

## Not run

`signoff sim signoff/marxo.toml pd --corner ff_hot --samples 0 --schematic` stopped in ngspice before any
figure: `benches/pd.sp` instantiates marxo_ana with 7 nodes, and marxo_ana now has 11 ports ("Too few parameters
for subcircuit type marxo_ana"). The drawn macro does not hold the new devices; the layout follows.
