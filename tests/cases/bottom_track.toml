# X joins the two ends of the nmos strip, and W at the middle column joins its pmos and nmos
# terminals, so X runs under the nmos straps, on the track that a raised contact of W opens
name = "case_bottom_track"
inputs = ["A", "B"]
outputs = ["X"]

[[device]]
name = "MN1"
kind = "n"
gate = "A"
source = "X"
drain = "W"
width = 0.74

[[device]]
name = "MN2"
kind = "n"
gate = "B"
source = "W"
drain = "X"
width = 0.74

[[device]]
name = "MP1"
kind = "p"
gate = "A"
source = "VDD"
drain = "W"
width = 1.12

[[device]]
name = "MP2"
kind = "p"
gate = "B"
source = "W"
drain = "VDD"
width = 1.12
