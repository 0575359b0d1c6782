* vimux_mux4_2: 4:1 multiplexer, X = one of A0..A3 by S1 S0
* a tree of transmission gates onto node M, S0 choosing within each pair onto N01 and N23
* and S1 between them, then a buffer of drive 1 and drive 2 onto X
* the transmission gates are 0.89 um pmos and 0.51 um nmos, narrow enough to leave the outer poly lanes free
* each buffer stage is one device at its full width with ng fingers, to show the 1:2 ratio at a glance, as netgen adds the widths of the drawn fingers

.SUBCKT vimux_mux4_2 X A0 A1 A2 A3 S0 S1 VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I X:O VDD:B VSS:B
MP_S0 S0B S0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_S0 S0B S0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_S1 S1B S1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_S1 S1B S1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_A0 N01 S0 A0 VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MN_A0 N01 S0B A0 VSS sg13_lv_nmos m=1 w=510.00n l=130.00n ng=1
MP_A1 N01 S0B A1 VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MN_A1 N01 S0 A1 VSS sg13_lv_nmos m=1 w=510.00n l=130.00n ng=1
MP_A2 N23 S0 A2 VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MN_A2 N23 S0B A2 VSS sg13_lv_nmos m=1 w=510.00n l=130.00n ng=1
MP_A3 N23 S0B A3 VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MN_A3 N23 S0 A3 VSS sg13_lv_nmos m=1 w=510.00n l=130.00n ng=1
MP_B0 M S1 N01 VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MN_B0 M S1B N01 VSS sg13_lv_nmos m=1 w=510.00n l=130.00n ng=1
MP_B1 M S1B N23 VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MN_B1 M S1 N23 VSS sg13_lv_nmos m=1 w=510.00n l=130.00n ng=1
MP_XB XB M VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_XB XB M VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_X X XB VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN_X X XB VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
.ENDS
