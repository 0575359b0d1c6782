# X joins the two ends of the pmos strip, and W at the middle column joins its pmos and nmos
# terminals, so X runs over the track above the pmos straps
name = "case_top_track"
inputs = ["A", "B"]
outputs = ["X"]

[[device]]
name = "MP1"
kind = "p"
gate = "A"
source = "X"
drain = "W"
width = 1.12

[[device]]
name = "MP2"
kind = "p"
gate = "B"
source = "W"
drain = "X"
width = 1.12

[[device]]
name = "MN1"
kind = "n"
gate = "A"
source = "VSS"
drain = "W"
width = 0.74

[[device]]
name = "MN2"
kind = "n"
gate = "B"
source = "W"
drain = "VSS"
width = 0.74
