* MARXO gate bias with power-down clamp
.subckt marxo_bias XG EN ENB VDD VSS

* DIVIDER
* T3 wide near threshold, T4 long and in strong inversion: node1 = k*VDD with k 0.715 at tt,
* 0.63 at ss_cold (the tail keeps 0.29 V there), 0.79 at ff_hot; 2 uA at tt, 3.7 uA at ff_hot.
XMtop top ENB VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the divider's top
XM3 node1 node1 top VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ wide, sets VDD - node1 near threshold
XM4 VSS VSS node1 node1 sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, sets the current; own well
XMgnd node1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds node1

* GRID RESISTOR
XRg node1 XG VSS rhigh w=0.5u l=125u b=0 $ about 370 kohm, 300 kohm or more at every corner

* POWER-DOWN CLAMP
* Off while running, it leaks up to 50 nA at ff_hot, which moves XG by about 20 mV through Rg.
XMclamp XG ENB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 43 ohm at ss_hot, under 100 ohm
.ends marxo_bias
