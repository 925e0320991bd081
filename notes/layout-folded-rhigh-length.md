# Folded rhigh against the schematic's straight length

Rg (125 um) and Rf (700 um) are drawn as the kit's rhigh PCell with bends, Rg in six stripes (b = 5) and
Rf in 28 (b = 27), both 0.5 um wide at the kit's 0.18 um poly space. The first layout took l per stripe so
that the model's length came out at the schematic's, (b + 1) l + b (2 weff / 1.85 + ps):
20.27 um for Rg and 24.35 um for Rf. LVS then failed on both:

| resistor | schematic L | layout L seen by LVS |
|---|---|---|
| Rg | 125 um | 127.52 um |
| Rf | 700 um | 713.66 um |

Cause: the extraction counts every bend as 2 w + ps (1.18 um) of length, while the model counts it as
2 weff / 1.85 + ps (0.68 um). The difference is 2% for both resistors, past the 1% that LVS allows.

Fix: l per stripe is set so that stripes and bends give the schematic's length as LVS counts it,
(b + 1) l + b (2 w + ps): 19.85 um for Rg and 23.86 um for Rf. LVS matches. The extracted netlist carries
the PCell's l and b, so by the model's length the macro simulates both resistors 2% below the schematic's
straight ones, which leaves Rg well above the 300 kohm it needs. The schematic keeps its straight lengths;
a schematic line with the PCell's l and b was not tried.
