from .topology import Device, Topology, TopologyError

NMOS_UNIT = 0.74
PMOS_UNIT = 1.12
# the widest transmission gates that leave the outer poly lanes free over them (frame.lane_widest)
NMOS_PASS = 0.51
PMOS_PASS = 0.89


def n(name, gate, source, drain, drive=1, width=None):
    return Device(name, "n", gate, source, drain, width or round(NMOS_UNIT * drive, 3))


def p(name, gate, source, drain, drive=1, width=None):
    return Device(name, "p", gate, source, drain, width or round(PMOS_UNIT * drive, 3))


def inverter(output, gate, drive=1):
    """an inverter onto output at drive N, as N fingers of unit width named MP_X_0, MN_X_0 and on,
    or MP_X and MN_X at drive 1"""
    if drive == 1:
        return p(f"MP_{output}", gate, "VDD", output), n(f"MN_{output}", gate, "VSS", output)
    fingers = ()
    for index in range(drive):
        fingers += (p(f"MP_{output}_{index}", gate, "VDD", output),
                    n(f"MN_{output}_{index}", gate, "VSS", output))
    return fingers


def einv_1():
    # enable devices at the rails and the data pair at the output, as the kit's tri-states
    return Topology(
        "vimux_einv_1", ("A", "EN"), ("Z",),
        (p("MP_EN", "EN", "VDD", "ENB"),
         n("MN_EN", "EN", "VSS", "ENB"),
         p("MP_A", "A", "PX", "Z"),
         n("MN_A", "A", "NX", "Z"),
         p("MP_E", "ENB", "VDD", "PX"),
         n("MN_E", "EN", "VSS", "NX")),
        {"Z": "!A"}, {"Z": "!EN"})


def select_pair():
    # the select inverter and the transmission gates into node M; the order of the devices
    # sets the column numbers of the committed placements
    return (p("MP_S", "S", "VDD", "SB"),
            n("MN_S", "S", "VSS", "SB"),
            p("MP_T0", "S", "A0", "M"),
            n("MN_T1", "S", "A1", "M"),
            p("MP_T1", "SB", "A1", "M"),
            n("MN_T0", "SB", "A0", "M"))


def mux2i_1():
    return Topology(
        "vimux_mux2i_1", ("A0", "A1", "S"), ("Y",),
        select_pair() + inverter("Y", "M"),
        {"Y": "!((S&A1)|(!S&A0))"})


def mux2_4():
    # a buffer of drive 2 and drive 4 onto X
    return Topology(
        "vimux_mux2_4", ("A0", "A1", "S"), ("X",),
        select_pair() + inverter("XB", "M", 2) + inverter("X", "XB", 4),
        {"X": "(S&A1)|(!S&A0)"})


def pass_p(name, gate, source, drain):
    return p(name, gate, source, drain, width=PMOS_PASS)


def pass_n(name, gate, source, drain):
    return n(name, gate, source, drain, width=NMOS_PASS)


def mux4_2():
    # a tree of transmission gates, S0 choosing within each pair and S1 between the pairs,
    # then a buffer of drive 1 and drive 2 onto X; the gates are narrowed so that the select
    # nets can run on the outer poly lanes
    return Topology(
        "vimux_mux4_2", ("A0", "A1", "A2", "A3", "S0", "S1"), ("X",),
        (p("MP_S0", "S0", "VDD", "S0B"),
         n("MN_S0", "S0", "VSS", "S0B"),
         p("MP_S1", "S1", "VDD", "S1B"),
         n("MN_S1", "S1", "VSS", "S1B"),
         pass_p("MP_A0", "S0", "A0", "N01"),
         pass_n("MN_A0", "S0B", "A0", "N01"),
         pass_p("MP_A1", "S0B", "A1", "N01"),
         pass_n("MN_A1", "S0", "A1", "N01"),
         pass_p("MP_A2", "S0", "A2", "N23"),
         pass_n("MN_A2", "S0B", "A2", "N23"),
         pass_p("MP_A3", "S0B", "A3", "N23"),
         pass_n("MN_A3", "S0", "A3", "N23"),
         pass_p("MP_B0", "S1", "N01", "M"),
         pass_n("MN_B0", "S1B", "N01", "M"),
         pass_p("MP_B1", "S1B", "N23", "M"),
         pass_n("MN_B1", "S1", "N23", "M"),
         *inverter("XB", "M", 1),
         *inverter("X", "XB", 2)),
        {"X": "(!S1&!S0&A0)|(!S1&S0&A1)|(S1&!S0&A2)|(S1&S0&A3)"})


CELLS = {"vimux_einv_1": einv_1, "vimux_mux2i_1": mux2i_1, "vimux_mux2_4": mux2_4, "vimux_mux4_2": mux4_2}


def cell(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise TopologyError(f"no cell named {name}")
