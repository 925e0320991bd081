MARXO whole circuit from enable with 1 nA in the crystal, 2 ms
.include fixture.inc
.include ../cells/marxo_ana.sp

* SUPPLIES AND SENSE
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference
Vsense_ib ib_src ibias 0

* ENABLE RISES AT 1 US
Ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
Ren en_src en 1k

* MACRO, CRYSTAL AND LOADS
Xanalog xg xs ibias en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xload xg xs bench_loads
Xarm xg bench_motional im0=1n
Xclk clkraw vdd bench_load

* A 1 nA start needs tight absolute tolerances, and gear would damp it away. At a maximum step of T/100
* (0.737 ns) the first CLKRAW edges stopped the run with a timestep too small at every corner; at T/400
* (0.18 ns) tt ran through them (notes/startup-timestep.md). itl4=100 changed nothing there and is kept
* as in the run that went through.
.save v(xg) v(clkraw) i(v.xarm.vm) i(vsense_vdd) i(vsense_ib)
.options method=trap vntol=1n abstol=1e-15 itl4=100
.tran 0.5n 2m 0 0.18n
.csparam half_vdd={vdd/2}
.control
run
meas tran xg_hi max v(xg) from=1.9m to=2m
meas tran xg_lo min v(xg) from=1.9m to=2m
meas tran xg_hi_before max v(xg) from=1.7m to=1.8m
meas tran xg_lo_before min v(xg) from=1.7m to=1.8m
meas tran im_hi max i(v.xarm.vm) from=1.9m to=2m
meas tran im_lo min i(v.xarm.vm) from=1.9m to=2m
meas tran ivdd avg i(vsense_vdd) from=1.9m to=2m
meas tran iref avg i(vsense_ib) from=1.9m to=2m
* CLKRAW may rest at either rail before the swing reaches the buffer, so the first edges are counted late
meas tran t_edge20 when v(clkraw)=$&half_vdd rise=20
let xg_amp_v = (xg_hi - xg_lo)/2
let xg_amp_before_v = (xg_hi_before - xg_lo_before)/2
let im_run_ma = (im_hi - im_lo)/2*1e3
let idd_ua = (ivdd + iref)*1e6
let edge20_us = t_edge20*1e6
print xg_amp_v
print xg_amp_before_v
print im_run_ma
print idd_ua
print edge20_us
.endc
.end
