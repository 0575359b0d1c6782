name = "case_inverter"
inputs = ["A"]
outputs = ["Y"]

[[device]]
name = "MP"
kind = "p"
gate = "A"
source = "VDD"
drain = "Y"
width = 1.12

[[device]]
name = "MN"
kind = "n"
gate = "A"
source = "VSS"
drain = "Y"
width = 0.74
