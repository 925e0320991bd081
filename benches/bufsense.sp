MARXO squaring buffer: smallest XG sine that toggles CLKRAW, and quiet noise against the hysteresis
.include fixture.inc
.include ../cells/marxo_buf.sp
.include buf_wires.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* ENABLE HIGH THROUGH 1 KOHM, COMPLEMENT FROM A REAL INVERTER
Ven en_src 0 {vdd}
Ren en_src en 1k
XMpe enb en vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMne enb en 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DRIVEN CRYSTAL NODE
* A 13.56 MHz sine whose amplitude grows 2.5 mV/us from 1 us, through R1 of the crystal at resonance.
* It stops at 50 mV, 1.4 times the largest toggle amplitude over the corners (35.9 mV, ss_cold).
Vramp ramp 0 pwl(0 0 1u 0 21u 0.05)
Bdrive xgd_src 0 v = {0.7*vdd} + v(ramp)*sin(2*pi*13.56e6*time)
Rsd xgd_src xgd 35
Xloadd xgd xsd bench_loads
Rxsd xsd 0 10meg
Xdriven xgd clkd en enb vdd 0 marxo_buf
Xwiresd xgd xdriven.in xdriven.xopen.o1 xdriven.xopen.o2 xdriven.xopen.vdda xdriven.xopen.vddd xdriven.xopen.xst.nx
+ xdriven.xopen.xst.px clkd buf_wires
Xclkd clkd vbench bench_load

* QUIET BUFFER AND SCHMITT TRIGGER COPY
* They sit out the toggle run, which holds the driven buffer alone.
.param with_quiet=1
.if (with_quiet == 1)

* QUIET CRYSTAL NODE
* With the crystal at rest its motional arm is open away from 13.56 MHz, so XG sees the grid resistor
* to the divider (370 kohm at tt), the shunt and load capacitors and the pads.
Vxgq xgq_bias 0 {0.7*vdd} ac 1
Rgq xgq_bias xgq 370k
Xloadq xgq xsq bench_loads
Rxsq xsq 0 10meg $ the tail's output resistance, a DC path for XS
Xquiet xgq clkq en enb vdd 0 marxo_buf
Xwiresq xgq xquiet.in xquiet.xopen.o1 xquiet.xopen.o2 xquiet.xopen.vdda xquiet.xopen.vddd xquiet.xopen.xst.nx
+ xquiet.xopen.xst.px clkq buf_wires
Xclkq clkq vbench bench_load

* SCHMITT TRIGGER COPY
* Swept alone in DC, both ways, on the quiet buffer's gated rail.
Vshare share 0 0
Bsweep sti 0 v = v(share)*{vdd}
Bvddd vddd_copy 0 v = v(xquiet.xopen.vddd)
Xcopy sti sto vddd_copy vdd 0 marxo_buf_schmitt
.endif

* Gear and a 0.1 ns step: at ff_hot the toggling buffer stopped trap, and gear at 0.2 ns,
* with 'timestep too small'.
.options method=gear
.csparam rail_high={0.9*vdd}
.csparam rail_low={0.1*vdd}
.csparam half_vdd={vdd/2}

.control
op
wrdata sense_rest.txt v(xquiet.xopen.o1) v(xquiet.xopen.o2)

noise v(xquiet.xopen.o1) vxgq dec 50 1k 10G
setplot noise1
wrdata sense_noise.txt onoise_spectrum

dc vshare 0 1 0.5m
wrdata sense_rising.txt v(sti) v(sto)
dc vshare 1 0 -0.5m
wrdata sense_falling.txt v(sti) v(sto)

* The toggle run stops at CLKD's second rail-to-rail transition, counted from the rail where it rests. The
* Schmitt trigger may rest in either state, and the operating point of the run without the quiet buffer need
* not pick the one above, so the rest is read from the run's own first point.
alterparam with_quiet = 0
reset
stop when time > 1n
tran 0.1n 21u 0 0.1n
delete all
let rest = v(clkd)[0]
if rest > $&half_vdd
  stop when v(clkd) < $&rail_low
  resume
  delete all
  stop when v(clkd) > $&rail_high
else
  stop when v(clkd) > $&rail_high
  resume
  delete all
  stop when v(clkd) < $&rail_low
end
resume
wrdata sense_toggle.txt v(xgd) v(clkd)
.endc
.end
