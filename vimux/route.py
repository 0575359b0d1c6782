import heapq
import re
import time
from dataclasses import dataclass, field

import klayout.db as db
import z3

from .frame import nm
from .place import Break, ends
from .topology import SUPPLIES

SEED = 11
RESOURCE_LIMIT = 400_000_000
SHRINK_STEPS = 3
SHRINK_ROUNDS = 20
OFFSET_STEPS = 4
PIN_LANDINGS = 1
CUT_ROUNDS = 200
PROOF_ROUNDS = 30

# shapes whose net is known but which the router may leave out
OPTIONAL = ("contact",)
SKETCH_ROUNDS = 12
PENALTY_GROWTH = 1.3


class RouteError(Exception):
    def __init__(self, message, core=(), status="unsat"):
        super().__init__(message + (f" (core: {', '.join(core)})" if core else ""))
        self.core = tuple(core)
        self.status = status


@dataclass
class Element:
    name: str
    kind: str
    shapes: dict
    net: str = None
    offsets: tuple = None
    candidates: tuple = ()


@dataclass
class Terminal:
    """a diffusion terminal: its contact elements, one virtual element, and whether every contact is kept"""
    net: str
    strip: str
    x: int
    contacts: tuple
    every: bool
    element: int = None


@dataclass
class Grid:
    topology: object
    placement: object
    frame: object
    halves: int
    width: int
    offsets: tuple
    elements: list
    activ: list
    devices: list
    ports: tuple
    terminals: list = field(default_factory=list)
    touch: list = field(default_factory=list)
    close: list = field(default_factory=list)
    placement_text: str = ""


@dataclass
class Routing:
    grid: Grid
    offset: int
    nets: dict
    stats: dict

    def used(self):
        return [(self.grid.elements[i], net) for i, net in sorted(self.nets.items())
                if self.grid.elements[i].shapes]


def box_distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def touching(a, b):
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def gap_box(a, b):
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    if ox > 0:
        return (max(a[0], b[0]), min(a[3], b[3]), min(a[2], b[2]), max(a[1], b[1]))
    if oy > 0:
        return (min(a[2], b[2]), max(a[1], b[1]), max(a[0], b[0]), min(a[3], b[3]))
    xs = sorted((a[0], a[2], b[0], b[2]))
    ys = sorted((a[1], a[3], b[1], b[3]))
    return (xs[1], ys[1], xs[2], ys[2])


def contains(outer, inner):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and outer[2] >= inner[2] and outer[3] >= inner[3])


def columns_of(placement):
    """contact columns and gate columns in half pitches from the first contact column, and the
    x positions inside each break that hold a vertical wire between the walls beside it"""
    position = 0
    slots = []
    inside = []
    for slot in placement.slots:
        if isinstance(slot, Break):
            inside.append((position, slot.size))
            position += slot.size
            continue
        slots.append((slot, position))
        position += 2
    return slots, inside, position


def break_positions(start, size, half_pitch, rules, grid):
    """x positions in a break that clear M1_b from Metal1 on both contact columns"""
    reach = nm(rules["M1_a"]) + nm(rules["M1_b"])
    left = start * half_pitch
    right = (start + size) * half_pitch
    found = set()
    x = left + reach
    while x + reach <= right:
        found.add(x)
        found.add(right - (x - left))
        x += reach
    if size % 2:
        middle = (left + right) // 2 // grid * grid
        found |= {middle, left + right - middle}
    return {x for x in found if left < x < right and (x - left) % half_pitch}


