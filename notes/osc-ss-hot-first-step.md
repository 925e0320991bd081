# osc stopped at its first step at ss_hot once the macro held marxo_pwr

In the `.ci/run` of commit 86a510f (run J) `osc` gave no figure at ss_hot: its first search run stopped at
1e-13 s, the first step from the operating point, with 'timestep too small; trouble with node "ib_src"' (the
bench reference's output). tt, ss_cold and ff_hot ran as before. The macro's extraction then held the repaired
`marxo_pwr` for the first time in `osc`.

A copy of that run's deck cut to its first 0.2 us stopped the same way in two seconds. With a 1 Gohm resistor
from `ib_src` to ground, with `gmin` at 1e-11 in place of 1e-12, or with `rshunt=1e12` (1 Tohm from every node to
ground) it ran through, XG at 1.0185 V after 0.2 us in all three. Cause: not found; the operating point printed
before the stop is the running bias, and the reference's node is where the iteration gave up, as in
`notes/powerup-options-after-reset.md`.

Fix: `osc` runs with `rshunt=1e12`, which adds about 1 pA for each node near a volt, about 1 nA in all against
the 165 uA it measures. The whole bench then ran through at ss_hot on the same extraction (`signoff sim
signoff/marxo.toml powerup powerup_fast osc --corner tt,ss_cold,ss_hot,ff_hot`), freq 13.55629 MHz, duty 49.94%, good cycles 100%, drift
0.54%/100 us, oxide 1.148 V, CLK rows 0, 0 and 49.86%.
