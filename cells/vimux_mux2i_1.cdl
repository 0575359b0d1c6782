* vimux_mux2i_1: inverting 2:1 multiplexer, Y = !(S ? A1 : A0)
* transmission gates onto node M, then the output inverter

.SUBCKT vimux_mux2i_1 Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MP_S SB S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_S SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_T0 M S A0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_T0 M SB A0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_T1 M SB A1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_T1 M S A1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_Y Y M VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_Y Y M VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
