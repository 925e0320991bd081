MARXO squaring buffer: CLKRAW duty and supply current for 350, 400 and 600 mV sines at XG
.include fixture.inc
.include ../cells/marxo_buf.sp
.include buf_wires.inc

* SUPPLIES AND SENSE
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vsense350 vdd vdd350 0
Vsense400 vdd vdd400 0
Vsense600 vdd vdd600 0

* ENABLE HIGH THROUGH 1 KOHM, COMPLEMENT FROM A REAL INVERTER
Ven en_src 0 {vdd}
Ren en_src en 1k
XMpe enb en vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMne enb en 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CRYSTAL NODES
* Each sine comes through R1 of the crystal at resonance into the shunt, load and pad capacitors.
Vxg350 xg350_src 0 sin({0.7*vdd} 0.35 13.56meg)
Rs350 xg350_src xg350 35
Xload350 xg350 xs350 bench_loads
Rxs350 xs350 0 10meg $ the tail's output resistance, a DC path for XS
Vxg400 xg400_src 0 sin({0.7*vdd} 0.4 13.56meg)
Rs400 xg400_src xg400 35
Xload400 xg400 xs400 bench_loads
Rxs400 xs400 0 10meg
Vxg600 xg600_src 0 sin({0.7*vdd} 0.6 13.56meg)
Rs600 xg600_src xg600 35
Xload600 xg600 xs600 bench_loads
Rxs600 xs600 0 10meg

* BUFFERS AND THEIR LOADS
Xbuf350 xg350 clk350 en enb vdd350 0 marxo_buf
Xbuf350_wires xg350 xbuf350.in xbuf350.xopen.o1 xbuf350.xopen.o2 xbuf350.xopen.vdda xbuf350.xopen.vddd xbuf350.xopen.xst.nx
+ xbuf350.xopen.xst.px clk350 buf_wires
Xclk350 clk350 vbench bench_load
Xbuf400 xg400 clk400 en enb vdd400 0 marxo_buf
Xbuf400_wires xg400 xbuf400.in xbuf400.xopen.o1 xbuf400.xopen.o2 xbuf400.xopen.vdda xbuf400.xopen.vddd xbuf400.xopen.xst.nx
+ xbuf400.xopen.xst.px clk400 buf_wires
Xclk400 clk400 vbench bench_load
Xbuf600 xg600 clk600 en enb vdd600 0 marxo_buf
Xbuf600_wires xg600 xbuf600.in xbuf600.xopen.o1 xbuf600.xopen.o2 xbuf600.xopen.vdda xbuf600.xopen.vddd xbuf600.xopen.xst.nx
+ xbuf600.xopen.xst.px clk600 buf_wires
Xclk600 clk600 vbench bench_load

.save v(clk350) v(clk400) v(clk600) i(vsense350) i(vsense400) i(vsense600)
.options method=gear
.tran 0.05n 8u 0 0.1n
.control
run
wrdata duty.txt v(clk350) i(vsense350) v(clk400) i(vsense400) v(clk600) i(vsense600)
.endc
.end
