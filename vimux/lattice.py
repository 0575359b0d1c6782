from dataclasses import dataclass, field

from .frame import nm
from .place import Break, ends
from .topology import SUPPLIES

OFFSET_STEPS = 4
# shapes whose net is known but which the router may leave out
OPTIONAL = ("contact",)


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
    nets: list = field(default_factory=list)
    neighbours: list = field(default_factory=list)
    near: list = field(default_factory=list)


def width_rules(rules):
    """the least widths of Metal1 and poly, in nm, by layer"""
    return {"M1": nm(rules["M1_a"]), "poly": nm(rules["Gat_a"])}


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
    """x positions in a break that clear M1_b from Metal1 on both contact columns, and those that
    clear it from one of them, for a contact beside a wall whose other side has no Metal1 there"""
    reach = nm(rules["M1_a"]) + nm(rules["M1_b"])
    left = start * half_pitch
    right = (start + size) * half_pitch
    found = {left + reach, right - reach}
    x = left + reach
    while x + reach <= right:
        found.add(x)
        found.add(right - (x - left))
        x += reach
    if size % 2:
        middle = (left + right) // 2 // grid * grid
        found |= {middle, left + right - middle}
    return {x for x in found if left < x < right and (x - left) % half_pitch}


class _Shapes:
    """the optional shapes of a grid, added in a fixed order"""

    def __init__(self, topology, frame, width, halves):
        self.topology = topology
        self.frame = frame
        self.width = width
        self.halves = halves
        self.rules = {k: nm(v) for k, v in frame.rules.items() if k not in ("M1_d", "Act_d", "Gat_e")}
        self.hp = frame.half_pitch
        self.elements = []
        self.activ = []
        self.devices = []
        self.terminals = []
        self.half_cont = self.rules["Cnt_a"] // 2
        self.half_wire = self.rules["M1_a"] // 2
        self.half_poly = self.rules["Gat_a"] // 2
        self.cap = self.half_cont + self.rules["M1_c1"]
        # gates of each strip that leave its outer lane, and gates that block it
        self.leaving = {"p": False, "n": False}
        self.blocking = {"p": [], "n": []}

    def add(self, name, kind, shapes, net=None, offsets=None):
        self.elements.append(Element(name, kind, shapes, net, offsets))
        return len(self.elements) - 1

    def gates(self, slots, columns):
        """devices, diffusion and gates; the device and its flip at each position of each strip"""
        frame, hp = self.frame, self.hp
        enclosure = self.rules["Cnt_c"] + self.half_cont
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
                self.activ.append((x - enclosure, low, x + 2 * hp + enclosure, high))
                gate = (x + hp - nm(device.length) // 2, low - frame.gate_extension,
                        x + hp + nm(device.length) // 2, high + frame.gate_extension)
                self.add(f"gate_{kind}{position + 1}", "gate", {"poly": [gate]}, device.gate)
                if frame.leaves_lane(kind, device.width):
                    self.leaving[kind] = True
                else:
                    self.blocking[kind].append(gate)
                self.devices.append((device, position + 1, flip))
        return strip

    def contacts(self, strip):
        """diffusion contacts, each optional, on every contact row that fits both neighbours"""
        topology, frame = self.topology, self.frame
        half_cont, half_wire, cap = self.half_cont, self.half_wire, self.cap
        terminal_count = {}
        for device in topology.devices:
            for net in (device.source, device.drain):
                terminal_count[net] = terminal_count.get(net, 0) + 1
        gate_nets = {d.gate for d in topology.devices}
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
                x = u * self.hp
                found = []
                for y in sorted(rows):
                    found.append(self.add(f"dc_{kind}{u}_{y}", "contact",
                                          {"cont": [(x - half_cont, y - half_cont, x + half_cont, y + half_cont)],
                                           "M1": [(x - half_wire, y - cap, x + half_wire, y + cap)]}, net))
                # output terminals of the last stage keep every contact
                self.terminals.append(Terminal(net, kind, x, tuple(found), net in topology.outputs))

    def metal(self, inside):
        """rails, and the metal1 lattice: every half pitch, one past each end, and the free
        positions in the breaks; the x positions of the lattice"""
        template, hp, half_wire = self.frame.template, self.hp, self.half_wire
        span = (-self.width, 2 * self.width)
        vss_top = nm(template.vss_rail[1])
        vdd_bottom = nm(template.vdd_rail[0])
        self.add("rail_VSS", "rail", {"M1": [(span[0], nm(template.vss_rail[0]), span[1], vss_top)]}, "VSS")
        self.add("rail_VDD", "rail", {"M1": [(span[0], vdd_bottom, span[1], nm(template.vdd_rail[1]))]}, "VDD")

        xs = {u * hp for u in range(-1, self.halves + 2)}
        for start, size in inside:
            xs |= break_positions(start, size, hp, self.frame.rules, self.rules["grid"])
        xs = sorted(xs)
        rows = self.frame.rows
        for x in xs:
            for y in rows:
                self.add(f"m1_{x}_{y}", "node", {"M1": [(x - half_wire, y - half_wire, x + half_wire, y + half_wire)]})
            # wires run over the nodes at both ends, so that one alone is as wide as the rule
            for low, high in zip(rows, rows[1:]):
                self.add(f"m1v_{x}_{low}", "edge",
                         {"M1": [(x - half_wire, low - half_wire, x + half_wire, high + half_wire)]})
            self.add(f"m1s_{x}_VSS", "stub", {"M1": [(x - half_wire, vss_top - half_wire, x + half_wire, rows[0])]})
            self.add(f"m1s_{x}_VDD", "stub",
                     {"M1": [(x - half_wire, rows[-1], x + half_wire, vdd_bottom + half_wire)]})
        for left, right in zip(xs, xs[1:]):
            for y in rows:
                self.add(f"m1h_{left}_{y}", "edge",
                         {"M1": [(left - half_wire, y - half_wire, right + half_wire, y + half_wire)]})
        return xs

    def poly(self, xs):
        """the poly lattice and poly contacts: between the strips the lanes and contact heights, and
        in breaks and past the ends, where no diffusion is near, every metal1 row, where poly may
        cross a wire"""
        frame, half_poly, half_cont, half_wire, cap = self.frame, self.half_poly, self.half_cont, self.half_wire, self.cap
        pxs = sorted(x for x in xs if 0 <= x <= self.halves * self.hp)
        # an outer lane only beside a strip that has a device narrow enough to leave it
        lanes = {kind: sum(frame.lanes[kind]) // 2 for kind in ("n", "p") if self.leaving[kind]}
        levels = tuple(sorted(set(frame.poly_levels) | set(frame.rows) | set(lanes.values())))
        heights = tuple(sorted(set(frame.poly_contacts) | set(frame.rows)))
        pad = half_cont + self.rules["Cnt_d"]

        def blocked(box):
            # lane poly keeps Gat_b from the gates of devices too wide to leave the lane
            return any(box_distance(box, gate) < self.rules["Gat_b"]
                       for kind in lanes for gate in self.blocking[kind]
                       if (box[1] < frame.lanes[kind][1] if kind == "n" else box[3] > frame.lanes[kind][0]))

        def add_poly(name, kind, box):
            if not blocked(box):
                self.add(name, kind, {"poly": [box]})

        for x in pxs:
            for y in levels:
                add_poly(f"po_{x}_{y}", "pnode", (x - half_poly, y - half_poly, x + half_poly, y + half_poly))
            for low, high in zip(levels, levels[1:]):
                add_poly(f"pov_{x}_{low}", "pedge", (x - half_poly, low - half_poly, x + half_poly, high + half_poly))
            for y in heights:
                cont = (x - half_cont, y - half_cont, x + half_cont, y + half_cont)
                square = (x - pad, y - pad, x + pad, y + pad)
                self.add(f"pc_{x}_{y}_h", "pcont", {"cont": [cont], "poly": [square],
                                                    "M1": [(x - cap, y - half_wire, x + cap, y + half_wire)]})
                self.add(f"pc_{x}_{y}_v", "pcont", {"cont": [cont], "poly": [square],
                                                    "M1": [(x - half_wire, y - cap, x + half_wire, y + cap)]})
        for left, right in zip(pxs, pxs[1:]):
            for y in levels:
                add_poly(f"poh_{left}_{y}", "pedge", (left - half_poly, y - half_poly, right + half_poly, y + half_poly))

    def landings(self, offsets):
        """via landings of the block router's grid, for each choice of cell offset"""
        frame, width = self.frame, self.width
        template = frame.template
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
                    self.add(f"via_{index}_{i}_{y}_h", "landing", {"M1": [(xg - end, y - side, xg + end, y + side)]},
                             offsets=(index,))
                    self.add(f"via_{index}_{i}_{y}_v", "landing", {"M1": [(xg - side, y - end, xg + side, y + end)]},
                             offsets=(index,))

    def within(self, offsets):
        """the shapes, past the margins only where some cell offset keeps them in"""
        template, width = self.frame.template, self.width
        margins = {"M1": nm(template.margins["Metal1"]), "poly": nm(template.margins["GatPoly"])}
        kept = []
        for element in self.elements:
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
        names = {id(e): i for i, e in enumerate(self.elements)}
        renumber = {names[id(e)]: i for i, e in enumerate(kept)}
        for terminal in self.terminals:
            terminal.contacts = tuple(renumber[i] for i in terminal.contacts)
        return kept


def build_grid(topology, placement, frame, columns):
    hp = frame.half_pitch
    slots, inside, halves = columns_of(placement)
    width = frame.sites(halves) * frame.site
    least = frame.edge
    most = width - frame.edge - hp * halves
    grid_step = nm(frame.rules["grid"])
    # cell offsets in steps that move the via grid against the contact columns
    step = max(grid_step, ((most - least) // OFFSET_STEPS // grid_step) * grid_step)
    # a set that is the same from either edge, so that a mirrored placement routes alike
    offsets = tuple(sorted({o for i in range(0, most - least + 1, step) for o in (least + i, most - i)}))

    shapes = _Shapes(topology, frame, width, halves)
    strip = shapes.gates(slots, columns)
    shapes.contacts(strip)
    xs = shapes.metal(inside)
    shapes.poly(xs)
    shapes.landings(offsets)
    kept = shapes.within(offsets)

    grid = Grid(topology, placement, frame, halves, width, offsets, kept, shapes.activ, shapes.devices,
                tuple(topology.inputs) + tuple(topology.outputs), shapes.terminals,
                placement_text=placement.describe(columns))
    _prune(grid, shapes.rules)
    _relate(grid, shapes.rules)

    # the diffusion joins the contacts of a terminal, so each terminal is one virtual element
    for terminal in grid.terminals:
        terminal.element = len(grid.elements)
        grid.elements.append(Element(f"term_{terminal.strip}{terminal.x}", "terminal", {}, terminal.net))
        grid.touch += [(i, terminal.element) for i in terminal.contacts]
    grid.touch = sorted(set(grid.touch))
    grid.nets, grid.neighbours = candidates(grid)
    grid.near = [set() for _ in grid.elements]
    for i, j, _, _ in grid.close:
        grid.near[i].add(j)
        grid.near[j].add(i)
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


def candidates(grid):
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
            # any net may take a free shape anywhere in the cell, since a select net of a
            # transmission gate run leaves it through the breaks on both sides; the router's
            # corridors narrow this per net
            element.candidates = tuple(nets)
        if element.kind == "landing":
            element.candidates = tuple(n for n in element.candidates if n in signal_ports)
        if element.kind == "stub":
            supply = element.name.rsplit("_", 1)[1]
            element.candidates = tuple(n for n in element.candidates if n == supply)
    return nets, neighbours


def roots(grid):
    """one element of each net that is always drawn: a rail, a gate, or a kept terminal"""
    found = {}
    for i, element in enumerate(grid.elements):
        if element.kind == "rail":
            found[element.net] = i
    for i, element in enumerate(grid.elements):
        if element.kind == "gate":
            found.setdefault(element.net, i)
    for terminal in grid.terminals:
        found.setdefault(terminal.net, terminal.element)
    return found


def piece_of(start, members, neighbours):
    piece = {start}
    stack = [start]
    while stack:
        i = stack.pop()
        for j in neighbours[i]:
            if j in members and j not in piece:
                piece.add(j)
                stack.append(j)
    return piece


def pieces_of(shapes, neighbours):
    """the connected pieces of a set of shapes, each from its least shape, in that order"""
    left = set(shapes)
    found = []
    while left:
        piece = piece_of(min(left), left, neighbours)
        left -= piece
        found.append(piece)
    return found

