# signoff's drawn checks on the narrowed first stage of vimux_mux4_2, drawn and abstracted by tests/test_lanes.py
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["case_tg_select_runs_narrow"]
layout = "build/cases/{cell}.gds"
schematic = "tests/cases/{cell}.cdl"
lef = ["build/cases/{cell}.lef"]

[[cell]]
name = "case_tg_select_runs_narrow"
ports = "N01 N23 A0 A1 A2 A3 S0 VDD VSS"
