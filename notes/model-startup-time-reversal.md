# Model start-up stopped by a time reversal in the logic's shim

With the start-up deck at T/50, the model bench at tt failed on a rerun in which only the enable run's step
cap had changed (5 ns to 20 ns, which moved the fitted tau_clamp from 260.9 to 258.2 ns): its log held
"Error: time reversal (0.001223239835->0.001223239634) in Icarus Shim VPI!" as CLKOK rose. The first hand run
of the deck at T/50 had printed the same message twice, unnoticed, and ran on to the end.

Cause: XSPICE lowers trtol from 7 to 1 in a netlist with A devices. At T/50 the truncation-error control then
sits at the step cap, and the run at tt rejected 125 thousand steps besides 900 thousand accepted ones. Icarus
cannot step back, so a step rejected after an event of the logic asks it for an earlier time than it has already
reached. At T/100 the cap lies well below what the error control asks for, and the run rejected 25 steps.

Fix: the deck sets `xtrtol` to 7, as `osc` does for its measured run. At tt the run then rejected 9 steps and took
38 s against 45 s, with CLKOK at 1.2236 ms and XG at 352.7 mV there (1.2232 ms and 352.6 mV at trtol 1). At T/33
with trtol 7 it rejected 178 steps and the shim reported time reversals again, so the step stays at T/50. The
model bench fails on any error line, so a reversal can never pass unseen. These runs were made by hand on copies
of the bench's deck at tt, and the bench then ran at the four corners with no reversal.
