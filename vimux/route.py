import re
import time
from dataclasses import dataclass

import klayout.db as db
import z3

from . import corridor
from .frame import nm
from .lattice import OPTIONAL, RouteError, build_grid, pieces_of, roots, width_rules
from .sketch import Sketcher
from .topology import SUPPLIES

__all__ = ["RouteError", "Routing", "build_grid", "column_use", "lane_use", "route", "track_use"]

SEED = 11
RESOURCE_LIMIT = 400_000_000
# past this many assertions a corridor is not widened, and the placement is left undecided
ASSERTION_LIMIT = 4_000_000
PIN_LANDINGS = 1
CUT_ROUNDS = 200
# rounds for a placement whose sketch leaves a net in clashes, which is seldom routed
PROOF_ROUNDS = 30
# rounds in which a net's model is in pieces before the net gets depth labels
LABEL_ROUNDS = 3
# the first bound of a net's depth labels: this many times the touch steps from its root to the
# farthest shape of its corridor, and this many more
DEPTH_FACTOR = 2
DEPTH_SLACK = 2
# times a net's depth bound on the whole lattice is doubled before a core that names it leaves the
# placement undecided
DEEPENINGS = 1


@dataclass
class Routing:
    grid: object
    offset: int
    nets: dict
    stats: dict

    def used(self):
        return [(self.grid.elements[i], net) for i, net in sorted(self.nets.items())
                if self.grid.elements[i].shapes]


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
        self.count = 0

    def var(self, name):
        self.names.add(name)
        return f"|{name}|"

    def add(self, term):
        if term == "true":
            return
        self.lines.append(f"(assert {term})")
        self.count += 1

    def group(self, name):
        if name not in self.groups:
            self.groups[name] = z3.Bool(f"track:{name}", self.solver.ctx)
            self.names.add(f"track:{name}")
        return f"|track:{name}|"

    def track(self, group, term):
        self.add(_implies(self.group(group), term))

    def clauses(self, group, clauses, names):
        """clauses, each a list of literal terms, tracked under a group; the names of fresh variables
        come with them, which keeps large encodings quick to write"""
        held = f"(not {self.group(group)})"
        self.names.update(names)
        self.lines.extend(f"(assert (or {held} {' '.join(clause)}))" for clause in clauses)
        self.count += len(clauses)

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


