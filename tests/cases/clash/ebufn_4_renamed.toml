# the same cell with other pin names and pin order
name = "vimux_oebuf_4"
inputs = ["OE_N", "D"]
functions = { Q = "D" }
three_state = { Q = "OE_N" }
