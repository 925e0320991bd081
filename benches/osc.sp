MARXO whole circuit at the running motional current that the deck finds itself
.include fixture.inc
.include ../cells/marxo_ana.sp

* SUPPLIES AND SENSE
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference
Vsense_ib ib_src ibias 0
* The host's bias line. Without it the reference's output, a PMOS drain with nothing else on it, stopped
* runs with 'timestep too small' at the seed's fall once the logic was in the netlist.
Cib ib_src 0 100f

* ENABLE
Ven en_src 0 {vdd}
Ren en_src en 1k

* MACRO, CRYSTAL AND LOADS
Xanalog xg xs ibias en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xload xg xs bench_loads
Xarm xg bench_motional im0={im_seed}
Xclk clkraw vdd bench_load

* Seed of the motional current, set before every run by the search
.param im_seed=0.35m

* MARXO_CTL THROUGH ICARUS, IN THE MEASURED RUN ONLY
* Icarus runs once in an ngspice session: a second tran finds the simulation already run, and d_cosim goes
* on with no ports and CLK and CLKOK low, without an error. So the logic is in the netlist only once the
* measured run sets with_logic before its reset, and the search runs see the circuit without it.
* build/marxo_ctl_osc.vvp (make build) is marxo_ctl with EDGES = 256 in place of the product's count, so
* that CLKOK rises at about 19 us, inside the measured window, after some 120 CLKRAW edges that CLK must
* not pass; with the product's count CLKOK would rise hundreds of microseconds after the run ends.
* The logic's EN is the macro's clear ENL, high from the operating point on, so a low pulse on it at 10 ns
* gives the logic the clear that the power-down before a run would have. An unknown output sits at VDD/2.
* The logic's supply current is not in this run: VDDL carries only the macro's own decoupling.
.param with_logic=0
.if (with_logic == 1)
Vclear clear 0 pwl(0 0 10n 0 11n {vdd} 20n {vdd} 21n 0)
Aen [enl clear] [en_d clear_d] threshold
Araw [clkraw] [clkraw_d] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
Aen_logic [en_d ~clear_d] en_logic both
.model both d_and
Actl [clkraw_d en_logic] [clkok_d clk_d] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/marxo_ctl_osc.vvp"]
Aout [clk_d clkok_d] [clk clkok] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.save v(clk) v(clkok)
.endif

.save v(clkraw) v(xg) v(xs) v(xanalog.xbuf.in) i(vsense_vdd) i(vsense_ib) i(v.xarm.vm) v(xarm.m1) v(xarm.m2)
* Trap, and a maximum step of 0.2 ns (T/369); the trapezoidal rule keeps the crystal's energy, so the step
* shifts only the frequency, by -(w h)^2/12 = -24 ppm (benches/xtal.sp integrates the crystal alone alike).
* A 1 Tohm shunt on every node (about 1 nA in all): without it the first step from the operating point at
* ss_hot stopped with 'timestep too small' once the macro held marxo_pwr (notes/osc-ss-hot-first-step.md).
.options method=trap rshunt=1e12
.include running_current.inc
.control
* MEASURED RUN
* The last 16 us of 26 are measured: the first microsecond overshoots while XS and the gate bias move
* from rest to their running levels, and from 10 us on the settling moves the growth by about 15 per
* second or less. The logic's events are breakpoints of the analog step, which moved the growth at tt
* from 59 to 42 per second (notes/osc-logic-one-icarus-run.md).
alterparam im_seed = $running_seed
alterparam with_logic = 1
* XSPICE lowers trtol from 7 to 1 in a netlist with A devices; xtrtol keeps the search runs' 7, so that
* the measured growth is compared with theirs under one truncation rule.
set xtrtol = 7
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
wrdata osc_clk.txt v(clk) v(clkok)
.endc
.end
