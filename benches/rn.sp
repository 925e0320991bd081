MARXO negative resistance at the crystal terminals, motional arm removed
.include fixture.inc
.include ../cells/marxo_ana.sp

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
* The load's flip-flop can stall the operating point, which then falls back to a transient one that
* stops before XG settles through Rg; a start near the bias avoids it.
.nodeset v(xg)={0.6*vdd} v(xs)={0.25*vdd} v(clkraw)=0

* TEST CURRENT
* 1 A into XG: V(xg) is the impedance, and rn = -Re(V(xg)/1 A).
Iin 0 xg dc 0 ac 1

.control
ac lin 5 13.54meg 13.58meg
wrdata rn.txt v(xg)
let rn_deck_ohm = -real(v(xg)[2])
let f_check_mhz = frequency[2]/1e6
print rn_deck_ohm f_check_mhz
.endc
.end
