from .topology import Device, Topology, TopologyError

NMOS_UNIT = 0.74
PMOS_UNIT = 1.12


def n(name, gate, source, drain, drive=1, width=None):
    return Device(name, "n", gate, source, drain, width or round(NMOS_UNIT * drive, 3))


def p(name, gate, source, drain, drive=1, width=None):
    return Device(name, "p", gate, source, drain, width or round(PMOS_UNIT * drive, 3))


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


def mux2i_1():
    # transmission gates into node M, then the output inverter
    return Topology(
        "vimux_mux2i_1", ("A0", "A1", "S"), ("Y",),
        (p("MP_S", "S", "VDD", "SB"),
         n("MN_S", "S", "VSS", "SB"),
         p("MP_T0", "S", "A0", "M"),
         n("MN_T1", "S", "A1", "M"),
         p("MP_T1", "SB", "A1", "M"),
         n("MN_T0", "SB", "A0", "M"),
         p("MP_Y", "M", "VDD", "Y"),
         n("MN_Y", "M", "VSS", "Y")),
        {"Y": "!((S&A1)|(!S&A0))"})


CELLS = {"vimux_einv_1": einv_1, "vimux_mux2i_1": mux2i_1}


def cell(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise TopologyError(f"no cell named {name}")
