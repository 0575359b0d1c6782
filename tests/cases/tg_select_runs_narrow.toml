# router case: the first stage of vimux_mux4_2 alone, narrowed as in the cell: two transmission-gate runs
# that share one select pair and its inverter, the gates at 0.89 um pmos and 0.51 um nmos so that S0 and S0B
# can run on the outer poly lanes
name = "case_tg_select_runs_narrow"
inputs = ["A0", "A1", "A2", "A3", "S0"]
outputs = ["N01", "N23"]

[functions]
N01 = "(!S0&A0)|(S0&A1)"
N23 = "(!S0&A2)|(S0&A3)"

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
