# The logic's co-simulation took two thirds of the model's start-up

The model bench's start-up ran marxo_ctl in Icarus beside ngspice through d_cosim. The first 0.3 ms of that deck at
tt took 7.0 s on one core; without d_cosim, the rest of its digital parts kept, 2.4 s; the analog part alone 1.9 s.
d_cosim steps Icarus forward at every accepted analog step, whether an input changed or not, and the start-up
takes about 880 thousand steps at T/50 to CLKOK at tt. The planted one-finger T1 runs it to 3 ms at four corners in
turn, the longest chain of the faults.

Cause: nothing of the logic reaches back into the analog part. CLK and CLKOK only load their bridges, so running
the two together buys nothing.

Fix: the start-up runs without the logic and writes EN and CLKRAW as ngspice sees them (`eprvcd`). Then
`benches/model/marxo_ctl_replay.sv` replays those events into marxo_ctl in Icarus, and CLKOK's rise there is
`t_clkok_ms`. In the deck a divider of CLKRAW stands in for the count, at the (EDGES + 2)th rising edge with EDGES
read from the RTL, only to end the run and place the one-microsecond window on XG; the bench fails when the
logic's CLKOK and the divider's differ by more than 10 ns, or when one rises and the other does not. At tt the
logic's CLKOK came 4.4 ns before the divider's (its digital models' and bridge's delays), at 1.293062 ms against
1.29306 ms with d_cosim, and the start-up took 16 s against 32 s in the same bench. The deck keeps trtol at 7, so
its steps are those of the co-simulated run.

The bench once skipped the start-up of a model too slow to toggle the buffer within the run, on an estimate from
its small-signal growth, and printed the run's end as a bound without the run. With the replay a start-up to its
end at 3.05 ms takes 14 to 19 s, so the bench now always runs it, and a bound comes only from a run that reached
its end without CLKOK. On copies with the planted faults (run F in the README, schematic, one core) the one-unit
tail's start-up ran to 3.05 ms at all four corners and the one-finger T1's at ss_cold and ss_hot, each with the
replayed logic's CLKOK low as well; the model bench took 52 to 58 s a corner.
