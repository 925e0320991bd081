# marxo_ctl in osc: Icarus runs once a session

`osc` runs three transients in one ngspice session, two search runs and the measured one, and `marxo_ctl` was
to run through d_cosim in all three. A short deck at tt showed that it can't: the macro seeded at 0.6 mA, the
logic (EDGES = 16) through d_cosim, three runs of 2.5 us with `reset` between. The first run raised CLKOK at
1.334 us and passed CLKRAW on CLK from the next edge (1.408 us). The second and third printed "This VVP
simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 2/0",
then ran on to the end with CLK and CLKOK low. ngspice reported no error.

## Cause

d_cosim loads Icarus's simulation library once a process, and a vvp simulation can't be started again once it
has run. `reset` reloads the circuit but not the library, so only the first transient of a session has the
logic.

## Fix

- The logic sits in `.if (with_logic == 1)` in `benches/osc.sp`. The measured run sets `alterparam
  with_logic = 1` before its `reset`, which reads the netlist again with the block in. The search runs have no
  A device and print exactly what they printed before (the same seeds, envelopes and growths at tt and
  ss_hot), and the measured run is the session's first and only Icarus run. The same short deck with this
  arrangement (no logic in its first run) raised CLKOK in its second run as above, and its third run again
  found the simulation already run.
- `measure/osc_post.py` fails when CLKOK does not rise inside the measured window, so a logic that did not
  start can't pass.
- With the product's count CLKOK rises hundreds of microseconds after the 26 us run, and with 16 it rose at
  1.3 us, before the window. `make build` compiles the logic with EDGES = 256 through a parameter of
  `benches/model/marxo_ctl_cosim.sv` (the model bench still compiles the product's count), and CLKOK rises at
  19.04 us at tt and ss_hot, with about 120 gated CLKRAW edges before it in the window and 95 after.

## Trtol and the time grid

XSPICE lowers trtol from 7 to 1 in a netlist with A devices. `set xtrtol = 7` before the measured run keeps 7,
the search runs' value, whose growths the measured run is compared with. That was not the cause of a change
seen in the first run with the logic: the measured growth at tt fell from 58.9 to 42.2 per second with trtol 1
and to 42.2 with 7. The operating point is the same to every printed digit, and the run takes 145,702 points
against 145,123: every event of the logic is a breakpoint of the analog step. The circuit is unchanged (the
bridges' inputs draw no current and their outputs drive only CLK and CLKOK), so the difference is the
integration's own, about 17 per second against a span of 2,900 per second between the search bounds.

| corner | `osc_drift` without and with the logic | `osc_current` without and with the logic |
|---|---|---|
| tt | 0.541, 0.387 %/100 us | -2.32, -1.70 % |
| ss_hot | 0.566, 0.430 %/100 us | -2.41, -1.86 % |

Frequency, duty, current, good cycles and the extremes agree to four or more digits (`signoff sim
signoff/marxo.toml osc --corner tt` and `ss_hot`, extracted, on the deck before and after). Both rows keep wide
margins. Keeping them exactly would need the logic in a fourth run after the measured one, about half as much
simulated time again, with the CLK figures then taken from another run than the window they describe.

## The reference's output node

The first CI run with the logic stopped the measured run of the planted dead amplifier
(`tests/faults/t1_drain_on_xs.patch`) at 0.1 ps with "timestep too small, trouble with node ib_src", so the
fault that `runs_tt` had caught was no longer caught. The same run without the logic, or with the seed's
source falling over 100 ps instead of 10 ps, ran. With a 100 ps fall the design's own search run at 1.05 mA
stopped the same way at 2 ps, and its measured run at 22.7 us.

Cause: ib_src, the output of the bench's reference mirror, is a PMOS drain with nothing else on it but the
0 V sense source into IBIAS, so a fast step anywhere leaves the Newton iteration there with almost no
capacitance to lean on, and the logic's breakpoints made that worse.

Fix: `osc` gives the host's bias line 100 fF (`Cib`). With it and the fixture's 10 ps fall, the dead amplifier
with the logic, the design's search run at 1.05 mA and a 26 us measured run with the logic all ran at tt.
