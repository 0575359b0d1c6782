import time
from dataclasses import dataclass, field

import z3

from .lattice import pieces_of, width_rules
from .route import _loose_pin_pieces, _small_pieces, _thin_joins
from .sketch import Sketch
from .topology import SUPPLIES

# negotiations for one placement at most, and the history weight of each
NEGOTIATIONS = 5
WEIGHTS = (1.0, 2.0, 4.0, 8.0, 16.0)
# rounds of each negotiation, without pins and then with them
ROUNDS = 10
PIN_ROUNDS = 12
# shapes added, one break at a time, to mend a tree before it is dropped
MENDS = 8
# shapes that may mend a break that are tried two at a time
PAIRS = 10
SEED = 11


@dataclass(frozen=True)
class Candidate:
    net: str
    shapes: frozenset
    offsets: frozenset

    @property
    def cost(self):
        return len(self.shapes)


@dataclass
class Choice:
    status: str
    picks: dict = field(default_factory=dict)
    offset: int = None
    core: tuple = ()
    assertions: int = 0
    seconds: float = 0.0


@dataclass
class Selection:
    """the outcome of the negotiations and choices of one placement"""
    choice: Choice
    negotiations: list
    counts: dict
    candidates: int
    sketch: Sketch = None
    negotiation_seconds: float = 0.0
    choice_seconds: float = 0.0

    def describe(self):
        counts = ", ".join(f"{net} {offered}/{mended}/{dropped}"
                           for net, (offered, mended, dropped) in sorted(self.counts.items()))
        line = (f"{len(self.negotiations)} negotiation(s) {self.negotiation_seconds:.1f} s, "
                f"{self.candidates} candidates, choice {self.choice.assertions} assertions "
                f"{self.choice_seconds:.2f} s, {self.choice.status}")
        if self.choice.core:
            line += f", core {' '.join(self.choice.core)}"
        return line + f"; trees offered/mended/dropped: {counts}"


