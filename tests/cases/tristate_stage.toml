name = "case_tristate_stage"
inputs = ["A", "EN", "ENB"]
outputs = ["Z"]

[functions]
Z = "!A"

[three_state]
Z = "!EN"

[[device]]
name = "MP_A"
kind = "p"
gate = "A"
source = "VDD"
drain = "PX"
width = 1.12

[[device]]
name = "MP_ENB"
kind = "p"
gate = "ENB"
source = "PX"
drain = "Z"
width = 1.12

[[device]]
name = "MN_EN"
kind = "n"
gate = "EN"
source = "NX"
drain = "Z"
width = 0.74

[[device]]
name = "MN_A"
kind = "n"
gate = "A"
source = "VSS"
drain = "NX"
width = 0.74
