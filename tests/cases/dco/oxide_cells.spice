* two-level hierarchy for the oxide walk, with a kit cell defined twice
.subckt top a b ctl vdd vss
xleaf a ctl mid vdd vss leaf
xinv b ctl vdd vss sg13g2_inv_1
.ends

.subckt leaf p g q vdd vss
xn1 p g q vss sg13_lv_nmos w=1u l=0.13u
xp1 q g p vdd sg13_lv_pmos w=2u l=0.13u
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
