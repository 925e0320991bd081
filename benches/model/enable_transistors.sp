MARXO model bench: the macro's tail, pump and clamp after EN rises again, through the pins
.include ../fixture.inc
.include ../../cells/marxo_ana.sp

* Pin voltages of the running macro's operating point, set by model/bench.py
.param xg0=0.72 xs0=0.3 pumptest=0.1

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* ENABLE FALLS AT 0.1 US AND RISES AT 3 US
* The run starts from the running operating point: the one in power-down does not converge at ss_cold.
* 2.9 us of power-down set the clamp, ground the mirror gate and rearm the pump's window.
Ven en_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 3u 0 3.001u {vdd})

* TAIL: XG AND XS HELD AT THE OPERATING POINT
* The source at XS takes T1's current less the tail's, so its change is the tail turning on.
Xref_tail ib_tail vbench bench_reference
Ren_tail en_src en_tail 1k
Xtail xg_tail xs_tail ib_tail en_tail clk_tail enl_tail vddl_tail clkout_tail clkok_tail vdd 0 marxo_ana
Xclk_tail clk_tail vdd bench_load
Vxg xg_tail 0 {xg0}
Vxs xs_tail 0 {xs0}

* PUMP AND CLAMP: XG HELD AT VSS AND 0.1 V, XS AT VSS
* The source at XG takes the re-enable pump's current, and at 0.1 V the clamp's as it lets go.
Xref_low ib_low vbench bench_reference
Ren_low en_src en_low 1k
Xlow xg_low xs_low ib_low en_low clk_low enl_low vddl_low clkout_low clkok_low vdd 0 marxo_ana
Xclk_low clk_low vdd bench_load
Vxg_low xg_low 0 0
Vxs_low xs_low 0 0
Xref_up ib_up vbench bench_reference
Ren_up en_src en_up 1k
Xup xg_up xs_up ib_up en_up clk_up enl_up vddl_up clkout_up clkok_up vdd 0 marxo_ana
Xclk_up clk_up vdd bench_load
Vxg_up xg_up 0 {pumptest}
Vxs_up xs_up 0 0

* CONVERGENCE
.nodeset v(clk_tail)=0 v(clk_low)=0 v(clk_up)=0

* No resonator here, so gear serves. Its error control resolves the edges after EN rises, and 20 ns caps
* the step. The pump's window closes within 1.5 us of EN's rise at every corner, and the run ends 5 us after
* it, where the pins' currents have settled. XG's rise from power-down, which sets the divider's time constant,
* comes from kick_transistors.sp, the start-up's own state.
.options method=gear
.save i(vxs) i(vxg_low) i(vxg_up)
.tran 1n 8u 0 20n

.control
run
wrdata enable_transistors.txt i(vxs) i(vxg_low) i(vxg_up)
.endc
.end
