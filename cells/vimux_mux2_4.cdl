* vimux_mux2_4: 2:1 multiplexer, X = S ? A1 : A0
* transmission gates onto node M, then a buffer of drive 2 and drive 4 onto X
* each buffer stage is one device at its full width with ng fingers, to show the 1:2 ratio at a glance, as netgen adds the widths of the drawn fingers

.SUBCKT vimux_mux2_4 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MP_S SB S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_S SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_T0 M S A0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_T0 M SB A0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_T1 M SB A1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_T1 M S A1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_XB XB M VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN_XB XB M VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP_X X XB VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN_X X XB VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
.ENDS
