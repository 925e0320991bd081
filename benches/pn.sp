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
* The arm's series source is the noise input, so inoise is the whole circuit's noise referred
* to the place of R1, and F = inoise^2/(4kT R1).
Xanalog xg xs ibias en clkraw vdd 0 marxo_ana
Xload xg xs bench_loads
Lm xg m1 6.9m
Cm m1 m2 0.02p
Rm m2 m3 35
Vnoise m3 0 dc 0 ac 1
Xclk clkraw vdd bench_load

* Running motional current, the seed of osc (see the reason there)
.param im_run=0.85m
.csparam im_run_cs={im_run}

.noise v(xg) Vnoise lin 1 13.56meg 13.56meg
.control
run
setplot noise1
wrdata pn.txt inoise_spectrum
let power = 0.5*im_run_cs^2*35
wrdata pn_power.txt power
.endc
.end
