# a tri-state buffer with an active-low enable at drive 4, as sg13g2_ebufn_4
name = "vimux_ebufn_4"
inputs = ["A", "TE_B"]
functions = { Z = "A" }
three_state = { Z = "TE_B" }