class _Model:
    """the z3 model of a grid, with each net's literals kept to its corridor; a literal just
    outside a corridor (its halo) exists but is held false under the corridor's group, so every
    other constraint, the cuts among them, has the form it would have on the whole lattice; a net
    that stays in pieces gets depth labels over its corridor"""

    def __init__(self, grid, resource_limit, roots):
        self.grid = grid
        self.elements = grid.elements
        self.roots = roots
        # net: (group, bound, shapes the labels range over)
        self.depth = {}
        self.labellings = 0
        z3.set_param("smt.random_seed", SEED)
        z3.set_param("sat.random_seed", SEED)
        # shapes start out absent, so that a model holds little beyond what its cuts ask for
        z3.set_param("sat.phase", "always_false")
        # a context of its own, so that a routing does not hang on the routings before it in the process
        self.context = z3.Context()
        self.solver = z3.SolverFor("QF_FD", ctx=self.context)
        self.solver.set("rlimit", resource_limit)
        self.text = _Text(self.solver)
        self.on = {}
        self.held = {}
        self.used = {}
        self.inside = {net: set() for net in grid.nets}
        self.halo = {net: set() for net in grid.nets}
        self.steps = {}
        self.active = {}
        self.retired = set()
        self.generation = {}
        self.first = {}
        for i, j, rule, fills in grid.close:
            self.first.setdefault(i, []).append((j, rule, fills))
        self.signal = [p for p in grid.ports if p not in SUPPLIES]
        self.offset = [self.text.var(f"offset_{k}") for k in range(len(grid.offsets))]
        self.text.track("offset", f"((_ pbeq 1 {' '.join('1' for _ in self.offset)}) {' '.join(self.offset)})"
                        if len(self.offset) > 1 else self.offset[0])

    def literal(self, i, net):
        element = self.elements[i]
        if (i, net) in self.on or net not in element.candidates:
            return
        if element.net and element.kind not in OPTIONAL:
            self.on[i, net] = "true"
            return
        var = self.text.var(f"on_{i}_{net}")
        self.on[i, net] = var
        self.held.setdefault(i, []).append(var)
        self.text.add(_implies(var, self.use(i)))

    def use(self, i):
        if i not in self.used:
            self.used[i] = self.text.var(f"used_{i}")
            offsets = self.elements[i].offsets
            if offsets is not None:
                self.text.track("offset", _implies(self.used[i], _or([self.offset[o] for o in offsets])))
        return self.used[i]

    def used_term(self, i):
        if self.elements[i].net and self.elements[i].kind not in OPTIONAL:
            return "true"
        if not self.elements[i].candidates:
            return "false"
        return self.use(i)

    def admit(self, net, shapes, steps):
        """widen a net's corridor to the given shapes, retiring the group of its narrower one"""
        text = self.text
        grid = self.grid
        fresh = sorted(set(shapes) - self.inside[net])
        self.inside[net] |= set(fresh)
        halo = set(self.halo[net])
        for i in fresh:
            halo |= grid.neighbours[i] | grid.near[i]
        halo -= self.inside[net]
        self.halo[net] = halo
        grown = set()
        for i in fresh + sorted(halo):
            if (i, net) not in self.on:
                self.literal(i, net)
                grown.add(i)

        # shapes that touch carry one net; shapes closer than their rule carry other nets never,
        # and one net only with the gap filled
        for a in fresh:
            var = self.on.get((a, net))
            if var is None:
                continue
            for b in sorted(grid.neighbours[a]):
                other = self.used_term(b)
                if other == "false":
                    continue
                mine = self.on.get((b, net))
                if mine == "true":
                    continue
                text.track("short", _or([_not(var), _not(other)] + ([mine] if mine else [])))
            for b, rule, fills in self.first.get(a, ()):
                other = self.used_term(b)
                if other == "false":
                    continue
                mine = self.on.get((b, net))
                if mine is None or not fills:
                    text.track(f"space:{rule}", _or([_not(var), _not(other)]))
                    continue
                if mine != "true":
                    text.track(f"space:{rule}", _or([_not(var), _not(other), mine]))
                options = [self.on[f, net] for f in fills if (f, net) in self.on]
                text.track(f"space:{rule}", _or([_not(var), _not(mine)] + options))
            # every drawn shape meets another of its net; whole connection is cut lazily
            if var != "true":
                partners = [self.on[j, net] for j in sorted(grid.neighbours[a]) if (j, net) in self.on]
                text.track(f"connect:{net}", _implies(var, _or(partners)))

        # one net a shape, over every literal it has by now
        for i in sorted(grown):
            if len(self.held.get(i, ())) > 1:
                text.track("exclusive", f"((_ at-most 1) {' '.join(self.held[i])})")

        # the halo is held false and the pins sought inside, under the group of this width
        old = self.active.pop(net, None)
        if old is not None:
            self.retired.add(old)
            text.add(_not(text.group(old)))
        # a corridor grown around a new sketch at the same width gets a group of its own
        width = "whole" if steps is None else steps
        self.generation[net, width] = self.generation.get((net, width), 0) + 1
        name = f"corridor:{net}:{width}"
        if self.generation[net, width] > 1:
            name += f":{self.generation[net, width]}"
        self.steps[net] = steps
        if steps is not None:
            for i in sorted(halo):
                if (i, net) in self.on:
                    text.track(name, _not(self.on[i, net]))
        if net in self.signal:
            points = {}
            for i in sorted(self.inside[net]):
                if self.elements[i].kind == "landing" and (i, net) in self.on:
                    # two orientations at one grid point are one landing
                    points.setdefault(self.elements[i].name.rsplit("_", 1)[0], []).append(self.on[i, net])
            reached = []
            for number, (_, found) in enumerate(sorted(points.items())):
                var = text.var(f"landing_{name}_{number}")
                text.add(f"(= {var} {_or(found)})")
                reached.append(var)
            text.track(name, f"((_ at-least {PIN_LANDINGS}) {' '.join(reached)})" if reached else "false")
        if name in text.groups:
            self.active[net] = name
        # depth labels range over the corridor, so they follow it when it widens
        if net in self.depth:
            self.label(net)

    def label(self, net, bound=None):
        """depth labels over the net's corridor, under a group of their own that names the bound:
        a shape drawn for the net is at a depth of the bound or less, and a shape at depth k is
        drawn and is the root or touches a shape at depth k - 1; so every drawn shape is joined to
        the root, over any tree. Unless given, the bound is DEPTH_FACTOR times the touch steps from
        the root to the farthest shape of the corridor, and DEPTH_SLACK more. A shape the corridor
        does not join to the root is held off."""
        root = self.roots.get(net)
        if root is None or (root, net) not in self.on:
            return
        text = self.text
        on = self.on
        neighbours = self.grid.neighbours
        members = {i for i in self.inside[net] if (i, net) in on} | {root}
        steps = corridor.distances(self.grid, net, [root], members)
        if bound is None:
            bound = DEPTH_FACTOR * max(steps.values()) + DEPTH_SLACK
        # no chain of distinct shapes is longer than the shapes it may use
        bound = min(bound, len(steps))
        old = self.depth.pop(net, None)
        if old is not None:
            self.retired.add(old[0])
            text.add(_not(text.group(old[0])))
        self.labellings += 1
        width = "whole" if self.steps[net] is None else self.steps[net]
        name = f"depth:{net}:{width}:{bound}"
        self.depth[net] = (name, bound, len(steps))
        for i in sorted(members - set(steps)):
            text.track(name, _not(on[i, net]))
        label = {i: f"depth_{self.labellings}_{i}_" for i in steps}
        names = []
        clauses = []
        for i in sorted(steps):
            if i == root:
                continue
            drawn = on[i, net]
            around = sorted((steps[j], j) for j in neighbours[i] | {i} if j in steps)
            beside_root = root in neighbours[i]
            for k in range(steps[i], bound + 1):
                here = f"{label[i]}{k}"
                names.append(here)
                here = f"(not |{here}|)"
                if drawn != "true":
                    clauses.append([here, drawn])
                # a shape at depth k touches the root or a shape at depth k - 1
                if not beside_root:
                    clauses.append([here] + [f"|{label[j]}{k - 1}|" for s, j in around if s <= k - 1])
            clauses.append([_not(drawn), f"|{label[i]}{bound}|"])
        text.clauses(name, clauses, names)

    def contacts(self):
        # diffusion contacts are optional, but each terminal keeps one, and the last stage's outputs all
        for terminal in self.grid.terminals:
            drawn = [self.used_term(i) if (i, terminal.net) in self.on else "false" for i in terminal.contacts]
            self.text.track(f"contacts:{terminal.net}", _and(drawn) if terminal.every else _or(drawn))


