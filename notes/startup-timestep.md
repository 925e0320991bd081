# Long start-up run stops at the first clock edges

`make startup` runs the whole circuit from 1 nA of motional current for 2 ms (benches/startup.sp). At every corner
it stopped with "timestep too small" (tt with "dynamic gmin stepping failed" just before), between 503 and 614 us,
each time as CLKRAW made its first edges: the oscillation had grown through the buffer's toggle threshold and the
buffer had begun to switch rail to rail. runs/startup.txt records the four failures.

Variants tried at tt, each over 700 us of the same deck (trap, vntol=1n, abstol=1e-15, maximum step 0.737 ns
unless the row says otherwise):

| variant | result |
|---|---|
| as recorded | stops at 516.3 us |
| no 2 pF on the bench reference's diode node | stops at 518.1 us |
| CLKRAW loaded without the flip-flop | stops at 525.0 us |
| 25 uA ideal source in place of the bench reference | stops at 519.0 us |
| itl4=100 | the same trajectory, stops |
| maximum step 0.25 ns | stops at 543.85 us |
| gmin=1e-10 | stops at 629.3 us |
| trtol=1 | stops at 541.8 us |
| xmu=0.49 | runs through, but never reaches 20 CLKRAW edges: the damped trapezoid rule damps the crystal |
| 1 Gohm from C1's inner node to ground | runs through, never reaches 20 edges: the shunt adds about 344 ohm in series through C1 |
| maximum step 0.18 ns (T/400) | runs through: 20th CLKRAW edge at 516.1 us, XG at 0.124 V amplitude over 0.6 to 0.7 ms and still growing, 0.154 mA motional |

Cause: a convergence failure of the kit's MOS models under trap at the larger step, at the first rail-to-rail
edges, as in `osc` at ff_hot (notes/osc-ff-hot-timestep.md). The nodes named at the stop are the bench
reference's (ib_src, the diode node), but the run stops at about the same time without that reference, so they are
where Newton gave up and not the cause. Gear, which clears such stops elsewhere, would damp a 1 nA start away, and
the two other variants that ran through did so by damping the crystal, so they cannot stand in for the run.

Fix: the deck runs at T/400 (0.18 ns), the plan's step for `osc`, in place of the plan's T/100 for this run. The
run takes about four times as long: about 70 minutes for the first 700 us at tt on one core.

runs/startup.txt still holds the T/100 runs and their failures. It was written by an earlier version of
measure/startup_table.py, which kept the 20th-edge time of the aborted tt run (516.5 us) and named the gmin
warning before the abort as its reason; the present version blanks an aborted run's figures and names the
abort. The run logs are gone, so the table is not rewritten until the T/400 runs replace it. The 2 ms runs at T/400 take about four hours a
corner on one core (an estimate from the 700 us run and `osc`'s pace), and none is recorded yet.
