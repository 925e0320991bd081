MARXO re-enable during the ring-down: EN low for 8 us, then high again at four phases of the crystal
.include fixture.inc
.include ../cells/marxo_ana.sp

* SUPPLIES AND SENSE
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference
Vsense_ib ib_src ibias 0

* ENABLE FALLS AT 3 US AND RISES 8 US LATER, A QUARTER OF THE CRYSTAL'S PERIOD LATER EACH RUN
* The first 3 us let the kicked start settle; the figures are taken from EN's fall on.
.param phase=0
.param t_rise={11u + phase*18.44n}
Ven en_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 {t_rise} 0 {t_rise + 1n} {vdd})
Ren en_src en 1k

* MACRO, CRYSTAL AND LOADS
Xanalog xg xs ibias en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xload xg xs bench_loads
Xarm xg bench_motional im0={im_run}
Xclk clkraw vdd bench_load

* 0.8 mA, above the running motional current that osc finds at every corner and crossing run
* (0.74 mA at most, fast devices at 1.32 V and -40 C, notes/running-amplitude.md).
.param im_run=0.8m

.save v(xg) v(xs) v(vdd) v(xanalog.xbuf.in) v(xanalog.xbias.pumpgate) v(xanalog.xbias.clampgate)
.options method=trap
.control
set xg_worst = 10
set xg_top_worst = -10
set bufin_worst = 10
set bufin_top_worst = -10
set vdg_worst = 0
set vgs_worst = 0
set complete = 1
foreach ph 0 1 2 3
  alterparam phase=$ph
  reset
  tran 0.2n 14.6u 0 0.2n

  * EXTREMES AFTER EN FALLS, TOPS AFTER IT RISES
  * Tops are heights above VDD. Before EN falls the crystal carries the seed, more than its running
  * current, so the tops are taken from EN's rise on; osc holds them at the true running amplitude.
  let after = time ge 3u
  let rise_time = 11u + $ph*18.44n
  let again = time ge rise_time
  let xg_low = vecmin(v(xg) + 10*(1 - after))
  let xg_top = vecmax((v(xg) - v(vdd))*again - 10*(1 - again))
  let bufin_low = vecmin(v(xanalog.xbuf.in) + 10*(1 - after))
  let bufin_top = vecmax((v(xanalog.xbuf.in) - v(vdd))*again - 10*(1 - again))
  let vdg_high = vecmax(abs(v(vdd) - v(xg))*after)
  let vgs_high = vecmax(abs(v(xg) - v(xs))*after)
  echo "phase $ph: XG $&xg_low V to $&xg_top V above VDD, buffer input $&bufin_low V to $&bufin_top V above VDD"
  echo "phase $ph: largest drain-gate $&vdg_high V, gate-source $&vgs_high V"
  let lower = xg_low lt $xg_worst
  if lower
    set xg_worst = "$&xg_low"
  end
  let higher = xg_top gt $xg_top_worst
  if higher
    set xg_top_worst = "$&xg_top"
  end
  let lower = bufin_low lt $bufin_worst
  if lower
    set bufin_worst = "$&bufin_low"
  end
  let higher = bufin_top gt $bufin_top_worst
  if higher
    set bufin_top_worst = "$&bufin_top"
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
  * The run goes on 3.5 us after the last rise, past the pump's longest window (ss_hot).
  let last = length(time) - 1
  let finished = (time[last] ge 14.59u)*(v(xanalog.xbias.pumpgate)[last] lt 50m)*(v(xanalog.xbias.clampgate)[last] lt 50m)
  if finished
  else
    echo "error: phase $ph stopped early or ended with the pump or the clamp still on"
    set complete = 0
  end
end

* WORST OF THE FOUR PHASES
if $complete
  echo "xg_min_v = $xg_worst"
  echo "xg_top_v = $xg_top_worst"
  echo "bufin_min_v = $bufin_worst"
  echo "bufin_top_v = $bufin_top_worst"
  echo "vdg_max_v = $vdg_worst"
  echo "vgs_max_v = $vgs_worst"
end
.endc
.end
