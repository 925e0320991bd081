# The logic supply's band: three DRC failures of the first cut

The first GDS with `marxo_pwr` drawn in `marxo_ana` failed the kit's deck in three places. LVS matched at once.

| rule | where | cause | fix |
|---|---|---|---|
| pSD.j, pSD 0.30 um from an NMOS gate | the ties under and over the MOS capacitors | the tie's active was 0.3 um from the capacitor's, and ptap1 draws its pSD 0.03 um beyond its active | tie active 0.45 um from a capacitor's active |
| M1.b, 0.18 um notch | the band's VDD rail over ntap1 | ntap1 insets its Metal1 by 0.085 to 0.235 um at each end, by its width, and ends 0.005 um from the first PMOS strip | a Metal1 box over the ntap's whole Metal1 |
| Cnt.b, contacts 0.18 um apart | two ptap1 that overlapped at a corner | each PCell places its own contacts, so overlapping pieces put contacts 0.1 um apart | the pieces abut, with a Metal1 box across the joint |

Also met, before any run: a PMOS under 0.3 um wide (the charging stack, 0.15 um) comes from the PCell as a
dogbone, 0.3 um contact pads about a channel centred in them, its gate ending 0.105 um beyond the pads. The
script's gate bar, placed 0.16 um beyond an active taken as w tall, would lie 0.01 um from the pads above and miss
the gate by 0.055 um below. The stack's gates are joined by one poly plate across its rows instead, contacted on
a bar above it.

## The band moved below the analog blocks: two more

The band right of the analog blocks made the macro 131.5 um wide, over the 120 x 120 um budget. Drawn again as a
band below them, the first GDS failed the kit's deck in two places; LVS matched at once.

| rule | where | cause | fix |
|---|---|---|---|
| NBL.b, nBuLay notch under 1.5 um | the band's PMOS well, at the header and above the ntap | the deck generates a buried layer from NWell (sized in by 1.5 um, out by 0.5 um) and adds the ntap's own nBuLay: the stack's well, a second NWell box narrower than the row's, and the header's PCell well, 0.07 um beyond the drawn one, left steps 1.25 um apart | one NWell rectangle over the rows and the stack, reaching past the header's PCell well |
| M1.b, Metal1 notch of 0.01 um | the stack's VDD end at the band's VDD rail | the rail's Metal1 started 0.01 um right of the stack's Metal1 line down to it | the rail's Metal1 starts under that line |

## The repaired cell drawn: one more

With ENL as a NOR, the supply-loss detector, the keeper on slow and the rhigh pull-downs of CLK and CLKOK added
(`signoff run signoff/marxo_ana.toml --only drc,lvs`), LVS matched at once and the kit's deck failed once.

| rule | where | cause | fix |
|---|---|---|---|
| M1.d, Metal1 area under 0.09 um2 | the three inner strips of the weak NMOS stack (Mbn4 to Mbn1, four 0.15 um fingers in series on one active) | a dogbone finger's contact carries 0.16 x 0.26 um of Metal1 (0.042 um2); the end strips get a via pad, the inner ones, which only join the fingers, got nothing | a Metal1 pad of 0.2 x 0.48 um on each inner strip |

Also met, before any run, in the script's own spacing check: the charging stack's enb line on Metal4 ran through
the Via4 stacks that bring VDD in along the rail (they now sit right of it), and the latch PMOS's Via3 pad lay
0.2 um from the VDDL plate (the plate over the detector's PMOS starts 0.45 um above their actives).
