import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

from . import cells, characterise, draw, generate, kit, lef, liberty, place, route, sketch, topology, verilog
from .rules import RuleError, load_rules
from .topology import SUPPLIES, TopologyError

BUILD = Path("build")
COMMITTED = Path("cells")


def _setting():
    rules = load_rules()
    return rules, kit.read_template(rules=rules)


def _placement(data):
    slots = []
    for entry in data["slots"]:
        if isinstance(entry, int) and not isinstance(entry, bool):
            slots.append(place.Break(entry))
        elif isinstance(entry, list) and len(entry) == 3:
            slots.append(place.Slot(*entry))
        else:
            raise TypeError(f"slot {entry!r} is neither a break width nor [column, p_flip, n_flip]")
    return place.Placement(tuple(slots), data["sites"])


def _slots(placement):
    return [s.size if isinstance(s, place.Break) else [s.column, s.p_flip, s.n_flip] for s in placement.slots]


def _topology(cell):
    # a cell of the library, or a topology file of the tests
    if cell.endswith(".toml"):
        return topology.load(cell)
    return cells.cell(cell)


def _grid(cell):
    rules, template = _setting()
    topology = _topology(cell)
    frame = generate.frame_for(topology, template, rules)
    path = BUILD / "place" / f"{topology.name}.json"
    try:
        placement = _placement(json.loads(path.read_text()))
    except (KeyError, TypeError) as error:
        raise route.RouteError(f"{path}: not a placement ({error})", ("placement",))
    columns = place.pair_columns(topology)
    return route.build_grid(topology, placement, frame, columns)


def _described(text, columns, frame):
    """a placement from the notation of the place reports (MP_A~+MN_A |1.5| ...)"""
    index = {column.label: number for number, column in enumerate(columns)}
    widths = {"|": 2, "|1|": 2, "|1.5|": 3, "|2|": 4}
    slots = []
    for word in text.split():
        if word.startswith("|"):
            if word not in widths:
                raise place.PlaceError(f"{word}: not a break width")
            slots.append(place.Break(widths[word]))
            continue
        names = word.split("+")
        label = "+".join(name.rstrip("~") for name in names)
        if label not in index:
            raise place.PlaceError(f"{word}: no such column")
        column = columns[index[label]]
        flips = {name.rstrip("~"): name.endswith("~") for name in names}
        slots.append(place.Slot(index[label], bool(column.p and flips[column.p.name]),
                                bool(column.n and flips[column.n.name])))
    halves = sum(slot.size if isinstance(slot, place.Break) else 2 for slot in slots)
    placement = place.Placement(tuple(slots), frame.sites(halves))
    if not place.fits(placement, columns):
        raise place.PlaceError(f"{text}: the columns do not fit one another")
    return placement


def _placed_grid(args):
    """the grid of a placement given as the place reports write it, and the seconds it took"""
    rules, template = _setting()
    topology = _topology(args.cell)
    frame = generate.frame_for(topology, template, rules)
    columns = place.pair_columns(topology)
    placement = _described(args.placement, columns, frame)
    started = time.perf_counter()
    grid = route.build_grid(topology, placement, frame, columns)
    return grid, time.perf_counter() - started


def do_try(args):
    started = time.perf_counter()
    grid, grid_seconds = _placed_grid(args)
    topology, placement = grid.topology, grid.placement
    try:
        routing = route.route(grid)
    except route.RouteError as error:
        print(f"{topology.name}: {placement.sites} sites, {error.status} after "
              f"{time.perf_counter() - started:.1f} s (grid {grid_seconds:.1f} s): {error}")
        return
    routing.stats["grid_seconds"] = grid_seconds
    print(generate.Result(routing, [generate.Attempt(grid.placement_text, placement.sites, "routed")],
                          route_seconds=time.perf_counter() - started).report(), end="")


def do_sketch(args):
    grid, grid_seconds = _placed_grid(args)
    topology, placement = grid.topology, grid.placement
    started = time.perf_counter()
    found = sketch.Sketcher(grid).run()
    print(f"{topology.name}: {placement.sites} sites, {len(grid.elements)} shapes, grid {grid_seconds:.1f} s, "
          f"sketch {time.perf_counter() - started:.1f} s in {found.rounds} rounds")
    for net in grid.nets:
        if net not in found.routes:
            state = "not joined"
        elif net in found.clear:
            state = "clear"
        else:
            state = "in clashes"
        print(f"  {net}: {state}")
    clashing = [net for net in grid.nets if net in found.routes and net not in found.clear]
    print(f"{len(clashing)} of {len(grid.nets)} nets in clashes" + (f" ({' '.join(clashing)})" if clashing else "")
          + f", {len(grid.nets) - len(found.routes)} not joined")


