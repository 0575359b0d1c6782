# track_capacity_full.toml with the second pmos node of each half, L1 and R1, one net T8, so eight
# nets cross W's column, one more than the template's seven metal1 rows across a column
name = "case_track_capacity_over"
inputs = []
outputs = []

[[device]]
name = "MP_G1"
kind = "p"
gate = "G1"
source = "T7"
drain = "T8"
width = 1.12

[[device]]
name = "MP_G2"
kind = "p"
gate = "G2"
source = "T8"
drain = "L2"
width = 1.12

[[device]]
name = "MP_G3"
kind = "p"
gate = "G3"
source = "L2"
drain = "L3"
width = 1.12

[[device]]
name = "MP_G4"
kind = "p"
gate = "G4"
source = "L3"
drain = "L4"
width = 1.12

[[device]]
name = "MP_G5"
kind = "p"
gate = "G5"
source = "L4"
drain = "L5"
width = 1.12

[[device]]
name = "MP_G6"
kind = "p"
gate = "G6"
source = "L5"
drain = "L6"
width = 1.12

[[device]]
name = "MP_W"
kind = "p"
gate = "W"
source = "L6"
drain = "R6"
width = 1.12

[[device]]
name = "MP_H6"
kind = "p"
gate = "H6"
source = "R6"
drain = "R5"
width = 1.12

[[device]]
name = "MP_H5"
kind = "p"
gate = "H5"
source = "R5"
drain = "R4"
width = 1.12

[[device]]
name = "MP_H4"
kind = "p"
gate = "H4"
source = "R4"
drain = "R3"
width = 1.12

[[device]]
name = "MP_H3"
kind = "p"
gate = "H3"
source = "R3"
drain = "R2"
width = 1.12

[[device]]
name = "MP_H2"
kind = "p"
gate = "H2"
source = "R2"
drain = "T8"
width = 1.12

[[device]]
name = "MP_H1"
kind = "p"
gate = "H1"
source = "T8"
drain = "T7"
width = 1.12

[[device]]
name = "MN_G1"
kind = "n"
gate = "G1"
source = "VSS"
drain = "T6"
width = 0.74

[[device]]
name = "MN_G2"
kind = "n"
gate = "G2"
source = "T6"
drain = "T5"
width = 0.74

[[device]]
name = "MN_G3"
kind = "n"
gate = "G3"
source = "T5"
drain = "T4"
width = 0.74

[[device]]
name = "MN_G4"
kind = "n"
gate = "G4"
source = "T4"
drain = "T3"
width = 0.74

[[device]]
name = "MN_G5"
kind = "n"
gate = "G5"
source = "T3"
drain = "T2"
width = 0.74

[[device]]
name = "MN_G6"
kind = "n"
gate = "G6"
source = "T2"
drain = "T1"
width = 0.74

[[device]]
name = "MN_W"
kind = "n"
gate = "W"
source = "T1"
drain = "T1"
width = 0.74

[[device]]
name = "MN_H6"
kind = "n"
gate = "H6"
source = "T1"
drain = "T2"
width = 0.74

[[device]]
name = "MN_H5"
kind = "n"
gate = "H5"
source = "T2"
drain = "T3"
width = 0.74

[[device]]
name = "MN_H4"
kind = "n"
gate = "H4"
source = "T3"
drain = "T4"
width = 0.74

[[device]]
name = "MN_H3"
kind = "n"
gate = "H3"
source = "T4"
drain = "T5"
width = 0.74

[[device]]
name = "MN_H2"
kind = "n"
gate = "H2"
source = "T5"
drain = "T6"
width = 0.74

[[device]]
name = "MN_H1"
kind = "n"
gate = "H1"
source = "T6"
drain = "VSS"
width = 0.74
