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
XMdis slow ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties slow in 4 to 8 ns
XCs VSS slow VSS VSS sg13_lv_nmos w=18u l=18u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ 4.1 pF
Xst slow clr VDD VSS marxo_pwr_schmitt

* ENL = NOR(ENB, clr): low whenever EN is low, however short the pulse; slow only sets the release.
* EN low for 6 ns or more empties slow below the falling threshold at every corner (ss_cold and ss_hot
* need 6 ns, tt 3 ns, ff_hot 1 ns), so the full delay follows; a shorter pulse clears through ENL alone.
XMpl1 enlp ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the logic's clear tree
XMpl2 ENL clr enlp VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the logic's clear tree
XMnl1 ENL ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ENL falls with EN
XMnl2 ENL clr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the logic's clear tree

* SUPPLY LOSS
* vh holds VDD's peak; its well is vh, so no junction returns it to a falling VDD. Once VDD falls about a
* PMOS threshold below vh, Mbp raises bo, the latch Mq cuts bo's pull-down, and Mbo empties slow while vh
* lasts. The latch draws nothing once set, and resets through Mr when VDD is back with slow empty.
XMph vh vh VDD vh sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ peak-hold diode
XCh vh VSS cap_cmim w=10u l=10u $ 0.15 pF; MIM: a MOS gate of this size leaks 70 nA at ff_hot
XMbp bo VDD vh vh sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong: sets the latch early in a fall
* Four short NMOS in series: the kit's long NMOS has the lower threshold, 0.15/1 um carries 1.8 uA at 0.4 V
* (tt). vh drains only while the stack's current exceeds C(vh) times VDD's slew, so a 1 us fall sets the
* latch at 0.34 to 0.52 V of VDD, a 1 ms fall at 0.21 to 0.39 V (ff_hot: slow leaks empty by 0.18 V).
XMbn1 bo VDD bn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ weak stack, 1 of 4
XMbn2 bn1 VDD bn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ weak stack, 2 of 4
XMbn3 bn2 VDD bn3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ weak stack, 3 of 4
XMbn4 bn3 VDD bx VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ weak stack, 4 of 4
XMbk bx bq VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ cut once set
XMr bx clr VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ reset: VDD up and slow empty
XMqp bq bo vh vh sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.27u pd=1.27u $ latch
XMqn bq bo VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u $ latch
XMbo slow bo VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties 4 pF in under 1 us; short: at 0.5 um it leaks 10 nA at ff_hot

* OUTPUT HOLD
* While ENL is low the logic is cleared or unpowered, so they fight a driven high only for the clear's own delay.
XMclk CLK clr VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ CLK low while cleared
XMok CLKOK clr VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ CLKOK low while cleared
* Below the NMOS threshold at power-up only a passive path holds them: the host's clock load couples up to
* 30 nA into CLK on a 1 us ramp (33 mV at ss_cold against 197 mV without).
XRclk CLK VSS VSS rhigh w=0.5u l=340u b=0 $ about 1 Mohm: 1.2 uA while CLK is high, 0.6 uA running
XRok CLKOK VSS VSS rhigh w=0.5u l=340u b=0 $ about 1 Mohm: 1.2 uA while CLKOK is high; none in power-down
.ends marxo_pwr
