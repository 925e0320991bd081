MARXO whole circuit at the running motional current that the deck finds itself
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
Xarm xg bench_motional im0={im_seed}
Xclk clkraw vdd bench_load

* Seed of the motional current, set before every run by the search
.param im_seed=0.35m

.save v(clkraw) v(xg) v(xs) v(xanalog.xbuf.in) i(vsense_vdd) i(vsense_ib) i(v.xarm.vm) v(xarm.m1) v(xarm.m2)
* Trap, and a maximum step of 0.1 ns (T/737): at 0.18 ns (T/400) the ff_hot run stopped at 15.8 us with a
* timestep too small (notes/osc-ff-hot-timestep.md).
.options method=trap
.include running_current.inc
.control
* MEASURED RUN
* The last 40 us are measured, 20 us after the start for the bias to settle as in the search runs.
alterparam im_seed = $running_seed
reset
tran 0.1n 60u 0 0.1n
meas tran ivdd avg i(vsense_vdd) from=20u to=60u
meas tran iref avg i(vsense_ib) from=20u to=60u
let idd_ua = (ivdd + iref)*1e6
print idd_ua
if $running_found eq 1
  let im_run_ma = $running_seed*1e3
  print im_run_ma
end
wrdata osc.txt v(clkraw) v(xg) v(xs) v(xanalog.xbuf.in)
wrdata osc_arm.txt i(v.xarm.vm)
.endc
.end
