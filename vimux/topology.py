import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class TopologyError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    gate: str
    source: str
    drain: str
    width: float
    length: float = 0.13

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise TopologyError(f"{self.name}: kind must be n or p, not {self.kind!r}")
        if not self.width > 0 or not self.length > 0:
            raise TopologyError(f"{self.name}: width and length must be positive")

    @property
    def bulk(self):
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def model(self):
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"


@dataclass(frozen=True)
class Topology:
    name: str
    inputs: tuple
    outputs: tuple
    devices: tuple
    functions: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)

    def __post_init__(self):
        names = [d.name for d in self.devices]
        if len(set(names)) != len(names):
            raise TopologyError(f"{self.name}: device names repeat")
        if not self.devices:
            raise TopologyError(f"{self.name}: no devices")
        nets = self.nets() + [d.bulk for d in self.devices]
        for port in self.ports:
            if port not in nets:
                raise TopologyError(f"{self.name}: port {port} is on no device")

    @property
    def ports(self):
        return tuple(self.inputs) + tuple(self.outputs) + SUPPLIES

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.gate, device.source, device.drain):
                if net not in found:
                    found.append(net)
        return found

    def internal_nets(self):
        return [net for net in self.nets() if net not in self.ports]


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TopologyError(f"{path}: no such topology file")
    except tomllib.TOMLDecodeError as error:
        raise TopologyError(f"{path}: {error}")
    try:
        devices = tuple(
            Device(d["name"], d["kind"], d["gate"], d["source"], d["drain"],
                   float(d["width"]), float(d.get("length", 0.13)))
            for d in data["device"])
        return Topology(data["name"], tuple(data["inputs"]), tuple(data["outputs"]),
                        devices, dict(data.get("functions", {})),
                        dict(data.get("three_state", {})))
    except (KeyError, TypeError, ValueError) as error:
        raise TopologyError(f"{path}: bad or missing entry {error}")
