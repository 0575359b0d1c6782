import itertools
from dataclasses import dataclass

from ortools.sat.python import cp_model

SEED = 7
DETERMINISTIC_LIMIT = 60.0

# break widths in half pitches: one pitch, one and a half, two
BREAKS = (2, 3, 4)
WIDE_BREAK = 4
# the least break on either side of a select run, which holds one poly contact clear of its walls
SIDE_BREAK = 3


class PlaceError(Exception):
    def __init__(self, message, core=()):
        super().__init__(message + (f" (core: {', '.join(core)})" if core else ""))
        self.core = tuple(core)


@dataclass(frozen=True)
class Column:
    p: object
    n: object

    @property
    def devices(self):
        return tuple(d for d in (self.p, self.n) if d is not None)

    @property
    def label(self):
        return "+".join(d.name for d in self.devices)


@dataclass(frozen=True)
class Slot:
    column: int
    p_flip: bool
    n_flip: bool


@dataclass(frozen=True)
class Break:
    size: int = 2

    @property
    def label(self):
        return {2: "|", 3: "|1.5|", 4: "|2|"}.get(self.size, f"|{self.size / 2}|")


@dataclass(frozen=True)
class Placement:
    slots: tuple
    sites: int

    def mirrored(self, columns):
        """the same placement seen from the other edge"""
        slots = []
        for slot in reversed(self.slots):
            if isinstance(slot, Break):
                slots.append(slot)
                continue
            column = columns[slot.column]
            slots.append(Slot(slot.column, column.p is not None and not slot.p_flip,
                              column.n is not None and not slot.n_flip))
        return Placement(tuple(slots), self.sites)

    @property
    def breaks(self):
        return sum(1 for s in self.slots if isinstance(s, Break))

    @property
    def half_pitches(self):
        return sum(s.size if isinstance(s, Break) else 2 for s in self.slots)

    def describe(self, columns):
        words = []
        for slot in self.slots:
            if isinstance(slot, Break):
                words.append(slot.label)
                continue
            column = columns[slot.column]
            words.append("+".join(d.name + ("~" if flip else "")
                                  for flip, d in ((slot.p_flip, column.p), (slot.n_flip, column.n))
                                  if d is not None))
        return " ".join(words)


def transmission_gates(topology):
    """(pmos, nmos) pairs on the same two diffusion nets with different gates"""
    found = []
    taken = set()
    for p in topology.devices:
        if p.kind != "p":
            continue
        for n in topology.devices:
            if (n.kind == "n" and n.name not in taken and p.name not in taken
                    and {n.source, n.drain} == {p.source, p.drain} and n.gate != p.gate):
                found.append((p, n))
                taken |= {p.name, n.name}
    return found


def partners(gates):
    """pairs of transmission gates onto one node with their gates swapped, the select pairs"""
    found = []
    used = set()
    for a, b in itertools.combinations(range(len(gates)), 2):
        (p1, n1), (p2, n2) = gates[a], gates[b]
        shared = {p1.source, p1.drain} & {p2.source, p2.drain}
        if a in used or b in used or not shared:
            continue
        if p1.gate == n2.gate and p2.gate == n1.gate:
            found.append((a, b, sorted(shared)[0]))
            used |= {a, b}
    return found


def pair_columns(topology):
    """candidate columns: both pairings of each select pair of transmission gates, then
    the other devices paired by common gate, then singles"""
    columns = []
    taken = set()
    gates = transmission_gates(topology)
    for a, b, _ in partners(gates):
        (p1, n1), (p2, n2) = gates[a], gates[b]
        columns += [Column(p1, n1), Column(p2, n2), Column(p1, n2), Column(p2, n1)]
        taken |= {p1.name, n1.name, p2.name, n2.name}
    for p, n in gates:
        if p.name not in taken:
            columns.append(Column(p, n))
            taken |= {p.name, n.name}
    devices = topology.devices
    for device in devices:
        if device.name in taken:
            continue
        partner = next((o for o in devices if o.name not in taken and o.kind != device.kind
                        and o.gate == device.gate), None)
        if partner is None:
            continue
        taken |= {device.name, partner.name}
        p, n = (device, partner) if device.kind == "p" else (partner, device)
        columns.append(Column(p, n))
    for device in devices:
        if device.name not in taken:
            taken.add(device.name)
            columns.append(Column(device, None) if device.kind == "p" else Column(None, device))
    return tuple(columns)


