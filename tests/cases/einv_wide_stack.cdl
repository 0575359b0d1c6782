* vimux_einv_1 with the PMOS enable device of the stack at drive 2

.SUBCKT vimux_einv_1 Z A EN VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
MP_EN ENB EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_EN ENB EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_E PX ENB VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MP_A Z A PX VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_A Z A NX VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN_E NX EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
