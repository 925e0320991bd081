* MARXO tail mirror with power-down
.subckt marxo_tail XS IBIAS EN ENB VSS

* POWER-DOWN SWITCHES
XMsw IBIAS EN gate VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ opens IBIAS, low leakage
XMgnd gate ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds the mirror gate

* MIRROR 1:5 INTO SIX TAIL UNITS
* One 10 um / 2 um unit at 20 uA: VDSAT 0.14 to 0.20 V over the corners and 5 to 10 uS each, so six units
* add 0.03 to 0.06 mS to Gs. The tail sinks 122 uA at tt, 107 uA at ss_cold, where it keeps 0.21 V, and
* 133 uA at ff_hot: 1:6 ran XG up to VDD + 0.40 V at ff_hot (notes/running-amplitude.md).
XM5 gate gate VSS VSS sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ reference, 1.2 units
XM2a XS gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 1 of 6
XM2b XS gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 2 of 6
XM2c XS gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 3 of 6
XM2d XS gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 4 of 6
XM2e XS gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 5 of 6
XM2f XS gate VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail unit 6 of 6

* MIRROR GATE FILTER
XC4 gate VSS cap_cmim w=40u l=40u $ 2.4 pF, 2 pF or more at every corner
XCw1 XS VSS cparasitic c=10f $ drain strap of six units
XCw2 gate VSS cparasitic c=5f $ gate line over seven units
.ends marxo_tail
