name = "case_route_crowded"
inputs = ["A", "B", "C"]
outputs = ["Y"]

[[device]]
name = "MP"
kind = "p"
gate = "A"
source = "B"
drain = "Y"
width = 1.12

[[device]]
name = "MN"
kind = "n"
gate = "C"
source = "Y"
drain = "B"
width = 0.74
