MARXO model bench: negative resistance of the transistors at the crystal terminals, motional arm removed
.include ../fixture.inc
.include ../../cells/marxo_ana.sp

* SUPPLIES AND SENSE
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference
Vsense_ib ib_src ibias 0

* ENABLE
Ven en_src 0 {vdd}
Ren en_src en 1k

* MACRO, CRYSTAL SHUNT AND LOADS
Xanalog xg xs ibias en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xload xg xs bench_loads
Xclk clkraw vdd bench_load

* CONVERGENCE
* As in benches/rn.sp: a start near the bias keeps the operating point from falling back to a transient one.
.nodeset v(xg)={0.6*vdd} v(xs)={0.25*vdd} v(clkraw)=0

* TEST CURRENT
Iin 0 xg dc 0 ac 1

.control
op
let xg_op_v = v(xg)
let xs_op_v = v(xs)
print xg_op_v xs_op_v
ac lin 5 13.54meg 13.58meg
let rn_transistors_ohm = -real(v(xg)[2])
print rn_transistors_ohm
.endc
.end
