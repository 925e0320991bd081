MARXO power-up with EN tied high: CLK, CLKOK and the logic's clear on a VDD ramp of 10 us, then EN low and high, then a loss of VDD
.include fixture.inc
.include ../cells/marxo.sp
.include ../build/marxo_ctl.spice

* SUPPLIES
* VDD and the host's bench supply ramp from 0 together in 10 us, and after the second release fall to 0 V
* in 1 us, stay off 10 us and come back in 1 us.
Vdd vdd 0 pwl(0 0 10u {vdd} 68u {vdd} 69u 0 79u 0 80u {vdd})
Vbench vbench 0 pwl(0 0 10u {vdd} 68u {vdd} 69u 0 79u 0 80u {vdd})
Xref ibias vbench bench_reference_res
* The host's bias line, as in osc
Cib ibias 0 100f

* ENABLE ON VDD THROUGH 1 KOHM, LOW FROM 36 TO 41 US
* ENL rises 13 to 21 us after VDD or EN: both releases fall about 5 us or more before EN's fall and VDD's loss.
Ven en_src 0 pwl(0 0 10u {vdd} 36u {vdd} 36.001u 0 41u 0 41.001u {vdd} 68u {vdd} 69u 0 79u 0 80u {vdd})
Ren en_src en 1k

* THE HOST'S REFERENCE
* A resistor from the bench supply, about 25 uA into the IBIAS pin at VDD, in place of the fixture's mirror, whose
* diode node ngspice named where the transient stopped with 'timestep too small' as a trigger switched; with the
* resistor more corners run through, not all (notes/powerup-options-after-reset.md). Nothing this bench measures
* depends on the bias current's exact value: the crystal rests and the rows are CLK, CLKOK and the clear.
.subckt bench_reference_res ibias vbench
Rref vbench ibias 30k
.ends

* IP, THE CRYSTAL'S LOADS, HOST'S CLOCK LOAD
* The crystal at rest, without its motional arm: at rest the arm carries only the nanoamperes that EN's edges
* ring into it, which no row here sees (the figures moved by under 0.5% without it at tt and ff_hot), and its
* 13.56 MHz ring held the step near 1 ns, so that a corner took 6 to over 20 minutes against 1 to 2 without it.
Xip xg xs ibias en clk clkok vdd 0 marxo
Xload xg xs bench_loads
Xclk clk vdd bench_load

.save v(vdd) v(en) v(clk) v(clkok) v(xip.vddl) v(xip.enl)
.control
* Trap with the charge tolerance down from 1e-14 C, so that the step control sees nodes of about 1 fC: at the
* default the 1 us ramp stops at 0.44 us, where the logic's latches settle as VDDL passes 0.5 V. No setting
* tried runs the clear's release through in every case (notes/powerup-options-after-reset.md).
option chgtol=1e-16 rshunt=1e12
tran 1n 93u 0 50n
wrdata powerup_10u.txt v(vdd) v(en) v(xip.vddl) v(xip.enl) v(clk) v(clkok)
.endc
.end
