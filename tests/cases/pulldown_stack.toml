name = "case_pulldown_stack"
inputs = ["A", "B", "C"]
outputs = ["Y"]

[[device]]
name = "MP_A"
kind = "p"
gate = "A"
source = "VDD"
drain = "Y"
width = 1.12

[[device]]
name = "MN_A"
kind = "n"
gate = "A"
source = "N1"
drain = "Y"
width = 0.74

[[device]]
name = "MN_B"
kind = "n"
gate = "B"
source = "N2"
drain = "N1"
width = 0.74

[[device]]
name = "MN_C"
kind = "n"
gate = "C"
source = "N2"
drain = "VSS"
width = 0.74
