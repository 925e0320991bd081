MARXO model bench: the Verilog-A amplifier's gate bias after EN rises
.include ../fixture.inc

* Fitted at the corner by model/bench.py, which replaces this line
.model amp marxo_amp

* SUPPLIES
Vdd vdd 0 {vdd}

* ENABLE FALLS AT 0.1 US AND RISES AT 3 US
* The run starts from the running operating point: the one in power-down does not converge at ss_cold.
* 2.9 us of power-down set the clamp, ground the divider and the mirror gate and rearm the pump's window;
* only XS, which drains through leakage alone, still holds its running level when EN rises.
Ven en_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 3u 0 3.001u {vdd})
Ren en_src en 1k

* AMPLIFIER AND LOADS, NO CRYSTAL ARM
Namp xg xs en vdd 0 amp
Xload xg xs bench_loads

.options method=gear
.save v(xg) v(xs)
.tran 1n 43u 0 5n

.control
pre_osdi ../../build/marxo_amp.osdi
run
wrdata enable_model.txt v(xg) v(xs)
.endc
.end
