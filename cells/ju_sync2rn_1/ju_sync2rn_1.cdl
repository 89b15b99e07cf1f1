* ju_sync2rn_1 two-stage synchroniser, rising edge, asynchronous active-low reset to Q = 0
* the first stage's master loop (nand and clocked inverter) is wide, so that a metastable state resolves quickly
.SUBCKT ju_sync2rn_1 CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B

* clock inverse of each stage; the true phase is CLK itself
MNK1 cn1 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPK1 cn1 CLK VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MNK2 cn2 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPK2 cn2 CLK VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1

* stage 1, D through a transmission gate into the master, whose nand and clocked inverter are wide
MN1A m1 cn1 D VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1A m1 CLK D VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MN1B b1 m1 x1 VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN1C x1 RESET_B VSS VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MP1B b1 m1 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP1C b1 RESET_B VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN1D m1 CLK y1 VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN1E y1 b1 VSS VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MP1D m1 cn1 z1 VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP1E z1 b1 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN1F b1 CLK c1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1F b1 cn1 c1 VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MN1G s1 c1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1G s1 c1 VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MN1H c1 cn1 u1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1I u1 s1 v1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1J v1 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1H c1 CLK w1 VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MP1I w1 s1 VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MP1J w1 RESET_B VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1

* stage 2, D from stage 1
MN2A m2 cn2 s1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2A m2 CLK s1 VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MN2B b2 m2 x2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2C x2 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2B b2 m2 VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MP2C b2 RESET_B VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MN2D m2 CLK y2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2E y2 b2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2D m2 cn2 z2 VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MP2E z2 b2 VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MN2F b2 CLK c2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2F b2 cn2 c2 VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MN2G s2 c2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2G s2 c2 VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MN2H c2 cn2 u2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2I u2 s2 v2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2J v2 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2H c2 CLK w2 VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MP2I w2 s2 VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MP2J w2 RESET_B VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1

* output
MNQ Q c2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPQ Q c2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
