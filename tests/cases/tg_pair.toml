# a select pair of transmission gates onto M, which drives the output inverter; SB comes in from outside
name = "case_tg_pair"
inputs = ["A0", "A1", "S", "SB"]
outputs = ["Y"]

[functions]
Y = "!((S&A1)|(!S&A0))"

[[device]]
name = "MP_T0"
kind = "p"
gate = "S"
source = "A0"
drain = "M"
width = 1.12

[[device]]
name = "MN_T0"
kind = "n"
gate = "SB"
source = "A0"
drain = "M"
width = 0.74

[[device]]
name = "MP_T1"
kind = "p"
gate = "SB"
source = "A1"
drain = "M"
width = 1.12

[[device]]
name = "MN_T1"
kind = "n"
gate = "S"
source = "A1"
drain = "M"
width = 0.74

[[device]]
name = "MP_Y"
kind = "p"
gate = "M"
source = "VDD"
drain = "Y"
width = 1.12

[[device]]
name = "MN_Y"
kind = "n"
gate = "M"
source = "VSS"
drain = "Y"
width = 0.74