def do_template(args):
    rules, template = _setting()
    lines = [f"{name} {getattr(template, name)}" for name in
             ("height", "site", "site_width", "vss_rail", "vdd_rail", "nwell", "psd_tie", "psd_pmos",
              "sub_tie", "well_tie", "tie_contact", "pin_grid", "kit_margins", "margins")]
    out = BUILD / "template.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def do_place(args):
    rules, template = _setting()
    topology = _topology(args.cell)
    options = {"max_tries": args.tries} if args.tries else {}
    if args.least_sites:
        options["min_sites"] = args.least_sites
    first, negotiations = _previous(topology)
    result = generate.generate(topology, template, rules, first=first, negotiations=negotiations,
                               take_unproved=args.unproved, **options)
    routing = result.routing
    name = topology.name
    data = {"cell": name,
            "slots": _slots(routing.grid.placement),
            "sites": routing.grid.placement.sites,
            "negotiations": routing.stats.get("negotiations", []),
            "tries": [{"placement": a.placement, "sites": a.sites, "status": a.status,
                       "core": list(a.core), "selection": a.selection} for a in result.attempts]}
    out = BUILD / "place" / f"{name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    # the routing of the accepted placement is written after it, so make takes it as up to date
    _write_route(routing, result)
    print(result.report(), end="")


def _write_route(routing, result):
    grid = routing.grid
    name = grid.topology.name
    data = {"cell": name, "offset": routing.offset, "slots": _slots(grid.placement),
            "shapes": {grid.elements[i].name: net for i, net in sorted(routing.nets.items())
                       if grid.elements[i].shapes},
            "stats": {k: v for k, v in routing.stats.items() if not k.endswith("seconds")}}
    out = BUILD / "route" / f"{name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    report = BUILD / "reports" / f"{name}.place.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(result.report())


def _negotiations(data, path):
    """the negotiation settings kept with a placement: a list of {"weight": number, "dearer": [nets]}"""
    found = data.get("negotiations", [])
    if not isinstance(found, list):
        raise TypeError(f"{path}: negotiations is not a list")
    for entry in found:
        if (not isinstance(entry, dict) or set(entry) != {"weight", "dearer"}
                or not isinstance(entry["weight"], (int, float)) or isinstance(entry["weight"], bool)
                or not entry["weight"] > 0 or not isinstance(entry["dearer"], list)
                or not all(isinstance(net, str) for net in entry["dearer"])):
            raise TypeError(f"{path}: negotiation {entry!r} is not a weight and a list of dearer nets")
    return found


def _previous(topology):
    """the last accepted placement, or the committed one, tried first while its columns still fit, with
    the negotiations that routed it; a kept file that cannot be read ends the step"""
    for path in (BUILD / "place" / f"{topology.name}.json", COMMITTED / f"{topology.name}.place.json"):
        if not path.is_file():
            continue
        try:
            data = json.loads(path.read_text())
            placement = _placement(data)
            negotiations = _negotiations(data, path)
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise place.PlaceError(f"{path} is not a placement ({error})")
        if not place.fits(placement, place.pair_columns(topology)):
            print(f"{topology.name}: the placement in {path} no longer fits", flush=True)
            continue
        print(f"{topology.name}: trying the placement in {path} first", flush=True)
        return placement, negotiations
    print(f"{topology.name}: the search starts afresh", flush=True)
    return None, None


def do_route(args):
    name = _topology(args.cell).name
    placed = BUILD / "place" / f"{name}.json"
    routed = BUILD / "route" / f"{name}.json"
    data = json.loads(placed.read_text())
    # the place step routes the placement it accepts, and make may not have seen that file yet
    if routed.is_file() and routed.stat().st_mtime_ns >= placed.stat().st_mtime_ns:
        try:
            if json.loads(routed.read_text()).get("slots") == data["slots"]:
                print(f"{name}: {routed} already routes this placement")
                return
        except json.JSONDecodeError:
            pass
    started = time.perf_counter()
    try:
        negotiations = _negotiations(data, placed)
    except TypeError as error:
        raise route.RouteError(str(error), ("placement",))
    grid = _grid(args.cell)
    routing = route.route(grid, negotiations=negotiations)
    result = generate.Result(routing, [generate.Attempt(t["placement"], t["sites"], t["status"], tuple(t["core"]))
                                       for t in data["tries"]], route_seconds=time.perf_counter() - started)
    _write_route(routing, result)
    print(f"{name}: routed in {time.perf_counter() - started:.2f} s, "
          f"{routing.stats['shapes']} shapes, offset {routing.offset / 1000:.3f} um")


def do_draw(args):
    grid = _grid(args.cell)
    name = grid.topology.name
    data = json.loads((BUILD / "route" / f"{name}.json").read_text())
    index = {e.name: i for i, e in enumerate(grid.elements)}
    try:
        nets = {index[shape]: net for shape, net in data["shapes"].items()}
    except KeyError as error:
        raise route.RouteError(f"{name}: routed shape {error} is not in the grid", ("grid",))
    routing = route.Routing(grid, data["offset"], nets, {})
    path = draw.write(routing, BUILD / "gds" / f"{name}.gds")
    print(f"{name}: {path}, {grid.width / 1000:.2f} um wide")


def ports_of(topology):
    ports = {}
    for name in topology.outputs:
        ports[name] = ("OUTPUT", "SIGNAL")
    for name in topology.inputs:
        ports[name] = ("INPUT", "SIGNAL")
    ports["VDD"] = ("INOUT", "POWER")
    ports["VSS"] = ("INOUT", "GROUND")
    return ports


