MARXO model bench: smallest 13.56 MHz swing at XG that toggles CLKRAW, on the macro's own buffer
.include ../fixture.inc
.include ../../cells/marxo_ana.sp

* XG's bias at the running operating point, set by model/bench.py
.param xg0=0.72

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference

* ENABLE
Ven en_src 0 {vdd}
Ren en_src en 1k

* MACRO, LOADS AND A GROWING SINE AT XG
* As in benches/bufsense.sp, through R1 of the crystal at resonance, but growing 10 mV/us from 0.2 us to 100 mV,
* four times as fast, so that the run on the extracted macro stays short: the swing grows 0.74 mV a period, and
* the toggle amplitude reads at most that much high. The gate bias's own source sits behind Rg, so the drive
* sets XG's level.
Xanalog xg xs ib_src en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xload xg xs bench_loads
Xclk clkraw vdd bench_load
Vramp ramp 0 pwl(0 0 0.2u 0 10.2u 0.1)
Bdrive xg_src 0 v = {xg0} + v(ramp)*sin(2*pi*13.56e6*time)
Rsd xg_src xg 35

* CONVERGENCE
.nodeset v(xs)={0.25*vdd} v(clkraw)=0

* Gear and a 0.1 ns step, as benches/bufsense.sp toggles its buffer.
.options method=gear
.save v(xg) v(clkraw)
.tran 0.1n 10.2u 0 0.1n
.csparam rail_high={0.9*vdd}
.csparam rail_low={0.1*vdd}
.csparam half_vdd={vdd/2}

.control
* The run stops at CLKRAW's second rail-to-rail transition, counted from the rail where it rests. The
* Schmitt trigger may rest in either state, so the rest is read from the run's own first point, as in
* benches/bufsense.sp, and not from an operating point of its own.
stop when time > 1n
run
delete all
let rest = v(clkraw)[0]
if rest > $&half_vdd
  stop when v(clkraw) < $&rail_low
  resume
  delete all
  stop when v(clkraw) > $&rail_high
else
  stop when v(clkraw) > $&rail_high
  resume
  delete all
  stop when v(clkraw) < $&rail_low
end
resume
wrdata toggle.txt v(xg) v(clkraw)
.endc
.end