class Pool:
    """every distinct tree of each net that keeps the rules inside its own net, mended where it can be"""

    def __init__(self, grid, sketcher):
        self.grid = grid
        self.sketcher = sketcher
        self.elements = grid.elements
        self.signal = [p for p in grid.ports if p not in SUPPLIES]
        self.candidates = []
        self.kept = set()
        self.seen = set()
        self.mended = {}
        self.counts = {net: [0, 0, 0] for net in grid.nets}
        self.usable = {}
        self.least = int(round(grid.frame.rules["M1_d"] * 1e6))
        self.widths = width_rules(grid.frame.rules)
        self.count = len(grid.offsets)

    def usable_for(self, net, offset):
        """the shapes a net may take at a cell offset, clear of every other net's own shapes"""
        if (net, offset) not in self.usable:
            sketcher = self.sketcher
            others = set().union(*(shapes for other, shapes in sketcher.own.items() if other != net))
            pins = sketcher.pins(net, offset) if net in self.signal else ()
            self.usable[net, offset] = sketcher.usable(net, sketcher.zone(others) | sketcher.elsewhere(offset), pins)
        return self.usable[net, offset]

    def offer(self, trees, offset):
        for round_trees in trees:
            for net, shapes in sorted(round_trees.items()):
                key = (net, offset, frozenset(shapes))
                if key in self.seen:
                    continue
                self.seen.add(key)
                self.counts[net][0] += 1
                tree, mended = self.mend(net, self.pinned(net, set(shapes), offset), offset)
                if mended:
                    self.counts[net][1] += 1
                if tree is None:
                    self.counts[net][2] += 1
                    continue
                offsets = frozenset(range(self.count))
                for i in tree:
                    if self.elements[i].offsets is not None:
                        offsets &= set(self.elements[i].offsets)
                candidate = Candidate(net, frozenset(tree), offsets)
                if offsets and candidate not in self.kept:
                    self.kept.add(candidate)
                    self.candidates.append(candidate)

    def pinned(self, net, tree, offset):
        """a tree of a round without pins, with a way to a pin at the offset"""
        sketcher = self.sketcher
        if net not in self.signal or any(sketcher.landing[i] for i in tree):
            return tree
        usable = self.usable_for(net, offset)
        pins = [i for i in sketcher.pins(net, offset) if usable[i]]
        trail = sketcher.trail(tree | sketcher.own[net], set(pins), usable, [1.0] * sketcher.size)
        return tree | set(trail or ())

    def route_mended(self, net, shapes, offset, pinned):
        """a negotiated route, mended as a candidate is, for the negotiation to weigh; None where it cannot be"""
        key = (net, frozenset(shapes), offset, pinned)
        if key not in self.mended:
            self.mended[key] = self.mend(net, set(shapes), offset, pinned)[0]
        return self.mended[key]

    def breaks(self, net, tree, pinned=True):
        """what a tree with the net's own shapes breaks inside its net: (kind, detail) pairs; without
        pins, a signal net needs neither a landing nor one piece of metal1"""
        elements = self.elements
        own = self.sketcher.own[net]
        whole = tree | own
        found = []
        for i in sorted(whole):
            for j, options in self.sketcher.fills.get(i, ()):
                if j in whole and i < j and not any(f in whole for f in options):
                    found.append(("gap", (i, j)))
        pieces = pieces_of(whole, self.grid.neighbours)
        found += [("apart", piece) for piece in pieces[1:]]
        drawn = {i: net for i in whole if elements[i].shapes}
        for _, layer, group, spot in _thin_joins(elements, drawn, self.widths):
            found.append(("neck", (layer, spot, tuple(group))))
        for _, piece in _small_pieces(elements, drawn, self.least):
            found.append(("area", piece))
        if net in self.signal and pinned:
            if not any(self.sketcher.landing[i] for i in whole):
                found.append(("no pin", ()))
            for _, piece in _loose_pin_pieces(elements, drawn, [net]):
                found.append(("pin", piece))
        return found

    def mend(self, net, tree, offset, pinned=True):
        """the tree, with fills of its gaps, then changed while a change leaves fewer breaks: a shape over
        a neck or taken from it, more metal1 for a piece under the area rule, a join of a pin in pieces,
        the tree joined again without one of the two shapes of a gap that no shape fills; None where a
        break is still left after MENDS changes, or no change lessens them"""
        sketcher = self.sketcher
        usable = self.usable_for(net, offset)
        own = sketcher.own[net]
        tree = sketcher.filled(tree | own, usable) - own
        broken = self.breaks(net, tree, pinned)
        mended = bool(broken)
        for _ in range(MENDS):
            if not broken:
                return tree, mended
            found = self.lessen(net, tree, broken, usable, offset, pinned)
            if found is None:
                return None, mended
            tree, broken = found
        return (tree, mended) if not broken else (None, mended)

    def lessen(self, net, tree, broken, usable, offset, pinned):
        """the first change, break by break, that leaves fewer breaks: one shape, then two shapes for one
        break, as a corner joint under the width rule needs; None where no change does"""
        sketcher = self.sketcher
        own = sketcher.own[net]
        distinct = list(dict.fromkeys(_key(item) for item in broken))
        items = {_key(item): item for item in broken}
        for double in (False, True):
            for key in distinct:
                changes = self.fixes(net, tree, items[key], usable, offset)
                if double:
                    grown = [c for c in changes if not c.away and not c.replace][:PAIRS]
                    changes = [_Change(a.shapes | b.shapes) for k, a in enumerate(grown) for b in grown[k + 1:]]
                for change in changes:
                    trial = sketcher.filled(change.apply(tree) | own, usable) - own
                    left = self.breaks(net, trial, pinned)
                    if len(left) < len(broken):
                        return trial, left
        return None

    def rejoin(self, net, tree, drop, usable):
        """the tree without one shape, its pieces joined again around it; None where they cannot be"""
        sketcher = self.sketcher
        own = sketcher.own[net]
        whole = (tree - {drop}) | own
        pieces = pieces_of(whole, self.grid.neighbours)
        root = sketcher.root[net]
        main = next((p for p in pieces if root in p), None)
        if main is None:
            return None
        rest = [p for p in pieces if p is not main]
        banned = bytearray(usable)
        banned[drop] = 0
        cost = [1.0] * sketcher.size
        while rest:
            trail = sketcher.search(main, set().union(*rest), banned, cost, whole, ())
            if trail is None:
                return None
            main = main | set(trail)
            for piece in [p for p in rest if p & main or any(j in main for i in p for j in sketcher.neighbours[i])]:
                main |= piece
                rest.remove(piece)
        return _Change(main - own, replace=True)

    def fixes(self, net, tree, broken, usable, offset):
        """the sets of shapes that may mend one break, in a fixed order"""
        sketcher = self.sketcher
        elements = self.elements
        kind, detail = broken
        if kind == "gap":
            # a gap no shape can fill goes with one of its two shapes, and the tree is joined again without it
            return [joined for joined in (self.rejoin(net, tree, i, usable) for i in detail if i in tree)
                    if joined is not None]
        if kind == "neck":
            layer, spot, group = detail
            over = {j for i in tree for j in sketcher.neighbours[i]
                    if j not in tree and usable[j] and layer in elements[j].shapes
                    and any(_meets(box, spot) for box in elements[j].shapes[layer])}
            return [_Change({j}) for j in sorted(over)] + [-_Change({i}) for i in group if i in tree]
        if kind == "area":
            beside = {j for i in detail for j in sketcher.metal_neighbours[i]
                      if j not in tree and j not in sketcher.own[net] and usable[j]}
            return [_Change({j}) for j in sorted(beside)]
        if kind == "pin":
            routes = {net: set(tree)}
            sketcher.join_pins(routes, set(), offset, nets=[net])
            return [_Change(routes[net] - tree)] if routes[net] - tree else []
        return []


