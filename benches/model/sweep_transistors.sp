MARXO model bench: DC sweeps of T1 with the tail and the gate bias, through the pins XG and XS
.include ../fixture.inc
.include ../../cells/marxo_ana.sp

* Pin voltages of the running macro's operating point and the step of XS, set by model/bench.py
.param xg0=0.72 xs0=0.3 step=0.03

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

.csparam xg_lo={xg0 - 0.35}
.csparam xg_hi={xg0 + 0.15}
.csparam xs_hi={xs0 + 0.2}
.csparam xs_step={xs0 + step}
.csparam vdd_step={vdd + 0.02}
.csparam xg_rest={xg0}
.csparam xs_rest={xs0}

.control
* T1 AT TWO SOURCE VOLTAGES
dc vxg $&xg_lo $&xg_hi 2m
wrdata sweep_gate.txt i(vxs) i(vxg)
alter vxs dc = $&xs_step
dc vxg $&xg_lo $&xg_hi 2m
wrdata sweep_gate_step.txt i(vxs)

* TAIL ALONE, T1 OFF
alter vxg dc = 0
dc vxs 0 $&xs_hi 2m
wrdata sweep_tail.txt i(vxs)

* DRAIN STEP OF T1
* Read off gate sweeps at XG's bias rather than solved there at once: with the one-finger T1 planted,
* that operating point fell back on a transient one at ss_cold, while a sweep carries its solution along.
alter vxs dc = $&xs_rest
dc vxg $&xg_lo $&xg_hi 2m
meas dc ixs_rest find i(vxs) at=$&xg_rest
let ixs_at_vdd = ixs_rest
print ixs_at_vdd
alter vdd dc = $&vdd_step
dc vxg $&xg_lo $&xg_hi 2m
meas dc ixs_step find i(vxs) at=$&xg_rest
let ixs_at_vdd_step = ixs_step
print ixs_at_vdd_step

.endc
.end
