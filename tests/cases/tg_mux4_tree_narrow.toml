# capacity case of the router: a transmission-gate 4:1 tree at drive 1 with its select inverters and an
# output inverter, the gates narrowed to 0.89 um pmos and 0.51 um nmos as in vimux_mux4_2
name = "case_tg_mux4_tree_narrow"
inputs = ["A0", "A1", "A2", "A3", "S0", "S1"]
outputs = ["Y"]

[functions]
Y = "!((!S1&!S0&A0)|(!S1&S0&A1)|(S1&!S0&A2)|(S1&S0&A3))"

[[device]]
name = "MP_S0"
kind = "p"
gate = "S0"
source = "VDD"
drain = "S0B"
width = 1.12

[[device]]
name = "MN_S0"
kind = "n"
gate = "S0"
source = "VSS"
drain = "S0B"
width = 0.74

[[device]]
name = "MP_S1"
kind = "p"
gate = "S1"
source = "VDD"
drain = "S1B"
width = 1.12

[[device]]
name = "MN_S1"
kind = "n"
gate = "S1"
source = "VSS"
drain = "S1B"
width = 0.74

[[device]]
name = "MP_A0"
kind = "p"
gate = "S0"
source = "A0"
drain = "N01"
width = 0.89

[[device]]
name = "MN_A0"
kind = "n"
gate = "S0B"
source = "A0"
drain = "N01"
width = 0.51

[[device]]
name = "MP_A1"
kind = "p"
gate = "S0B"
source = "A1"
drain = "N01"
width = 0.89

[[device]]
name = "MN_A1"
kind = "n"
gate = "S0"
source = "A1"
drain = "N01"
width = 0.51

[[device]]
name = "MP_A2"
kind = "p"
gate = "S0"
source = "A2"
drain = "N23"
width = 0.89

[[device]]
name = "MN_A2"
kind = "n"
gate = "S0B"
source = "A2"
drain = "N23"
width = 0.51

[[device]]
name = "MP_A3"
kind = "p"
gate = "S0B"
source = "A3"
drain = "N23"
width = 0.89

[[device]]
name = "MN_A3"
kind = "n"
gate = "S0"
source = "A3"
drain = "N23"
width = 0.51

[[device]]
name = "MP_B0"
kind = "p"
gate = "S1"
source = "N01"
drain = "M"
width = 0.89

[[device]]
name = "MN_B0"
kind = "n"
gate = "S1B"
source = "N01"
drain = "M"
width = 0.51

[[device]]
name = "MP_B1"
kind = "p"
gate = "S1B"
source = "N23"
drain = "M"
width = 0.89

[[device]]
name = "MN_B1"
kind = "n"
gate = "S1"
source = "N23"
drain = "M"
width = 0.51

[[device]]
name = "MP_Y"
kind = "p"
gate = "M"
source = "VDD"
drain = "Y"
width = 1.12

[[device]]
name = "MN_Y"
kind = "n"
gate = "M"
source = "VSS"
drain = "Y"
width = 0.74
