* MARXO tail mirror with power-down
.subckt marxo_tail XS IBIAS EN ENB VSS

* POWER-DOWN SWITCHES
* Shortest length for the switches: the halo raises the threshold there, so at ff_hot a 5 um / 0.13 um
* NMOS leaks 14 nA where 5 um / 0.5 um leaks 91 nA.
XMsw1 IBIAS EN ibmid VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ opens IBIAS, stacked
XMsw2 ibmid EN gate VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ stacked pair leaks 6 nA at ff_hot, drops 80 mV at ss_cold
XMgnd gate ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds the mirror gate
XMpd XS EN drain VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 17 nA through T1 and the tail at ff_hot, 330 nA without it; drops 13 mV

* MIRROR 1:5 INTO SIX TAIL UNITS
* One 10 um / 2 um unit at 20 uA: VDSAT 0.14 to 0.20 V over the corners and 5 to 10 uS each, so six units
* add 0.03 to 0.06 mS to Gs. The tail sinks 122 uA at tt, 107 uA at ss_cold, where it keeps 0.21 V behind
* XMpd, and 133 uA at ff_hot: 1:6 ran XG up to VDD + 0.40 V at ff_hot (notes/running-amplitude.md).
XM5 gate gate VSS VSS sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ reference, 1.2 units
XM2a drain gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 1 of 6
XM2b drain gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 2 of 6
XM2c drain gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 3 of 6
XM2d drain gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 4 of 6
XM2e drain gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 5 of 6
XM2f drain gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 6 of 6

* MIRROR GATE FILTER
XC4 gate VSS cap_cmim w=40u l=40u $ 2.4 pF, 2 pF or more at every corner
.ends marxo_tail
