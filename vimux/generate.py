import time
from dataclasses import dataclass, field

from . import frame as frames
from .place import Placement, Placer, PlaceError
from .route import RouteError, build_grid, column_use, lane_use, route, track_use

MAX_TRIES = 30
TRIES_PER_WIDTH = 10
# the widest placement searched, in sites
MAX_SITES = 25


@dataclass
class Attempt:
    placement: str
    sites: int
    status: str
    core: tuple = ()
    seconds: float = 0.0
    selection: str = ""


@dataclass
class Result:
    routing: object
    attempts: list = field(default_factory=list)
    place_seconds: float = 0.0
    route_seconds: float = 0.0

    def report(self):
        grid = self.routing.grid
        stats = self.routing.stats
        lanes = lane_use(self.routing)
        lines = [f"cell {grid.topology.name}",
                 f"width {grid.width / 1000:.2f} um, {grid.width // grid.frame.site} sites, "
                 f"{grid.halves} half pitches, offset {self.routing.offset / 1000:.3f} um",
                 f"cp-sat {self.place_seconds:.2f} s, routing {self.route_seconds:.2f} s "
                 f"(accepted placement: grid {stats.get('grid_seconds', 0):.2f} s, sketch "
                 f"{stats.get('sketch_seconds', 0):.2f} s, z3 {stats.get('z3_seconds', 0):.2f} s in "
                 f"{stats.get('solves', 0)} solves, {stats.get('cuts', 0)} cuts, {stats.get('shapes', 0)} shapes)",
                 f"lattice {stats.get('elements', 0)} shapes, {stats.get('literals', 0)} net literals, "
                 f"{stats.get('assertions', 0)} assertions, {stats.get('widenings', 0)} widenings",
                 "corridors in touch steps: " + ", ".join(f"{net} {steps}" for net, steps in
                                                          sorted(stats.get("corridors", {}).items())),
                 "choice among negotiated trees: " + (stats.get("selection") or "not made"),
                 "depth labels: " + (", ".join(stats.get("labelled", [])) or "none")
                 + f", {stats.get('deepenings', 0)} deepenings",
                 "outer poly lanes: " + "; ".join(f"{where} {', '.join(nets) or 'none'}" for where, nets in
                                                   (("below the nmos strip", lanes["n"]),
                                                    ("above the pmos strip", lanes["p"]))),
                 "metal1 tracks with horizontal runs:"]
        for row, nets in track_use(self.routing).items():
            lines.append(f"  y {row / 1000:.3f} um: {', '.join(nets)}")
        capacity = grid.frame.track_capacity()
        busiest = column_use(self.routing)
        line = (f"metal1 tracks across one column: the template offers {len(capacity)} "
                f"(y {', '.join(f'{y / 1000:.3f}' for y in capacity)} um); ")
        if busiest is None:
            line += "no net runs across a column"
        else:
            line += (f"the most, {len(busiest[2])}, cross x = {busiest[0] / 1000:.3f} to {busiest[1] / 1000:.3f} um: "
                     f"{', '.join(busiest[2])}")
        lines.append(line)
        lines.append("tries:")
        for number, attempt in enumerate(self.attempts, 1):
            line = f"  {number}. {attempt.placement}  ({attempt.sites} sites) {attempt.status}"
            if attempt.core:
                line += f", core: {', '.join(attempt.core)}"
            line += f", {attempt.seconds:.1f} s"
            if attempt.selection:
                line += f"\n     {attempt.selection}"
            lines.append(line)
        return "\n".join(lines) + "\n"


def frame_for(topology, template, rules):
    # strips of unit width at least, so that narrowed devices leave the space between them as it is
    widths = {"n": [0.74], "p": [1.12]}
    for device in topology.devices:
        widths[device.kind].append(device.width)
    return frames.build(template, rules, max(widths["n"]), max(widths["p"]))


def generate(topology, template, rules, max_tries=None, max_sites=MAX_SITES, first=None, take_unproved=False,
             min_sites=None, negotiations=None, **route_options):
    """the first placement that routes; a placement left undecided or proved unroutable is cut with its
    mirror image and the reorderings of its identical fingers, never by the core of its failure, and the
    given negotiations are replayed on the first placement only"""
    max_tries = MAX_TRIES if max_tries is None else max_tries
    frame = frame_for(topology, template, rules)
    placer = Placer(topology, frame, max_sites)
    placer.min_sites = min_sites
    placer.take_unproved = take_unproved
    result = Result(None)
    for _ in range(max_tries):
        started = time.perf_counter()
        replay = None
        try:
            if first is not None:
                placement, first = Placement(first.slots, frame.sites(first.half_pitches)), None
                replay = negotiations
            else:
                placement = placer.solve()
                if not placer.stats["proved"]:
                    print(f"{topology.name}: placement of {placement.sites} sites not proved the narrowest "
                          f"within the deterministic limit", flush=True)
        except PlaceError as error:
            if result.attempts:
                raise PlaceError(f"{error} after {len(result.attempts)} failed placements:\n"
                                 + _listing(result.attempts), error.core)
            raise
        finally:
            result.place_seconds += time.perf_counter() - started
        started = time.perf_counter()
        grid = build_grid(topology, placement, frame, placer.columns)
        grid_seconds = time.perf_counter() - started
        try:
            options = dict(route_options, negotiations=replay) if replay else route_options
            routing = route(grid, **options)
            routing.stats["grid_seconds"] = grid_seconds
        except RouteError as error:
            result.route_seconds += time.perf_counter() - started
            selection = getattr(error, "selection", None)
            result.attempts.append(Attempt(grid.placement_text, placement.sites, error.status,
                                           error.core, time.perf_counter() - started,
                                           selection.describe() if selection else ""))
            print(f"{topology.name}: {grid.placement_text} ({placement.sites} sites) {error.status}, "
                  f"{time.perf_counter() - started:.1f} s" + (f", core {' '.join(error.core)}" if error.core else ""),
                  flush=True)
            if error.status not in ("unsat", "unknown"):
                raise
            # an unroutable placement, or one the router could not decide within its limits, is cut
            # with its mirror image, since the router has no preferred side
            placer.cut(placement)
            placer.cut(placement.mirrored(placer.columns))
            # after a few failed placements of one width, look at wider ones
            same = [a for a in result.attempts if a.sites == placement.sites]
            if len(same) >= TRIES_PER_WIDTH:
                placer.min_sites = placement.sites + 1
            continue
        result.route_seconds += time.perf_counter() - started
        print(f"{topology.name}: {grid.placement_text} ({placement.sites} sites) routed", flush=True)
        result.attempts.append(Attempt(grid.placement_text, placement.sites, "routed",
                                       seconds=routing.stats["seconds"], selection=routing.stats.get("selection", "")))
        result.routing = routing
        return result
    proved = all(a.status == "unsat" for a in result.attempts)
    raise RouteError(f"{topology.name}: no routable placement in {max_tries} tries:\n"
                     + _listing(result.attempts), (), "unsat" if proved else "unknown")


def _listing(attempts):
    return "\n".join(f"  {a.placement}: {a.status}" + (f", {', '.join(a.core)}" if a.core else "")
                     for a in attempts)
