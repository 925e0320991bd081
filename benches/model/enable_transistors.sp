MARXO model bench: the macro's tail and gate bias after EN rises again, through the pins
.include ../fixture.inc
.include ../../cells/marxo_ana.sp

* Pin voltages of the running macro's operating point, set by model/bench.py
.param xg0=0.72 xs0=0.3 pumptest=0.1

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* ENABLE FALLS AT 0.1 US AND RISES AT 3 US
* The run starts from the running operating point: the one in power-down does not converge at ss_cold.
* 2.9 us of power-down set the clamp, ground the divider and the mirror gate and rearm the pump's window;
* only XS, which drains through leakage alone, still holds its running level when EN rises.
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

* GATE BIAS: THE MACRO WITH ITS LOADS, NO CRYSTAL ARM
Xref_bias ib_bias vbench bench_reference
Ren_bias en_src en_bias 1k
Xbias xg xs ib_bias en_bias clk_bias enl vddl clk clkok vdd 0 marxo_ana
Xload xg xs bench_loads
Xclk_bias clk_bias vdd bench_load

* CONVERGENCE
* As in benches/rn.sp: a start near the bias keeps the operating point from falling back to a transient one.
.nodeset v(xg)={0.6*vdd} v(xs)={0.25*vdd} v(clk_bias)=0 v(clk_tail)=0 v(clk_low)=0 v(clk_up)=0

* No resonator here, so gear serves. Its error control resolves the edges after EN rises, and 20 ns caps
* the step over the slow settling.
.options method=gear
.save i(vxs) i(vxg_low) i(vxg_up) v(xg) v(xs)
.tran 1n 43u 0 20n

.control
run
wrdata enable_transistors.txt i(vxs) i(vxg_low) i(vxg_up) v(xg) v(xs)
.endc
.end
