MARXO model bench: start-up from EN with 1 nA in the crystal, on the Verilog-A amplifier and marxo_ctl
.include ../fixture.inc

* Fitted at the corner by model/bench.py, which replaces this line
.model amp marxo_amp

* Toggle amplitude of the macro's buffer at XG, measured at the corner by model/bench.py, and the logic's count
.param toggle=0.014 edges=8192

* Motional current at EN's rise and the run's end, just past clkok_time's limit, set by model/bench.py
.param im_start=1n tstop=3.05m

* SUPPLIES
Vdd vdd 0 {vdd}

* ENABLE RISES AT 100 NS
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Ren en_src en 1k

* AMPLIFIER, CRYSTAL AND LOADS
Namp xg xs en vdd 0 amp
Xload xg xs bench_loads
Xarm xg bench_motional im0={im_start}

* BUFFER AS ITS TOGGLE THRESHOLD
* A copy of XG without load, high-passed at 0.16 MHz as the buffer's coupling does, sets CLKRAW when it
* passes +toggle and clears it below -toggle, so CLKRAW toggles once XG's swing exceeds the amplitude that
* toggles the transistor buffer. EN low holds CLKRAW low, as the buffer's power-down does.
Aen [en] [en_d] enable
.model enable adc_bridge in_low={vdd/2} in_high={vdd/2}
Exg xg_copy 0 xg 0 1
Chp xg_copy hp 1p
Rhp hp 0 1meg
Bneg hp_neg 0 v = -v(hp)
Aabove [hp] [above] threshold
Abelow [hp_neg] [below] threshold
.model threshold adc_bridge in_low={toggle} in_high={toggle}
Aenb en_d en_n inverter
.model inverter d_inverter
Abuffer above below en_d NULL en_n clkraw NULL latch
.model latch d_srlatch ic=0

* CLKOK
* The logic drives nothing of the analog side, so marxo_ctl runs afterwards in Icarus on this run's EN and CLKRAW,
* which eprvcd writes out, rather than beside it through d_cosim, which steps Icarus at every analog step and
* took two thirds of the run. Here a divider of CLKRAW stands in for the count, at the logic's own (edges + 2)th
* rising edge after EN, only to end the run and place the window on XG; model/bench.py takes CLKOK's time from
* the logic and fails when the two differ.
Aok clkraw ok_mark ok_edge
.model ok_edge d_fdiv div_factor=65536 high_cycles={edges + 1}
Aok_n ok_mark ok_n inverter
Aok_ff en_d ok_n NULL NULL clkok_d NULL ok_ff
.model ok_ff d_dff ic=0
Aout [clkok_d tenth] [clkok tenth_a] logic
.model logic dac_bridge out_low=0 out_high={vdd}

* TENTH EDGE OF CLKRAW
* CLKRAW stays digital: a bridge's ramps put breakpoints on the analog side, and the first-order step that trap
* takes after each one drains the crystal (notes/model-startup-event-damping.md). A divider marks the tenth
* rising edge with one fall instead.
Atenth clkraw tenth tenth_edge
.model tenth_edge d_fdiv div_factor=65536 high_cycles=9

* A 1 nA start needs tight absolute tolerances, and gear would damp it away. Trap keeps the crystal's energy,
* so a step of T/50 only lowers every frequency of the run by (w h)^2/12 = 0.13%; the growth deck uses the same.
.options method=trap vntol=1n abstol=1e-15
.save v(xg) v(clkok) v(tenth_a) i(v.xarm.vm)
* The 100 ns print step only sets the spacing of the waveform written for the datasheet, which runs on
* to tstop with zeros after the stop.
.tran 100n {tstop} 0 1.474n
.csparam clkok_high={0.9*vdd}
.csparam clkok_level={0.75*vdd}
.csparam half_vdd={vdd/2}

.control
pre_osdi ../../build/marxo_amp.osdi
* XSPICE lowers trtol from 7 to 1 in a netlist with A devices, and at T/50 the truncation error then rejects
* steps. With trtol at 7 the run rejects under ten steps at tt, as when Icarus ran beside it and could not step
* back (notes/model-startup-time-reversal.md).
set xtrtol = 7
* The run ends at CLKOK, or at tstop, just past the 3 ms limit. It prints how far it ran and whether CLKOK rose;
* model/bench.py takes a run that ends at tstop without CLKOK as a bound on EN to CLKOK, and fails any other.
stop when v(clkok) > $&clkok_high
run
let t_run_ms = time[length(time) - 1]*1e3
meas tran clkok_peak max v(clkok)
let clkok_rose = clkok_peak gt $&clkok_level
print t_run_ms clkok_rose
if clkok_rose
  meas tran t_clkok when v(clkok)=$&clkok_level rise=1
  meas tran t_edge10 when v(tenth_a)=$&half_vdd fall=1
  let t_before = t_clkok - 1u
  meas tran im_clkok max i(v.xarm.vm) from=$&t_before to=$&t_clkok
  meas tran xg_hi max v(xg) from=$&t_before to=$&t_clkok
  meas tran xg_lo min v(xg) from=$&t_before to=$&t_clkok
  let t_clkok_ms = t_clkok*1e3
  let t_edge10_ms = t_edge10*1e3
  let im_clkok_ua = im_clkok*1e6
  let xg_clkok_mv = (xg_hi - xg_lo)/2*1e3
  print t_clkok_ms t_edge10_ms im_clkok_ua xg_clkok_mv
end
eprvcd en_d clkraw > startup.vcd
linearize i(v.xarm.vm) v(clkok)
wrdata startup.txt i(v.xarm.vm) v(clkok)
.endc
.end
