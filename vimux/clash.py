import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, liberty, logic


class ClashError(Exception):
    pass


KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@dataclass(frozen=True)
class Function:
    name: str
    inputs: tuple
    functions: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)

    @property
    def drive(self):
        match = re.search(r"_(\d+)$", self.name)
        return int(match.group(1)) if match else None


def of_topology(topology):
    return Function(topology.name, tuple(topology.inputs), dict(topology.functions), dict(topology.three_state))


def load(path):
    """a made-up cell for the tests: name, inputs, functions and three_state, no devices"""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        return Function(data["name"], tuple(data["inputs"]), dict(data["functions"]), dict(data.get("three_state", {})))
    except FileNotFoundError:
        raise ClashError(f"{path}: no such file")
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ClashError(f"{path}: {error}")


def signature(cell):
    """the outputs' truth tables with their three_state conditions, least over every order of the inputs"""
    if len(cell.inputs) > 8:
        raise ClashError(f"{cell.name}: too many inputs to compare")
    best = None
    for order in itertools.permutations(cell.inputs):
        tables = tuple(sorted("".join(str(v) for v in logic.truth_table(cell.functions[output], order,
                                                                         cell.three_state.get(output)))
                              for output in cell.functions))
        if best is None or tables < best:
            best = tables
    return best


def kit_functions(path):
    """every kit cell whose outputs are functions of its inputs alone"""
    library = liberty.read(path)
    found = []
    for group in library.all("cell"):
        inputs = tuple(p.name for p in group.all("pin") if p.attributes.get("direction") == "input")
        functions, three = {}, {}
        for pin in group.all("pin"):
            text = pin.attributes.get("function")
            if pin.attributes.get("direction") != "output" or text is None:
                continue
            try:
                names = logic.Expression(text).names
            except logic.LogicError as error:
                raise ClashError(f"{path}: {group.name}/{pin.name}: {error}")
            if not set(names) <= set(inputs):
                functions = {}
                break
            functions[pin.name] = text
            if "three_state" in pin.attributes:
                three[pin.name] = pin.attributes["three_state"]
        if functions:
            found.append(Function(group.name, inputs, functions, three))
    if not found:
        raise ClashError(f"{path}: no combinational cell")
    return found, [g.name for g in library.all("cell")]


def kit_liberty(kit_name="ihp-sg13g2", pdk_root=None):
    try:
        folder = kit.kit_dir(kit_name, pdk_root)
    except kit.KitError as error:
        raise ClashError(str(error))
    return folder / KIT_LIBERTY


def clashes(cells, path):
    """each cell whose name, or whose function and drive together, the kit's Liberty already has"""
    try:
        functions, names = kit_functions(path)
    except liberty.LibertyError as error:
        raise ClashError(str(error))
    by_signature = {}
    for entry in functions:
        by_signature.setdefault((signature(entry), entry.drive), []).append(entry.name)
    found = []
    for cell in cells:
        if cell.name in names:
            found.append(f"{cell.name} is a kit cell's name")
        same = by_signature.get((signature(cell), cell.drive))
        if same:
            found.append(f"{cell.name} has the function and drive of {', '.join(same)}")
    return found
