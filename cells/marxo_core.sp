* MARXO sustaining transconductor
.subckt marxo_core XG XS VDD VSS

* SUSTAINING TRANSISTOR T1
* Forty 10 um fingers at 150 uA hold T1 in weak inversion (IC about 0.1). Model figures from the op bench
* at rest: gm 4.24 mS tt, 3.77 mS ss_hot; critical gm 0.48 mS, 140 ohm from 1.42 mS; Rn 225 ohm tt,
* 205 ohm ss_hot, 262 ohm ss_cold, 216 ohm ff_hot.
XM1 VDD XG XS VSS sg13_lv_nmos w=400u l=0.2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u $ gm/ID 28 of a 30.7 ceiling at tt
.ends marxo_core
