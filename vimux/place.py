import itertools
from dataclasses import dataclass

from ortools.sat.python import cp_model

SEED = 7
DETERMINISTIC_LIMIT = 60.0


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
class Placement:
    slots: tuple
    sites: int

    def mirrored(self, columns):
        """the same placement seen from the other edge"""
        slots = []
        for slot in reversed(self.slots):
            if slot is None:
                slots.append(None)
                continue
            column = columns[slot.column]
            slots.append(Slot(slot.column, column.p is not None and not slot.p_flip,
                              column.n is not None and not slot.n_flip))
        return Placement(tuple(slots), self.sites)

    @property
    def breaks(self):
        return sum(1 for s in self.slots if s is None)

    def describe(self, columns):
        words = []
        for slot in self.slots:
            if slot is None:
                words.append("|")
                continue
            column = columns[slot.column]
            words.append("+".join(d.name + ("~" if flip else "")
                                  for flip, d in ((slot.p_flip, column.p), (slot.n_flip, column.n))
                                  if d is not None))
        return " ".join(words)


def pair_columns(topology):
    """transmission gates first, as split columns, then devices with a common gate"""
    columns = []
    taken = set()
    devices = topology.devices

    def partner_of(device, matches):
        for other in devices:
            if other.name not in taken and other.kind != device.kind and matches(other):
                return other
        return None

    for rule in ("gate pair", "common gate"):
        for device in devices:
            if device.name in taken:
                continue
            if rule == "gate pair":
                partner = partner_of(device, lambda o: {o.source, o.drain} == {device.source, device.drain}
                                     and o.gate != device.gate)
            else:
                partner = partner_of(device, lambda o: o.gate == device.gate)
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


def fits(placement, columns):
    """every column placed once, and shared contacts between neighbours on one net"""
    slots = [s for s in placement.slots if s is not None]
    if sorted(s.column for s in slots) != list(range(len(columns))):
        return False
    return not any(left is not None and right is not None
                   and clash(columns[left.column], columns[right.column], left, right)
                   for left, right in zip(placement.slots, placement.slots[1:]))


def ends(device, flip):
    # (left net, right net) of a device in its strip
    return (device.drain, device.source) if flip else (device.source, device.drain)


def clash(left, right, left_slot, right_slot):
    for kind in ("p", "n"):
        a, b = getattr(left, kind), getattr(right, kind)
        if a is None or b is None:
            continue
        if ends(a, getattr(left_slot, kind + "_flip"))[1] != ends(b, getattr(right_slot, kind + "_flip"))[0]:
            return True
    return False


def slots_for(columns, order, flips):
    slots = []
    for index, (column, (p_flip, n_flip)) in enumerate(zip(order, flips)):
        slot = Slot(column, p_flip, n_flip)
        if slots and clash(columns[slots[-1].column], columns[column], slots[-1], slot):
            slots.append(None)
        slots.append(slot)
    return tuple(slots)


def brute_force(topology, frame):
    """least width over every order and orientation, breaks only where needed"""
    columns = pair_columns(topology)
    best = None
    flip_choices = [list(itertools.product(*[(False, True) if d else (False,) for d in (c.p, c.n)]))
                    for c in columns]
    for order in itertools.permutations(range(len(columns))):
        for flips in itertools.product(*[flip_choices[c] for c in order]):
            slots = slots_for(columns, order, flips)
            sites = frame.sites(len(slots))
            if best is None or sites < best:
                best = sites
    return best


