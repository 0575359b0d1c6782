import time
from dataclasses import dataclass, field

import klayout.db as db
import z3

from .frame import nm
from .place import ends
from .topology import SUPPLIES

SEED = 11
RESOURCE_LIMIT = 40_000_000
SHRINK_STEPS = 4
OFFSET_STEPS = 4
PIN_LANDINGS = 1
AREA_ROUNDS = 20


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
class Grid:
    topology: object
    placement: object
    frame: object
    slots: int
    width: int
    offsets: tuple
    elements: list
    activ: list
    devices: list
    ports: tuple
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
        return [(self.grid.elements[i], net) for i, net in sorted(self.nets.items())]


def box_distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def touching(a, b):
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def gap_box(a, b):
    xs = sorted((a[0], a[2], b[0], b[2]))
    ys = sorted((a[1], a[3], b[1], b[3]))
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    if ox > 0:
        return (max(a[0], b[0]), min(a[3], b[3]) if a[1] > b[1] else min(a[3], b[3]),
                min(a[2], b[2]), max(a[1], b[1]))
    if oy > 0:
        return (min(a[2], b[2]), max(a[1], b[1]), max(a[0], b[0]), min(a[3], b[3]))
    return (xs[1], ys[1], xs[2], ys[2])


def contains(outer, inner):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and outer[2] >= inner[2] and outer[3] >= inner[3])