def pairings(topology, columns):
    """every choice of columns that holds each device once"""
    names = {d.name for d in topology.devices}
    found = []
    for size in range(1, len(columns) + 1):
        for choice in itertools.combinations(range(len(columns)), size):
            held = [d.name for c in choice for d in columns[c].devices]
            if len(held) == len(set(held)) and set(held) == names:
                found.append(choice)
    return found


def select_runs(topology, columns):
    """(run columns, driven columns) for each select pair, the driven columns holding a gate of
    its inside node outside the pair (none where the node drives no gate)"""
    gates = transmission_gates(topology)
    inside = {d.name for pair in gates for d in pair}
    runs = []
    for a, b, node in partners(gates):
        members = {d.name for d in gates[a] + gates[b]}
        run = [c for c, column in enumerate(columns) if {d.name for d in column.devices} <= members]
        driven = [c for c, column in enumerate(columns)
                  if any(d.gate == node and d.name not in inside for d in column.devices)]
        runs.append((tuple(run), tuple(driven)))
    return runs


def alike(columns):
    """for each column, the columns whose devices are identical fingers of its own, itself included"""
    def signature(column):
        return tuple(None if d is None else (d.kind, d.gate, d.source, d.drain, d.width, d.length)
                     for d in (column.p, column.n))

    groups = {}
    for index, column in enumerate(columns):
        groups.setdefault(signature(column), []).append(index)
    return [tuple(groups[signature(column)]) for column in columns]


def fits(placement, columns):
    """one column for each device, and shared contacts between neighbours on one net"""
    slots = [s for s in placement.slots if isinstance(s, Slot)]
    if any(not 0 <= s.column < len(columns) for s in slots):
        return False
    held = [d.name for s in slots for d in columns[s.column].devices]
    if len(held) != len(set(held)) or set(held) != {d.name for c in columns for d in c.devices}:
        return False
    if any(isinstance(s, Break) and s.size not in BREAKS for s in placement.slots):
        return False
    return not any(isinstance(left, Slot) and isinstance(right, Slot)
                   and clash(columns[left.column], columns[right.column], left, right)
                   for left, right in zip(placement.slots, placement.slots[1:]))


def ends(device, flip):
    # (left net, right net) of a device in its strip
    return (device.drain, device.source) if flip else (device.source, device.drain)


def shares(a, b):
    """whether two devices of a strip may share a contact column; of unequal widths they never do,
    since the narrower device's gate would end over field within Gat_d of the wider one's Activ"""
    return a.width == b.width


def clash(left, right, left_slot, right_slot):
    for kind in ("p", "n"):
        a, b = getattr(left, kind), getattr(right, kind)
        if a is None or b is None:
            continue
        if not shares(a, b):
            return True
        if ends(a, getattr(left_slot, kind + "_flip"))[1] != ends(b, getattr(right_slot, kind + "_flip"))[0]:
            return True
    return False


def drives(left, right):
    """whether either column's diffusion carries a gate net of the other; such neighbours get a
    break, since the router left every 15-site placement of vimux_mux2_4 with its first buffer
    inverter sharing a contact column with the second undecided, with no lattice position for the
    poly contact of the second's gates"""
    def diffusion(column):
        return {net for d in column.devices for net in (d.source, d.drain)}

    def gates(column):
        return {d.gate for d in column.devices}

    return bool(diffusion(left) & gates(right) or diffusion(right) & gates(left))


