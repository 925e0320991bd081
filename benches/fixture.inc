* MARXO BENCH PARTS, OFF CHIP OR THE HOST'S

* CRYSTAL SHUNT, LOAD CAPACITORS AND PADS
.subckt bench_loads xg xs
C0 xg 0 6p
Ca xg xs 10p
Cb xs 0 60p
Cpadg xg 0 1p
Cpads xs 0 1p
.ends

* MOTIONAL ARM
* At the operating point the source's current circulates through L1, which is a short there. It
* steps to zero at t = 0, so the arm starts at a current peak of im0 with C1 and the bias at rest
* (a kick through C1 instead would shift XG's level until Rg recharges it).
.subckt bench_motional xg params: im0=1n
Lm xg m1 6.9m
Ikick m1 xg pwl(0 {im0} 10p 0)
Cm m1 m2 0.02p
Rm m2 m3 35
Vm m3 0 0
.ends

* HOST REFERENCE, 25 uA FROM A PMOS MIRROR ON ITS OWN SUPPLY
.subckt bench_reference ibias vbench
Iref dref 0 25u
Cdref dref vbench 2p
XMd dref dref vbench vbench sg13_lv_pmos w=8u l=2u ng=2 as=1.44p ad=0.76p ps=10.4u pd=4.38u
XMo ibias dref vbench vbench sg13_lv_pmos w=8u l=2u ng=2 as=1.44p ad=0.76p ps=10.4u pd=4.38u
.ends

* STANDARD-CELL LOAD ON CLKRAW
.subckt bench_load clk vdd
XF q qn clk qn vdd vdd 0 sg13g2_dfrbp_1
XI y clk vdd 0 sg13g2_inv_4
Cy y 0 5f
Cq q 0 5f
.ends
