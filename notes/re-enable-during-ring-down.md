# XG below VSS when EN rises during the ring-down

A reader may poll again at any moment, so EN can rise while the crystal still rings from the last burst.
`reen` runs the whole circuit from 1 mA of motional current, drops EN at 0.5 us and raises it 8 us later,
at four phases a quarter of the crystal's period apart. On the first cut
(`signoff sim signoff/marxo.toml reen --corner tt,ff_hot -j 1` on a copy of the first cut's cells,
schematic):

| corner | lowest XG, worst phase | T1's largest drain-gate voltage |
|---|---|---|
| tt | -0.577 V | 1.78 V |
| ff_hot | -0.508 V | 1.83 V |

The worst was the third phase, half a period after the mildest (-0.357 V at tt). T1's gate-source
voltage reached 1.42 V at tt.

Cause: the clamp holds XG at VSS while the crystal still carries nearly its full current. When it lets
go, XG swings about 0.7 V either side of a bias that Rg rebuilds in about 6 us, so for the first cycles
half of each swing lies below VSS. The clamp's drain junction and channel catch it near -0.55 V.

## Attempts

Each line is one `signoff sim signoff/marxo.toml reen` run at one phase, on the schematic, in the order
they were tried. The first four ran an earlier form of the deck, with EN falling at 1 us and rising at 9 us.

| circuit | lowest XG after EN rises |
|---|---|
| clamp released over 1 us through an RC on its gate | -0.164 V tt, -0.152 V ss_cold, -0.171 V ff_hot |
| the same over 3 us | -0.158 V tt |
| pump (below) from VDD, clamp released over 1 us, pump window closing after 1.3 us | -0.120 V tt, -0.126 V ff_hot |
| pump from VDD, clamp released over 0.2 us, window about 3 us | -0.075 V tt, -0.040 V ff_hot |
| pump from node1, clamp released over 0.2 us | -0.176 V tt |

A slow release alone cannot do it. As the clamp weakens, the swing at XG grows, and the clamp pumps XG's
bias up only as far as its own conduction allows. By the time the swing is full, the clamp conducts only
where XG is about 0.15 V below VSS, however slowly its gate falls. At ff_hot that leaves 1.49 V between
T1's drain and gate.

The pump is an NMOS from a supply to XG whose gate sits one replica threshold above VSS for a short window
after EN rises. It sources current only while XG is at or below VSS, so XG's bias is pumped up within two
or three cycles and never beyond the level it would reach anyway. Fed from node1, as the divider's wide
PMOS, it failed: the divider's top switch limits node1's current, node1 sagged below XG, and the NMOS then
conducted backwards and pulled XG down. Fed from VDD it works, but its window must stay open until the
clamp has let go: a window that closed after 1.3 us, with the clamp still half on, left -0.12 V.

Fed from VDD through a 20 um / 0.13 um PMOS, the pump added 50 nA to the power-down current at ff_hot
(diagnostic operating point). At 0.3 um the same PMOS leaks 8 nA.

## Fix

The clamp's gate is set at once when EN falls (a PMOS) and released through 0.5 Mohm and 0.38 pF when EN
rises, over about 0.2 us. The pump (40 um / 0.13 um, 20 times its diode-connected replica, fed 5 to 10 uA
through 0.1 Mohm) runs from VDD through a 20 um / 0.3 um PMOS that is off in power-down. Its window is a
0.6 pF capacitor charged by a weak PMOS after EN rises and emptied at once when EN falls, so a short low
pulse on EN rearms it. The window stays open for 1.3 us after EN rises at ff_hot, 1.5 us at tt,
1.8 us at ss_cold and 2.8 us at ss_hot, while the clamp's gate is below 50 mV after 0.5 to 1.2 us (one
phase of `reen` with its nodes written out, a diagnostic copy of the deck). Each run of `reen` ends 3.5 us
after EN rises in its last phase.

`reen` checks that each run ends with the pump's gate and the clamp's gate both below 50 mV, and prints
nothing otherwise.

## Figures

`signoff sim signoff/marxo.toml reen --corner tt,ss_cold,ss_hot,ff_hot -j 1`, schematic, worst of the
four phases:

| corner | xg_min_v | vdg_max_v | vgs_max_v |
|---|---|---|---|
| tt | -0.079 V | 1.28 V | 0.97 V |
| ss_cold | -0.098 V | 1.18 V | 0.87 V |
| ss_hot | -0.098 V | 1.18 V | 0.88 V |
| ff_hot | -0.050 V | 1.37 V | 1.07 V |

The phases differ by up to 15 mV at a corner. T1's largest gate-source voltage comes in power-down, with XS
still high and XG clamped.

The lowest XG now comes in the first three cycles after EN rises. XG's top after EN rises is 1.60 V at
tt and 1.74 V at ff_hot, below the 1.91 V and 2.01 V it reaches in the bench's first 0.5 us, running
from 1 mA. Each corner takes 7 to 8 minutes on one core, most of it the four runs after EN rises.

## Drawn

Three sizes changed when the circuit was drawn in the logic band of `layout/marxo_ana.py`. The window's
charger is 0.3 um / 20 um, not 0.15 um / 20 um, because the row drew the narrower device with a gate cut off
from its bar and Metal1 under the minimum area (DRC and LVS of `signoff run signoff/marxo_ana.toml`). It
charges the window about twice as fast, so the window is about half as long as the figures above. The release
capacitor is 8 um by 32 um, the same area as 16 um by 16 um, to fit the macro's left column, and the pump's
supply switch has four fingers of 5 um in place of two of 10 um. The `reen` figures of the drawn macro are in
the README, from the CI run that names them.
