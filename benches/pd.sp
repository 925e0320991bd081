MARXO power-down from running: XG during the ring-down, then the settled current
.include fixture.inc
.include ../cells/marxo_ana.sp

* SUPPLIES AND SENSE
* The standard-cell load has a sense source of its own, so the macro's share is known.
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vsense_load vdd vdd_load 0
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference
Vsense_ib ib_src ibias 0

* ENABLE FALLS AT 2 US
Ven en_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Ren en_src en 1k

* MACRO, CRYSTAL AND LOADS
Xanalog xg xs ibias en clkraw vdd 0 marxo_ana
Xload xg xs bench_loads
Xarm xg bench_motional im0={im_run}
Xclk clkraw vdd_load bench_load

* 1 mA, above the running motional current at every corner (at most 0.74 mA in the runs of osc,
* notes/running-amplitude.md), so the ring-down starts from at least the running swing.
.param im_run=1m

.save v(xg) i(vsense_vdd) i(vsense_load) i(vsense_ib)
.options method=trap
.control
* RING-DOWN FROM THE RUNNING CURRENT
* The crystal's current only falls after EN does (2 L1/R1 is about 0.4 ms), so XG's lowest comes in the
* first microseconds of the clamp, and 18 us of ring-down hold it.
tran 0.1n 20u 0 0.2n
let xg_min = 1e30
meas tran xg_min min v(xg) from=2u to=20u
if xg_min < 1e29
  let xg_min_v = xg_min
  print xg_min_v
else
  echo "error: no lowest XG in the ring-down"
end

* SETTLING WITH THE MOTIONAL ARM AT REST
* The same circuit with the arm present but carrying no current, at a coarse step: XS (71 pF) drains
* through the tail's leakage for about 2 ms at ff_hot, which the ring-down's fine step cannot afford.
* Backward Euler damps the small ringing that the clamp's edge leaves in the arm, which under trap keeps
* the step small for the whole run. The leakage moves over hundreds of microseconds.
alterparam im_run=0
reset
option method=gear maxord=1
tran 10n 4m 0 50n
let ok = 1
let ivdd_early = 1e30
let iload_early = 1e30
let iref_early = 1e30
let ivdd_late = 1e30
let iload_late = 1e30
let iref_late = 1e30
meas tran ivdd_early avg i(vsense_vdd) from=3.0m to=3.5m
meas tran iload_early avg i(vsense_load) from=3.0m to=3.5m
meas tran iref_early avg i(vsense_ib) from=3.0m to=3.5m
meas tran ivdd_late avg i(vsense_vdd) from=3.5m to=4m
meas tran iload_late avg i(vsense_load) from=3.5m to=4m
meas tran iref_late avg i(vsense_ib) from=3.5m to=4m
if ivdd_early > 1e29
  let ok = 0
end
if iload_early > 1e29
  let ok = 0
end
if iref_early > 1e29
  let ok = 0
end
if ivdd_late > 1e29
  let ok = 0
end
if iload_late > 1e29
  let ok = 0
end
if iref_late > 1e29
  let ok = 0
end

* TOTAL, MACRO ALONE AND DRIFT
let ipd_early_ua = (ivdd_early + iref_early)*1e6
let ipd_ua = (ivdd_late + iref_late)*1e6
let ipd_ana_ua = (ivdd_late - iload_late + iref_late)*1e6
let ipd_drift_ua = ipd_ua - ipd_early_ua
let ipd_drift_pct = 100*ipd_drift_ua/ipd_ua
if ok
  print ipd_early_ua ipd_ua ipd_ana_ua ipd_drift_ua ipd_drift_pct
else
  echo "error: a measure failed, no figure printed"
end
.endc
.end
