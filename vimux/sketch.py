import heapq
from dataclasses import dataclass, field

from .lattice import OPTIONAL, pieces_of, roots, touching, width_rules
from .topology import SUPPLIES

ROUNDS = 10
PIN_ROUNDS = 6
PENALTY_GROWTH = 1.5
# history added where a net made dearer clashed, for each unit of the history weight
DEARER = 4
# shapes back along its trail that a contact is kept apart from
TRAIL_CHECK = 4


@dataclass
class Sketch:
    routes: dict
    clear: set = field(default_factory=set)
    pinned: set = field(default_factory=set)
    offset: int = None
    rounds: int = 0


class Sketcher:
    """a negotiated-congestion maze router over the whole lattice: in every round each net is
    ripped up and routed again, shapes near another net's route cost more as the rounds go on,
    and shapes that clashed in a round keep a history cost"""

    def __init__(self, grid):
        self.grid = grid
        elements = grid.elements
        self.size = len(elements)
        # the sketch steps only across joints as wide as the width rule, so its trees have no neck there
        widths = width_rules(grid.frame.rules)
        self.neighbours = [sorted(j for j in grid.neighbours[i] if _wide_joint(elements[i], elements[j], widths))
                           for i in range(self.size)]
        self.zones = [sorted(set(self.neighbours[i]) | grid.near[i] | {i}) for i in range(self.size)]
        self.landing = [e.kind == "landing" for e in elements]
        self.nets = list(grid.nets)
        self.signal = [p for p in grid.ports if p not in SUPPLIES]

        # shapes that are always drawn, and the pieces they form
        self.own = {net: set() for net in self.nets}
        for i, element in enumerate(elements):
            if element.net and element.kind not in OPTIONAL:
                self.own[element.net].add(i)
        for terminal in grid.terminals:
            if terminal.every:
                self.own[terminal.net].update(terminal.contacts)
        self.root = roots(grid)
        # mends a route so that it keeps the rules inside its own net: (net, shapes, offset, pinned)
        # to the mended shapes, or None where it cannot
        self.mender = None
        self.allowed = {}
        for net in self.nets:
            row = bytearray(self.size)
            for i, element in enumerate(elements):
                if net in element.candidates:
                    row[i] = 1
            self.allowed[net] = row
        self.fills = {}
        # contacts too near to be drawn together, which no shape can join into one
        self.apart = {}
        for i, j, _, options in grid.close:
            self.fills.setdefault(i, []).append((j, options))
            self.fills.setdefault(j, []).append((i, options))
            if not options:
                self.apart.setdefault(i, set()).add(j)
                self.apart.setdefault(j, set()).add(i)
        # metal1 shapes and the metal1 shapes they touch, for a pin's one piece of metal1
        self.metal = [e.shapes.get("M1", ()) for e in elements]
        self.metal_neighbours = [[j for j in self.neighbours[i] if self.metal[j] and any(
            touching(a, b) for a in self.metal[i] for b in self.metal[j])] if self.metal[i] else []
            for i in range(self.size)]

    def zone(self, shapes):
        found = set()
        for i in shapes:
            found.update(self.zones[i])
        return found

    def elsewhere(self, offset):
        """the shapes that a cell offset leaves out; with no offset, every shape that some offset does"""
        return {i for i, e in enumerate(self.grid.elements)
                if e.offsets is not None and (offset is None or offset not in e.offsets)}

    def pins(self, net, offset):
        return {i for i, e in enumerate(self.grid.elements)
                if self.landing[i] and self.allowed[net][i] and (e.offsets is None or offset in e.offsets)}

    def usable(self, net, blocked, goals=()):
        row = bytearray(self.allowed[net])
        for i in blocked:
            row[i] = 0
        for i in range(self.size):
            if self.landing[i]:
                row[i] = 0
        for i in goals:
            row[i] = self.allowed[net][i] and i not in blocked
        return row

    def trail(self, tree, goals, usable, cost, held=()):
        """a trail that leaves no gap to a shape of its own net unfilled, searched again without the
        shapes that left one, a few times at most; after that the last trail found, whose gaps z3 mends"""
        banned = set()
        found = None
        for _ in range(4):
            trail = self.search(tree, goals, usable, cost, held, banned)
            if trail is None:
                return found
            found = trail
            whole = set(tree) | set(held) | set(trail)
            bad = {j for j in trail for k, options in self.fills.get(j, ())
                   if k in whole and not any(f in whole or usable[f] for f in options)}
            if not bad:
                return trail
            banned |= bad
        return found

    def search(self, tree, goals, usable, cost, held=(), banned=(), neighbours=None):
        """the cheapest trail from a tree of shapes to a goal, or None; a shape closer than its rule
        to one the net holds is taken only where a shape that fills the gap can be, and a contact
        never near one of the last TRAIL_CHECK shapes of its own trail"""
        best = {i: 0.0 for i in tree}
        before = {}
        queue = [(0.0, i) for i in sorted(tree)]
        heapq.heapify(queue)
        neighbours = neighbours or self.neighbours
        held = set(tree) | set(held)
        verdict = {}
        fills = self.fills
        apart = self.apart
        infinity = float("inf")

        def clear_of_trail(i, near):
            for _ in range(TRAIL_CHECK):
                if i in near:
                    return False
                if i not in before:
                    return True
                i = before[i]
            return True

        while queue:
            spent, i = heapq.heappop(queue)
            if spent > best[i]:
                continue
            if i in goals and i not in tree:
                trail = []
                while i not in tree:
                    trail.append(i)
                    i = before[i]
                return trail
            for j in neighbours[i]:
                step = spent + cost[j]
                if step >= best.get(j, infinity) or not usable[j] or j in banned:
                    continue
                fits = verdict.get(j)
                if fits is None:
                    fits = verdict[j] = all(k not in held or any(f in held or usable[f] for f in options)
                                            for k, options in fills.get(j, ()))
                if not fits:
                    continue
                near = apart.get(j)
                if near and not clear_of_trail(i, near):
                    continue
                best[j] = step
                before[j] = i
                heapq.heappush(queue, (step, j))
        return None

    def wire(self, net, usable, cost, pins=None):
        """a tree that joins every piece of a net's drawn shapes, and reaches a pin where pins are
        given; the shapes it adds, or None"""
        own = self.own[net]
        pieces = pieces_of(own, self.neighbours)
        tree = set(next(p for p in pieces if self.root[net] in p))
        pieces = [p for p in pieces if not p <= tree]
        while pieces:
            goals = set().union(*pieces)
            trail = self.trail(tree, goals, usable, cost, own)
            if trail is None:
                return None
            tree.update(trail)
            for piece in [p for p in pieces if p & tree]:
                tree |= piece
                pieces.remove(piece)
        if pins is not None:
            trail = self.trail(tree, pins, usable, cost)
            if trail is None:
                return None
            tree.update(trail)
        return self.filled(tree, usable) - own

    def filled(self, tree, usable):
        """the tree, with a shape that fills each gap it leaves between two of its own shapes; a fill
        without a contact first, and never one whose contact is too near one the tree holds"""
        tree = set(tree)
        for i in sorted(tree):
            for j, options in self.fills.get(i, ()):
                if j not in tree or any(f in tree for f in options):
                    continue
                fits = [f for f in options if usable[f] and not self.apart.get(f, set()) & tree]
                fill = min(fits, key=lambda f: ("cont" in self.grid.elements[f].shapes, f), default=None)
                if fill is not None:
                    tree.add(fill)
        return tree

    def negotiate(self, nets, offset, rounds, history=None, pinned=False, taken=None, weight=1.0, dearer=(),
                  trees=None):
        """routes of the nets at one cell offset (None: no pins, and only shapes that every offset
        keeps) around the shapes that other nets have taken, the nets that end clear of all others,
        and the history of clashes; after the first round only the nets still in clashes are ripped
        up. A clash adds the weight to a shape's history, DEARER times that where a dearer net clashed.
        Each round's new routes are appended to trees, where it is given."""
        history = {} if history is None else history
        taken = taken or {}
        outside = self.elsewhere(offset)
        usable = {}
        goals = {}
        for net in nets:
            others = set().union(*(shapes for other, shapes in self.own.items() if other != net))
            others |= {i for i, other in taken.items() if other != net}
            goals[net] = self.pins(net, offset) if pinned and net in self.signal else None
            usable[net] = self.usable(net, self.zone(others) | outside, goals[net] or ())
        nets = sorted(nets, key=lambda n: (n not in SUPPLIES, n))
        routes = {}
        zones = {}
        count = [0] * self.size
        penalty = 1.0
        done = 0
        rerouted = nets
        for done in range(1, rounds + 1):
            for net in rerouted:
                for i in zones.pop(net, ()):
                    count[i] -= 1
                routes.pop(net, None)
                cost = [(1.0 + history.get(i, 0)) * (1.0 + penalty * count[i]) for i in range(self.size)]
                shapes = self.wire(net, usable[net], cost, goals[net])
                if shapes is None:
                    continue
                if self.mender is not None:
                    shapes = self.mender(net, shapes, offset, pinned) or shapes
                routes[net] = shapes
                zones[net] = self.zone(shapes)
                for i in zones[net]:
                    count[i] += 1
            if trees is not None:
                trees.append({net: routes[net] for net in rerouted if net in routes})
            clash = set()
            dear = set()
            clashing = set()
            for net, shapes in routes.items():
                for i in shapes:
                    if count[i] - (i in zones[net]) > 0:
                        clash.add(i)
                        clashing.add(net)
                        if net in dearer:
                            dear.add(i)
            if not clash and len(routes) == len(nets):
                break
            for i in clash:
                history[i] = history.get(i, 0) + weight * (DEARER if i in dear else 1)
            penalty *= PENALTY_GROWTH
            # a net that ends clear of the others keeps its route, and so costs the others as it stands
            rerouted = [net for net in nets if net in clashing or net not in routes]
        clear = {net for net, shapes in routes.items()
                 if not any(count[i] - (i in zones[net]) for i in shapes)}
        return routes, clear, history, done

    def pin_ways(self, routes, offset):
        """a way from each routed signal net to a pin at one offset, clear of every other net"""
        outside = self.elsewhere(offset)
        found = {}
        for net in sorted(routes):
            if net not in self.signal:
                continue
            others = set()
            for other in self.nets:
                if other != net:
                    others |= self.own[other] | routes.get(other, set()) | found.get(other, set())
            pins = self.pins(net, offset)
            usable = self.usable(net, self.zone(others) | outside, pins)
            tree = self.own[net] | routes[net]
            trail = self.trail(tree, pins, usable, [1.0] * self.size)
            if trail is not None:
                found[net] = self.filled(tree | set(trail), usable) - tree
        return found

    def metal_pieces(self, tree):
        """the metal1 pieces of a set of shapes, as sets of shapes"""
        return pieces_of({i for i in tree if self.metal[i]}, self.metal_neighbours)

    def join_pins(self, routes, clear, offset, nets=None):
        """the metal1 of each routed signal net (of the given nets, or of all) joined in one piece,
        its pin, over metal1 alone and clear of every other net's route; a net that this fails for
        is no longer clear"""
        outside = self.elsewhere(offset)
        for net in sorted(routes if nets is None else nets):
            if net not in self.signal or net not in routes:
                continue
            tree = self.own[net] | routes[net]
            pieces = self.metal_pieces(tree)
            if len(pieces) < 2:
                continue
            others = set()
            for other in self.nets:
                if other != net:
                    others |= self.own[other] | routes.get(other, set())
            usable = self.usable(net, self.zone(others) | outside)
            start = next((p for p in pieces if any(self.landing[i] for i in p)), max(pieces, key=len))
            while len(pieces) > 1:
                goals = set().union(*(p for p in pieces if not p & start))
                trail = self.search(start, goals, usable, [1.0] * self.size, tree,
                                    neighbours=self.metal_neighbours)
                if trail is None:
                    clear.discard(net)
                    break
                tree = self.filled(tree | set(trail), usable)
                pieces = self.metal_pieces(tree)
                start = next(p for p in pieces if p & start)
            routes[net] = tree - self.own[net]

    def run(self, rounds=ROUNDS, pin_rounds=PIN_ROUNDS, weight=1.0, dearer=(), trees=None):
        """every net that the rounds join, with a pin at one cell offset where it finds one; where trees
        is given, the routes of every round are appended to it, and the nets are always negotiated again
        with their pins"""
        free = [] if trees is not None else None
        routes, clear, history, done = self.negotiate(self.nets, None, rounds, weight=weight, dearer=dearer,
                                                      trees=free)
        offsets = range(len(self.grid.offsets))
        ways = [self.pin_ways(routes, k) for k in offsets]
        wanted = [net for net in routes if net in self.signal]
        offset = max(offsets, key=lambda k: (len(ways[k]), -k))
        if trees is not None:
            trees += free
        if len(ways[offset]) == len(wanted) and clear == set(routes):
            for net, trail in ways[offset].items():
                routes[net] = routes[net] | trail
            self.join_pins(routes, clear, offset)
            if trees is None:
                return Sketch(routes, clear, set(wanted), offset, done)
            # more trees from a negotiation with the pins
            trees.append(dict(routes))
            self.negotiate(self.nets, offset, pin_rounds, history, pinned=True, weight=weight, dearer=dearer,
                           trees=trees)
            return Sketch(routes, clear, set(wanted), offset, done)
        # the pins are negotiated with the nets at the offset that served most
        pinned, clear, _, more = self.negotiate(self.nets, offset, pin_rounds, history, pinned=True, weight=weight,
                                                dearer=dearer, trees=trees)
        for net, shapes in routes.items():
            if net not in pinned:
                pinned[net] = shapes
                clear.discard(net)
        reached = {net for net in pinned if net in self.signal
                   and any(self.landing[i] for i in pinned[net])}
        self.join_pins(pinned, clear, offset)
        return Sketch(pinned, clear, reached, offset, done + more)

    def reroute(self, nets, taken, offset, rounds=PIN_ROUNDS):
        """routes of some nets, with pins at the given offset, around the shapes the others have taken"""
        routes, clear, _, _ = self.negotiate(nets, offset, rounds, pinned=True, taken=taken)
        everything = {net: {i for i, n in taken.items() if n == net} for net in set(taken.values())}
        everything.update(routes)
        self.join_pins(everything, clear, offset, nets=routes)
        return {net: everything[net] for net in routes}, clear


def _wide_joint(a, b, widths):
    """whether two touching shapes meet across the width rule on a layer they share, or touch on no
    such layer (a terminal and its contacts, two contacts that share their square)"""
    touched = False
    for layer in widths:
        for p in a.shapes.get(layer, ()):
            for q in b.shapes.get(layer, ()):
                across = min(p[2], q[2]) - max(p[0], q[0])
                up = min(p[3], q[3]) - max(p[1], q[1])
                if min(across, up) >= 0:
                    touched = True
                    if max(across, up) >= widths[layer]:
                        return True
    return not touched
