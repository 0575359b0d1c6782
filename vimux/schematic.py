import re
from dataclasses import dataclass
from pathlib import Path

from . import kit

SUPPLIES = ("VDD", "VSS")
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float      # um, all fingers and multiples
    length: float     # um

    @property
    def kind(self):
        if "nmos" in self.model:
            return "n"
        if "pmos" in self.model:
            return "p"
        raise SchematicError(f"{self.name}: model {self.model} is neither nmos nor pmos")


def _size(text, what, device):
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text)
    if not match:
        raise SchematicError(f"{device}: cannot read {what}={text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def read(path, cell):
    """the ports and transistors of one subcircuit of a CDL file"""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SchematicError(f"{path}: no such schematic")
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            start = index
            ports = tuple(words[2:])
            break
    if start is None:
        raise SchematicError(f"{path}: no subcircuit {cell}")
    devices = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper().startswith(".ENDS"):
            break
        if not words[0][0] in "Mm":
            raise SchematicError(f"{path}: {cell}: cannot read {line.strip()!r}")
        if len(words) < 6:
            raise SchematicError(f"{path}: {cell}: {words[0]} has too few terminals")
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        try:
            width = _size(params["w"], "w", name) * float(params.get("m", 1))
            length = _size(params["l"], "l", name)
        except KeyError as error:
            raise SchematicError(f"{path}: {cell}: {name} has no {error}")
        devices.append(Transistor(name, drain, gate, source, bulk, model, width, length))
    else:
        raise SchematicError(f"{path}: {cell} is not closed by .ENDS")
    if not devices:
        raise SchematicError(f"{path}: {cell} has no transistor")
    return ports, devices


def parallel(devices):
    """devices in groups on the same model, gate and channel nets, the fingers of one device"""
    groups = {}
    for device in devices:
        key = (device.model, device.gate, frozenset((device.drain, device.source)), device.bulk, device.length)
        groups.setdefault(key, []).append(device)
    return list(groups.values())


def pass_devices(devices):
    """the transmission gates' devices: a pmos and an nmos on the same two channel nets, neither a
    supply, with different gates"""
    found = []
    for p in devices:
        if p.kind != "p" or {p.drain, p.source} & set(SUPPLIES):
            continue
        for n in devices:
            if n.kind == "n" and {n.drain, n.source} == {p.drain, p.source} and n.gate != p.gate:
                found += [d for d in (p, n) if d not in found]
    return found


def pass_faults(path, cell, widths):
    """each transmission-gate device of a schematic whose width is not the one given for its kind
    (widths: {"p": um, "n": um})"""
    _, devices = read(path, cell)
    return [f"{cell}: {d.name} is {d.width:.2f} um wide, its pass {d.model[-4:]} should be {widths[d.kind]:.2f} um"
            for d in pass_devices(devices) if abs(d.width - widths[d.kind]) > 1e-6]


def _across(device, net):
    return device.source if device.drain == net else device.drain


def last_stage(ports, devices, output):
    """the devices on a channel path from the output to a supply through inner nets only"""
    inner = set()
    for device in devices:
        inner.update((device.drain, device.source))
    inner -= set(ports)
    groups = parallel(devices)
    stage = set()
    for start, group in enumerate(groups):
        if output not in (group[0].drain, group[0].source):
            continue
        # walk the channel away from the output until a supply, fingers taken as one device
        path = [start]
        net = _across(group[0], output)
        seen = {output}
        while net in inner and net not in seen:
            seen.add(net)
            onward = [index for index, other in enumerate(groups)
                      if net in (other[0].drain, other[0].source) and index not in path]
            if len(onward) != 1:
                break
            path.append(onward[0])
            net = _across(groups[onward[0]][0], net)
        if net in SUPPLIES:
            stage.update(device for index in path for device in groups[index])
    return sorted(stage, key=lambda d: d.name)


def unit_widths(drive, kit_name="ihp-sg13g2", pdk_root=None):
    """n and p widths of sg13g2_inv_N in the kit's CDL"""
    try:
        path = kit.kit_dir(kit_name, pdk_root) / KIT_CDL
    except kit.KitError as error:
        raise SchematicError(str(error))
    _, devices = read(path, f"sg13g2_inv_{drive}")
    widths = {}
    for device in devices:
        widths[device.kind] = widths.get(device.kind, 0.0) + device.width
    return widths


def _label(group):
    return "+".join(sorted(device.name for device in group))


def sizing_faults(path, cell, outputs, drive, unit):
    """last-stage devices whose widths are not those of sg13g2_inv_N, stacked or not, with the
    widths of parallel fingers added"""
    ports, devices = read(path, cell)
    faults = []
    for output in outputs:
        stage = last_stage(ports, devices, output)
        if not stage:
            faults.append(f"{cell}: no device drives {output} from a supply")
        for group in sorted(parallel(stage), key=_label):
            kind = group[0].kind
            width = sum(device.width for device in group)
            if abs(width - unit[kind]) > 1e-6:
                faults.append(f"{cell}: {_label(group)} is {width:g} um wide, sg13g2_inv_{drive}'s "
                              f"{kind}mos is {unit[kind]:g} um")
    return faults


def inverter(ports, devices, output):
    """(input, widths by kind) of the plain inverter that drives output, or None"""
    stage = last_stage(ports, devices, output)
    gates = {device.gate for device in stage}
    if len(gates) != 1:
        return None
    widths = {"n": 0.0, "p": 0.0}
    for device in stage:
        supply = "VSS" if device.kind == "n" else "VDD"
        if {device.drain, device.source} != {output, supply}:
            return None
        widths[device.kind] += device.width
    if not all(widths.values()):
        return None
    return gates.pop(), widths


def buffer_faults(path, cell, outputs):
    """outputs whose buffer's first inverter is not half of its second, in nmos and in pmos width"""
    ports, devices = read(path, cell)
    faults = []
    for output in outputs:
        second = inverter(ports, devices, output)
        if second is None:
            faults.append(f"{cell}: {output} is not driven by an inverter")
            continue
        middle, outer = second
        first = inverter(ports, devices, middle)
        if first is None:
            faults.append(f"{cell}: {middle}, the input of the inverter onto {output}, is not driven by an inverter")
            continue
        _, inner = first
        for kind in ("n", "p"):
            if abs(2 * inner[kind] - outer[kind]) > 1e-6:
                faults.append(f"{cell}: the {kind}mos of the inverter onto {middle} is {inner[kind]:g} um wide, "
                              f"not half of the {outer[kind]:g} um onto {output}")
    return faults
