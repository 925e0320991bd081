MARXO model bench: DC sweeps of the enable and, in power-down, of the clamp, through the pins XG and XS
.include ../fixture.inc
.include ../../cells/marxo_ana.sp

* Pin voltages of the running macro's operating point, set by model/bench.py
.param xg0=0.72 xs0=0.3

* SUPPLIES AND SENSE
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference
Vsense_ib ib_src ibias 0

* ENABLE
Ven en_src 0 {vdd}
Ren en_src en 1k

* MACRO WITH XG AND XS HELD
* The source at XS supplies the tail's current less T1's, the source at XG the current of the grid resistor.
Xanalog xg xs ibias en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xclk clkraw vdd bench_load
Vxg xg 0 {xg0}
Vxs xs 0 {xs0}

.csparam xg_rest={xg0}
.csparam vdd_rest={vdd}

.control
* ENABLE
dc ven 0 $&vdd_rest 2m
wrdata sweep_enable.txt i(vxs)

* CLAMP IN POWER-DOWN
* Swept down from XG's bias: an operating point with XG held near VSS in power-down fails to converge at
* ss_cold and ff_hot, while the sweep carries its solution down from the one at EN low found above.
alter ven dc = 0
dc vxg $&xg_rest -0.01 -5m
wrdata sweep_clamp.txt i(vxg)
.endc
.end
