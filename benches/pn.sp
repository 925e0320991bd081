MARXO phase noise estimate from .noise at 13.56 MHz in Leeson's form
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

* MACRO, LOADS AND THE MOTIONAL ARM
* The arm's series source Vm is the noise input, so inoise is the whole circuit's noise referred to the
* place of R1, and F = inoise^2/(4kT R1). The arm's seed serves only the search for the running current.
Xanalog xg xs ibias en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xload xg xs bench_loads
Xarm xg bench_motional im0={im_seed}
Xclk clkraw vdd bench_load

* Seed of the motional current, set before every search run
.param im_seed=0.35m

.save i(v.xarm.vm) v(xarm.m1) v(xarm.m2)
.options method=trap
.include running_current.inc
.control
* SIGNAL POWER
* The carrier's power in R1 at the running motional current that the search found from its two bounds,
* the current from which osc starts its measured run. That run finds the line's zero within a few
* percent of its own (osc.im_err_pct), which moves the power by twice that, a few tenths of a dB.
if $running_found eq 1
  let power = 0.5*$running_seed^2*35
  wrdata pn_power.txt power
  let im_run_ma = $running_seed*1e3
  print im_run_ma
else
  echo pn: no running motional current, so no signal power
end

* NOISE AT REST
* The arm's seed goes back to zero, Vm gets the unit AC value that .noise needs of its input, and the
* saves of the search would leave the noise analysis with nothing to save.
alterparam im_seed = 0
reset
alter v.xarm.vm acmag = 1
save all
noise v(xg) v.xarm.vm lin 1 13.56meg 13.56meg
setplot noise1
wrdata pn.txt inoise_spectrum
.endc
.end