def _valid_width_cut(elements, on, neighbours, net, layer, group, spot):
    """a neck under the width rule is mended only by a shape of the net over the spot that the
    model does not draw; the drawn ones are the group, so they stand in the premise"""
    fixers = set()
    for i in group:
        for j in neighbours[i]:
            if j in group or (j, net) not in on or on[j, net] == "true" or layer not in elements[j].shapes:
                continue
            if any(db.Box(*box).overlaps(spot) or db.Box(*box).touches(spot) for box in elements[j].shapes[layer]):
                fixers.add(j)
    return _implies(_and([on[i, net] for i in group]), _or([on[j, net] for j in sorted(fixers)]))


class _Router:
    """a placement's routing: the sketch, each net's corridor around it, and rounds of z3 checks
    whose models are cut where a net is in pieces, under the area rule or in a neck; a net in
    pieces in LABEL_ROUNDS rounds gets depth labels"""

    def __init__(self, grid, resource_limit, assertion_limit, sketcher=None, sketch=None):
        self.grid = grid
        self.elements = grid.elements
        self.assertion_limit = assertion_limit
        self.signal = [p for p in grid.ports if p not in SUPPLIES]
        self.started = time.perf_counter()
        self.stats = {"elements": len(grid.elements), "touch": len(grid.touch), "close": len(grid.close),
                      "solves": 0, "cuts": 0, "widenings": 0, "deepenings": 0, "labelled": [],
                      "z3_seconds": 0.0}
        self.root = roots(grid)
        self.least = int(round(grid.frame.rules["M1_d"] * 1e6))
        self.widths = width_rules(grid.frame.rules)
        self.seen = set()
        self.core = []
        self.deepened = {}
        # rounds in which each net's model was in pieces
        self.loose = {}
        self.hints = {}
        self.leads = []

        # a maze routing of the whole lattice, or the trees that z3 chose among its negotiations,
        # centres each net's corridor
        self.sketcher = sketcher or Sketcher(grid)
        if sketch is None:
            sketch = self.sketcher.run()
        self.stats.update(sketch_seconds=time.perf_counter() - self.started, sketch_rounds=sketch.rounds,
                          sketch_joined=len(sketch.routes))
        self.centres = {}
        self.ladders = {}
        for net in grid.nets:
            self.centre(net, sketch.routes.get(net))
        self.level = {net: 0 for net in grid.nets}

        encoding = time.perf_counter()
        self.model = _Model(grid, resource_limit, self.root)
        self.text = self.model.text
        self.on = self.model.on
        for net in grid.nets:
            steps = self.ladders[net][0]
            self.model.admit(net, corridor.ball(grid, net, self.centres[net], steps), steps)
        self.model.contacts()
        for net in sorted(sketch.clear):
            if net not in self.signal or net in sketch.pinned:
                self.hint(net, sketch.routes[net])
        self.leads = sorted(sketch.routes.items())
        self.text.flush()
        self.stats["encode_seconds"] = time.perf_counter() - encoding

    def centre(self, net, route):
        """a corridor's centre and its widths: around the sketch, or around the net's own shapes
        at the steps that join them on the empty lattice, and two more"""
        grid = self.grid
        own = self.sketcher.own[net] | {i for t in grid.terminals if t.net == net for i in t.contacts}
        if route is not None:
            self.centres[net] = own | route
            first = corridor.STEPS[0]
        else:
            pieces = pieces_of(own, grid.neighbours)
            pins = {i for i, e in enumerate(self.elements) if e.kind == "landing" and net in e.candidates} \
                if net in self.signal else set()
            radius = corridor.join_radius(grid, net, pieces, pins)
            self.centres[net] = own
            first = None if radius is None else radius + corridor.MARGIN
        self.ladders[net] = (first,) + (corridor.ladder(first) if first is not None else ())

    def hint(self, net, shapes):
        name = f"hint_{self.stats['solves']}_{net}"
        self.text.add(_implies(self.text.var(name), _and([self.on[i, net] for i in sorted(shapes)])))
        self.hints[net] = z3.Bool(name, self.model.context)

    def widen(self, nets, core=None):
        """the next width of each net's corridor; the groups of the narrow ones stand as the core of
        a placement left undecided past the assertion limit"""
        self.core = core if core is not None else sorted(self.model.active[net] for net in nets)
        for net in sorted(nets):
            if self.level[net] + 1 >= len(self.ladders[net]):
                continue
            self.level[net] += 1
            steps = self.ladders[net][self.level[net]]
            self.model.admit(net, corridor.ball(self.grid, net, self.centres[net], steps), steps)
            self.stats["widenings"] += 1

    def undecided(self, message):
        self.stats["seconds"] = time.perf_counter() - self.started
        self.stats["assertions"] = self.text.count
        raise RouteError(f"{self.grid.topology.name}: placement {self.grid.placement_text} left undecided: "
                         f"{message} ({self.text.count} assertions, corridors {_corridors(self.model)})",
                         self.core, "unknown")

    def check(self):
        text = self.text
        if text.count > self.assertion_limit:
            self.undecided(f"the corridors passed the limit of {self.assertion_limit} assertions")
        text.flush()
        # every sketched shape starts out drawn, so that z3 searches from the sketch
        for net, shapes in self.leads:
            for i in sorted(shapes):
                if self.on[i, net] != "true":
                    self.model.solver.set_initial_value(z3.Bool(self.on[i, net].strip("|"), self.model.context),
                                                        z3.BoolVal(True, self.model.context))
        self.leads = []
        assumptions = [g for name, g in sorted(text.groups.items()) if name not in self.model.retired]
        checking = time.perf_counter()
        status = self.model.solver.check(*(assumptions + list(self.hints.values())))
        self.stats["z3_seconds"] += time.perf_counter() - checking
        self.stats["solves"] += 1
        return status

    def refuted(self):
        """after an unsat check: drop the hints in its core, or widen the corridors it names (by
        their own group or their depth labels), or deepen the depth labels of a whole corridor; an
        unsat core that names no narrow corridor and no depth bound under the shape count of its
        corridor proves the placement unroutable"""
        core = sorted(str(c) for c in self.model.solver.unsat_core())
        dropped = [net for net, h in self.hints.items() if str(h) in core]
        if dropped:
            for net in dropped:
                del self.hints[net]
            return
        core = [c.removeprefix("track:") for c in core]
        # depth labels range over the corridor alone, so their group is as narrow as it
        narrow = {c.split(":")[1] for c in core
                  if c.startswith(("corridor:", "depth:")) and c.split(":")[2] != "whole"}
        shallow = set()
        for c in core:
            if c.startswith("depth:"):
                net = c.split(":")[1]
                name, bound, size = self.model.depth[net]
                if c == name and bound < size and net not in narrow:
                    shallow.add(net)
        if not narrow and not shallow:
            self.stats["seconds"] = time.perf_counter() - self.started
            self.stats["assertions"] = self.text.count
            raise RouteError(f"{self.grid.topology.name}: placement {self.grid.placement_text} cannot be routed",
                             core, "unsat")
        deeper = sorted(net for net in shallow if self.deepened.get(net, 0) < DEEPENINGS)
        if not narrow and not deeper:
            self.core = core
            self.undecided(f"the depth labels of {', '.join(sorted(shallow))} reached their bound "
                           f"after {DEEPENINGS} deepening(s) on the whole lattice")
        for net in deeper:
            self.deepened[net] = self.deepened.get(net, 0) + 1
            self.model.label(net, 2 * self.model.depth[net][1])
            self.stats["deepenings"] += 1
        if narrow:
            self.widen(narrow, core)
        else:
            self.core = core

    def in_pieces(self, nets):
        """count a round in which these nets' models were in pieces; a net in pieces in LABEL_ROUNDS
        rounds gets depth labels, which join it whole"""
        for net in sorted(nets):
            self.loose[net] = self.loose.get(net, 0) + 1
            if self.loose[net] >= LABEL_ROUNDS and net not in self.model.depth:
                self.model.label(net)
                self.stats["labelled"].append(net)

    def cut(self, name, term):
        self.stats["cuts"] += 1
        self.text.track(name, term)

    def mend(self, result):
        """cut what a model breaks, each by a constraint that every routing meets; True where it breaks nothing"""
        elements = self.elements
        on = self.on
        grid = self.grid
        chosen, apart = _picked(result, self.model, self.root)
        drawn = {i: net for i, net in chosen if elements[i].shapes}
        small = [] if apart else _small_pieces(elements, drawn, self.least)
        thin = [] if apart else _thin_joins(elements, drawn, self.widths)
        split = [] if apart or small else _loose_pin_pieces(elements, drawn, self.signal)
        if not apart and not small and not thin and not split:
            return True

        # a piece cut off from its root reaches it across the shapes around it; where those
        # leave the net's corridor, the corridor is widened at once
        leaving = set()
        for net, piece, held in apart:
            reason = "true" if held else _or([on[i, net] for i in piece if elements[i].kind == "landing"])
            ring = _border(piece, net, grid.neighbours, on)
            if self.model.steps[net] is not None and set(ring) & self.model.halo[net]:
                leaving.add(net)
            key = (net, held or tuple(piece), ring)
            if key not in self.seen:
                self.seen.add(key)
                self.cut(f"connect:{net}", _implies(reason, _or([on[j, net] for j in ring])))
        for net, layer, group, spot in thin:
            self.cut(f"width:{net}", _valid_width_cut(elements, on, grid.neighbours, net, layer, group, spot))
        # a metal1 piece under the area rule, and each piece of a pin in more than one,
        # meets more metal1 of its net or is not drawn whole
        for name, pieces in (("area", small), ("pins", split)):
            for net, piece in pieces:
                grow = sorted({j for i in piece for j in grid.neighbours[i]
                               if j not in piece and "M1" in elements[j].shapes and (j, net) in on})
                self.cut(f"{name}:{net}", _implies(_and([on[i, net] for i in piece]), _or([on[j, net] for j in grow])))
        if leaving:
            self.widen(leaving)
        self.in_pieces({net for net, piece, held in apart})

        # nets left in pieces are sketched again around the others, as hints for the next round
        loose = sorted({net for net, piece, held in apart if held and net not in self.hints})
        if loose:
            true = _true_names(result)
            offset = next(k for k, o in enumerate(self.model.offset) if o in true)
            taken = {i: net for i, net in chosen if net not in loose}
            routes, clear = self.sketcher.reroute(loose, taken, offset)
            # a corridor that the new sketch leaves is widened around it
            outside = {net for net, shapes in routes.items() if set(shapes) - self.model.inside[net]}
            for net in outside:
                self.centres[net] |= routes[net]
            if outside:
                self.widen(outside)
            for net, shapes in sorted(routes.items()):
                if set(shapes) - self.model.inside[net]:
                    continue
                self.leads.append((net, shapes))
                if net in clear:
                    self.hint(net, shapes)
        return False

    def run(self, rounds):
        for _ in range(rounds):
            status = self.check()
            if status == z3.unsat:
                self.refuted()
                continue
            if status != z3.sat:
                self.undecided(f"z3 stopped at its resource limit ({self.model.solver.reason_unknown()})")
            result = self.model.solver.model()
            if self.mend(result):
                return self.routing(result)
        self.undecided(f"{rounds} rounds of connection, area and width cuts ended without a joined routing")

    def routing(self, result):
        nets_of = {i: net for i, net in _picked(result, self.model, self.root)[0]}
        true = _true_names(result)
        choice = [k for k, o in enumerate(self.model.offset) if o in true]
        self.stats.update(seconds=time.perf_counter() - self.started, assertions=self.text.count,
                          literals=len(self.on), corridors=_corridors(self.model),
                          shapes=sum(1 for i in nets_of if self.elements[i].shapes))
        return Routing(self.grid, self.grid.offsets[choice[0]], nets_of, self.stats)


