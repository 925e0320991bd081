# CLK and CLKOK rise with VDD before the hold devices conduct

`powerup` ramps VDD from 0 with EN high and the logic as transistors. CLK follows VDD at about 0.43 of its
level until VDD reaches about 0.25 to 0.34 V, and only then falls back to VSS. At tt
(`signoff sim signoff/marxo.toml powerup --corner tt --schematic`, a first run that stopped at 92 us of each
ramp) CLK peaked at 0.107 V with VDD at 0.246 V on the 10 us ramp, and at 0.145 V with VDD at 0.338 V on the
1 us ramp: 8.9% and 12.1% of the 1.2 V supply, against the row's 10%. CLKOK peaked at 0.018 and 0.033 V.

Cause: below the NMOS threshold nothing in CMOS holds a node low. The hold devices in `marxo_pwr` (XMclk, XMok)
take their gate from the clear's Schmitt trigger, which follows VDD only once VDD passes the PMOS threshold,
and the logic's own output stage sits on VDDL, which the header has not yet raised. CLK is then a floating
node, and the host's clock load (the fixture's flip-flop clock pin and inv_4, whose PMOS gates face VDD)
couples it up with VDD. The faster ramp leaves less time for the leakage to pull it back, so it reaches the
higher level.

Fix: open. The level can only be held by a passive path that conducts at zero supply. A kit resistor from CLK
and from CLKOK to VSS needs only to carry the coupled current, about 0.43 x 10 fF x 1.2 V/us, 5 nA on the
1 us ramp: 1 Mohm holds CLK near 5 mV and costs 1.2 uA while CLK is high, none in power-down. The hold is
part of `marxo_pwr`, whose sizes are under review, so the resistor is left to that block and the rows
`powerup_clk` and `powerup_clkok` stand in `signoff/pending` until it is in.

Since commit 240b39f `marxo_pwr` holds CLK and CLKOK through 1 Mohm rhigh resistors (XRclk, XRok). The
`powerup` and `powerup_fast` benches have no figure on them yet: both stop at the clear's first release
(notes/powerup-options-after-reset.md), so the rows stay in `signoff/pending`.
