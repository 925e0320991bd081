MARXO model bench: the Verilog-A amplifier's gate bias after EN rises from power-down, as kick_transistors.sp
.include ../fixture.inc

* Fitted at the corner by model/bench.py, which replaces this line
.model amp marxo_amp

* SUPPLIES
Vdd vdd 0 {vdd}

* ENABLE RISES AT 100 NS, AS IN startup_model.sp
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Ren en_src en 1k

* AMPLIFIER AND LOADS
* No crystal arm: its nanoamperes move XG by microvolts, and without it gear serves.
Namp xg xs en vdd 0 amp
Xload xg xs bench_loads

.options method=gear
.save v(xg) v(xs)
.tran 1n 21.2u 0 5n

.control
pre_osdi ../../build/marxo_amp.osdi
run
wrdata enable_model.txt v(xg) v(xs)
.endc
.end
