name = "case_aoi21"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]

[functions]
Y = "!((A1&A2)|B1)"

[[device]]
name = "MP_A1"
kind = "p"
gate = "A1"
source = "VDD"
drain = "P1"
width = 1.12

[[device]]
name = "MP_A2"
kind = "p"
gate = "A2"
source = "VDD"
drain = "P1"
width = 1.12

[[device]]
name = "MP_B1"
kind = "p"
gate = "B1"
source = "P1"
drain = "Y"
width = 1.12

[[device]]
name = "MN_A1"
kind = "n"
gate = "A1"
source = "N1"
drain = "Y"
width = 0.74

[[device]]
name = "MN_A2"
kind = "n"
gate = "A2"
source = "VSS"
drain = "N1"
width = 0.74

[[device]]
name = "MN_B1"
kind = "n"
gate = "B1"
source = "VSS"
drain = "Y"
width = 0.74
