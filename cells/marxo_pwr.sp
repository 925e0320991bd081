* MARXO logic supply and clear
.subckt marxo_pwr_schmitt IN OUT VDD VSS
XMn1 nx IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ lower stack
XMn2 OUT IN nx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ upper stack
XMn3 VDD OUT nx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, raises the rising threshold
XMp1 px IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ upper stack
XMp2 OUT IN px VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lower stack
XMp3 VSS OUT px VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback, lowers the falling threshold
.ends marxo_pwr_schmitt

.subckt marxo_pwr ENB VDDL ENL CLK CLKOK VDD VSS
* LOGIC SUPPLY
* L 0.3 um: off at ff_hot the header leaks 0.45 nA/um there against 3.65 nA/um at 0.13 um, for about twice the
* on-resistance.
XMh VDDL ENB VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 as=6.8p ad=6.8p ps=53.6u pd=53.6u $ 18 nA off at ff_hot; 67 to 154 ohm on, 1.5 mV at the logic's 10 uA
XMoff VDDL ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the logic at 0 V in power-down; takes the header's leakage
XCd1 VSS VDDL VSS VSS sg13_lv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u $ decoupling, 2.5 pF at 12.7 fF/um2
XCd2 VSS VDDL VSS VSS sg13_lv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u $ the logic's edges draw 2.5 mA peaks,
XCd3 VSS VDDL VSS VSS sg13_lv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u $ 0.7 pC a cycle at tt: 10 pF holds
XCd4 VSS VDDL VSS VSS sg13_lv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u $ the droop to 37 mV at ff_hot

* CLEAR
* The stack charges 4 pF for 17 to 27 us after EN rises, and only once VDD exceeds the PMOS threshold, so on a
* supply ramp with EN high the clear holds past a 10 us ramp's end as well.
XMs1 s1 ENB VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ charging stack, 1 of 4
XMs2 s2 ENB s1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ charging stack, 2 of 4
XMs3 s3 ENB s2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ charging stack, 3 of 4
XMs4 slow ENB s3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ charging stack, 4 of 4
XMdis slow ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ENL falls 3 to 9 ns after EN
XCs VSS slow VSS VSS sg13_lv_nmos w=18u l=18u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ 4.1 pF
Xst slow clr VDD VSS marxo_pwr_schmitt
XMpl ENL clr VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the logic's clear tree
XMnl ENL clr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the logic's clear tree

* OUTPUT HOLD
* While ENL is low the logic is cleared or unpowered, so they fight a driven high only for the clear's own delay.
XMclk CLK clr VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ CLK low while cleared
XMok CLKOK clr VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ CLKOK low while cleared
.ends marxo_pwr
