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
XMh VDDL ENB VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 as=6.8p ad=6.8p ps=53.6u pd=53.6u
XMoff VDDL ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCd1 VSS VDDL VSS VSS sg13_lv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XCd2 VSS VDDL VSS VSS sg13_lv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XCd3 VSS VDDL VSS VSS sg13_lv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XCd4 VSS VDDL VSS VSS sg13_lv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* CLEAR
XMs1 s1 ENB VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
XMs2 s2 ENB s1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
XMs3 s3 ENB s2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
XMs4 slow ENB s3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
XMdis slow ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCs VSS slow VSS VSS sg13_lv_nmos w=18u l=18u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
Xst slow clr VDD VSS marxo_pwr_schmitt
XMpl ENL clr VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnl ENL clr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT HOLD
XMclk CLK clr VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMok CLKOK clr VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends marxo_pwr
