# Reset test counted unknowns on known outputs

The first run of the logic testbench met every check but counted 844 unknown outputs with a count of 16 and
78,364 with 4096, although CLK and CLKOK read 0 or 1 at each of those samples.

Cause: Icarus 13 returns true for `$isunknown({CLK, CLKOK})`, a concatenation of two nets, when both are known.
`$isunknown(CLK)` alone is right. A five-line module with two wires driven by one known variable shows the same.
A missing pair of parentheses (`reset_seen && a || b`) also counted the unknown CLKOK at time 0, before the first
EN low.

Fix: the testbench tests each output with its own function (`value !== 0 && value !== 1`), and the count starts
at the first EN low. Both runs then counted no unknown output. The mutants tried by hand (CLK without CLKOK's
gate, a one-flop synchroniser, CLK gated by EN) each still failed checks after the fix.
