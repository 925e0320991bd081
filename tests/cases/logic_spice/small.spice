* small, typed out from the routed netlist by flow/logic_spice.py
.subckt small EN CLK Q VDD VSS
X_1_ d_0_ Q VDD VSS sg13g2_inv_1
Xq__DFF_PN0_ Q CLK d_0_ EN VDD VSS sg13g2_dfrbpq_1
Xtie net1 VDD VSS sg13g2_tiehi
.ends small