def build_grid(topology, placement, frame, columns):
    rules = {k: nm(v) for k, v in frame.rules.items() if k not in ("M1_d", "Act_d", "Gat_e")}
    hp = frame.half_pitch
    slots, inside, halves = columns_of(placement)
    width = frame.sites(halves) * frame.site
    least = frame.edge
    most = width - frame.edge - hp * halves
    # cell offsets in steps that move the via grid against the contact columns
    step = max(rules["grid"], ((most - least) // OFFSET_STEPS // rules["grid"]) * rules["grid"])
    # a set that is the same from either edge, so that a mirrored placement routes alike
    offsets = tuple(sorted({o for i in range(0, most - least + 1, step) for o in (least + i, most - i)}))

    elements = []
    activ = []
    devices = []

    def add(name, kind, shapes, net=None, offsets=None):
        elements.append(Element(name, kind, shapes, net, offsets))
        return len(elements) - 1

    half_cont = rules["Cnt_a"] // 2
    half_wire = rules["M1_a"] // 2
    half_poly = rules["Gat_a"] // 2
    enclosure = rules["Cnt_c"] + half_cont
    cap = half_cont + rules["M1_c1"]

    # devices, diffusion and gates
    strip = {"p": {}, "n": {}}
    for slot, position in slots:
        column = columns[slot.column]
        for kind in ("p", "n"):
            device = getattr(column, kind)
            if device is None:
                continue
            flip = getattr(slot, kind + "_flip")
            strip[kind][position] = (device, flip)
            low, high = frame.activ_span(kind, device.width)
            x = position * hp
            activ.append((x - enclosure, low, x + 2 * hp + enclosure, high))
            gate = (x + hp - nm(device.length) // 2, low - frame.gate_extension,
                    x + hp + nm(device.length) // 2, high + frame.gate_extension)
            add(f"gate_{kind}{position + 1}", "gate", {"poly": [gate]}, device.gate)
            devices.append((device, position + 1, flip))

    # diffusion contacts, each optional, on every contact row that fits both neighbours
    terminal_count = {}
    for device in topology.devices:
        for net in (device.source, device.drain):
            terminal_count[net] = terminal_count.get(net, 0) + 1
    gate_nets = {d.gate for d in topology.devices}
    terminals = []
    for kind in ("p", "n"):
        placed = strip[kind]
        stops = sorted({p for p in placed} | {p + 2 for p in placed})
        for u in stops:
            left = placed.get(u - 2)
            right = placed.get(u)
            nets = []
            if left:
                nets.append(ends(*left)[1])
            if right:
                nets.append(ends(*right)[0])
            if len(set(nets)) != 1:
                raise RouteError(f"{topology.name}: contact column {u} of the {kind} strip "
                                 f"joins {' and '.join(nets)}", ("placement",))
            net = nets[0]
            if (len(nets) == 2 and net not in topology.ports and terminal_count[net] == 2
                    and net not in gate_nets):
                continue
            rows = None
            for entry in (left, right):
                if entry:
                    fitting = set(frame.strip_contacts(kind, entry[0].width))
                    rows = fitting if rows is None else rows & fitting
            if not rows:
                raise RouteError(f"{topology.name}: no contact fits column {u} of the {kind} strip",
                                 ("template",))
            x = u * hp
            found = []
            for y in sorted(rows):
                found.append(add(f"dc_{kind}{u}_{y}", "contact",
                                 {"cont": [(x - half_cont, y - half_cont, x + half_cont, y + half_cont)],
                                  "M1": [(x - half_wire, y - cap, x + half_wire, y + cap)]}, net))
            # output terminals of the last stage keep every contact
            terminals.append(Terminal(net, kind, x, tuple(found), net in topology.outputs))

    # rails
    template = frame.template
    span = (-width, 2 * width)
    vss_top = nm(template.vss_rail[1])
    vdd_bottom = nm(template.vdd_rail[0])
    add("rail_VSS", "rail", {"M1": [(span[0], nm(template.vss_rail[0]), span[1], vss_top)]}, "VSS")
    add("rail_VDD", "rail", {"M1": [(span[0], vdd_bottom, span[1], nm(template.vdd_rail[1]))]}, "VDD")

    # metal1 lattice: every half pitch, one past each end, and the free positions in the breaks
    xs = {u * hp for u in range(-1, halves + 2)}
    for start, size in inside:
        xs |= break_positions(start, size, hp, frame.rules, rules["grid"])
    xs = sorted(xs)
    rows = frame.rows
    for x in xs:
        for y in rows:
            add(f"m1_{x}_{y}", "node", {"M1": [(x - half_wire, y - half_wire, x + half_wire, y + half_wire)]})
        # wires run over the nodes at both ends, so that one alone is as wide as the rule
        for low, high in zip(rows, rows[1:]):
            add(f"m1v_{x}_{low}", "edge", {"M1": [(x - half_wire, low - half_wire, x + half_wire, high + half_wire)]})
        add(f"m1s_{x}_VSS", "stub", {"M1": [(x - half_wire, vss_top - half_wire, x + half_wire, rows[0])]})
        add(f"m1s_{x}_VDD", "stub", {"M1": [(x - half_wire, rows[-1], x + half_wire, vdd_bottom + half_wire)]})
    for left, right in zip(xs, xs[1:]):
        for y in rows:
            add(f"m1h_{left}_{y}", "edge", {"M1": [(left - half_wire, y - half_wire, right + half_wire, y + half_wire)]})

    # poly lattice between the strips, and poly contacts on it
    # between the strips the lanes and contact heights; in breaks and past the ends, where no
    # diffusion is near, poly may also run at every metal1 row and cross a wire there
    pxs = sorted(x for x in xs if 0 <= x <= halves * hp)
    levels = tuple(sorted(set(frame.poly_levels) | set(frame.rows)))
    heights = tuple(sorted(set(frame.poly_contacts) | set(frame.rows)))
    pad = half_cont + rules["Cnt_d"]
    for x in pxs:
        for y in levels:
            add(f"po_{x}_{y}", "pnode", {"poly": [(x - half_poly, y - half_poly, x + half_poly, y + half_poly)]})
        for low, high in zip(levels, levels[1:]):
            add(f"pov_{x}_{low}", "pedge", {"poly": [(x - half_poly, low - half_poly, x + half_poly, high + half_poly)]})
        for y in heights:
            cont = (x - half_cont, y - half_cont, x + half_cont, y + half_cont)
            square = (x - pad, y - pad, x + pad, y + pad)
            add(f"pc_{x}_{y}_h", "pcont", {"cont": [cont], "poly": [square],
                                           "M1": [(x - cap, y - half_wire, x + cap, y + half_wire)]})
            add(f"pc_{x}_{y}_v", "pcont", {"cont": [cont], "poly": [square],
                                           "M1": [(x - half_wire, y - cap, x + half_wire, y + cap)]})
    for left, right in zip(pxs, pxs[1:]):
        for y in levels:
            add(f"poh_{left}_{y}", "pedge", {"poly": [(left - half_poly, y - half_poly, right + half_poly, y + half_poly)]})

    # via landings of the block router's grid, for each choice of cell offset
    pitch_x = nm(template.pin_grid[0])
    via = nm(frame.rules["V1_a"])
    side = via // 2 + nm(frame.rules["V1_c"])
    end = via // 2 + nm(frame.rules["V1_c1"])
    margin = nm(template.margins["Metal1"])
    for index, offset in enumerate(offsets):
        for i in range(0, width // pitch_x + 1):
            xg = i * pitch_x - offset
            if xg - side < margin - offset or xg + side > width - offset - margin:
                continue
            for y in frame.via_rows:
                add(f"via_{index}_{i}_{y}_h", "landing", {"M1": [(xg - end, y - side, xg + end, y + side)]},
                    offsets=(index,))
                add(f"via_{index}_{i}_{y}_v", "landing", {"M1": [(xg - side, y - end, xg + side, y + end)]},
                    offsets=(index,))

    # shapes past the margins only where some cell offset keeps them in
    margins = {"M1": nm(template.margins["Metal1"]), "poly": nm(template.margins["GatPoly"])}
    kept = []
    for element in elements:
        if element.net or element.kind == "rail":
            kept.append(element)
            continue
        allowed = []
        for index, shift in enumerate(offsets):
            if all(box[0] + shift >= margins[layer] and box[2] + shift <= width - margins[layer]
                   for layer, boxes in element.shapes.items() if layer in margins for box in boxes):
                allowed.append(index)
        if element.offsets is not None:
            allowed = [o for o in allowed if o in element.offsets]
        if not allowed:
            continue
        element.offsets = tuple(allowed) if len(allowed) < len(offsets) else None
        kept.append(element)
    names = {id(e): i for i, e in enumerate(elements)}
    renumber = {names[id(e)]: i for i, e in enumerate(kept)}
    for terminal in terminals:
        terminal.contacts = tuple(renumber[i] for i in terminal.contacts)

    grid = Grid(topology, placement, frame, halves, width, offsets, kept, activ, devices,
                tuple(topology.inputs) + tuple(topology.outputs), terminals,
                placement_text=placement.describe(columns))
    _prune(grid, rules)
    _relate(grid, rules)

    # the diffusion joins the contacts of a terminal, so each terminal is one virtual element
    for terminal in grid.terminals:
        terminal.element = len(grid.elements)
        grid.elements.append(Element(f"term_{terminal.strip}{terminal.x}", "terminal", {}, terminal.net))
        grid.touch += [(i, terminal.element) for i in terminal.contacts]
    grid.touch = sorted(set(grid.touch))
    return grid


def _prune(grid, rules):
    """drop free poly too near the diffusion and poly contacts too near it for Cnt_e"""
    kept = []
    index = {}
    for i, element in enumerate(grid.elements):
        if element.net is None:
            poly = element.shapes.get("poly", [])
            if any(box_distance(p, a) < rules["Gat_d"] for p in poly for a in grid.activ):
                continue
            if element.kind == "pcont" and any(
                    box_distance(c, a) < rules["Cnt_e"] for c in element.shapes["cont"] for a in grid.activ):
                continue
        index[i] = len(kept)
        kept.append(element)
    grid.elements = kept
    for terminal in grid.terminals:
        terminal.contacts = tuple(index[i] for i in terminal.contacts)


def _spacing(layer, box_a, box_b, rules, rail):
    if layer == "M1":
        # a wire beside a rail may run on past M1_e_cr once merged with its neighbours
        if rail:
            return rules["M1_e"], "M1_e"
        wide = max(min(b[2] - b[0], b[3] - b[1]) for b in (box_a, box_b)) > rules["M1_e_w"]
        run = max(min(box_a[2], box_b[2]) - max(box_a[0], box_b[0]),
                  min(box_a[3], box_b[3]) - max(box_a[1], box_b[1]))
        if wide and run > rules["M1_e_cr"]:
            return rules["M1_e"], "M1_e"
        return rules["M1_b"], "M1_b"
    if layer == "poly":
        return rules["Gat_b"], "Gat_b"
    return rules["Cnt_b"], "Cnt_b"


def _relate(grid, rules):
    elements = grid.elements
    bounds = []
    for element in elements:
        boxes = [b for shapes in element.shapes.values() for b in shapes]
        bounds.append((min(b[0] for b in boxes), min(b[1] for b in boxes),
                       max(b[2] for b in boxes), max(b[3] for b in boxes)))
    reach = max(rules["M1_e"], rules["Gat_b"], rules["Cnt_b"])
    order = sorted(range(len(elements)), key=lambda i: bounds[i][0])
    rails = [i for i, e in enumerate(elements) if e.kind == "rail"]
    touch = set()
    joined = set()
    close = {}

    def compare(i, j):
        a, b = elements[i], elements[j]
        if a.offsets is not None and b.offsets is not None and not set(a.offsets) & set(b.offsets):
            return
        rail = a.kind == "rail" or b.kind == "rail"
        for layer in ("M1", "poly", "cont"):
            if layer not in a.shapes or layer not in b.shapes:
                continue
            for box_a in a.shapes[layer]:
                for box_b in b.shapes[layer]:
                    space, rule = _spacing(layer, box_a, box_b, rules, rail)
                    if layer == "cont" and box_a != box_b and box_distance(box_a, box_b) < space:
                        # contacts that overlap would merge into a bar, which the rules
                        # allow only at 0.34 um and more, so two are one square or apart
                        key = (min(i, j), max(i, j), layer)
                        close.setdefault(key, (rule, []))[1].append(None)
                    elif touching(box_a, box_b):
                        touch.add((min(i, j), max(i, j)))
                        joined.add((min(i, j), max(i, j), layer))
                    elif box_distance(box_a, box_b) < space:
                        key = (min(i, j), max(i, j), layer)
                        close.setdefault(key, (rule, []))[1].append(gap_box(box_a, box_b))

    for position, i in enumerate(order):
        if i in rails:
            continue
        for j in order[position + 1:]:
            if bounds[j][0] > bounds[i][2] + reach:
                break
            if j in rails or box_distance(bounds[i], bounds[j]) >= reach:
                continue
            compare(i, j)
    for r in rails:
        for i in range(len(elements)):
            if i != r and box_distance(bounds[i], bounds[r]) < reach:
                compare(i, r)
    grid.touch = sorted(touch)
    meets = {}
    for i, j in touch:
        meets.setdefault(i, set()).add(j)
        meets.setdefault(j, set()).add(i)
    fills = []
    for (i, j, layer), (rule, gaps) in sorted(close.items()):
        # shapes joined on one layer may still break a rule on another, contacts above all
        if (i, j, layer) in joined:
            continue
        candidates = []
        # a fill covers the gap, so it meets both shapes; no contact fills a gap between two
        for f in sorted(meets.get(i, set()) & meets.get(j, set())) if layer != "cont" else ():
            element = elements[f]
            if layer not in element.shapes:
                continue
            if all(any(contains(box, g) for box in element.shapes[layer]) for g in gaps):
                candidates.append(f)
        fills.append((i, j, rule, tuple(candidates)))
    grid.close = fills


def _candidates(grid):
    nets = []
    for element in grid.elements:
        if element.net and element.net not in nets:
            nets.append(element.net)
    neighbours = {i: set() for i in range(len(grid.elements))}
    for i, j in grid.touch:
        neighbours[i].add(j)
        neighbours[j].add(i)
    signal_ports = [p for p in grid.ports if p not in SUPPLIES]
    for i, element in enumerate(grid.elements):
        if element.net:
            element.candidates = (element.net,)
            continue
        fixed = {grid.elements[j].net for j in neighbours[i]
                 if grid.elements[j].net and grid.elements[j].kind in ("gate", "rail")}
        if len(fixed) > 1:
            element.candidates = ()
        elif fixed:
            element.candidates = tuple(fixed)
        else:
            # any net may take a free shape anywhere in the cell: a select net of a transmission
            # gate run leaves it through the breaks on both sides
            element.candidates = tuple(nets)
        if element.kind == "landing":
            element.candidates = tuple(n for n in element.candidates if n in signal_ports)
        if element.kind == "stub":
            supply = element.name.rsplit("_", 1)[1]
            element.candidates = tuple(n for n in element.candidates if n == supply)
    return nets, neighbours


def _roots(grid):
    """one element of each net that is always drawn: a rail, a gate, or a kept terminal"""
    roots = {}
    for i, element in enumerate(grid.elements):
        if element.kind == "rail":
            roots[element.net] = i
    for i, element in enumerate(grid.elements):
        if element.kind == "gate":
            roots.setdefault(element.net, i)
    for terminal in grid.terminals:
        roots.setdefault(terminal.net, terminal.element)
    return roots


def _join(operator, terms, unit, zero):
    terms = [t for t in terms if t != unit]
    if zero in terms:
        return zero
    if not terms:
        return unit
    return terms[0] if len(terms) == 1 else f"({operator} {' '.join(terms)})"


def _or(terms):
    return _join("or", terms, "false", "true")


def _and(terms):
    return _join("and", terms, "true", "false")


def _not(term):
    return {"true": "false", "false": "true"}.get(term, f"(not {term})")


def _implies(premise, conclusion):
    return _or([_not(premise), conclusion])


class _Text:
    """constraints written as SMT-LIB for z3 to parse, which is far quicker than building them
    one call at a time through the Python API"""

    def __init__(self, solver):
        self.solver = solver
        self.lines = []
        self.names = set()
        self.declared = set()
        self.groups = {}

    def var(self, name):
        self.names.add(name)
        return f"|{name}|"

    def add(self, term):
        self.lines.append(f"(assert {term})")

    def track(self, group, term):
        if group not in self.groups:
            self.groups[group] = z3.Bool(f"track:{group}")
        self.add(_implies(self.var(f"track:{group}"), term))

    def flush(self):
        if not self.lines:
            return
        # the solver keeps what earlier texts declared
        fresh = sorted(self.names - self.declared)
        text = "".join(f"(declare-const |{n}| Bool)\n" for n in fresh) + "\n".join(self.lines)
        self.solver.from_string(text)
        self.declared |= self.names
        self.lines = []
        self.names = set()


def route(grid, resource_limit=RESOURCE_LIMIT, shrink=SHRINK_STEPS):
    started = time.perf_counter()
    nets, neighbours = _candidates(grid)
    elements = grid.elements
    for port in grid.ports:
        if port not in nets:
            raise RouteError(f"{grid.topology.name}: port {port} has no terminal in the layout", ("ports",))
    signal_ports = [p for p in grid.ports if p not in SUPPLIES]

    z3.set_param("smt.random_seed", SEED)
    z3.set_param("sat.random_seed", SEED)
    # shapes start out absent, so that a model holds little beyond what its cuts ask for
    z3.set_param("sat.phase", "always_false")
    solver = z3.SolverFor("QF_FD")
    solver.set("rlimit", resource_limit)
    text = _Text(solver)
    track = text.track

    # one literal for each shape and each net it may carry
    on = {}
    for i, element in enumerate(elements):
        if element.net and element.kind not in OPTIONAL:
            on[i, element.net] = "true"
            continue
        for net in element.candidates:
            on[i, net] = text.var(f"on_{i}_{net}")
    fixed = {key for key, var in on.items() if var == "true"}

    used = []
    for i, element in enumerate(elements):
        here = [on[i, n] for n in element.candidates if (i, n) in on]
        if element.net and element.kind not in OPTIONAL:
            used.append("true")
        elif len(here) == 1:
            used.append(here[0])
        elif here:
            var = text.var(f"used_{i}")
            text.add(f"(= {var} {_or(here)})")
            used.append(var)
            track("exclusive", f"((_ at-most 1) {' '.join(here)})")
        else:
            used.append("false")

    # diffusion contacts are optional, but each terminal keeps one, and the last stage's outputs all
    for terminal in grid.terminals:
        drawn = [used[i] for i in terminal.contacts]
        track(f"contacts:{terminal.net}", _and(drawn) if terminal.every else _or(drawn))

    # touching shapes carry one net
    for i, j in grid.touch:
        for a, b in ((i, j), (j, i)):
            for net in elements[a].candidates:
                if (a, net) not in on or used[b] == "false":
                    continue
                if (b, net) in on:
                    if on[b, net] != "true":
                        track("short", _or([_not(on[a, net]), _not(used[b]), on[b, net]]))
                else:
                    track("short", _or([_not(on[a, net]), _not(used[b])]))

    # shapes closer than the rule: other nets never, the same net only with the gap filled
    for i, j, rule, fills in grid.close:
        for net in elements[i].candidates:
            if (i, net) not in on or used[j] == "false":
                continue
            if (j, net) not in on or not fills:
                track(f"space:{rule}", _or([_not(on[i, net]), _not(used[j])]))
                continue
            if on[j, net] != "true":
                track(f"space:{rule}", _or([_not(on[i, net]), _not(used[j]), on[j, net]]))
            options = [on[f, net] for f in fills if (f, net) in on]
            track(f"space:{rule}", _or([_not(on[i, net]), _not(on[j, net])] + options))

    # every drawn shape meets another of its net; whole connection is cut lazily below
    roots = _roots(grid)
    for (i, net), var in on.items():
        if var == "true":
            continue
        partners = [on[j, net] for j in neighbours[i] if (j, net) in on]
        track(f"connect:{net}", _implies(var, _or(partners)))

    # pins reach a via landing, all of one cell offset
    offset = [text.var(f"offset_{k}") for k in range(len(grid.offsets))]
    track("offset", f"((_ pbeq 1 {' '.join('1' for _ in offset)}) {' '.join(offset)})"
          if len(offset) > 1 else offset[0])
    for i, element in enumerate(elements):
        if element.offsets is not None and used[i] != "false":
            track("offset", _implies(used[i], _or([offset[o] for o in element.offsets])))
    for port in signal_ports:
        # two orientations at one grid point are one landing
        points = {}
        for i, e in enumerate(elements):
            if e.kind == "landing" and (i, port) in on:
                points.setdefault(e.name.rsplit("_", 1)[0], []).append(on[i, port])
        reached = []
        for number, (_, found) in enumerate(sorted(points.items())):
            var = text.var(f"landing_{port}_{number}")
            text.add(f"(= {var} {_or(found)})")
            reached.append(var)
        track(f"pins:{port}", f"((_ at-least {PIN_LANDINGS}) {' '.join(reached)})" if reached else "false")
    text.flush()

    assumptions = [text.groups[n] for n in sorted(text.groups)]
    stats = {"elements": len(elements), "touch": len(grid.touch), "close": len(grid.close),
             "literals": len(on), "solves": 0, "cuts": 0}
    least = int(round(grid.frame.rules["M1_d"] * 1e6))
    widths = {"M1": nm(grid.frame.rules["M1_a"]), "poly": nm(grid.frame.rules["Gat_a"])}
    seen = set()
    literal = {var: key for key, var in on.items() if var != "true"}

    def cut(name, term):
        stats["cuts"] += 1
        track(name, term)
        if text.groups[name] not in assumptions:
            assumptions.append(text.groups[name])

    def picked(model):
        """the shapes of a model, its true literals, and the pieces that miss their root; pieces
        with neither a terminal nor a landing are left out of the drawing"""
        true = _true_names(model)
        chosen = fixed | {literal[v] for v in true if v in literal}
        apart = []
        for net, piece, held in _apart(chosen, neighbours, roots, fixed):
            if held or any(elements[i].kind == "landing" for i in piece):
                apart.append((net, piece, held))
            else:
                chosen -= {(i, net) for i in piece}
        return chosen, true, apart

    hints = {}
    sketch = _Sketch(grid, neighbours, roots, set(on), fixed)

    def hint(routes):
        for net, shapes in sorted(routes.items()):
            name = f"hint_{stats['solves']}_{net}"
            text.add(_implies(text.var(name), _and([on[i, net] for i in sorted(shapes)])))
            hints[net] = z3.Bool(name)

    def check(rounds, sketching=True):
        # pieces cut off from their root, metal1 pieces under the area rule and joins under
        # the width rules are all cut lazily, each by a constraint that every routing meets;
        # a sketch of each net from a quick maze routing is tried first, and dropped where it conflicts
        for _ in range(rounds):
            status = solver.check(*(assumptions + list(hints.values())))
            stats["solves"] += 1
            if status == z3.unsat and hints:
                core = {str(c) for c in solver.unsat_core()}
                dropped = [net for net, h in hints.items() if str(h) in core]
                if dropped:
                    for net in dropped:
                        del hints[net]
                    continue
            if status != z3.sat:
                return status, None
            model = solver.model()
            chosen, _, apart = picked(model)
            drawn = {i: net for i, net in chosen if elements[i].shapes}

            small = [] if apart else _small_pieces(elements, drawn, least)
            thin = [] if apart else _thin_joins(elements, drawn, widths)
            split = [] if apart or small else _loose_pin_pieces(elements, drawn, signal_ports)
            if not apart and not small and not thin and not split:
                return status, model
            for net, piece, held in apart:
                # a piece that holds a terminal or a landing reaches the root across the shapes around it
                reason = "true" if held else _or([on[i, net] for i in piece if elements[i].kind == "landing"])
                ring = _border(piece, net, neighbours, on)
                key = (net, held or tuple(piece), ring)
                if key not in seen:
                    seen.add(key)
                    cut(f"connect:{net}", _implies(reason, _or([on[j, net] for j in ring])))
            loose = sorted({net for net, piece, held in apart if held and net not in hints})
            if loose and sketching:
                hint(sketch.run(loose, {i: net for i, net in chosen if net not in loose}))
            for net, layer, group in thin:
                cut(f"width:{net}", _not(_and([on[i, net] for i in group])))
            # a metal1 piece under the area rule, and each piece of a pin in more than one,
            # meets more metal1 of its net or is not drawn whole
            for group, pieces in (("area", small), ("pins", split)):
                for net, piece in pieces:
                    grow = sorted({j for i in piece for j in neighbours[i]
                                   if j not in piece and "M1" in elements[j].shapes and (j, net) in on})
                    cut(f"{group}:{net}", _implies(_and([on[i, net] for i in piece]),
                                                   _or([on[j, net] for j in grow])))
            text.flush()
        return z3.unknown, None

    # where the sketch leaves a net unjoined, z3 gets a few rounds to prove the placement
    # unroutable, and the placement is otherwise passed over as undecided
    first = sketch.run(nets, {})
    missing = [net for net in nets if net not in first]
    rounds = PROOF_ROUNDS if missing else CUT_ROUNDS
    hint(first)
    text.flush()

    status, best = check(rounds, sketching=not missing)
    if status == z3.unsat:
        core = sorted(str(c).removeprefix("track:") for c in solver.unsat_core())
        stats["seconds"] = time.perf_counter() - started
        raise RouteError(f"{grid.topology.name}: placement {grid.placement_text} cannot be routed",
                         core, "unsat")
    if status != z3.sat:
        if missing:
            raise RouteError(f"{grid.topology.name}: placement {grid.placement_text} left undecided: "
                             f"no sketch joins {', '.join(missing)}, and {rounds} rounds of cuts "
                             f"proved nothing", ("sketch",), "unknown")
        raise RouteError(f"{grid.topology.name}: routing undecided within the resource limit "
                         f"or {rounds} rounds of connection, area and width cuts "
                         f"({solver.reason_unknown()})", (), "unknown")

    # fewer shapes, by a bounded number of tightening steps
    free = [used[i] for i, e in enumerate(elements)
            if (not e.net or e.kind in OPTIONAL) and used[i] != "false"]
    # the sketch is not asked again here: a smaller routing is no longer the sketch's
    hints.clear()
    for _ in range(shrink):
        chosen, true, _ = picked(best)
        size = sum(1 for u in free if u in true)
        solver.push()
        text.add(f"((_ at-most {size - 1}) {' '.join(free)})")
        text.flush()
        status, model = check(SHRINK_ROUNDS, sketching=False)
        solver.pop()
        if status != z3.sat:
            break
        best = model

    chosen, true, _ = picked(best)
    nets_of = {i: net for i, net in chosen}
    choice = [k for k, o in enumerate(offset) if o in true]
    stats["seconds"] = time.perf_counter() - started
    stats["shapes"] = sum(1 for i in nets_of if elements[i].shapes)
    return Routing(grid, grid.offsets[choice[0]], nets_of, stats)


_DEFINITION = re.compile(r"\(define-fun (\|[^|]*\||\S+) \(\) Bool\s+true\)")


def _true_names(model):
    """the names, in bars, of the literals that a model sets true; read from the model's text,
    which is far quicker than asking for each literal through the Python API"""
    names = set()
    for name in _DEFINITION.findall(model.sexpr()):
        names.add(name if name.startswith("|") else f"|{name}|")
    return names


def _apart(chosen, neighbours, roots, fixed):
    """(net, element indices, holds an element always drawn) of each connected piece of a net
    that does not hold its root; where such a piece holds a terminal, the root's own piece too"""
    found = []
    members = {}
    for i, net in chosen:
        members.setdefault(net, set()).add(i)
    for net, left in sorted(members.items()):
        left = set(left)
        pieces = []
        while left:
            piece = _piece_of(min(left), left, neighbours)
            left -= piece
            pieces.append((sorted(piece), any((i, net) in fixed for i in piece)))
        apart = [(piece, held) for piece, held in pieces if roots.get(net) not in piece]
        if any(held for _, held in apart):
            apart += [(piece, True) for piece, _ in pieces if roots.get(net) in piece]
        found += [(net, piece, held) for piece, held in apart]
    return found


class _Sketch:
    """a quick maze routing of the grid, net by net with rip-up, whose shapes z3 is asked to keep"""

    def __init__(self, grid, neighbours, roots, allowed, fixed):
        self.elements = grid.elements
        self.neighbours = neighbours
        self.roots = roots
        self.allowed = allowed
        self.near = {i: set() for i in range(len(grid.elements))}
        self.fills = {}
        for i, j, rule, fills in grid.close:
            self.near[i].add(j)
            self.near[j].add(i)
            self.fills.setdefault((i, j), []).append(set(fills))
            self.fills.setdefault((j, i), []).append(set(fills))
        rules = grid.frame.rules
        self.widths = {"M1": nm(rules["M1_a"]), "poly": nm(rules["Gat_a"])}
        self.necks = {}
        self.fixed = {i for i, net in fixed}
        self.kept = {}
        for i, net in fixed:
            self.kept[i] = net
        for terminal in grid.terminals:
            if terminal.every:
                self.kept.update({i: terminal.net for i in terminal.contacts})
        self.pins = {}
        for i, net in allowed:
            if self.elements[i].kind == "landing":
                self.pins.setdefault(net, set()).add(i)
        self.signal = [p for p in grid.ports if p not in SUPPLIES]
        self.offsets = grid.offsets

    def neck(self, j, touching):
        """whether a shape and the shapes of its net that it touches merge into a neck"""
        key = (j, frozenset(touching))
        if key not in self.necks:
            found = False
            for layer, width in self.widths.items():
                if layer not in self.elements[j].shapes:
                    continue
                region = db.Region()
                for k in (j, *touching):
                    for box in self.elements[k].shapes.get(layer, ()):
                        region.insert(db.Box(*box))
                found = found or not region.merged().width_check(width).is_empty()
            self.necks[key] = found
        return self.necks[key]

    def zone(self, shapes):
        found = set(shapes)
        for i in shapes:
            found |= self.neighbours[i] | self.near[i]
        return found

    def search(self, net, tree, goals, blocked, cost):
        """cheapest trail from a tree to a goal over shapes the net may take; a step that comes
        near a shape of its own net brings the shape that fills the gap"""
        own = {i for i, n in self.kept.items() if n == net}
        best = {i: 0 for i in tree}
        before = {i: None for i in tree}
        brought = {}
        queue = [(0, i) for i in sorted(tree)]
        heapq.heapify(queue)
        done = set()
        while queue:
            spent, i = heapq.heappop(queue)
            if i in done:
                continue
            done.add(i)
            trail = []
            k = i
            while k is not None and k not in tree:
                trail.append(k)
                trail += brought.get(k, ())
                k = before[k]
            if i in goals:
                return trail
            held = tree | set(trail) | own
            for j in sorted(self.neighbours[i]):
                if j in done or (j, net) not in self.allowed or j in blocked:
                    continue
                if self.elements[j].kind == "landing" and j not in goals:
                    continue
                fills = []
                for k in sorted(self.near[j] & held):
                    for options in self.fills[j, k]:
                        if options & (held | {j} | set(fills)):
                            continue
                        usable = sorted(f for f in options if (f, net) in self.allowed and f not in blocked)
                        if not usable:
                            fills = None
                            break
                        fills.append(usable[0])
                    if fills is None:
                        break
                # and never meets its own net in a neck under the width rule
                if fills is None or self.neck(j, self.neighbours[j] & (held | set(fills))):
                    continue
                step = spent + cost(j) + sum(cost(f) for f in fills)
                if step < best.get(j, step + 1):
                    best[j] = step
                    before[j] = i
                    brought[j] = tuple(fills)
                    heapq.heappush(queue, (step, j))
        return None

    def wire(self, net, blocked, cost, pins=True):
        own = {i for i, n in self.kept.items() if n == net}
        pieces = []
        left = set(own)
        while left:
            piece = _piece_of(min(left), left, self.neighbours)
            left -= piece
            pieces.append(piece)
        tree = next(p for p in pieces if self.roots[net] in p)
        pieces.remove(tree)
        tree = set(tree)
        while pieces:
            trail = self.search(net, tree, set().union(*pieces), blocked, cost)
            if trail is None:
                return None
            tree |= set(trail)
            for piece in [p for p in pieces if p & tree]:
                tree |= piece
                pieces.remove(piece)
        if pins and net in self.signal:
            trail = self.search(net, tree, self.pins.get(net, set()), blocked, cost)
            if trail is None:
                return None
            tree |= set(trail)
        return {i for i in tree if (i, net) in self.allowed and i not in self.fixed}

    def run(self, nets, taken, rounds=SKETCH_ROUNDS):
        """the first cell offset at which every net has shapes, or the offset that serves most"""
        fixed_offsets = {k for i in taken for k in (self.elements[i].offsets or ())}
        # nets that cannot be joined even without their pins are not joined at any offset, so
        # a placement that fails here is not sketched again for each offset
        if not fixed_offsets:
            joined = self.negotiate(nets, taken, None, rounds)
            if len(joined) < len(nets):
                return {}
            # the joined nets are kept, and each signal net gets a short way to a pin of its own
            for offset in range(len(self.offsets)):
                routes = self.pinned(joined, taken, offset)
                if routes is not None:
                    return routes
        best = {}
        for offset in range(len(self.offsets)):
            if fixed_offsets and offset not in fixed_offsets:
                continue
            routes = self.negotiate(nets, taken, offset, rounds)
            if len(routes) == len(nets):
                return routes
            if len(routes) > len(best):
                best = routes
        return best

    def elsewhere(self, offset):
        """the shapes that a cell offset leaves out; with no offset, every shape that some offset does"""
        return {i for i, e in enumerate(self.elements) if e.offsets is not None and offset not in e.offsets}

    def pinned(self, joined, taken, offset):
        """the joined nets with a way from each signal net to a pin at one cell offset, clear of
        every other net, or None where a net finds none"""
        routes = {net: set(shapes) for net, shapes in joined.items()}
        elsewhere = self.elsewhere(offset)
        for net in sorted(routes):
            if net not in self.signal:
                continue
            own = {i for i, n in self.kept.items() if n == net}
            others = {i for i, n in list(self.kept.items()) + list(taken.items()) if n != net}
            for other, shapes in routes.items():
                if other != net:
                    others |= shapes
            trail = self.search(net, own | routes[net], self.pins.get(net, set()),
                                self.zone(others) | elsewhere, lambda j: 1)
            if trail is None:
                return None
            routes[net] |= {i for i in trail if (i, net) in self.allowed and i not in self.fixed}
        return routes

    def negotiate(self, nets, taken, offset, rounds):
        """shapes for the nets, around the shapes taken by others, negotiated over a few rounds in
        which shapes wanted by two nets grow dearer; only nets that end clear of all others are kept"""
        history = {}
        routes = {}
        nets = sorted(nets, key=lambda n: (n not in SUPPLIES, n))
        hard = {}
        # with no offset, no shape that some offset leaves out is taken, and pins are not sought
        elsewhere = self.elsewhere(offset)
        for net in nets:
            hard[net] = self.zone({i for i, n in list(self.kept.items()) + list(taken.items()) if n != net})
            hard[net] |= elsewhere
        penalty = 1.0
        for _ in range(rounds):
            for net in nets:
                routes.pop(net, None)
                others = {}
                for other, shapes in routes.items():
                    for i in self.zone(shapes):
                        others[i] = others.get(i, 0) + 1

                def cost(j):
                    return 1 + history.get(j, 0) + penalty * others.get(j, 0)

                # the search keeps the first way it finds to each shape, so where the costs lead
                # it into a dead end, the shortest way is taken and its clashes are paid for later
                shapes = self.wire(net, hard[net], cost, offset is not None)
                if shapes is None:
                    shapes = self.wire(net, hard[net], lambda j: 1, offset is not None)
                if shapes is not None:
                    routes[net] = shapes
            crowded = {}
            for net, shapes in routes.items():
                for i in self.zone(shapes):
                    crowded.setdefault(i, set()).add(net)
            clash = {i for i, owners in crowded.items()
                     if len(owners) > 1 and any(i in routes[n] for n in owners)}
            if not clash and len(routes) == len(nets):
                return routes
            for i in clash:
                history[i] = history.get(i, 0) + 1
            penalty *= PENALTY_GROWTH
        clear = {}
        for net, shapes in routes.items():
            zone = self.zone(shapes)
            if not any(zone & other for n, other in routes.items() if n != net):
                clear[net] = shapes
        return clear


def _piece_of(start, members, neighbours):
    piece = {start}
    stack = [start]
    while stack:
        i = stack.pop()
        for j in neighbours[i]:
            if j in members and j not in piece:
                piece.add(j)
                stack.append(j)
    return piece


def _border(piece, net, neighbours, on):
    """the shapes beside a piece that may carry its net"""
    inside = set(piece)
    return tuple(sorted({j for i in inside for j in neighbours[i] if j not in inside and (j, net) in on}))


def track_use(routing):
    """metal1 rows that carry a horizontal run of some net, by height in nm"""
    rows = {}
    for element, net in routing.used():
        if element.name.startswith("m1h_"):
            rows.setdefault(int(element.name.rsplit("_", 1)[1]), set()).add(net)
    return {row: sorted(nets) for row, nets in sorted(rows.items())}


def _merged(elements, members, layer):
    region = db.Region()
    for i in members:
        for box in elements[i].shapes[layer]:
            region.insert(db.Box(*box))
    return region.merged()


def _thin_joins(elements, chosen, widths):
    """(net, layer, element indices) around each place where a net's merged shapes are under the width rule"""
    found = []
    for net in sorted(set(chosen.values())):
        for layer, width in sorted(widths.items()):
            members = [i for i, n in chosen.items() if n == net and layer in elements[i].shapes]
            for pair in _merged(elements, members, layer).width_check(width).each():
                spot = pair.bbox().enlarged(1, 1)
                group = sorted(i for i in members if not elements[i].net
                               and any(db.Box(*box).overlaps(spot) or db.Box(*box).touches(spot)
                                       for box in elements[i].shapes[layer]))
                if group:
                    found.append((net, layer, group))
    return found


def _metal_pieces(elements, chosen, net):
    """(merged polygon, element indices) of each joined metal1 piece of a net"""
    members = [i for i, n in chosen.items() if n == net and "M1" in elements[i].shapes]
    for polygon in _merged(elements, members, "M1").each():
        yield polygon, {i for i in members
                        if any(db.Region(db.Box(*box)).interacting(db.Region(polygon)).count()
                               for box in elements[i].shapes["M1"])}


def _loose_pin_pieces(elements, chosen, ports):
    """(net, element indices) of each metal1 piece of a signal port whose metal1 is in more than
    one piece; a pin is one piece of metal1, so each of them must meet more metal1"""
    found = []
    for net in ports:
        pieces = [piece for _, piece in _metal_pieces(elements, chosen, net)]
        if len(pieces) > 1:
            found += [(net, piece) for piece in pieces]
    return found


def _small_pieces(elements, chosen, least):
    """(net, element indices) of each joined metal1 piece whose merged area is under the rule"""
    return [(net, piece) for net in sorted(set(chosen.values()))
            for polygon, piece in _metal_pieces(elements, chosen, net) if polygon.area() < least]
