from . import characterise, liberty, logic

# the table point of every specify delay: the second slew and the second load of the cell's drive
POINT = (1, 1)


class VerilogError(Exception):
    pass


def _expression(text):
    # parsed first, so that a function that cannot be read is refused; the operators are Verilog's but for !
    logic.Expression(text)
    return text.replace("!", "~")


def delay(cell_group, output, pin, kind, edge, when=None, table_kind="cell"):
    """ns at POINT from one table of the Liberty cell, checking that the point is the stated one"""
    pin_group = cell_group.first("pin", output)
    if pin_group is None:
        raise VerilogError(f"{cell_group.name}: no pin {output} in the Liberty")
    for timing in pin_group.all("timing"):
        a = timing.attributes
        if a.get("related_pin") != pin or a.get("timing_type", "combinational") != kind or a.get("when") != when:
            continue
        group = timing.first(f"{table_kind}_{edge}")
        if group is None:
            raise VerilogError(f"{cell_group.name}: {pin}->{output} {kind} has no {table_kind}_{edge}")
        slews, loads, values = liberty.table(group)
        strength = characterise.drive(cell_group.name)
        i, j = POINT
        if abs(slews[i] - characterise.SLEWS[i]) > 1e-9 or abs(loads[j] - characterise.loads(strength)[j]) > 1e-9:
            raise VerilogError(f"{cell_group.name}: {pin}->{output} {kind} {edge} is not indexed at the stated point")
        return values[i][j]
    raise VerilogError(f"{cell_group.name}: no {kind} arc from {pin} to {output}" + (f" when {when}" if when else ""))


def _ps(value):
    return f"{value:.3f}"


def model(topology, library):
    """the Verilog model of a cell, its function from the topology and its delays from the Liberty"""
    cell = topology.name
    group = library.first("cell", cell)
    if group is None:
        raise VerilogError(f"{cell}: not in the Liberty")
    outputs = list(topology.outputs)
    inputs = list(topology.inputs)
    lines = ["`timescale 1ns/1ps",
             "`celldefine",
             f"module {cell} ({', '.join(outputs + inputs)});",
             f"  output {', '.join(outputs)};",
             f"  input {', '.join(inputs)};",
             ""]
    for output in outputs:
        function = _expression(topology.functions[output])
        if output in topology.three_state:
            off = _expression(topology.three_state[output])
            lines.append(f"  assign {output} = ({off}) ? 1'bz : ({function});")
        else:
            lines.append(f"  assign {output} = {function};")
    lines += ["", "  specify"]
    for arc in characterise.arcs(topology):
        if arc.kind == "three_state_disable":
            continue
        if arc.kind == "three_state_enable":
            rise = delay(group, arc.output, arc.pin, arc.kind, "rise")
            fall = delay(group, arc.output, arc.pin, arc.kind, "fall")
            off_rise = delay(group, arc.output, arc.pin, "three_state_disable", "rise")
            off_fall = delay(group, arc.output, arc.pin, "three_state_disable", "fall")
            # (t01, t10, t0z, tz1, t1z, tz0); the enable pin never moves the output from rail to rail
            values = [rise, fall, off_rise, rise, off_fall, fall]
            lines.append(f"    ({arc.pin} => {arc.output}) = ({', '.join(_ps(v) for v in values)});")
            continue
        rise = delay(group, arc.output, arc.pin, arc.kind, "rise", arc.when)
        fall = delay(group, arc.output, arc.pin, arc.kind, "fall", arc.when)
        path = f"({arc.pin} => {arc.output}) = ({_ps(rise)}, {_ps(fall)});"
        if arc.when:
            path = f"if ({_expression(arc.when)}) {path}"
        lines.append(f"    {path}")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
