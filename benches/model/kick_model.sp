MARXO model bench: the crystal's kick from EN on the Verilog-A amplifier, as kick_transistors.sp
.include ../fixture.inc

* Fitted at the corner by model/bench.py, which replaces this line
.model amp marxo_amp

* SUPPLIES
Vdd vdd 0 {vdd}

* ENABLE RISES AT 100 NS, AS IN startup_model.sp, FROM THE OPERATING POINT IN POWER-DOWN
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Ren en_src en 1k

* AMPLIFIER, CRYSTAL AND LOADS
Namp xg xs en vdd 0 amp
Xload xg xs bench_loads
Xarm xg bench_motional im0=1n

* The start-up deck's integration, trap at T/50, without its logic.
.options method=trap vntol=1n abstol=1e-15
.save v(xg) v(xs) i(v.xarm.vm)
.tran 0.1n 21.2u 0 1.474n

.control
pre_osdi ../../build/marxo_amp.osdi
run
wrdata kick_model.txt i(v.xarm.vm) v(xg) v(xs)
.endc
.end
