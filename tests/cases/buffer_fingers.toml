# a buffer whose output inverter is folded into two identical fingers
name = "case_buffer_fingers"
inputs = ["A"]
outputs = ["X"]

[functions]
X = "A"

[[device]]
name = "MP_XB"
kind = "p"
gate = "A"
source = "VDD"
drain = "XB"
width = 1.12

[[device]]
name = "MN_XB"
kind = "n"
gate = "A"
source = "VSS"
drain = "XB"
width = 0.74

[[device]]
name = "MP_X_0"
kind = "p"
gate = "XB"
source = "VDD"
drain = "X"
width = 1.12

[[device]]
name = "MN_X_0"
kind = "n"
gate = "XB"
source = "VSS"
drain = "X"
width = 0.74

[[device]]
name = "MP_X_1"
kind = "p"
gate = "XB"
source = "VDD"
drain = "X"
width = 1.12

[[device]]
name = "MN_X_1"
kind = "n"
gate = "XB"
source = "VSS"
drain = "X"
width = 0.74
