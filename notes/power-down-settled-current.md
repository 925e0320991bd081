# Power-down current read before XS had drained

`pd` used to average the supply current from 39 to 40 us after EN fell. At ff_hot it read 0.177 uA
(`signoff sim signoff/marxo.toml pd --corner ff_hot`, schematic of the first cut), well inside the 0.5 uA
limit. XS (71 pF) was still draining through the tail then, and T1 was still cut off. An operating point of
the same circuit with EN low (a diagnostic deck, not kept) found the settled state at 0.499 uA:

| path at ff_hot | settled current |
|---|---|
| VDD through T1 into the tail, XS at 90 mV | 329 nA |
| the IBIAS switch, 5 um / 0.5 um with VDD across it | 91 nA |
| the buffer's two supply headers | 23 nA |
| enable inverters, clamp, divider, standard-cell load | 56 nA |

That left nothing of the 0.5 uA for the logic, which needs about 0.2 uA.

Cause: in power-down T1's gate is clamped to VSS, and XS settles where T1's subthreshold current equals
the leakage of the six tail units (55 nA each with the mirror gate grounded). Once XS has drained, after
about 190 us, T1 carries that leakage from VDD. The window at 40 us saw none of it.

## Fix in the circuit

- A switch (XMpd, 20 um / 0.13 um) between XS and the tail's drains opens the tail's path. In power-down
  the drains fall to a few millivolts and XS settles at 0.19 V, where T1 and the switch carry 17 nA at
  ff_hot. While running it drops 13 mV at ss_cold, so the tail keeps 0.26 V (operating point, EN high).
- The IBIAS switch is now two 10 um / 0.13 um NMOS in series. At 0.13 um the halo raises the threshold, so
  the shortest device leaks least: at ff_hot, with VDD across it, a single 5 um switch leaks 14 nA at
  0.13 um, 91 nA at 0.5 um and 56 nA at 2 um (diagnostic operating points). The stacked pair leaks 6 nA
  and drops 80 mV at ss_cold. A stack of two 5 um devices was tried first and dropped so much at ss_cold
  that the bench's reference ran out of headroom: IBIAS fell to 21.6 uA and the tail to 121 uA.

With both, the same operating point gives 99 nA at ff_hot including the standard-cell load. The buffer's
headers (23 nA) were left as they are. The re-enable pump added later (notes/re-enable-during-ring-down.md)
brings the settled figure to the 0.113 uA below.

## Fix in the bench

`pd` now runs the deck twice. The first run is the ring-down from 1 mA of motional current at a 0.18 ns
step, for `xg_min_v`. The second run is the same circuit with the motional arm at rest, 4 ms long at a
50 ns step, and the current is averaged over 3.0 to 3.5 ms and 3.5 to 4.0 ms. At ff_hot XS drains from
0.63 V to 0.19 V in about 1.6 ms and the current is flat from 2 ms on. The bench prints both windows, the
later one as `ipd_ua`, the macro alone as `ipd_ana_ua` (the standard-cell load has a sense source of its
own), and their difference as the drift.

Under trap the second run was stopped unfinished after 6 minutes at ff_hot. The clamp's edge leaves the
motional arm ringing, which trap does not damp, so its step stays small for the whole run. Backward Euler
(gear of first order) damps that ringing, and the run takes 1.5 minutes. The leakage moves over hundreds of microseconds, so the coarse step costs nothing there.

## Figures

`signoff sim signoff/marxo.toml pd --corner tt,ss_cold,ss_hot,ff_hot -j 1`, schematic:

| corner | ipd_ua (total) | ipd_ana_ua (macro) | drift | xg_min_v |
|---|---|---|---|---|
| tt | 0.00251 | 0.00184 | +0.0005 % | -0.030 V |
| ss_cold | 0.00014 | 0.00011 | -0.08 % | -0.035 V |
| ss_hot | 0.00226 | 0.00174 | +0.05 % | -0.042 V |
| ff_hot | 0.113 | 0.073 | 0.000 % | -0.031 V |

Only ff_hot is judged (rows `ipd`, `ipd_analog`, `ipd_settled`). At the other corners the leakage is far
too small to drain XS within 4 ms, so their figures are not the settled ones, although their windows agree.
The standard-cell load accounts for 40 nA of the 0.113 uA at ff_hot. A run takes about 4.5 minutes at
ff_hot on one core, most of it the ring-down.
