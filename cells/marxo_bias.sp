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
XMclamp XG clampgate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 43 ohm at ss_hot, under 100 ohm

* CLAMP RELEASE
* The clamp lets go over a few crystal periods, so the pump below takes over the crystal's current
* gradually instead of at one edge.
XMset clampgate EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the clamp within a few ns
XRrelease clampgate ENB VSS rhigh w=0.5u l=170u b=0 $ about 0.5 Mohm
XCrelease clampgate VSS cap_cmim w=8u l=32u $ 0.38 pF, 0.2 us with the resistor; tall for the macro's left column

* RE-ENABLE PUMP
* EN may rise while the crystal still rings and XG's bias sits at VSS. Rg alone takes 6 us to rebuild
* it, and XG swings half a volt below VSS meanwhile. For about 1.5 us after EN rises the pump sources
* current into XG whenever XG falls to VSS, so the bias is back within two or three cycles. The pump's
* gate sits one replica threshold above VSS, which places that level at VSS over the corners.
XMwreset window ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rearms at once when EN falls
XMwcharge window ENB VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, charges the window; 0.3 um wide, the narrowest that the row draws cleanly
XCwindow window VSS cap_cmim w=20u l=20u $ 0.6 pF
XMfeed feed window EN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feeds the replica while the window is open
XRfeed feed pumpgate VSS rhigh w=0.5u l=34u b=0 $ about 0.1 Mohm, 5 to 10 uA
XMreplica pumpgate pumpgate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one twentieth of the pump
XMoff pumpgate window VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pump off once the window closes
XMoffpd pumpgate ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pump off in power-down
XMpumpsw pumptop ENB VDD VDD sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ L 0.3 um: 8 nA in power-down at ff_hot, 50 nA at 0.13 um
XMpump pumptop pumpgate XG VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 0.1 to 0.2 mA at XG = VSS; from VDD, since node1 sagged with XG
.ends marxo_bias
