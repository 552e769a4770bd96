* Made-up cells for the view comparison tests

.SUBCKT occn_inv_ok A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1120n l=0.13u ng=1
.ENDS

.SUBCKT occn_inv_order Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT occn_inv_rename A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Z A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT occn_inv_width A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS

.SUBCKT occn_inv_hv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=740.00n l=450.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