def route(grid, resource_limit=RESOURCE_LIMIT, assertion_limit=ASSERTION_LIMIT, rounds=None, choose=True,
          negotiations=None):
    """a routing of the grid: z3 first chooses one negotiated tree for each net, and the corridor model
    around the chosen trees is drawn; without the choice, the corridor model starts from the sketch, as
    a proof of unroutable must"""
    for port in grid.ports:
        if port not in grid.nets:
            raise RouteError(f"{grid.topology.name}: port {port} has no terminal in the layout", ("ports",))
    sketcher = sketch = selection = None
    if choose:
        # choose reads this module's rule checks, so it is imported here and not at the top
        from .choose import select
        started = time.perf_counter()
        sketcher = Sketcher(grid)
        selection = select(grid, sketcher, negotiations)
        if selection.sketch is None:
            error = RouteError(f"{grid.topology.name}: placement {grid.placement_text} left undecided: no choice "
                               f"among the negotiated trees ({selection.describe()}, "
                               f"{time.perf_counter() - started:.1f} s)", selection.choice.core, "unknown")
            error.selection = selection
            raise error
        sketch = selection.sketch
    router = _Router(grid, resource_limit, assertion_limit, sketcher, sketch)
    if selection is not None:
        router.started = started
        router.stats.update(selection=selection.describe(), negotiations=selection.negotiations,
                            sketch_seconds=selection.negotiation_seconds, choice_seconds=selection.choice_seconds)
    if rounds is None:
        rounds = CUT_ROUNDS if len(router.hints) == len(grid.nets) else PROOF_ROUNDS
    return router.run(rounds)


