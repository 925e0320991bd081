MARXO model bench: negative resistance of the Verilog-A amplifier at the crystal terminals, motional arm removed
.include ../fixture.inc

* Fitted at the corner by model/bench.py, which replaces this line
.model amp marxo_amp

* SUPPLIES
Vdd vdd 0 {vdd}

* ENABLE
Ven en_src 0 {vdd}
Ren en_src en 1k

* AMPLIFIER, CRYSTAL SHUNT AND LOADS
Namp xg xs en vdd 0 amp
Xload xg xs bench_loads

* TEST CURRENT
Iin 0 xg dc 0 ac 1

.control
pre_osdi ../../build/marxo_amp.osdi
op
let xg_model_v = v(xg)
let xs_model_v = v(xs)
print xg_model_v xs_model_v
ac lin 5 13.54meg 13.58meg
let rn_model_ohm = -real(v(xg)[2])
print rn_model_ohm
.endc
.end
