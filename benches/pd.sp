MARXO power-down from running: XG during the ring-down, then the settled current
.include fixture.inc
.include ../cells/marxo_ana.sp

* SUPPLIES AND SENSE
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference
Vsense_ib ib_src ibias 0

* ENABLE FALLS AT 2 US
Ven en_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Ren en_src en 1k

* MACRO, CRYSTAL AND LOADS
Xanalog xg xs ibias en clkraw vdd 0 marxo_ana
Xload xg xs bench_loads
Xarm xg bench_motional im0={im_run}
Xclk clkraw vdd bench_load

* 1 mA, above the 0.85 mA seed of osc, so the ring-down starts from at least the running swing (osc
* prints the running figure as im_end_ma); the long start-up run gives no steady figure yet.
.param im_run=1m

.save v(xg) i(vsense_vdd) i(vsense_ib)
.options method=trap
.tran 0.1n 40u 0 0.18n
.control
run
meas tran xg_min min v(xg) from=2u to=40u
meas tran ivdd avg i(vsense_vdd) from=39u to=40u
meas tran iref avg i(vsense_ib) from=39u to=40u
let xg_min_v = xg_min
let ipd_ua = (ivdd + iref)*1e6
print xg_min_v ipd_ua
.endc
.end
