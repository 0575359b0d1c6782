* case_tg_select_runs_narrow: the first stage of vimux_mux4_2 alone, for the router's test
* two transmission-gate runs onto N01 and N23 that share S0 and its inverter, the gates narrowed as in the cell

.SUBCKT case_tg_select_runs_narrow N01 N23 A0 A1 A2 A3 S0 VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I N01:O N23:O VDD:B VSS:B
MP_S0 S0B S0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN_S0 S0B S0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP_A0 N01 S0 A0 VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MN_A0 N01 S0B A0 VSS sg13_lv_nmos m=1 w=510.00n l=130.00n ng=1
MP_A1 N01 S0B A1 VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MN_A1 N01 S0 A1 VSS sg13_lv_nmos m=1 w=510.00n l=130.00n ng=1
MP_A2 N23 S0 A2 VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MN_A2 N23 S0B A2 VSS sg13_lv_nmos m=1 w=510.00n l=130.00n ng=1
MP_A3 N23 S0B A3 VDD sg13_lv_pmos m=1 w=890.00n l=130.00n ng=1
MN_A3 N23 S0 A3 VSS sg13_lv_nmos m=1 w=510.00n l=130.00n ng=1
.ENDS
