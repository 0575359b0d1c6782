# X joins the two ends of the pmos strip, and W's column is a wall from strip to strip, with
# VSS at both ends of the nmos strip, so X can only pass over W above its pmos strap; the test
# places it so (MP2~+MN2~ MP1~+MN1~), since the placer's first order puts W at the nmos ends
name = "case_wall_top"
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
