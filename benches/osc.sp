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
* Trap, and a maximum step of 0.2 ns (T/369); the trapezoidal rule keeps the crystal's energy, so the step
* shifts only the frequency, by -(w h)^2/12 = -24 ppm (benches/xtal.sp integrates the crystal alone alike).
.options method=trap
.include running_current.inc
.control
* MEASURED RUN
* The last 16 us of 26 are measured: the first microsecond overshoots while XS and the gate bias move
* from rest to their running levels, and from 10 us on the settling moves the growth by about 15 per
* second or less.
alterparam im_seed = $running_seed
reset
tran 0.2n 26u 0 0.2n
meas tran ivdd avg i(vsense_vdd) from=10u to=26u
meas tran iref avg i(vsense_ib) from=10u to=26u
let idd_ua = (ivdd + iref)*1e6
print idd_ua

* DISTANCE FROM THE RUNNING CURRENT
* The measured run's own growth, on a straight line in 1/A with the bound of the other sign, gives the
* running current again; im_err_pct is how far the measured window's envelope lies from it.
if $running_found eq 1
  let im_run_ma = $running_seed*1e3
  print im_run_ma
  let arm_energy = 6.9m*i(v.xarm.vm)^2 + 0.02p*(v(xarm.m1) - v(xarm.m2))^2
  meas tran energy_early avg arm_energy from=10u to=11u
  meas tran energy_late avg arm_energy from=25u to=26u
  let envelope = sqrt(sqrt(energy_early*energy_late)/6.9m)
  let growth = ln(energy_late/energy_early)/(2*15u)
  echo measured run: envelope $&envelope A, growth $&growth per second
  if growth gt 0
    let inverse_other = 1/$envelope_1
    let growth_other = $growth_1
  else
    let inverse_other = 1/$envelope_0
    let growth_other = $growth_0
  end
  let inverse = 1/envelope + (inverse_other - 1/envelope)*growth/(growth - growth_other)
  let im_err_pct = 100*(envelope*inverse - 1)
  print im_err_pct
end
wrdata osc.txt v(clkraw) v(xg) v(xs) v(xanalog.xbuf.in)
wrdata osc_arm.txt i(v.xarm.vm)
.endc
.end
