MARXO power-up with EN tied high: CLK, CLKOK and the logic's clear on VDD ramps of 10 us and 1 us, then EN low and high
.include fixture.inc
.include ../cells/marxo.sp
.include ../build/marxo_ctl.spice

* SUPPLIES
* VDD and the host's bench supply ramp from 0 together.
.param tramp=10u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vbench vbench 0 pwl(0 0 {tramp} {vdd})
Xref ibias vbench bench_reference
* The host's bias line, as in osc
Cib ibias 0 100f

* ENABLE ON VDD THROUGH 1 KOHM, LOW FROM 45 TO 50 US
* ENL rises 13 to 21 us after VDD or EN, so both rises fall inside the run.
Ven en_src 0 pwl(0 0 {tramp} {vdd} 45u {vdd} 45.001u 0 50u 0 50.001u {vdd})
Ren en_src en 1k

* IP, CRYSTAL AT REST, HOST'S CLOCK LOAD
Xip xg xs ibias en clk clkok vdd 0 marxo
Xload xg xs bench_loads
Xarm xg bench_motional im0=0
Xclk clk vdd bench_load

.save v(vdd) v(en) v(clk) v(clkok) v(xip.vddl) v(xip.enl)
.control
* Gear at up to 50 ns with a truncation tolerance of 1. At the default of 7 the step grew to 3 ns just before
* the clear's Schmitt trigger switched, and the run stopped there with 'timestep too small'; trap and backward
* Euler stopped there too. The 1 us ramp still stops at the release at tt (notes/powerup-options-after-reset.md).
* The option follows reset, which restores the deck's options.
foreach ramp 10u 1u
  alterparam tramp=$ramp
  reset
  option method=gear trtol=1
  tran 1n 85u 0 50n
  wrdata powerup_{$ramp}.txt v(vdd) v(en) v(xip.vddl) v(xip.enl) v(clk) v(clkok)
end
.endc
.end
