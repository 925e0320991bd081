# The model bench failed a start-up whose CLKOK it had measured

With the planted one-finger T1 at ff_hot (schematic, on a copy of commit 0872c6f) the model bench stopped with
"startup_model: CLKOK at 2.707 ms lies outside the run's 2.707 ms", and printed no figure for any row.

Cause: the deck's run stops when CLKOK passes 0.9 VDD, and the bench checks that CLKOK's time, taken at 0.75 VDD,
lies within the run. meas prints its result to seven digits and keeps that rounded value: CLKOK at 2.706839 ms
against the run's end at 2.7068388361 ms, rounded up past it.

Fix: the check allows the run's end a share of 1e-6 more, meas's rounding;
`tests/cases/model_startup_clkok_rounded.txt` holds that log, and a CLKOK 11 ns past the end still fails. The rerun
(run F in the README) printed 2.7068 ms.