def _corridors(model):
    return {net: ("whole" if steps is None else steps) for net, steps in sorted(model.steps.items())}


def _picked(result, model, root):
    """the shapes of a model, and the pieces that miss their root; pieces with neither a terminal
    nor a landing are left out of the drawing"""
    true = _true_names(result)
    literal = {var: key for key, var in model.on.items() if var != "true"}
    fixed = {key for key, var in model.on.items() if var == "true"}
    chosen = fixed | {literal[v] for v in true if v in literal}
    apart = []
    for net, piece, held in _apart(chosen, model.grid.neighbours, root, fixed):
        if held or any(model.elements[i].kind == "landing" for i in piece):
            apart.append((net, piece, held))
        else:
            chosen -= {(i, net) for i in piece}
    return chosen, apart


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
        pieces = [(sorted(piece), any((i, net) in fixed for i in piece))
                  for piece in pieces_of(left, neighbours)]
        apart = [(piece, held) for piece, held in pieces if roots.get(net) not in piece]
        if any(held for _, held in apart):
            apart += [(piece, True) for piece, _ in pieces if roots.get(net) in piece]
        found += [(net, piece, held) for piece, held in apart]
    return found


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


def column_use(routing):
    """the span between two lattice positions that the most nets cross in horizontal metal1, as
    (left, right, nets) in nm; the leftmost of equal spans, and None where no net runs across"""
    half_wire = nm(routing.grid.frame.rules["M1_a"]) // 2
    spans = {}
    for element, net in routing.used():
        if element.name.startswith("m1h_"):
            box = element.shapes["M1"][0]
            spans.setdefault((box[0] + half_wire, box[2] - half_wire), set()).add(net)
    if not spans:
        return None
    busiest = max(sorted(spans), key=lambda span: len(spans[span]))
    return busiest[0], busiest[1], sorted(spans[busiest])


