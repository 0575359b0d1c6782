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


def last_stage(ports, devices, output):
    """the devices on a channel path from the output to a supply through inner nets only"""
    inner = set()
    for device in devices:
        inner.update((device.drain, device.source))
    inner -= set(ports)
    stage = set()
    for device in devices:
        if output not in (device.drain, device.source):
            continue
        # walk the channel away from the output until a supply
        path = [device]
        net = device.source if device.drain == output else device.drain
        seen = {output}
        while net in inner and net not in seen:
            seen.add(net)
            onward = [d for d in devices if net in (d.drain, d.source) and d not in path]
            if len(onward) != 1:
                break
            path.append(onward[0])
            net = onward[0].source if onward[0].drain == net else onward[0].drain
        if net in SUPPLIES:
            stage.update(path)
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


def sizing_faults(path, cell, outputs, drive, unit):
    """last-stage devices whose widths are not those of sg13g2_inv_N, stacked or not"""
    ports, devices = read(path, cell)
    faults = []
    for output in outputs:
        stage = last_stage(ports, devices, output)
        if not stage:
            faults.append(f"{cell}: no device drives {output} from a supply")
        for device in stage:
            if abs(device.width - unit[device.kind]) > 1e-6:
                faults.append(f"{cell}: {device.name} is {device.width:g} um wide, sg13g2_inv_{drive}'s "
                              f"{device.kind}mos is {unit[device.kind]:g} um")
    return faults
