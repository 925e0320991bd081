MARXO operating point of the running macro at rest, and its admittances at 13.56 MHz
.include fixture.inc
.include ../cells/marxo_ana.sp

* SUPPLIES AND SENSE
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference
Vsense_ib ib_src ibias 0

* ENABLE
Ven en_src 0 {vdd}
Ren en_src en 1k

* MACRO AND LOAD
* No crystal and no load capacitors: two .ac runs, 1 A into one pin at a time, give the macro's own
* impedance matrix at 13.56 MHz, and its admittances with the other pin at AC ground follow from it.
Xanalog xg xs ibias en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xclk clkraw vdd bench_load
Ixg 0 xg dc 0 ac 1
Ixs 0 xs dc 0 ac 0

* CONVERGENCE
* The load's flip-flop can stall the operating point, which then falls back to a transient one that
* stops before XG settles through Rg; a start near the bias avoids it.
.nodeset v(xg)={0.6*vdd} v(xs)={0.25*vdd} v(clkraw)=0

.control
op
* T1
let t1_id_ua = @n.xanalog.xcore.xm1.nsg13_lv_nmos[ids]*1e6
let t1_gm_ms = @n.xanalog.xcore.xm1.nsg13_lv_nmos[gm]*1e3
let t1_gmb_ms = @n.xanalog.xcore.xm1.nsg13_lv_nmos[gmb]*1e3
let t1_gds_ms = @n.xanalog.xcore.xm1.nsg13_lv_nmos[gds]*1e3
let t1_cgs_ff = (@n.xanalog.xcore.xm1.nsg13_lv_nmos[cgs] + @n.xanalog.xcore.xm1.nsg13_lv_nmos[cgsol])*1e15
let t1_cgd_ff = (@n.xanalog.xcore.xm1.nsg13_lv_nmos[cgd] + @n.xanalog.xcore.xm1.nsg13_lv_nmos[cgdol])*1e15
let t1_vgs_v = v(xg) - v(xs)
* TAIL
let tail_gds_ms = (@n.xanalog.xtail.xm2a.nsg13_lv_nmos[gds] + @n.xanalog.xtail.xm2b.nsg13_lv_nmos[gds] + @n.xanalog.xtail.xm2c.nsg13_lv_nmos[gds] + @n.xanalog.xtail.xm2d.nsg13_lv_nmos[gds] + @n.xanalog.xtail.xm2e.nsg13_lv_nmos[gds] + @n.xanalog.xtail.xm2f.nsg13_lv_nmos[gds])*1e3
let tail_vds_v = v(xanalog.xtail.drain)
* BIAS
let xg_v = v(xg)
let bias_k = v(xanalog.xbias.node1)/v(vdd)
let idd_ua = (i(vsense_vdd) + i(vsense_ib))*1e6
print t1_id_ua t1_gm_ms t1_gmb_ms t1_gds_ms t1_cgs_ff t1_cgd_ff t1_vgs_v
print tail_gds_ms tail_vds_v xg_v bias_k idd_ua

* IMPEDANCE MATRIX
ac lin 1 13.56meg 13.56meg
let z11 = v(xg)
let z21 = v(xs)
alter ixg acmag = 0
alter ixs acmag = 1
ac lin 1 13.56meg 13.56meg
let z12 = v(xg)
let z22 = v(xs)
let det = ac1.z11*z22 - z12*ac1.z21
let y11 = z22/det
let y22 = ac1.z11/det

* XG WITH XS AT AC GROUND
let xg_c_pf = imag(y11)/(2*pi*13.56e6)*1e12
let xg_g_us = real(y11)*1e6
print xg_c_pf xg_g_us

* XS WITH XG AT AC GROUND
let xs_c_pf = imag(y22)/(2*pi*13.56e6)*1e12
let xs_g_ms = real(y22)*1e3
print xs_c_pf xs_g_ms
.endc
.end
