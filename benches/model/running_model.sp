MARXO model bench: the crystal on the Verilog-A amplifier from a seeded motional current, for the running amplitude
.include ../fixture.inc

* Fitted at the corner by model/bench.py, which replaces this line
.model amp marxo_amp

* Seed of the motional current, set for each run of the search by model/bench.py
.param seed=0.5m

* SUPPLIES
Vdd vdd 0 {vdd}

* ENABLE
Ven en_src 0 {vdd}
Ren en_src en 1k

* AMPLIFIER, CRYSTAL AND LOADS
Namp xg xs en vdd 0 amp
Xload xg xs bench_loads
Xarm xg bench_motional im0={seed}

* Trap at T/100, which keeps the crystal's energy.
.save v(xg) i(v.xarm.vm) v(xarm.m1) v(xarm.m2)
.options method=trap
.tran 0.5n 40u 0 0.737n

.control
pre_osdi ../../build/marxo_amp.osdi
run
wrdata running.txt i(v.xarm.vm) v(xarm.m1) v(xarm.m2) v(xg)
.endc
.end
