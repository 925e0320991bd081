* MARXO gate bias with power-down clamp
.subckt marxo_bias XG EN ENB VDD VSS

* DIVIDER
* T3 near threshold, T4 in strong inversion: node1 = k*VDD with k 0.60 at tt, 0.56 at ss_cold (the tail
* keeps 0.21 V there), 0.63 at ff_hot; 1.7 uA at tt, 3.5 uA at ff_hot. The two sizes came from a sweep
* over the corners for the least spread of node1 that keeps 0.6 V at ss_cold: 0.60 to 0.84 V, against
* 0.68 to 1.04 V with a wide T3, which put XG's top 0.40 V above VDD at ff_hot (notes/running-amplitude.md).
XMtop top ENB VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the divider's top
XM3 node1 node1 top VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sets VDD - node1 near threshold
XM4 VSS VSS node1 node1 sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the current; own well
XMgnd node1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds node1

* GRID RESISTOR
XRg node1 XG VSS rhigh w=0.5u l=125u b=0 $ about 370 kohm, 300 kohm or more at every corner

* POWER-DOWN CLAMP
* Off while running, it leaks up to 50 nA at ff_hot, which moves XG by about 20 mV through Rg.
XMclamp XG ENB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 43 ohm at ss_hot, under 100 ohm
XCw1 XG VSS cparasitic c=5f $ clamp and Rg to the gate bus
.ends marxo_bias