def slots_for(columns, order, flips, runs=()):
    """breaks only where neighbours clash or one drives the other's gate; a select run has a break
    of one and a half pitches on each side and of two on a side it drives; None where a run ends
    the row"""
    wide = {}
    for run, driven in runs:
        positions = [i for i, c in enumerate(order) if c in run]
        targets = [i for i, c in enumerate(order) if c in driven]
        if not positions:
            continue
        first, last = min(positions), max(positions)
        if first == 0 or last == len(order) - 1:
            return None
        left = WIDE_BREAK if any(t < first for t in targets) else SIDE_BREAK
        right = WIDE_BREAK if any(t > last for t in targets) else SIDE_BREAK
        wide[first - 1] = max(wide.get(first - 1, 0), left)
        wide[last] = max(wide.get(last, 0), right)
    slots = []
    for index, (column, (p_flip, n_flip)) in enumerate(zip(order, flips)):
        slot = Slot(column, p_flip, n_flip)
        if slots:
            if index - 1 in wide:
                slots.append(Break(wide[index - 1]))
            elif (clash(columns[slots[-1].column], columns[column], slots[-1], slot)
                  or drives(columns[slots[-1].column], columns[column])):
                slots.append(Break(2))
        slots.append(slot)
    return tuple(slots)


def brute_force(topology, frame):
    """least width over every pairing, order and orientation, breaks only where needed"""
    columns = pair_columns(topology)
    runs = select_runs(topology, columns)
    best = None
    for choice in pairings(topology, columns):
        flip_choices = {c: list(itertools.product(*[(False, True) if d else (False,)
                                                    for d in (columns[c].p, columns[c].n)]))
                        for c in choice}
        for order in itertools.permutations(choice):
            for flips in itertools.product(*[flip_choices[c] for c in order]):
                slots = slots_for(columns, order, flips, runs)
                if slots is None:
                    continue
                sites = frame.sites(sum(s.size if isinstance(s, Break) else 2 for s in slots))
                if best is None or sites < best:
                    best = sites
    return best


