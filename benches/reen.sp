MARXO re-enable during the ring-down: EN low for 8 us, then high again at four phases of the crystal
.include fixture.inc
.include ../cells/marxo_ana.sp

* SUPPLIES AND SENSE
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference
Vsense_ib ib_src ibias 0

* ENABLE FALLS AT 0.5 US AND RISES 8 US LATER, A QUARTER OF THE CRYSTAL'S PERIOD LATER EACH RUN
.param phase=0
.param t_rise={8.5u + phase*18.44n}
Ven en_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 {t_rise} 0 {t_rise + 1n} {vdd})
Ren en_src en 1k

* MACRO, CRYSTAL AND LOADS
Xanalog xg xs ibias en clkraw vdd 0 marxo_ana
Xload xg xs bench_loads
Xarm xg bench_motional im0={im_run}
Xclk clkraw vdd bench_load

* 1 mA, above the running motional current at every corner (osc prints it as im_end_ma).
.param im_run=1m

.save v(xg) v(xs) v(vdd) v(xanalog.xbias.pumpgate) v(xanalog.xbias.clampgate)
.options method=trap
.control
set xg_worst = 10
set vdg_worst = 0
set vgs_worst = 0
set complete = 1
foreach ph 0 1 2 3
  alterparam phase=$ph
  reset
  tran 0.1n 12.1u 0 0.1n

  * EXTREMES AFTER EN FALLS
  let after = time ge 0.5u
  let xg_low = vecmin(v(xg) + 10*(1 - after))
  let vdg_high = vecmax(abs(v(vdd) - v(xg))*after)
  let vgs_high = vecmax(abs(v(xg) - v(xs))*after)
  echo "phase $ph: lowest XG $&xg_low V, largest drain-gate $&vdg_high V, gate-source $&vgs_high V"
  let lower = xg_low lt $xg_worst
  if lower
    set xg_worst = "$&xg_low"
  end
  let higher = vdg_high gt $vdg_worst
  if higher
    set vdg_worst = "$&vdg_high"
  end
  let higher = vgs_high gt $vgs_worst
  if higher
    set vgs_worst = "$&vgs_high"
  end

  * THE RUN REACHED ITS END WITH THE PUMP AND THE CLAMP RELEASED
  * The pump's window is longest at ss_hot, 2.8 us; the run goes on 3.5 us after the last rise.
  let last = length(time) - 1
  let finished = (time[last] ge 12.09u)*(v(xanalog.xbias.pumpgate)[last] lt 50m)*(v(xanalog.xbias.clampgate)[last] lt 50m)
  if finished
  else
    echo "error: phase $ph stopped early or ended with the pump or the clamp still on"
    set complete = 0
  end
end

* WORST OF THE FOUR PHASES
if $complete
  echo "xg_min_v = $xg_worst"
  echo "vdg_max_v = $vdg_worst"
  echo "vgs_max_v = $vgs_worst"
end
.endc
.end
