MARXO model bench: the crystal's growth on the Verilog-A amplifier from a small motional current
.include ../fixture.inc

* Fitted at the corner by model/bench.py, which replaces this line
.model amp marxo_amp

* SUPPLIES
Vdd vdd 0 {vdd}

* ENABLE
Ven en_src 0 {vdd}
Ren en_src en 1k

* AMPLIFIER, CRYSTAL AND LOADS
* 1 uA of motional current puts under a millivolt on XG, so the amplifier is linear over the run.
Namp xg xs en vdd 0 amp
Xload xg xs bench_loads
Xarm xg bench_motional im0=1u

* The start-up deck's integration, trap at T/50, so that this run checks its growth.
.save v(xg) i(v.xarm.vm) v(xarm.m1) v(xarm.m2)
.options method=trap vntol=1n abstol=1e-15
.tran 0.1n 60u 0 1.474n

.control
pre_osdi ../../build/marxo_amp.osdi
run
wrdata growth.txt i(v.xarm.vm) v(xarm.m1) v(xarm.m2) v(xg)
let l1_h = @l.xarm.lm[inductance]
let c1_f = @c.xarm.cm[capacitance]
let r1_ohm = @r.xarm.rm[resistance]
print l1_h c1_f r1_ohm
.endc
.end