class Placer:
    def __init__(self, topology, frame, max_sites=None):
        self.topology = topology
        self.frame = frame
        self.columns = pair_columns(topology)
        self.max_sites = max_sites
        self.min_sites = None
        self.cuts = []

    def cut(self, placement):
        self.cuts.append(placement)

    def solve(self):
        columns = self.columns
        count = len(columns)
        slot_count = 2 * count - 1
        model = cp_model.CpModel()
        at = [[model.NewBoolVar(f"at_{c}_{s}") for s in range(slot_count)] for c in range(count)]
        gap = [model.NewBoolVar(f"break_{s}") for s in range(slot_count)]
        used = [model.NewBoolVar(f"used_{s}") for s in range(slot_count)]
        flip = {}
        for column in columns:
            for device in column.devices:
                flip[device.name] = model.NewBoolVar(f"flip_{device.name}")

        for c in range(count):
            model.AddExactlyOne(at[c])
        for s in range(slot_count):
            model.Add(sum(at[c][s] for c in range(count)) + gap[s] == used[s])
            if s + 1 < slot_count:
                model.AddImplication(used[s + 1], used[s])
                model.AddImplication(gap[s], used[s + 1])
                model.AddImplication(gap[s], gap[s + 1].Not())
        model.Add(gap[0] == 0)
        model.Add(gap[slot_count - 1] == 0)

        # neighbours that share a diffusion contact must face with equal nets
        def facing(a, b):
            options = []
            for fa in (False, True):
                for fb in (False, True):
                    if ends(a, fa)[1] == ends(b, fb)[0]:
                        literal = model.NewBoolVar("")
                        model.AddBoolAnd([flip[a.name] if fa else flip[a.name].Not(),
                                          flip[b.name] if fb else flip[b.name].Not()]).OnlyEnforceIf(literal)
                        options.append(literal)
            return options

        for c, d in itertools.permutations(range(count), 2):
            conditions = []
            for kind in ("p", "n"):
                a, b = getattr(columns[c], kind), getattr(columns[d], kind)
                if a is not None and b is not None:
                    conditions.append(facing(a, b))
            for s in range(slot_count - 1):
                for options in conditions:
                    model.AddBoolOr(options).OnlyEnforceIf([at[c][s], at[d][s + 1]])

        slots = model.NewIntVar(count, slot_count, "slots")
        model.Add(slots == sum(used))
        sites = model.NewIntVar(0, 1000, "sites")
        model.Add(sites * self.frame.site >= 2 * self.frame.edge + 2 * self.frame.half_pitch * slots)
        model.Add(sites * self.frame.site < 2 * self.frame.edge + 2 * self.frame.half_pitch * slots
                  + self.frame.site)

        assumptions = {}
        if self.max_sites is not None:
            literal = model.NewBoolVar("max_sites")
            model.Add(sites <= self.max_sites).OnlyEnforceIf(literal)
            assumptions[literal.Index()] = f"max_sites<={self.max_sites}"
        if self.min_sites is not None:
            literal = model.NewBoolVar("min_sites")
            model.Add(sites >= self.min_sites).OnlyEnforceIf(literal)
            assumptions[literal.Index()] = f"min_sites>={self.min_sites}"
        for index, placement in enumerate(self.cuts):
            literal = model.NewBoolVar(f"cut_{index}")
            same = [used[len(placement.slots)].Not()] if len(placement.slots) < slot_count else []
            for s, slot in enumerate(placement.slots):
                if slot is None:
                    same.append(gap[s])
                    continue
                same.append(at[slot.column][s])
                column = columns[slot.column]
                for kind in ("p", "n"):
                    device = getattr(column, kind)
                    if device is not None:
                        value = getattr(slot, kind + "_flip")
                        same.append(flip[device.name] if value else flip[device.name].Not())
            model.AddBoolOr([x.Not() for x in same]).OnlyEnforceIf(literal)
            assumptions[literal.Index()] = f"cut_{index}"

        # second goal: short nets, as a stand-in for the tracks they need
        position = [sum(s * at[c][s] for s in range(slot_count)) for c in range(count)]
        spans = []
        for net in self.topology.nets():
            holders = [c for c, column in enumerate(columns)
                       if any(net in (d.gate, d.source, d.drain) for d in column.devices)]
            if len(holders) < 2:
                continue
            high = model.NewIntVar(0, slot_count, f"high_{net}")
            low = model.NewIntVar(0, slot_count, f"low_{net}")
            model.AddMaxEquality(high, [position[c] for c in holders])
            model.AddMinEquality(low, [position[c] for c in holders])
            spans.append(high - low)
        model.Minimize(sites * (slot_count * (len(spans) + 1) + 1) + sum(spans))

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
        if status != cp_model.OPTIMAL:
            raise PlaceError(f"{self.topology.name}: placement not proved optimal "
                             f"({solver.StatusName(status)}) within the deterministic limit")

        result = []
        for s in range(slot_count):
            if not solver.Value(used[s]):
                break
            if solver.Value(gap[s]):
                result.append(None)
                continue
            c = next(c for c in range(count) if solver.Value(at[c][s]))
            column = columns[c]
            result.append(Slot(c,
                               bool(column.p and solver.Value(flip[column.p.name])),
                               bool(column.n and solver.Value(flip[column.n.name]))))
        return Placement(tuple(result), solver.Value(sites))
