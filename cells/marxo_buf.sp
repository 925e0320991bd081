* MARXO squaring buffer
* The buffer is marxo_buf_open with its self-bias loop closed: the loop bench opens it at Rf
* through the RFB port, and the hysteresis bench drives the Schmitt trigger alone.

.subckt marxo_buf_schmitt IN OUT VDDB VDD VSS
XMn1 nx IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ lower stack
XMn2 OUT IN nx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ upper stack
XMn3 VDDB OUT nx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the rising threshold
XMp1 px IN VDDB VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ upper stack
XMp2 OUT IN px VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ lower stack
XMp3 VSS OUT px VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ feedback, sets the falling threshold
.ends marxo_buf_schmitt

.subckt marxo_buf_open XG IN RFB CLKRAW EN ENB VDD VSS
* SUPPLY HEADERS
* The gain stage has a header of its own. On a shared one the Schmitt trigger's current, which follows
* its input, moves the gain stage's rail and adds a second path around Rf (57 degrees at ff_hot).
XMha vdda ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u $ 14 mV drop at 36 uA (ff_hot)
XMhd vddd ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=13.36u pd=13.36u $ 11 mV at 57 uA (ff_hot), edges of the load

* AC COUPLING AND SELF-BIAS
XCac XG IN cap_cmim w=9u l=9u $ 123 fF: the series load on XG stays below 150 fF
XRf o1 RFB VSS rhigh w=0.5u l=700u b=0 $ about 2 Mohm

* GAIN STAGE, BIASED AT ITS TRIP POINT
* One inverter only. A second one at its trip point toggled CLKRAW from 0.63 mV at XG and left
* 5.4 rms of its noise to the hysteresis.
XMn1 o1 IN VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L 0.25 um: trip at VDD/2 over corners
XMp1 o1 IN vdda VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4:1 puts the trip at VDD/2

* SCHMITT TRIGGER
Xst o1 o2 vddd VDD VSS marxo_buf_schmitt

* OUTPUT INVERTER AND POWER-DOWN HOLD
XMn4 CLKRAW o2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the standard-cell load
XMp4 CLKRAW o2 vddd VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ drives the standard-cell load
XMoff CLKRAW ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds CLKRAW low in power-down
.ends marxo_buf_open

.subckt marxo_buf XG CLKRAW EN ENB VDD VSS
Xopen XG in in CLKRAW EN ENB VDD VSS marxo_buf_open
.ends marxo_buf