class _Change:
    """shapes to add to a tree, or with a minus to take away, or a tree in its place"""

    def __init__(self, shapes, away=False, replace=False):
        self.shapes = set(shapes)
        self.away = away
        self.replace = replace

    def __neg__(self):
        return _Change(self.shapes, not self.away)

    def apply(self, tree):
        if self.replace:
            return set(self.shapes)
        return tree - self.shapes if self.away else tree | self.shapes


def _key(item):
    kind, detail = item
    if kind == "neck":
        return kind, detail[0], detail[2]
    if kind in ("area", "pin", "apart"):
        return kind, tuple(sorted(detail))
    return kind, tuple(detail)


def _meets(box, spot):
    return not (box[2] < spot.left or box[0] > spot.right or box[3] < spot.bottom or box[1] > spot.top)


def conflicts(sketcher, candidates):
    """pairs of candidates of different nets whose shapes touch, overlap or come closer than a rule"""
    holders = {}
    for k, candidate in enumerate(candidates):
        for i in candidate.shapes:
            holders.setdefault(i, []).append(k)
    pairs = set()
    for k, candidate in enumerate(candidates):
        for i in sketcher.zone(candidate.shapes):
            for m in holders.get(i, ()):
                if m > k and candidates[m].net != candidate.net:
                    pairs.add((k, m))
    return sorted(pairs)


