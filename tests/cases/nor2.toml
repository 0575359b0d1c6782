name = "case_nor2"
inputs = ["A", "B"]
outputs = ["Y"]

[functions]
Y = "!(A|B)"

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
drain = "Y"
width = 1.12

[[device]]
name = "MN_A"
kind = "n"
gate = "A"
source = "VSS"
drain = "Y"
width = 0.74

[[device]]
name = "MN_B"
kind = "n"
gate = "B"
source = "VSS"
drain = "Y"
width = 0.74
