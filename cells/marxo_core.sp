* MARXO sustaining transconductor
.subckt marxo_core XG XS VDD VSS

* SUSTAINING TRANSISTOR T1
* Forty 10 um fingers at 122 uA hold T1 in weak inversion (IC about 0.07). Model figures from the op bench
* at rest: gm 3.51 mS tt, 3.02 mS ss_hot; critical gm 0.68 mS, 140 ohm from 2.44 mS; Rn 196 ohm tt,
* 172 ohm ss_hot, 217 ohm ss_cold, 183 ohm ff_hot.
XM1 VDD XG XS VSS sg13_lv_nmos w=400u l=0.2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u $ gm/ID 28.7 of a 30.7 ceiling at tt
.ends marxo_core
