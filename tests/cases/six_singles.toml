name = "case_six_singles"
inputs = ["A", "B", "C", "D", "E", "F"]
outputs = ["Y"]

[[device]]
name = "MP_A"
kind = "p"
gate = "A"
source = "VDD"
drain = "P1"
width = 1.12

[[device]]
name = "MP_B"
kind = "p"
gate = "B"
source = "P1"
drain = "P2"
width = 1.12

[[device]]
name = "MP_C"
kind = "p"
gate = "C"
source = "P2"
drain = "Y"
width = 1.12

[[device]]
name = "MN_D"
kind = "n"
gate = "D"
source = "VSS"
drain = "N1"
width = 0.74

[[device]]
name = "MN_E"
kind = "n"
gate = "E"
source = "N1"
drain = "N2"
width = 0.74

[[device]]
name = "MN_F"
kind = "n"
gate = "F"
source = "N2"
drain = "Y"
width = 0.74
