MARXO squaring buffer: loop gain of the self-bias loop, broken at Rf by Tian's probe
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

* QUIET CRYSTAL NODE
* The loop's far end is C_ac onto XG. With the crystal at rest XG sees the grid resistor to the divider
* (370 kohm at tt), the crystal's shunt, the load capacitors and the pads, about 15.6 pF: an AC
* ground for the loop, except below a few tens of kHz where Rg lifts it.
Vxg xg_bias 0 {0.7*vdd}
Rg xg_bias xg 370k
Xload xg xs bench_loads
Rxs xs 0 10meg $ the tail's output resistance, a DC path for XS

* BUFFER WITH ITS LOOP OPEN AT RF
* Tian's probe: a series voltage (+ on the gate side) and a shunt current into the gate side, each run
* once alone. The loop stays closed at DC.
Xbuf xg in rfb clkraw en enb vdd 0 marxo_buf_open
Xwires xg in xbuf.o1 xbuf.o2 xbuf.vdda xbuf.vddd xbuf.xst.nx xbuf.xst.px clkraw buf_wires
Vprobe in rfb dc 0 ac 0
Iprobe 0 in dc 0 ac 0
Xclk clkraw vbench bench_load

.control
op
print v(in) v(clkraw)

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 10G
wrdata loop_voltage.txt v(in) i(vprobe)

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10G
wrdata loop_current.txt v(in) i(vprobe)
.endc
.end
