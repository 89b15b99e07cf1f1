* inverter for the generator and LEF tests
.SUBCKT ju_case_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
.ENDS
