MARXO squaring buffer: enable step, bias settling, power-down and idle current
.include fixture.inc
.include ../cells/marxo_buf.sp
.include buf_wires.inc

* SUPPLIES AND SENSE
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vbench vbench 0 {vdd}

* ENABLE THROUGH 1 KOHM, RISING AT 3 US, AND ITS COMPLEMENT FROM A REAL INVERTER
Ven en_src 0 pwl(0 0 3u 0 3.001u {vdd})
Ren en_src en 1k
XMpe enb en vbench vbench sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMne enb en 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* QUIET CRYSTAL NODE: BIAS LEVEL THROUGH THE SOURCE IMPEDANCE
Vxg xg_src 0 {0.7*vdd}
Rxg xg_src xg 1k
Cxg xg 0 16p

* BUFFER AND ITS LOAD
Xbuf xg clkraw en enb vdd 0 marxo_buf
Xbuf_wires xg xbuf.in xbuf.xopen.o1 xbuf.xopen.o2 xbuf.xopen.vdda xbuf.xopen.vddd xbuf.xopen.xst.nx
+ xbuf.xopen.xst.px clkraw buf_wires
Xclk clkraw vbench bench_load

* REFERENCE COPY, ENABLED FROM THE START: ITS OPERATING POINT IS THE FINAL BIAS
Vxgf xgf 0 {0.7*vdd}
Xfin xgf clkf vbench 0 vbench 0 marxo_buf
Xfin_wires xgf xfin.in xfin.xopen.o1 xfin.xopen.o2 xfin.xopen.vdda xfin.xopen.vddd xfin.xopen.xst.nx
+ xfin.xopen.xst.px clkf buf_wires
Xclkf clkf vbench bench_load

.save v(xbuf.in) v(xfin.in) v(clkraw) i(vsense_vdd)
.options method=gear
.tran 1n 43u 0 5n
.control
run
* settling: the last sample more than 5 mV from the final bias
let vfin = v(xfin.in)[0]
let err = abs(v(xbuf.in) - vfin)
let late = time*(err gt 5m)
let settle_us = (vecmax(late) - 3u)*1e6
let bias_v = vfin
* currents: power-down before the step, idle (quiet XG) at the end
meas tran ileak avg i(vsense_vdd) from=2u to=3u
meas tran iidle avg i(vsense_vdd) from=40u to=43u
let ipd_ua = ileak*1e6
let idle_ua = iidle*1e6
* CLKRAW must stay still with a quiet XG
meas tran clk_top max v(clkraw) from=3u to=43u
let clk_top_v = clk_top
print settle_us bias_v ipd_ua idle_ua clk_top_v
.endc
.end
