MARXO model bench: the crystal's kick from EN on the macro, from power-down with 1 nA in the crystal
.include ../fixture.inc
.include ../../cells/marxo_ana.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference

* ENABLE RISES AT 100 NS, AS IN startup_model.sp
* The run starts from the operating point in power-down, as the model's start-up does: the clamp holds XG at
* VSS, the divider and the mirror gate are grounded and XS rests where the leakage leaves it.
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Ren en_src en 1k

* MACRO, CRYSTAL AND LOADS
Xanalog xg xs ib_src en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xload xg xs bench_loads
Xarm xg bench_motional im0=1n
Xclk clkraw vdd bench_load

* CONVERGENCE
.nodeset v(clkraw)=0

* The start-up deck's integration, trap at T/50 (kick_model.sp the same), to 20 us after EN and half a window on.
* The growing crystal keeps XG's swing under a millivolt, so the buffer does not toggle.
.options method=trap vntol=1n abstol=1e-15
.save v(xg) v(xs) i(v.xarm.vm)
.tran 0.1n 21.2u 0 1.474n

.control
run
wrdata kick_transistors.txt i(v.xarm.vm) v(xg) v(xs)
.endc
.end
