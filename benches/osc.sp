MARXO whole circuit running from 0.8 times the recorded motional current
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

* MACRO, CRYSTAL AND LOADS
Xanalog xg xs ibias en clkraw vdd 0 marxo_ana
Xload xg xs bench_loads
Xarm xg bench_motional im0={0.8*im_run}
Xclk clkraw vdd bench_load

* Seed: 0.85 mA, a first estimate of the running motional current, set by hand. The long start-up run
* (runs/startup.txt) stops before steady state at every corner, so it gives no figure yet; im_end_ma
* below prints the motional current over the last 10 us instead (0.710 mA at tt, signoff sim osc, schematic).
.param im_run=0.85m

.save v(clkraw) v(xg) v(xs) v(xanalog.xbuf.in) i(vsense_vdd) i(vsense_ib) i(v.xarm.vm)
* Trap, and a maximum step of 0.1 ns (T/737): at 0.18 ns (T/400) the ff_hot run stopped at 15.8 us with a
* timestep too small (notes/osc-ff-hot-timestep.md).
.options method=trap
.tran 0.1n 60u 0 0.1n
.control
run
meas tran ivdd avg i(vsense_vdd) from=20u to=60u
meas tran iref avg i(vsense_ib) from=20u to=60u
meas tran im_hi max i(v.xarm.vm) from=50u to=60u
meas tran im_lo min i(v.xarm.vm) from=50u to=60u
let idd_ua = (ivdd + iref)*1e6
let im_end_ma = (im_hi - im_lo)/2*1e3
print idd_ua
print im_end_ma
wrdata osc.txt v(clkraw) v(xg) v(xs) v(xanalog.xbuf.in)
.endc
.end