class Placer:
    def __init__(self, topology, frame, max_sites=None):
        self.topology = topology
        self.frame = frame
        self.columns = pair_columns(topology)
        self.runs = select_runs(topology, self.columns)
        self.max_sites = max_sites
        self.min_sites = None
        self.cuts = []
        # a placement found but not proved narrowest is an error unless the caller takes it
        self.take_unproved = False

    def cut(self, placement):
        """refuse the placement and every reordering of its identical fingers from the next solve on"""
        self.cuts.append(placement)

    def solve(self):
        columns = self.columns
        count = len(columns)
        devices = self.topology.devices
        slot_count = 2 * len(devices) - 1
        model = cp_model.CpModel()
        chosen = [model.NewBoolVar(f"column_{c}") for c in range(count)]
        at = [[model.NewBoolVar(f"at_{c}_{s}") for s in range(slot_count)] for c in range(count)]
        gap = {(b, s): model.NewBoolVar(f"break{b}_{s}") for b in BREAKS for s in range(slot_count)}
        used = [model.NewBoolVar(f"used_{s}") for s in range(slot_count)]
        flip = {}
        for column in columns:
            for device in column.devices:
                if device.name not in flip:
                    flip[device.name] = model.NewBoolVar(f"flip_{device.name}")

        # each device in one chosen column, each chosen column in one slot
        for device in devices:
            model.AddExactlyOne([chosen[c] for c, column in enumerate(columns) if device in column.devices])
        for c in range(count):
            model.Add(sum(at[c]) == chosen[c])
        breaks = [sum(gap[b, s] for b in BREAKS) for s in range(slot_count)]
        for s in range(slot_count):
            model.Add(sum(at[c][s] for c in range(count)) + breaks[s] == used[s])
            if s + 1 < slot_count:
                model.AddImplication(used[s + 1], used[s])
                for b in BREAKS:
                    model.AddImplication(gap[b, s], used[s + 1])
        for b in BREAKS:
            model.Add(gap[b, 0] == 0)
            model.Add(gap[b, slot_count - 1] == 0)
        # two breaks in a row at most
        for s in range(slot_count - 2):
            model.Add(breaks[s] + breaks[s + 1] + breaks[s + 2] <= 2)

        # neighbours that share a diffusion contact must face with equal nets
        def facing(a, b):
            options = []
            if not shares(a, b):
                return options
            for fa in (False, True):
                for fb in (False, True):
                    if ends(a, fa)[1] == ends(b, fb)[0]:
                        literal = model.NewBoolVar("")
                        model.AddBoolAnd([flip[a.name] if fa else flip[a.name].Not(),
                                          flip[b.name] if fb else flip[b.name].Not()]).OnlyEnforceIf(literal)
                        options.append(literal)
            return options

        for c, d in itertools.permutations(range(count), 2):
            if set(columns[c].devices) & set(columns[d].devices):
                continue
            if drives(columns[c], columns[d]):
                for s in range(slot_count - 1):
                    model.AddBoolOr([at[c][s].Not(), at[d][s + 1].Not()])
                continue
            conditions = []
            for kind in ("p", "n"):
                a, b = getattr(columns[c], kind), getattr(columns[d], kind)
                if a is not None and b is not None:
                    conditions.append(facing(a, b))
            for s in range(slot_count - 1):
                for options in conditions:
                    model.AddBoolOr(options).OnlyEnforceIf([at[c][s], at[d][s + 1]])

        # a select run has a break of one and a half pitches or more on each side, so it never ends
        # the row, and a two-pitch break on a side where its inside node drives a gate
        side = {}
        if self.runs:
            side = {s: model.NewBoolVar(f"side_break_{s}") for s in range(slot_count)}
            for s in range(slot_count):
                model.AddMaxEquality(side[s], [gap[b, s] for b in BREAKS if b >= SIDE_BREAK])
        for run, driven in self.runs:
            here = [model.NewBoolVar(f"run_{s}") for s in range(slot_count)]
            seen = [model.NewBoolVar(f"run_seen_{s}") for s in range(slot_count)]
            later = [model.NewBoolVar(f"run_later_{s}") for s in range(slot_count)]
            for s in range(slot_count):
                model.AddMaxEquality(here[s], [at[c][s] for c in run])
                model.AddMaxEquality(seen[s], here[:s + 1])
                model.AddMaxEquality(later[s], here[s:])
            model.Add(here[0] == 0)
            model.Add(here[slot_count - 1] == 0)
            for s in range(1, slot_count - 1):
                model.AddImplication(here[s], side[s - 1]).OnlyEnforceIf(seen[s - 1].Not())
                model.AddImplication(here[s], side[s + 1]).OnlyEnforceIf(later[s + 1].Not())
            for s in range(slot_count):
                before = [at[d][t] for d in driven for t in range(s)]
                after = [at[d][t] for d in driven for t in range(s + 1, slot_count)]
                if s > 0 and before:
                    left = model.NewBoolVar("")
                    model.AddMaxEquality(left, before)
                    model.AddImplication(left, gap[WIDE_BREAK, s - 1]).OnlyEnforceIf([here[s], seen[s - 1].Not()])
                if s + 1 < slot_count and after:
                    right = model.NewBoolVar("")
                    model.AddMaxEquality(right, after)
                    model.AddImplication(right, gap[WIDE_BREAK, s + 1]).OnlyEnforceIf([here[s], later[s + 1].Not()])

        halves = model.NewIntVar(0, 4 * slot_count, "half_pitches")
        model.Add(halves == sum(2 * at[c][s] for c in range(count) for s in range(slot_count))
                  + sum(b * gap[b, s] for b in BREAKS for s in range(slot_count)))
        sites = model.NewIntVar(0, 1000, "sites")
        frame = self.frame
        model.Add(sites * frame.site >= 2 * frame.edge + frame.half_pitch * halves)
        model.Add(sites * frame.site < 2 * frame.edge + frame.half_pitch * halves + frame.site)

        assumptions = {}
        if self.max_sites is not None:
            literal = model.NewBoolVar("max_sites")
            model.Add(sites <= self.max_sites).OnlyEnforceIf(literal)
            assumptions[literal.Index()] = f"max_sites<={self.max_sites}"
        if self.min_sites is not None:
            literal = model.NewBoolVar("min_sites")
            model.Add(sites >= self.min_sites).OnlyEnforceIf(literal)
            assumptions[literal.Index()] = f"min_sites>={self.min_sites}"
        # a cut takes the placement with every reordering of its identical fingers, so a slot
        # matches any column alike that stands there with the same flips
        twins = alike(columns)

        def standing(c, s, slot):
            literals = [at[c][s]]
            for kind in ("p", "n"):
                device = getattr(columns[c], kind)
                if device is not None:
                    value = getattr(slot, kind + "_flip")
                    literals.append(flip[device.name] if value else flip[device.name].Not())
            return literals

        for index, placement in enumerate(self.cuts):
            literal = model.NewBoolVar(f"cut_{index}")
            same = [used[len(placement.slots)].Not()] if len(placement.slots) < slot_count else []
            if len(placement.slots) > slot_count:
                continue
            for s, slot in enumerate(placement.slots):
                if isinstance(slot, Break):
                    same.append(gap[slot.size, s])
                    continue
                if len(twins[slot.column]) == 1:
                    same += standing(slot.column, s, slot)
                    continue
                match = model.NewBoolVar(f"cut_{index}_{s}")
                for c in twins[slot.column]:
                    model.AddBoolOr([x.Not() for x in standing(c, s, slot)] + [match])
                same.append(match)
            model.AddBoolOr([x.Not() for x in same]).OnlyEnforceIf(literal)
            assumptions[literal.Index()] = f"cut_{index}"

        # second goal: short nets, as a stand-in for the tracks they need; last, spare width in the breaks
        position = [sum(s * at[c][s] for s in range(slot_count)) for c in range(count)]
        spans = []
        for net in self.topology.nets():
            holders = [c for c, column in enumerate(columns)
                       if any(net in (d.gate, d.source, d.drain) for d in column.devices)]
            if len(holders) < 2:
                continue
            high = model.NewIntVar(0, slot_count, f"high_{net}")
            low = model.NewIntVar(0, slot_count, f"low_{net}")
            for c in holders:
                model.Add(high >= position[c]).OnlyEnforceIf(chosen[c])
                model.Add(low <= position[c]).OnlyEnforceIf(chosen[c])
            spans.append(high - low)
        room = 4 * slot_count + 1
        weight = room * (slot_count * (len(spans) + 1) + 1)
        model.Minimize(sites * weight + room * sum(spans) - halves)

        for index in assumptions:
            model.AddAssumption(model.GetBoolVarFromProtoIndex(index))
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = DETERMINISTIC_LIMIT
        status = solver.Solve(model)
        self.stats = {"wall_s": solver.WallTime(), "branches": solver.NumBranches()}
        if status == cp_model.INFEASIBLE:
            core = [assumptions[i] for i in solver.SufficientAssumptionsForInfeasibility()]
            raise PlaceError(f"{self.topology.name}: no placement", core)
        self.stats["proved"] = status == cp_model.OPTIMAL
        if status != cp_model.OPTIMAL and not (status == cp_model.FEASIBLE and self.take_unproved):
            raise PlaceError(f"{self.topology.name}: placement not proved optimal "
                             f"({solver.StatusName(status)}) within the deterministic limit")

        result = []
        for s in range(slot_count):
            if not solver.Value(used[s]):
                break
            size = next((b for b in BREAKS if solver.Value(gap[b, s])), None)
            if size:
                result.append(Break(size))
                continue
            c = next(c for c in range(count) if solver.Value(at[c][s]))
            column = columns[c]
            result.append(Slot(c,
                               bool(column.p and solver.Value(flip[column.p.name])),
                               bool(column.n and solver.Value(flip[column.n.name]))))
        return Placement(tuple(result), solver.Value(sites))