def build_grid(topology, placement, frame, columns):
    rules = {k: nm(v) for k, v in frame.rules.items() if k != "M1_d"}
    hp = frame.half_pitch
    count = len(placement.slots)
    width = frame.sites(count) * frame.site
    least = frame.edge
    most = width - frame.edge - 2 * hp * count
    # cell offsets in steps that move the via grid against the contact columns
    step = max(rules["grid"], ((most - least) // OFFSET_STEPS // rules["grid"]) * rules["grid"])
    # a set that is the same from either edge, so that a mirrored placement routes alike
    offsets = tuple(sorted({o for i in range(0, most - least + 1, step) for o in (least + i, most - i)}))

    def x(k):
        return k * hp

    elements = []
    activ = []
    devices = []

    def add(name, kind, shapes, net=None, offsets=None):
        elements.append(Element(name, kind, shapes, net, offsets))

    # devices, diffusion and gates
    strip_devices = {"p": [None] * count, "n": [None] * count}
    for s, slot in enumerate(placement.slots):
        if slot is None:
            continue
        column = columns[slot.column]
        for kind in ("p", "n"):
            device = getattr(column, kind)
            if device is not None:
                strip_devices[kind][s] = (device, getattr(slot, kind + "_flip"))

    enclosure = rules["Cnt_c"] + rules["Cnt_a"] // 2
    half_cont = rules["Cnt_a"] // 2
    terminal_count = {}
    for device in topology.devices:
        for net in (device.source, device.drain):
            terminal_count[net] = terminal_count.get(net, 0) + 1
    gate_nets = {d.gate for d in topology.devices}

    for kind in ("p", "n"):
        row = strip_devices[kind]
        for s, entry in enumerate(row):
            if entry is None:
                continue
            device, flip = entry
            low, high = frame.activ_span(kind, device.width)
            activ.append((x(2 * s) - enclosure, low, x(2 * s + 2) + enclosure, high))
            gate = (x(2 * s + 1) - nm(device.length) // 2, low - frame.gate_extension,
                    x(2 * s + 1) + nm(device.length) // 2, high + frame.gate_extension)
            add(f"gate_{kind}{s}", "gate", {"poly": [gate]}, device.gate)
            devices.append((device, s, flip))
        for c in range(count + 1):
            left = row[c - 1] if c >= 1 else None
            right = row[c] if c < count else None
            nets = []
            if left:
                nets.append(ends(left[0], left[1])[1])
            if right:
                nets.append(ends(right[0], right[1])[0])
            if not nets:
                continue
            if len(set(nets)) != 1:
                raise RouteError(f"{topology.name}: contact column {c} of the {kind} strip "
                                 f"joins {' and '.join(nets)}", ("placement",))
            net = nets[0]
            if (len(nets) == 2 and net not in topology.ports and terminal_count[net] == 2
                    and net not in gate_nets):
                continue
            tracks = None
            for entry in (left, right):
                if entry:
                    inside = set(frame.strip_contacts(kind, entry[0].width))
                    tracks = inside if tracks is None else tracks & inside
            tracks = sorted(tracks)
            if not tracks:
                raise RouteError(f"{topology.name}: no contact fits column {c} of the {kind} strip",
                                 ("template",))
            xc = x(2 * c)
            conts = [(xc - half_cont, t - half_cont, xc + half_cont, t + half_cont) for t in tracks]
            cap = half_cont + rules["M1_c1"]
            low, high = tracks[0] - cap, tracks[-1] + cap
            # the strap reaches the nearest metal track toward the middle of the cell
            half_wire = rules["M1_a"] // 2
            if not any(low - half_wire <= t <= high + half_wire for t in frame.tracks):
                if kind == "n":
                    high = min(t for t in frame.tracks if t > high) - half_wire
                else:
                    low = max(t for t in frame.tracks if t < low) + half_wire
            metal = (xc - half_wire, low, xc + half_wire, high)
            add(f"diff_{kind}{c}", "stack", {"cont": conts, "M1": [metal]}, net)

    # rails
    template = frame.template
    span = (-width, 2 * width)
    add("rail_VSS", "rail", {"M1": [(span[0], nm(template.vss_rail[0]), span[1], nm(template.vss_rail[1]))]}, "VSS")
    add("rail_VDD", "rail", {"M1": [(span[0], nm(template.vdd_rail[0]), span[1], nm(template.vdd_rail[1]))]}, "VDD")

    # metal1 grid
    half = rules["M1_a"] // 2
    tracks = frame.tracks
    # one column past each end, where the cell offset leaves room for it
    columns_k = range(-1, 2 * count + 2)
    for k in columns_k:
        for t in tracks:
            add(f"m1_{k}_{t}", "node", {"M1": [(x(k) - half, t - half, x(k) + half, t + half)]})
        for t in tracks:
            if k + 1 in columns_k:
                add(f"m1h_{k}_{t}", "edge", {"M1": [(x(k), t - half, x(k + 1), t + half)]})
        for low, high in zip(tracks, tracks[1:]):
            add(f"m1v_{k}_{low}", "edge", {"M1": [(x(k) - half, low, x(k) + half, high)]})
        if k < 0 or k > 2 * count:
            continue
        add(f"m1s_{k}_VSS", "edge", {"M1": [(x(k) - half, 0, x(k) + half, tracks[0])]})
        add(f"m1s_{k}_VDD", "edge", {"M1": [(x(k) - half, tracks[-1], x(k) + half, frame.height)]})

    # poly lanes between the strips, and the poly contact row
    poly_half = nm(0.13) // 2
    pad = half_cont + rules["Cnt_d"]
    land_long = half_cont + rules["M1_c1"]
    levels = frame.poly_levels
    for k in range(2 * count + 1):
        g = x(k)
        for y in levels:
            add(f"po_{k}_{y}", "pnode", {"poly": [(g - poly_half, y - poly_half, g + poly_half, y + poly_half)]})
            if k < 2 * count:
                add(f"poh_{k}_{y}", "pedge", {"poly": [(g, y - poly_half, x(k + 1), y + poly_half)]})
        for low, high in zip(levels, levels[1:]):
            add(f"pov_{k}_{low}", "pedge", {"poly": [(g - poly_half, low, g + poly_half, high)]})
        t = frame.contact_row
        cont = (g - half_cont, t - half_cont, g + half_cont, t + half_cont)
        reaches = {"c": (g - pad, g + pad)}
        if k > 0:
            reaches["l"] = (x(k - 1) - poly_half, g + pad)
        if k < 2 * count:
            reaches["r"] = (g - pad, x(k + 1) + poly_half)
        for reach, (left, right) in reaches.items():
            pad_box = (left, t - pad, right, t + pad)
            add(f"pc_{k}_{reach}h", "pcont", {"cont": [cont], "poly": [pad_box],
                                              "M1": [(g - land_long, t - half, g + land_long, t + half)]})
            add(f"pc_{k}_{reach}v", "pcont", {"cont": [cont], "poly": [pad_box],
                                              "M1": [(g - half, t - land_long, g + half, t + land_long)]})

    # via landings of the block router's grid, for each choice of cell offset
    pitch_x = nm(template.pin_grid[0])
    via = nm(frame.rules["V1_a"])
    side = via // 2 + nm(frame.rules["V1_c"])
    end = via // 2 + nm(frame.rules["V1_c1"])
    margin = nm(template.margins["Metal1"])
    pitch_y = nm(template.pin_grid[1])
    rows = [y for y in range(0, frame.height, pitch_y) if tracks[0] - pitch_y // 2 <= y <= tracks[-1] + pitch_y // 2]
    for index, offset in enumerate(offsets):
        for i in range(0, width // pitch_x + 1):
            xg = i * pitch_x - offset
            if xg - side < margin - offset or xg + side > width - offset - margin:
                continue
            for t in rows:
                add(f"via_{index}_{i}_{t}_h", "landing", {"M1": [(xg - end, t - side, xg + end, t + side)]},
                    offsets=(index,))
                add(f"via_{index}_{i}_{t}_v", "landing", {"M1": [(xg - side, t - end, xg + side, t + end)]},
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
    elements = kept

    grid = Grid(topology, placement, frame, count, width, offsets, elements, activ, devices,
                tuple(topology.inputs) + tuple(topology.outputs),
                placement_text=placement.describe(columns))
    _prune(grid, rules)
    _relate(grid, rules)
    return grid


def _prune(grid, rules):
    kept = []
    for element in grid.elements:
        if element.net is None:
            poly = element.shapes.get("poly", [])
            if any(box_distance(p, a) < rules["Gat_d"] for p in poly for a in grid.activ):
                continue
            if element.kind == "pcont" and any(
                    box_distance(c, a) < rules["Cnt_e"] for c in element.shapes["cont"] for a in grid.activ):
                continue
        kept.append(element)
    grid.elements = kept


def _spacing(layer, box_a, box_b, rules):
    if layer == "M1":
        # wide metal beside a long parallel run needs the larger space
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
    touch = set()
    close = {}
    for position, i in enumerate(order):
        for j in order[position + 1:]:
            if bounds[j][0] > bounds[i][2] + reach:
                break
            if box_distance(bounds[i], bounds[j]) >= reach:
                continue
            a, b = elements[i], elements[j]
            if a.offsets is not None and b.offsets is not None and not set(a.offsets) & set(b.offsets):
                continue
            for layer in ("M1", "poly", "cont"):
                if layer not in a.shapes or layer not in b.shapes:
                    continue
                for box_a in a.shapes[layer]:
                    for box_b in b.shapes[layer]:
                        space, rule = _spacing(layer, box_a, box_b, rules)
                        if touching(box_a, box_b):
                            touch.add((min(i, j), max(i, j)))
                        elif box_distance(box_a, box_b) < space:
                            key = (min(i, j), max(i, j), layer)
                            close.setdefault(key, (rule, []))[1].append(gap_box(box_a, box_b))
    grid.touch = sorted(touch)
    meets = {}
    for i, j in touch:
        meets.setdefault(i, set()).add(j)
        meets.setdefault(j, set()).add(i)
    fills = []
    for (i, j, layer), (rule, gaps) in sorted(close.items()):
        if (i, j) in touch:
            continue
        candidates = []
        # a fill covers the gap, so it meets both shapes
        for f in sorted(meets.get(i, set()) & meets.get(j, set())):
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
    # a net stays within two half columns of its fixed shapes
    reach = 2 * grid.frame.half_pitch
    spans = {}
    for element in grid.elements:
        if element.net and element.kind != "rail":
            boxes = [b for shapes in element.shapes.values() for b in shapes]
            low, high = spans.get(element.net, (10**9, -10**9))
            spans[element.net] = (min(low, min(b[0] for b in boxes) - reach),
                                  max(high, max(b[2] for b in boxes) + reach))
    for i, element in enumerate(grid.elements):
        if element.net:
            element.candidates = (element.net,)
            continue
        fixed = {grid.elements[j].net for j in neighbours[i] if grid.elements[j].net}
        if len(fixed) > 1:
            element.candidates = ()
        elif fixed:
            element.candidates = tuple(fixed)
        else:
            boxes = [b for shapes in element.shapes.values() for b in shapes]
            middle = (min(b[0] for b in boxes) + max(b[2] for b in boxes)) / 2
            element.candidates = tuple(n for n in nets if n not in spans
                                       or spans[n][0] <= middle <= spans[n][1])
        if element.kind == "landing":
            element.candidates = tuple(n for n in element.candidates if n in signal_ports)
    return nets, neighbours


def _pieces(grid):
    """what each net must join: diffusion stacks, and gates grouped by column"""
    pieces = {}
    gates = {}
    for i, element in enumerate(grid.elements):
        if element.kind == "stack":
            k = 2 * int(element.name[6:])
            kind = element.name[5]
            supply = element.net in SUPPLIES
            pieces.setdefault(element.net, []).append(("supply" if supply else "stack", k, kind, (i,)))
        elif element.kind == "gate":
            k = 2 * int(element.name[6:]) + 1
            gates.setdefault((element.net, k), []).append((element.name[5], i))
    for (net, k), found in sorted(gates.items()):
        kinds = "".join(sorted(kind for kind, _ in found))
        pieces.setdefault(net, []).append(("gate", k, kinds, tuple(i for _, i in found)))
    return pieces


class _Paths:
    def __init__(self, grid):
        self.index = {e.name: i for i, e in enumerate(grid.elements)}
        self.frame = grid.frame
        self.tracks = grid.frame.tracks
        self.levels = grid.frame.poly_levels

    def names(self, names):
        found = [self.index.get(n) for n in names]
        return None if None in found else found

    def vertical(self, k, a, b):
        low, high = sorted((a, b))
        steps = [t for t in self.tracks if low <= t <= high]
        return [f"m1_{k}_{t}" for t in steps] + [f"m1v_{k}_{t}" for t in steps[:-1]]

    def horizontal(self, t, a, b):
        return [f"m1_{k}_{t}" for k in range(a, b + 1)] + [f"m1h_{k}_{t}" for k in range(a, b)]

    def lane(self, y, a, b):
        a, b = sorted((a, b))
        return [f"po_{k}_{y}" for k in range(a, b + 1)] + [f"poh_{k}_{y}" for k in range(a, b)]

    def poly_vertical(self, k, a, b):
        low, high = sorted((a, b))
        steps = [y for y in self.levels if low <= y <= high]
        return [f"po_{k}_{y}" for y in steps] + [f"pov_{k}_{y}" for y in steps[:-1]]

    def gate_poly(self, g, kinds):
        row = self.frame.contact_row
        low, high = self.levels[0], self.levels[-1]
        names = [f"po_{g}_{row}"]
        if "n" in kinds and low != row:
            names += [f"po_{g}_{low}"] + [f"pov_{g}_{y}" for y in self.levels if low <= y < row]
        if "p" in kinds and high != row:
            names += [f"po_{g}_{high}"] + [f"pov_{g}_{y}" for y in self.levels if row <= y < high]
        return names


def _branches(grid, paths, net, piece, track):
    """(column the trunk must reach, element names) for each way a piece can meet a trunk"""
    kind, k, strip, fixed = piece
    frame = grid.frame
    out = []
    if kind == "stack":
        nearest = _stack_track(grid, piece, track)
        out.append((k, paths.vertical(k, nearest, track)))
        out += _jogs(grid, paths, k, nearest, track)
        return out
    row = frame.contact_row
    poly = paths.gate_poly(k, strip)
    for column, reach in ((k - 1, "r"), (k, "c"), (k + 1, "l")):
        if column < 0 or column > 2 * grid.slots:
            continue
        link = [] if column == k else [f"poh_{min(k, column)}_{row}", f"po_{column}_{row}"]
        for orient in "hv":
            head = poly + link + [f"pc_{column}_{reach}{orient}"]
            out.append((column, head + paths.vertical(column, row, track)))
            out += [(end, head + names) for end, names in _jogs(grid, paths, column, row, track)]
    # a gate of one strip may run along its lane to a contact two columns away
    if len(strip) == 1:
        lane = frame.poly_levels[0] if strip == "n" else frame.poly_levels[-1]
        for column in (k - 2, k - 1, k + 1, k + 2):
            if column < 0 or column > 2 * grid.slots or lane == row:
                continue
            detour = paths.lane(lane, k, column) + paths.poly_vertical(column, lane, row)
            for orient in "hv":
                out.append((column, detour + [f"pc_{column}_c{orient}"] + paths.vertical(column, row, track)))
    return out


def _joined(members, neighbours):
    start = next(iter(members))
    seen = {start}
    stack = [start]
    while stack:
        i = stack.pop()
        for j in neighbours[i]:
            if j in members and j not in seen:
                seen.add(j)
                stack.append(j)
    return len(seen) == len(members)


def _jogs(grid, paths, k, start, track):
    """up or down to a jog track, across one or two columns, then on to the trunk"""
    out = []
    for jog in grid.frame.tracks:
        for step in (-2, -1, 1, 2):
            end = k + step
            if end < -1 or end > 2 * grid.slots + 1:
                continue
            out.append((end, paths.vertical(k, start, jog) + paths.horizontal(jog, min(k, end), max(k, end))
                        + paths.vertical(end, jog, track)))
    return out


def _poly_branches(grid, paths, piece, lane):
    """(column the lane must reach, element names) for a piece that meets a poly trunk"""
    kind, k, strip, fixed = piece
    frame = grid.frame
    row = frame.contact_row
    low, high = frame.poly_levels[0], frame.poly_levels[-1]
    if kind == "gate":
        own = [y for y, s in ((low, "n"), (high, "p")) if s in strip]
        names = [f"po_{k}_{lane}"] + paths.poly_vertical(k, min(own + [lane]), max(own + [lane]))
        return [(k, names)]
    # a stack climbs to the contact row, and a poly contact drops to the lane
    out = []
    for end, metal in [(k, paths.vertical(k, _stack_track(grid, piece, row), row))] + \
            _jogs(grid, paths, k, _stack_track(grid, piece, row), row):
        if end < 0 or end > 2 * grid.slots:
            continue
        for orient in "hv":
            out.append((end, metal + [f"pc_{end}_c{orient}"] + paths.poly_vertical(end, row, lane)))
    return out


def _stack_track(grid, piece, toward):
    """the track met by a diffusion strap that lies nearest to a given height"""
    element = grid.elements[piece[3][0]]
    top = max(b[3] for b in element.shapes["M1"])
    bottom = min(b[1] for b in element.shapes["M1"])
    half = nm(grid.frame.rules["M1_a"]) // 2
    covered = [t for t in grid.frame.tracks if bottom - half <= t <= top + half]
    return min(covered, key=lambda c: abs(c - toward))


def _links(grid, paths, own):
    """lane segments that join neighbouring gates of one net in poly"""
    gates = sorted((p for p in own if p[0] == "gate"), key=lambda p: p[1])
    links = []
    for left, right in zip(gates, gates[1:]):
        found = []
        for kind, lane in (("n", grid.frame.poly_levels[0]), ("p", grid.frame.poly_levels[-1])):
            if kind in left[2] and kind in right[2] and lane != grid.frame.contact_row:
                found.append(paths.lane(lane, left[1], right[1]))
        links.append((left, right, found))
    return gates, links


def route(grid, resource_limit=RESOURCE_LIMIT, shrink=SHRINK_STEPS, reach=3):
    started = time.perf_counter()
    nets, neighbours = _candidates(grid)
    elements = grid.elements
    for port in grid.ports:
        if port not in nets:
            raise RouteError(f"{grid.topology.name}: port {port} has no terminal in the layout", ("ports",))
    pieces = _pieces(grid)
    paths = _Paths(grid)
    signal_ports = [p for p in grid.ports if p not in SUPPLIES]

    z3.set_param("smt.random_seed", SEED)
    z3.set_param("sat.random_seed", SEED)
    solver = z3.Solver()
    solver.set("rlimit", resource_limit)
    groups = {}

    def track(name, constraint):
        if name not in groups:
            groups[name] = z3.Bool(f"track:{name}")
        solver.add(z3.Implies(groups[name], constraint))

    # each net: one trunk along a track, and one branch from every piece to it
    holders = {}
    count = 0

    def option(net, indices):
        nonlocal count
        if indices is None or any(net not in elements[i].candidates for i in indices):
            return None
        count += 1
        var = z3.Bool(f"option_{count}")
        for i in indices:
            holders.setdefault((i, net), []).append(var)
        return var

    last = 2 * grid.slots
    for net in nets:
        if net in SUPPLIES:
            for kind, k, strip, fixed in pieces.get(net, []):
                var = option(net, paths.names([f"m1s_{k}_{net}"]))
                track(f"branch:{net}", var if var is not None else z3.BoolVal(False))
            continue
        own = pieces.get(net, [])
        if len(own) < 2 and net not in signal_ports:
            continue
        columns = [p[1] for p in own]
        low, high = max(-1, min(columns) - reach), min(last + 1, max(columns) + reach)
        trunks = {}
        for t in grid.frame.tracks:
            for a in range(low, high + 1):
                for b in range(a, high + 1):
                    var = option(net, paths.names(paths.horizontal(t, a, b)))
                    if var is not None:
                        trunks["m1", t, a, b] = var
        # a net that reaches a gate may run along a poly lane instead, under the metal of others
        lanes = list(grid.frame.poly_levels)
        if any(p[0] == "gate" for p in own):
            for y in lanes:
                for a in range(max(0, low), min(last, high) + 1):
                    for b in range(a + 1, min(last, high) + 1):
                        var = option(net, paths.names(paths.lane(y, a, b)))
                        if var is not None:
                            trunks["poly", y, a, b] = var
        track(f"trunk:{net}", z3.PbEq([(v, 1) for v in trunks.values()], 1) if trunks else z3.BoolVal(False))
        gates, links = _links(grid, paths, own)
        reached = {}
        for piece in own:
            choices = []
            ways = [("m1", t, column, names) for t in grid.frame.tracks
                    for column, names in _branches(grid, paths, net, piece, t)]
            if any(key[0] == "poly" for key in trunks):
                ways += [("poly", y, column, names) for y in lanes
                         for column, names in _poly_branches(grid, paths, piece, y)]
            for kind, level, column, names in ways:
                found = paths.names(names)
                if found is None or not found and len(piece[3]) > 1:
                    continue
                if not _joined(set(found) | set(piece[3]), neighbours):
                    continue
                var = option(net, found)
                if var is None:
                    continue
                reaching = [v for (kk, tt, a, b), v in trunks.items() if kk == kind and tt == level and a <= column <= b]
                track(f"branch:{net}", z3.Implies(var, z3.Or(reaching) if reaching else False))
                choices.append(var)
            reached[piece] = z3.Or(choices) if choices else z3.BoolVal(False)
            track(f"branch:{net}", z3.AtMost(*choices, 1) if len(choices) > 1 else z3.BoolVal(True))
            if piece[0] != "gate":
                track(f"branch:{net}", reached[piece])
        # gates joined in poly need one branch between them
        joined = []
        for left, right, found in links:
            variants = []
            for names in found:
                indices = paths.names(names)
                if indices is not None and _joined(set(indices) | set(left[3]) | set(right[3]), neighbours):
                    variants.append(option(net, indices))
            variants = [v for v in variants if v is not None]
            joined.append(z3.Or(variants) if variants else z3.BoolVal(False))
            if len(variants) > 1:
                track(f"branch:{net}", z3.AtMost(*variants, 1))
        for first in range(len(gates)):
            for final in range(first, len(gates)):
                group = [joined[i] for i in range(first, final)]
                edges = ([z3.Not(joined[first - 1])] if first > 0 else []) + \
                        ([z3.Not(joined[final])] if final < len(gates) - 1 else [])
                track(f"branch:{net}", z3.Implies(z3.And(group + edges),
                                                  z3.Or([reached[gates[i]] for i in range(first, final + 1)])))

    # one literal for each shape and net, defined by the options that hold it
    on = {}
    for (i, net), holding in sorted(holders.items(), key=lambda item: item[0]):
        var = z3.Bool(f"on_{i}_{net}")
        solver.add(var == z3.Or(holding))
        on[i, net] = var
    for i, element in enumerate(elements):
        if element.net:
            on[i, element.net] = z3.BoolVal(True)

    # via landings on the pins
    for i, element in enumerate(elements):
        if element.kind != "landing":
            continue
        for net in element.candidates:
            touching = [j for j in neighbours[i] if (j, net) in on]
            if touching:
                var = z3.Bool(f"on_{i}_{net}")
                on[i, net] = var
                track(f"pins:{net}", z3.Implies(var, z3.Or([on[j, net] for j in touching])))

    used = []
    for i, element in enumerate(elements):
        nets_here = [n for n in element.candidates if (i, n) in on]
        if element.net:
            used.append(z3.BoolVal(True))
        elif nets_here:
            var = z3.Bool(f"used_{i}")
            solver.add(var == z3.Or([on[i, n] for n in nets_here]))
            used.append(var)
        else:
            used.append(z3.BoolVal(False))
        if len(nets_here) > 1:
            track("exclusive", z3.AtMost(*[on[i, n] for n in nets_here], 1))

    # touching shapes carry one net
    for i, j in grid.touch:
        for net in elements[i].candidates:
            if (i, net) not in on:
                continue
            if (j, net) in on:
                track("short", z3.Implies(z3.And(on[i, net], used[j]), on[j, net]))
            else:
                track("short", z3.Not(z3.And(on[i, net], used[j])))

    # shapes closer than the rule: other nets never, the same net only with the gap filled
    for i, j, rule, fills in grid.close:
        if not fills:
            track(f"space:{rule}", z3.Not(z3.And(used[i], used[j])))
            continue
        for net in elements[i].candidates:
            if (i, net) not in on:
                continue
            if (j, net) not in on:
                track(f"space:{rule}", z3.Not(z3.And(on[i, net], used[j])))
                continue
            track(f"space:{rule}", z3.Implies(z3.And(on[i, net], used[j]), on[j, net]))
            options = [on[f, net] for f in fills if (f, net) in on]
            track(f"space:{rule}", z3.Implies(z3.And(on[i, net], on[j, net]), z3.Or(options) if options else False))

    # pins reach two via landings, all of one cell offset
    offset = [z3.Bool(f"offset_{k}") for k in range(len(grid.offsets))]
    track("offset", z3.PbEq([(o, 1) for o in offset], 1))
    for i, element in enumerate(elements):
        if element.offsets is not None:
            track("offset", z3.Implies(used[i], z3.Or([offset[o] for o in element.offsets])))
    for port in signal_ports:
        # two orientations at one grid point are one landing
        points = {}
        for i, e in enumerate(elements):
            if e.kind == "landing" and (i, port) in on:
                points.setdefault(e.name.rsplit("_", 1)[0], []).append(on[i, port])
        reached = [z3.Or(found) for _, found in sorted(points.items())]
        track(f"pins:{port}", z3.PbGe([(v, 1) for v in reached], PIN_LANDINGS) if reached else z3.BoolVal(False))

    names = sorted(groups)
    assumptions = [groups[n] for n in names]
    stats = {"elements": len(elements), "touch": len(grid.touch), "close": len(grid.close),
             "options": count, "solves": 0}
    least = int(round(grid.frame.rules["M1_d"] * 1e6))
    widths = {"M1": nm(grid.frame.rules["M1_a"]), "poly": nm(grid.frame.rules["Gat_a"])}

    def check():
        # metal1 pieces under the area rule, and joins under the width rules, are cut lazily
        for _ in range(AREA_ROUNDS):
            status = solver.check(*assumptions)
            stats["solves"] += 1
            if status != z3.sat:
                return status, None
            model = solver.model()
            chosen = {i: net for (i, net), var in on.items()
                      if z3.is_true(model.eval(var, model_completion=True))}
            small = _small_pieces(elements, chosen, least)
            thin = _thin_joins(elements, chosen, widths)
            if not small and not thin:
                return status, model
            for net, layer, group in thin:
                track(f"width:{net}", z3.Not(z3.And([on[i, net] for i in group])))
                if groups[f"width:{net}"] not in assumptions:
                    assumptions.append(groups[f"width:{net}"])
            for net, piece in small:
                grow = sorted({j for i in piece for j in neighbours[i]
                               if j not in piece and "M1" in elements[j].shapes and (j, net) in on})
                track(f"area:{net}", z3.Implies(z3.And([on[i, net] for i in piece]),
                                                z3.Or([on[j, net] for j in grow]) if grow else False))
                if groups[f"area:{net}"] not in assumptions:
                    assumptions.append(groups[f"area:{net}"])
        return z3.unknown, None

    status, best = check()
    if status == z3.unsat:
        core = sorted(str(c).removeprefix("track:") for c in solver.unsat_core())
        stats["seconds"] = time.perf_counter() - started
        raise RouteError(f"{grid.topology.name}: placement {grid.placement_text} cannot be routed",
                         core, "unsat")
    if status != z3.sat:
        raise RouteError(f"{grid.topology.name}: routing undecided within the resource limit "
                         f"or {AREA_ROUNDS} rounds of area and width cuts ({solver.reason_unknown()})", (), "unknown")

    # fewer shapes, by a bounded number of tightening steps
    free = [used[i] for i, e in enumerate(elements) if not e.net]
    for _ in range(shrink):
        size = sum(1 for u in free if z3.is_true(best.eval(u, model_completion=True)))
        solver.push()
        solver.add(z3.PbLe([(u, 1) for u in free], size - 1))
        status, model = check()
        solver.pop()
        if status != z3.sat:
            break
        best = model

    chosen = {}
    for (i, net), var in on.items():
        if z3.is_true(best.eval(var, model_completion=True)):
            chosen[i] = net
    picked = {k for k, o in enumerate(offset) if z3.is_true(best.eval(o, model_completion=True))}
    stats["seconds"] = time.perf_counter() - started
    stats["shapes"] = len(chosen)
    return Routing(grid, grid.offsets[picked.pop()], chosen, stats)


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


def _small_pieces(elements, chosen, least):
    """(net, element indices) of each joined metal1 piece whose merged area is under the rule"""
    found = []
    for net in sorted(set(chosen.values())):
        members = [i for i, n in chosen.items() if n == net and "M1" in elements[i].shapes]
        for polygon in _merged(elements, members, "M1").each():
            if polygon.area() >= least:
                continue
            piece = {i for i in members
                     if any(db.Region(db.Box(*box)).interacting(db.Region(polygon)).count()
                            for box in elements[i].shapes["M1"])}
            found.append((net, piece))
    return found