def do_keep(args):
    topology = _topology(args.cell)
    name = topology.name
    data = json.loads((BUILD / "place" / f"{name}.json").read_text())
    kept = {"generated": f"by `make placements` from build/place/{name}.json, the placement that "
                         "`vimux place` routed and the negotiations whose trees z3 chose among; place tries "
                         "it first and replays them",
            "cell": name, "slots": data["slots"], "sites": data["sites"],
            "negotiations": data.get("negotiations", [])}
    out = COMMITTED / f"{name}.place.json"
    out.write_text(json.dumps(kept, indent=1) + "\n")
    print(f"{name}: {out}")


def do_abstract(args):
    rules, template = _setting()
    topology = _topology(args.cell)
    name = topology.name
    out = BUILD / "lef" / f"{name}.lef"
    lef.write(BUILD / "gds" / f"{name}.gds", name, ports_of(topology), out,
              site=template.site, height=template.height)
    print(f"{name}: {out}")


def _area(name):
    path = BUILD / "lef" / f"{name}.lef"
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise lef.LefError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def _corner(name):
    corners = characterise.corners()
    if name not in corners:
        raise characterise.CharacteriseError(f"no corner {name} in {characterise.LIMITS}")
    return corners[name]


def do_characterise(args):
    topology = _topology(args.cell)
    name = topology.name
    corner = _corner(args.corner)
    started = time.perf_counter()
    work = BUILD / "char" / corner.name / name
    tables = characterise.characterise(topology, corner, BUILD / "extracted" / f"{name}.spice", work,
                                       jobs=args.jobs)
    text = characterise.fragment(topology, corner, tables, _area(name), characterise.drive(name))
    out = BUILD / "lib" / corner.name / f"{name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".part")
    partial.write_text(text)
    partial.replace(out)
    print(f"{name} {corner.name}: {out}, {tables.ngspice_runs} ngspice runs, "
          f"{time.perf_counter() - started:.1f} s on {args.jobs} workers")


def do_merge(args):
    corner = _corner(args.corner)
    library = f"vimux_{corner.name}"
    drives = {}
    parts = []
    for name in args.cells:
        path = BUILD / "lib" / corner.name / f"{name}.lib"
        strength = characterise.drive(name)
        drives[strength] = characterise.loads(strength)
        parts.append(path.read_text())
    text = (f"/* generated by `python -m vimux merge {corner.name}` from the fragments in build/lib/{corner.name}/ */\n"
            + liberty.header(library, corner.vdd, corner.temp, characterise.SLEWS, drives)
            + "".join(parts) + "}\n")
    out = BUILD / "lib" / f"{library}.lib"
    liberty.parse(text, str(out))
    out.write_text(text)
    print(f"{library}: {out}, {len(parts)} cells")


def do_model(args):
    topology = _topology(args.cell)
    name = topology.name
    library = liberty.read(args.liberty)
    text = (f"// generated by `python -m vimux model {name}` from the function of its topology and the delays "
            f"of {args.liberty}\n" + verilog.model(topology, library))
    out = BUILD / "verilog" / f"{name}.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{name}: {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vimux")
    steps = parser.add_subparsers(dest="step", required=True)
    steps.add_parser("template").set_defaults(run=do_template)
    for name, run in (("place", do_place), ("route", do_route), ("draw", do_draw), ("abstract", do_abstract),
                      ("keep", do_keep)):
        step = steps.add_parser(name)
        step.add_argument("cell")
        if name == "place":
            step.add_argument("--tries", type=int, default=None, help="placements tried at most")
            step.add_argument("--least-sites", type=int, default=None,
                              help="search from this width in sites, past narrower placements already tried")
            step.add_argument("--unproved", action="store_true",
                              help="take a placement that CP-SAT did not prove narrowest")
        step.set_defaults(run=run)
    step = steps.add_parser("try", help="route one placement, given as the place report writes it")
    step.add_argument("cell")
    step.add_argument("placement")
    step.set_defaults(run=do_try)
    step = steps.add_parser("sketch", help="sketch one placement and print each net's clash state")
    step.add_argument("cell")
    step.add_argument("placement")
    step.set_defaults(run=do_sketch)
    step = steps.add_parser("characterise")
    step.add_argument("cell")
    step.add_argument("--corner", required=True)
    step.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    step.set_defaults(run=do_characterise)
    step = steps.add_parser("model")
    step.add_argument("cell")
    step.add_argument("--liberty", default="lib/vimux_typ_1p20V_25C.lib")
    step.set_defaults(run=do_model)
    step = steps.add_parser("merge")
    step.add_argument("corner")
    step.add_argument("cells", nargs="+")
    step.set_defaults(run=do_merge)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (place.PlaceError, route.RouteError, draw.DrawError, lef.LefError, kit.KitError,
            RuleError, TopologyError, FileNotFoundError, json.JSONDecodeError, characterise.CharacteriseError,
            liberty.LibertyError, verilog.VerilogError) as error:
        print(f"vimux {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
