# Buffer toggle amplitude twice as large on the drawn macro

The model bench measures the smallest 13.56 MHz swing at XG that toggles CLKRAW on the extracted macro
(`benches/model/toggle_transistors.sp`) and read 27.1 to 34.2 mV over the corners. `bufsense` read 12.1 to
20.3 mV on the buffer's schematic, 13.6 mV at tt. The model's start-up uses the first figure, and the rows
`buf_toggle` and `buf_noise_margin` were judged on the second.

We tested the candidates one at a time at tt. Each case is a copy of the toggle deck with one buffer or one
macro, run through `signoff sim signoff/marxo.toml bufsense --corner tt --samples 0` (with `--schematic` for
the schematic of `marxo_ana`) and stopped at CLKRAW's third rail-to-rail transition. The copies are not kept.
The amplitude is read by `toggle_amplitude` of `measure/bufsense_post.py` at the second transition, as in both
benches:

| netlist | drive at XG through 35 ohm | toggle, tt |
|---|---|---|
| buffer schematic, as `bufsense` ran it | 2.5 mV/us around 0.7 VDD | 13.56 mV |
| `marxo_ana` schematic | 2.5 mV/us around 0.7 VDD | 13.55 mV |
| `marxo_ana` schematic | 5 mV/us around xg0 = 0.719 V, as the model bench | 13.59 mV |
| extracted macro, the model bench itself (`build/toggle_tt`) | 5 mV/us around xg0 | 27.13 mV |
| extracted macro | 2.5 mV/us around 0.7 VDD | 27.15 mV |
| buffer schematic and the extraction's 8.48 fF from IN to o1 | 2.5 mV/us around 0.7 VDD | 27.06 mV |
| buffer schematic and its other extracted loads on IN and o1, without that one | 2.5 mV/us around 0.7 VDD | 13.43 mV |

The drive's growth rate and XG's bias level change nothing, on either netlist. T1, the bias and the tail do
not load the buffer either, since the whole macro's schematic reads as the buffer alone. The extracted macro
with `bufsense`'s drive reads 34.22, 27.50 and 33.09 mV at ss_cold, ss_hot and ff_hot, the model bench's own
figures (34.2, 27.5 and 33.1 mV in the datasheet) to 0.1 mV. The stop rule is sound: on the extracted macro at
tt CLKRAW flips once at 23.2 mV, since the gain stage's rest level is nearer one trip point of the Schmitt
trigger, and from 27.2 mV on it toggles every half period. The envelope is read right too: at that second
transition (11.79 us) the source's amplitude is 26.98 mV, and `toggle_amplitude` reads 27.15 mV at XG.

## Cause

Magic's extraction puts 8.5 fF between the buffer's input IN and the gain stage's output o1. Among other places
the two run side by side for 32 um on neighbouring Metal3 tracks in the logic band (0.3 um wide and 0.3 um
apart). The capacitance sits across the inverter, whose gain of about 27 makes it roughly 240 fF at IN, twice
C_ac, so the gain from XG to o1 halves, and the swing that crosses the same hysteresis doubles. The schematic
benches had no wire loads at all.

## Fix

The drawn buffer does need the larger swing. `bufsense` now carries the buffer's wire loads from the
extraction (each coupling of 0.2 fF or more between buffer nets, the rest to ground) on both its buffers, so
`buf_toggle` and `buf_noise_margin` are judged on the loads of the layout. `signoff sim signoff/marxo.toml
bufsense --corner C --samples 0`, schematic with these wire loads:

| corner | toggle_mv | extracted macro, same drive | noise_uv | noise_margin |
|---|---|---|---|---|
| tt | 27.98 | 27.15 | 1092 | 135.4 |
| ss_cold | 35.90 | 34.22 | 978 | 151.3 |
| ss_hot | 28.53 | 27.50 | 1191 | 110.0 |
| ff_hot | 33.69 | 33.09 | 1139 | 126.0 |

Both rows still hold (5 mV and 7), and by more than before. The deck without the loads, run the same way at
tt, reads 13.56 mV, 1904 uV and 77.6: the same capacitance narrows the gain stage's bandwidth, so less of its
noise reaches the Schmitt trigger. The rest level (0.592 V) and trip points (0.785 and 0.444 V) are unchanged.

The lumped loads read 1.8 to 4.9% above the extracted macro. The schematic of `marxo_ana` with the same loads
reads 28.08 mV at tt, as `bufsense` does, so that remainder lies between the buffer's schematic and its
extracted devices and resistor, not in the bench; we have not pinned it down. The ramp still stops at 50 mV,
now 1.4 times the largest toggle amplitude.

Shielding IN from o1 in the layout (a quiet track between them) would bring the threshold back towards the
schematic's: with 2 fF left between them and the other loads kept, the buffer's schematic reads 17.1 mV at tt.
No row asks for it, and the model already starts on the extracted figure. The other buffer
benches (`bufloop`, `bufstart`, `bufduty`) still run the schematic without these loads, and the crossings were
not run again with them.