def lane_use(routing):
    """the nets whose poly runs on the outer lane below the nmos strip (n) and above the pmos strip (p)"""
    lanes = routing.grid.frame.lanes
    found = {"n": set(), "p": set()}
    for element, net in routing.used():
        if element.kind not in ("pnode", "pedge"):
            continue
        for box in element.shapes["poly"]:
            if box[1] < lanes["n"][1]:
                found["n"].add(net)
            if box[3] > lanes["p"][0]:
                found["p"].add(net)
    return {kind: sorted(nets) for kind, nets in found.items()}


def _merged(elements, members, layer):
    region = db.Region()
    for i in members:
        for box in elements[i].shapes[layer]:
            region.insert(db.Box(*box))
    return region.merged()


def _thin_joins(elements, chosen, widths):
    """(net, layer, element indices, spot) around each place where a net's merged shapes are
    under the width rule"""
    found = []
    for net in sorted(set(chosen.values())):
        for layer, width in sorted(widths.items()):
            members = [i for i, n in chosen.items() if n == net and layer in elements[i].shapes]
            for pair in _merged(elements, members, layer).width_check(width).each():
                spot = pair.bbox().enlarged(1, 1)
                # a drawn diffusion contact over the neck belongs to it, or the cut would list it as
                # a fill and the model would meet the cut as it stands
                group = sorted(i for i in members if (not elements[i].net or elements[i].kind in OPTIONAL)
                               and any(db.Box(*box).overlaps(spot) or db.Box(*box).touches(spot)
                                       for box in elements[i].shapes[layer]))
                if group:
                    found.append((net, layer, group, spot))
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