def choose(nets, candidates, pairs, offsets):
    """one candidate for each net and one cell offset, no two chosen candidates in conflict; each net's
    choice is tracked under its own name, so an unsat core names nets, and a sat choice takes the
    fewest shapes"""
    started = time.perf_counter()
    context = z3.Context()
    picks = [z3.Bool(f"pick_{k}", context) for k in range(len(candidates))]
    at = [z3.Bool(f"offset_{o}", context) for o in range(offsets)]
    hard = []
    tracks = {}
    for net in nets:
        mine = [picks[k] for k, c in enumerate(candidates) if c.net == net]
        tracks[f"choice:{net}"] = z3.Bool(f"choice:{net}", context)
        hard.append(z3.Implies(tracks[f"choice:{net}"], z3.Or(*mine) if mine else z3.BoolVal(False, context)))
        if len(mine) > 1:
            hard.append(z3.AtMost(*mine, 1))
    hard.append(z3.AtMost(*at, 1) if len(at) > 1 else z3.BoolVal(True, context))
    hard.append(z3.Or(*at))
    for k, candidate in enumerate(candidates):
        if len(candidate.offsets) < offsets:
            hard.append(z3.Implies(picks[k], z3.Or(*[at[o] for o in sorted(candidate.offsets)])))
    for k, m in pairs:
        hard.append(z3.Or(z3.Not(picks[k]), z3.Not(picks[m])))
    solver = z3.Solver(ctx=context)
    solver.set("random_seed", SEED)
    solver.add(*hard)
    order = sorted(tracks)
    status = solver.check(*[tracks[name] for name in order])
    if status == z3.unknown:
        return Choice("unknown", assertions=len(hard), seconds=time.perf_counter() - started)
    if status == z3.unsat:
        core = [str(c) for c in solver.unsat_core()]
        # a core without a net that keeps it unsat
        for name in list(core):
            rest = [tracks[c] for c in core if c != name]
            if solver.check(*rest) == z3.unsat:
                core.remove(name)
        return Choice("unsat", core=tuple(sorted(core)), assertions=len(hard), seconds=time.perf_counter() - started)

    # the fewest shapes among the choices that hold
    optimiser = z3.Optimize(ctx=context)
    optimiser.set("random_seed", SEED)
    optimiser.add(*hard)
    optimiser.add(*tracks.values())
    optimiser.minimize(z3.Sum(*[z3.If(p, candidates[k].cost, 0) for k, p in enumerate(picks)]))
    if optimiser.check() != z3.sat:
        return Choice("unknown", assertions=len(hard), seconds=time.perf_counter() - started)
    model = optimiser.model()
    chosen = {candidates[k].net: candidates[k] for k, p in enumerate(picks) if z3.is_true(model.eval(p))}
    offset = next(o for o, a in enumerate(at) if z3.is_true(model.eval(a)))
    return Choice("sat", chosen, offset, assertions=len(hard), seconds=time.perf_counter() - started)


def select(grid, sketcher, negotiations=None):
    """negotiations of the whole lattice, each with its history weight and the nets it makes dearer,
    whose trees z3 chooses among; the given negotiations, which a committed placement keeps, are run
    first, and where their choice fails the schedule of NEGOTIATIONS goes on from there"""
    pool = Pool(grid, sketcher)
    sketcher.mender = pool.route_mended
    nets = list(grid.nets)
    given = [dict(n) for n in negotiations or ()]
    used = []
    choice = Choice("unsat")
    spent = 0.0
    choosing = 0.0
    for number in range(max(NEGOTIATIONS, len(given))):
        if number < len(given):
            settings = given[number]
        else:
            settings = {"weight": WEIGHTS[min(number, len(WEIGHTS) - 1)], "dearer": sorted(_nets_of(choice.core))}
        started = time.perf_counter()
        trees = []
        sketch = sketcher.run(ROUNDS, PIN_ROUNDS, weight=settings["weight"], dearer=tuple(settings["dearer"]),
                              trees=trees)
        pool.offer(trees, sketch.offset)
        spent += time.perf_counter() - started
        used.append(settings)
        pairs = conflicts(sketcher, pool.candidates)
        choice = choose(nets, pool.candidates, pairs, len(grid.offsets))
        choosing += choice.seconds
        if choice.status == "sat":
            break
    selection = Selection(choice, used, {net: tuple(c) for net, c in pool.counts.items()}, len(pool.candidates),
                          negotiation_seconds=spent, choice_seconds=choosing)
    if choice.status == "sat":
        routes = {net: set(c.shapes) for net, c in choice.picks.items()}
        signal = [p for p in grid.ports if p not in SUPPLIES]
        selection.sketch = Sketch(routes, set(routes), set(signal), choice.offset, 0)
    return selection


def _nets_of(core):
    return [name.partition(":")[2] for name in core if name.startswith("choice:")]
