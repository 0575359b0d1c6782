name = "case_tgate"
inputs = ["A", "EN", "ENB"]
outputs = ["Y"]

[functions]
Y = "A"

[three_state]
Y = "!EN"

[[device]]
name = "MP"
kind = "p"
gate = "ENB"
source = "A"
drain = "Y"
width = 1.12

[[device]]
name = "MN"
kind = "n"
gate = "EN"
source = "A"
drain = "Y"
width = 0.74
