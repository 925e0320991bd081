* MARXO analog macro
.subckt marxo_ana XG XS IBIAS EN CLKRAW ENL VDDL CLK CLKOK VDD VSS

* ENABLE INVERTERS
XMpe1 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum with margin
XMne1 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum with margin
XMpe2 eni enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores EN for the blocks
XMne2 eni enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores EN for the blocks

* BLOCKS
Xcore XG XS VDD VSS marxo_core
Xtail XS IBIAS eni enb VSS marxo_tail
Xbias XG eni enb VDD VSS marxo_bias
Xbuf XG CLKRAW eni enb VDD VSS marxo_buf
Xpwr enb VDDL ENL CLK CLKOK VDD VSS marxo_pwr
.ends marxo_ana
