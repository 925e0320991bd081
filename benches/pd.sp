MARXO power-down from running: XG during the ring-down, the settled current, and the logic's share at that state
.include fixture.inc
.include ../cells/marxo_ana.sp
.include ../build/marxo_ctl.spice

* Two circuits: the macro with its loads for the transients, and marxo_ctl alone for an operating point with
* its pins held where the macro left them (logic=1). The logic's 924 transistors against the macro's 65 would
* set the pace of the 4 ms settling run.
.param logic=0
.if (logic == 0)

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
Xanalog xg xs ibias en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xload xg xs bench_loads
Xarm xg bench_motional im0={im_run}
Xclk clkraw vdd_load bench_load

* 1 mA, above the running motional current at every corner (at most 0.74 mA in the runs of osc,
* notes/running-amplitude.md), so the ring-down starts from at least the running swing.
.param im_run=1m
.save v(xg) i(vsense_vdd) i(vsense_load) i(vsense_ib) v(vddl) v(enl) v(clkraw) v(clk) v(clkok)

.else

* THE LOGIC ON VDDL AT THE SETTLED STATE
.param vddl_pd=0 enl_pd=0 clkraw_pd=0 clk_pd=0 clkok_pd=0
Vvddl vddl 0 {vddl_pd}
Venl enl 0 {enl_pd}
Vclkraw clkraw 0 {clkraw_pd}
Vclk clk 0 {clk_pd}
Vclkok clkok 0 {clkok_pd}
Xlogic enl clkraw clk clkok vddl 0 marxo_ctl
.save i(vvddl)

.endif

.options method=trap
.control
* RING-DOWN FROM THE RUNNING CURRENT
* The crystal's current only falls after EN does (2 L1/R1 is about 0.4 ms), so XG's lowest comes in the
* first microseconds of the clamp, and 18 us of ring-down hold it.
tran 0.1n 20u 0 0.2n
set ok = 1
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
  set ok = 0
end
if iload_early > 1e29
  set ok = 0
end
if iref_early > 1e29
  set ok = 0
end
if ivdd_late > 1e29
  set ok = 0
end
if iload_late > 1e29
  set ok = 0
end
if iref_late > 1e29
  set ok = 0
end

* THE LOGIC'S PINS AT THE END OF THE LATER WINDOW
let vddl_v = 1e30
let enl_v = 1e30
let clkraw_v = 1e30
let clk_v = 1e30
let clkok_v = 1e30
meas tran vddl_v avg v(vddl) from=3.99m to=4m
meas tran enl_v avg v(enl) from=3.99m to=4m
meas tran clkraw_v avg v(clkraw) from=3.99m to=4m
meas tran clk_v avg v(clk) from=3.99m to=4m
meas tran clkok_v avg v(clkok) from=3.99m to=4m
if vddl_v > 1e29
  set ok = 0
end
if enl_v > 1e29
  set ok = 0
end
if clkraw_v > 1e29
  set ok = 0
end
if clk_v > 1e29
  set ok = 0
end
if clkok_v > 1e29
  set ok = 0
end
set vddl = "$&vddl_v"
set enl = "$&enl_v"
set clkraw = "$&clkraw_v"
set clk = "$&clk_v"
set clkok = "$&clkok_v"

* MACRO AND LOAD, SETTLED
let tran_early_ua = (ivdd_early + iref_early)*1e6
let tran_late_ua = (ivdd_late + iref_late)*1e6
let ana_late_ua = (ivdd_late - iload_late + iref_late)*1e6
set tran_early_ua = "$&tran_early_ua"
set tran_late_ua = "$&tran_late_ua"
set ana_late_ua = "$&ana_late_ua"

* THE LOGIC'S SHARE
* Its supply current from VDDL at those pins; the header that feeds VDDL is already in the macro's share, so
* adding it counts the logic's part of the header's leakage twice, an overestimate of at most the share.
set logic_ok = 0
if $ok
  alterparam logic=1
  alterparam vddl_pd=$vddl
  alterparam enl_pd=$enl
  alterparam clkraw_pd=$clkraw
  alterparam clk_pd=$clk
  alterparam clkok_pd=$clkok
  reset
  op
  let ipd_logic_ua = -i(vvddl)*1e6
  if length(ipd_logic_ua) = 1
    set logic_ok = 1
  end
end

* TOTAL, MACRO ALONE, LOGIC AND DRIFT
if $logic_ok
  let ipd_early_ua = $tran_early_ua + ipd_logic_ua
  let ipd_ua = $tran_late_ua + ipd_logic_ua
  let ipd_ana_ua = $ana_late_ua
  let ipd_drift_ua = ipd_ua - ipd_early_ua
  let ipd_drift_pct = 100*ipd_drift_ua/ipd_ua
  print ipd_early_ua ipd_ua ipd_ana_ua ipd_logic_ua ipd_drift_ua ipd_drift_pct
else
  echo "error: a measure or the logic's operating point failed, no figure printed"
end
.endc
.end
