import json
import types
from pathlib import Path

import pytest
import z3

from vimux import __main__ as cli
from vimux import cells, corridor, generate, lattice, place, route, sketch

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def einv_grid(kit):
    template, rules = kit
    topology = cells.cell("vimux_einv_1")
    kept = cli._placement(json.loads((ROOT / "cells" / "vimux_einv_1.place.json").read_text()))
    frame = generate.frame_for(topology, template, rules)
    return lattice.build_grid(topology, kept, frame, place.pair_columns(topology))


def pieces_of(grid, shapes):
    return lattice.pieces_of(shapes, grid.neighbours)


def own_shapes(grid, net):
    sketcher = sketch.Sketcher(grid)
    return sketcher.own[net] | {i for t in grid.terminals if t.net == net for i in t.contacts}


# a small lattice of numbered shapes for the searches


def chain_grid(edges, size, nets=("A",)):
    """a lattice whose shapes touch along the given edges; every shape may carry every net"""
    neighbours = {i: set() for i in range(size)}
    for a, b in edges:
        neighbours[a].add(b)
        neighbours[b].add(a)
    elements = [lattice.Element(f"s{i}", "node", {"M1": [(i, 0, i + 1, 1)]}, candidates=tuple(nets))
                for i in range(size)]
    # width rules of 1 nm, which every joint of these unit shapes meets
    frame = types.SimpleNamespace(rules={"M1_a": 0.001, "Gat_a": 0.001})
    return types.SimpleNamespace(elements=elements, neighbours=neighbours, near=[set() for _ in range(size)],
                                 nets=list(nets), ports=(), terminals=[], close=[], offsets=(0,), frame=frame)


def test_search_takes_the_cheaper_of_two_ways():
    # 0 to 3 over 1 or over 2
    grid = chain_grid([(0, 1), (1, 3), (0, 2), (2, 3)], 4)
    sketcher = sketch.Sketcher(grid)
    usable = bytearray([1, 1, 1, 1])
    for dear, cheap in ((1, 2), (2, 1)):
        cost = [1.0] * 4
        cost[dear] = 5.0
        assert sketcher.search({0}, {3}, usable, cost) == [3, cheap]


def test_search_with_no_way_is_none():
    grid = chain_grid([(0, 1)], 3)
    assert sketch.Sketcher(grid).search({0}, {2}, bytearray([1, 1, 1]), [1.0] * 3) is None


def test_join_radius_picks_the_nearer_piece_in_both_orders():
    # pieces at 0, 4 and 10 on a line: the spanning tree takes 0-4 and 4-10, whose widest step is 6
    grid = chain_grid([(i, i + 1) for i in range(10)], 11)
    for pieces in ([{0}, {4}, {10}], [{10}, {4}, {0}]):
        assert corridor.join_radius(grid, "A", pieces, set()) == 3
    # two pieces 2 steps apart meet at a radius of 1, and one step apart at 0
    assert corridor.join_radius(grid, "A", [{0}, {2}], set()) == 1
    assert corridor.join_radius(grid, "A", [{0}, {1}], set()) == 0
    # a pin 5 steps from one piece and 4 from the other sets the radius to the nearer
    for pieces in ([{0}, {1}], [{1}, {0}]):
        assert corridor.join_radius(grid, "A", pieces, {5}) == 4


def test_join_radius_of_pieces_that_never_meet():
    grid = chain_grid([(0, 1)], 3)
    assert corridor.join_radius(grid, "A", [{0}, {2}], set()) is None
    assert corridor.join_radius(grid, "A", [{0}], {2}) is None


def test_ball_and_ladder():
    grid = chain_grid([(i, i + 1) for i in range(10)], 11)
    assert corridor.ball(grid, "A", {5}, 2) == {3, 4, 5, 6, 7}
    assert corridor.ball(grid, "A", {5}, None) == set(range(11))
    assert corridor.ball(grid, "B", {5}, 2) == {5}
    assert corridor.ladder(2) == (4, 8, None)
    assert corridor.ladder(5) == (8, None)
    assert corridor.ladder(9) == (None,)


def test_negotiation_ends_at_its_round_count_and_keeps_both_nets():
    # two nets that must both cross shape 2, the only way between their ends
    grid = chain_grid([(0, 5), (5, 2), (2, 6), (6, 1), (3, 7), (7, 2), (2, 8), (8, 4)], 9, nets=("A", "B"))
    for i, net in ((0, "A"), (1, "A"), (3, "B"), (4, "B")):
        grid.elements[i].net = net
        grid.elements[i].candidates = (net,)
    sketcher = sketch.Sketcher(grid)
    sketcher.root = {"A": 0, "B": 3}
    routes, clear, _, rounds = sketcher.negotiate(["A", "B"], None, 3)
    assert rounds == 3
    assert routes == {"A": {5, 2, 6}, "B": {7, 2, 8}}
    assert clear == set()


# corridors on a drawn cell


def test_enb_needs_more_than_two_steps(einv_grid):
    grid = einv_grid
    pieces = pieces_of(grid, own_shapes(grid, "ENB"))
    assert corridor.join_radius(grid, "ENB", pieces, set()) == 3
    narrow = corridor.ball(grid, "ENB", set().union(*pieces), 2)
    assert len(pieces_of(grid, narrow)) > 1
    assert len(pieces_of(grid, corridor.ball(grid, "ENB", set().union(*pieces), 4))) == 1


def without_sketch_of(net):
    """a sketcher whose route of one net is its own shapes alone, so its corridor starts two steps
    around its terminals, where its pieces do not meet"""
    class Narrow(sketch.Sketcher):
        def run(self, *args, **options):
            result = super().run(*args, **options)
            result.routes[net] = set()
            result.clear.discard(net)
            result.pinned.discard(net)
            return result

    return Narrow


def test_corridor_widens_to_join_a_net(einv_grid, monkeypatch):
    monkeypatch.setattr(route, "Sketcher", without_sketch_of("ENB"))
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    assert router.ladders["ENB"] == (2, 4, 8, None)
    assert "ENB" not in router.hints and set(router.hints) == set(einv_grid.nets) - {"ENB"}
    narrow = router.model.active["ENB"]
    assert narrow == "corridor:ENB:2"
    halo = set(router.model.halo["ENB"])
    cuts = []
    track = router.text.track
    monkeypatch.setattr(router.text, "track", lambda group, term: (cuts.append((group, term)), track(group, term)))
    routing = router.run(route.CUT_ROUNDS)

    assert routing.stats["corridors"]["ENB"] in (4, 8, "whole")
    assert routing.stats["widenings"] >= 1
    # the narrow group is retired: held false, and no longer among the assumptions
    assert narrow in router.model.retired
    assert router.model.active["ENB"] != narrow
    # no constraint of the narrow group is left in force: its group is held false
    assert router.model.solver.check(z3.Bool(f"track:{narrow}", router.model.context)) == z3.unsat
    # the connection cuts made on the way name shapes past the two-step corridor, so they hold
    # on the whole lattice as they stand
    ring_shapes = {int(name.split("_")[1]) for group, term in cuts if group == "connect:ENB"
                   for name in term.replace("(", " ").replace(")", " ").replace("|", " ").split()
                   if name.startswith("on_")}
    assert ring_shapes & halo
    used = {i for i, net in routing.nets.items() if net == "ENB"}
    assert len(pieces_of(einv_grid, used)) == 1


def test_depth_labels_forbid_a_piece_apart(einv_grid):
    """two touching shapes of a net, apart from everything else it may draw: the rule that each
    drawn shape meets another of its net allows them, the depth labels do not"""
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    model = router.model
    net = "A"
    model.label(net)
    model.text.flush()
    steps = corridor.distances(einv_grid, net, {router.root[net]})
    free = {i for i in model.inside[net] if model.on.get((i, net), "true") != "true" and steps.get(i, 0) > 3}
    groups = [g for name, g in sorted(model.text.groups.items()) if name not in model.retired]
    labels = model.text.groups[model.depth[net][0]]
    others = [g for g in groups if g is not labels]
    solver = model.solver
    tried = 0
    for i in sorted(free):
        for j in sorted(einv_grid.neighbours[i] & free):
            around = {k for m in (i, j) for k in einv_grid.neighbours[m]} - {i, j}
            if any(model.on.get((k, net)) == "true" for k in around):
                continue
            solver.push()
            solver.add(z3.Bool(model.on[i, net].strip("|"), model.context), z3.Bool(model.on[j, net].strip("|"), model.context))
            solver.add(*[z3.Not(z3.Bool(model.on[k, net].strip("|"), model.context)) for k in sorted(around)
                         if (k, net) in model.on])
            allowed = solver.check(*others) == z3.sat
            if allowed:
                assert solver.check(*groups) == z3.unsat, (einv_grid.elements[i].name, einv_grid.elements[j].name)
            solver.pop()
            tried += allowed
            if tried == 3:
                return
    pytest.fail(f"only {tried} islands of {net} are allowed without the depth labels")


def test_assertion_limit_just_past(einv_grid, monkeypatch):
    monkeypatch.setattr(route, "Sketcher", without_sketch_of("ENB"))
    routed = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT).run(route.CUT_ROUNDS)
    final = routed.stats["assertions"]
    # the limit at the final count routes, and one under it leaves the placement undecided
    assert route._Router(einv_grid, route.RESOURCE_LIMIT, final).run(route.CUT_ROUNDS).stats["assertions"] == final
    with pytest.raises(route.RouteError) as caught:
        route._Router(einv_grid, route.RESOURCE_LIMIT, final - 1).run(route.CUT_ROUNDS)
    assert caught.value.status == "unknown"
    assert any(name.startswith("corridor:ENB:") for name in caught.value.core), caught.value.core
    assert f"limit of {final - 1} assertions" in str(caught.value)


def test_unsat_with_a_narrow_corridor_widens(einv_grid, monkeypatch):
    """an unsat core that names a narrow corridor is never taken as a proof"""
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    group = router.model.active["A"]
    monkeypatch.setattr(router.model.solver, "unsat_core", lambda: [z3.Bool(f"track:{group}"), z3.Bool("track:short")])
    router.hints.clear()
    router.refuted()
    assert router.model.active["A"] == "corridor:A:4"
    # with every corridor whole, the same core is a proof
    router.model.active["A"] = "corridor:A:whole"
    monkeypatch.setattr(router.model.solver, "unsat_core", lambda: [z3.Bool("track:corridor:A:whole"), z3.Bool("track:short")])
    with pytest.raises(route.RouteError) as caught:
        router.refuted()
    assert caught.value.status == "unsat"


def test_unsat_with_narrow_depth_labels_widens(einv_grid, monkeypatch):
    """depth labels range over their corridor alone, so a core that names them at a narrow width
    widens the corridor and is never a proof"""
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    router.hints.clear()
    router.model.label("A")
    labels = router.model.depth["A"][0]
    monkeypatch.setattr(router.model.solver, "unsat_core", lambda: [z3.Bool(f"track:{labels}"), z3.Bool("track:short")])
    router.refuted()
    assert router.model.active["A"] == "corridor:A:4"
    assert router.model.depth["A"][0].startswith("depth:A:4:")


def whole_labels(router, net, bound):
    """the net's labels at the given bound, named as those of a whole corridor: the decisions read
    the width from the group's name, and the labels range over the net's two-step corridor, which
    keeps these cases small"""
    router.model.steps[net] = None
    router.model.label(net, bound)
    return router.model.depth[net]


def test_depth_bound_just_under_the_shape_count_deepens(einv_grid, monkeypatch):
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    router.hints.clear()
    size = whole_labels(router, "A", 1)[2]
    name, bound, _ = whole_labels(router, "A", size - 1)
    assert bound == size - 1
    monkeypatch.setattr(router.model.solver, "unsat_core", lambda: [z3.Bool(f"track:{name}"), z3.Bool("track:short")])
    router.refuted()
    assert router.stats["deepenings"] == 1
    # twice the bound, held to the shape count
    assert router.model.depth["A"][1] == size
    assert name in router.model.retired


def test_depth_bound_past_its_deepenings_is_undecided(einv_grid, monkeypatch):
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    router.hints.clear()
    size = whole_labels(router, "A", 1)[2]
    whole_labels(router, "A", 4)
    core = lambda: [z3.Bool(f"track:{router.model.depth['A'][0]}"), z3.Bool("track:short")]
    monkeypatch.setattr(router.model.solver, "unsat_core", core)
    for count in range(route.DEEPENINGS):
        router.refuted()
        assert router.stats["deepenings"] == count + 1
    assert router.model.depth["A"][1] == min(size, 4 * 2 ** route.DEEPENINGS) < size
    with pytest.raises(route.RouteError) as caught:
        router.refuted()
    assert caught.value.status == "unknown"
    assert router.model.depth["A"][0] in caught.value.core
    assert "depth labels of A reached their bound" in str(caught.value)


def test_depth_bound_at_the_shape_count_is_a_proof(einv_grid, monkeypatch):
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    router.hints.clear()
    size = whole_labels(router, "A", 1)[2]
    name, bound, _ = whole_labels(router, "A", size)
    assert bound == size
    monkeypatch.setattr(router.model.solver, "unsat_core", lambda: [z3.Bool(f"track:{name}"), z3.Bool("track:short")])
    with pytest.raises(route.RouteError) as caught:
        router.refuted()
    assert caught.value.status == "unsat"
    assert router.stats["deepenings"] == 0


def test_depth_bound_is_never_past_the_shape_count(einv_grid):
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    size = whole_labels(router, "A", 1)[2]
    assert whole_labels(router, "A", size + 1)[1] == size


def test_labels_after_their_rounds_in_pieces(einv_grid):
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    for _ in range(route.LABEL_ROUNDS - 1):
        router.in_pieces({"A", "Z"})
    router.in_pieces({"Z"})
    # one round short for A, the count reached for Z
    assert "A" not in router.model.depth
    assert router.model.depth["Z"][0].startswith("depth:Z:2:")
    assert router.stats["labelled"] == ["Z"]
    router.in_pieces({"A", "Z"})
    assert router.stats["labelled"] == ["Z", "A"]


def test_labels_follow_a_widened_corridor(einv_grid):
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    router.model.label("A")
    narrow = router.model.depth["A"][0]
    router.widen(["A"])
    assert router.model.depth["A"][0].startswith("depth:A:4:")
    assert narrow in router.model.retired
    # a net without labels gets none from widening
    router.widen(["Z"])
    assert "Z" not in router.model.depth


def test_unjoined_net_leaves_the_others_as_hints(einv_grid, monkeypatch):
    class Blocked(sketch.Sketcher):
        def run(self, *args, **options):
            # the first sketch does not join ENB
            result = super().run(*args, **options)
            del result.routes["ENB"]
            result.clear.discard("ENB")
            return result

    monkeypatch.setattr(route, "Sketcher", Blocked)
    router = route._Router(einv_grid, route.RESOURCE_LIMIT, route.ASSERTION_LIMIT)
    assert router.stats["sketch_joined"] == len(einv_grid.nets) - 1
    assert set(router.hints) == set(einv_grid.nets) - {"ENB"}
    # its corridor starts at its join radius on the empty lattice and two more steps
    assert router.ladders["ENB"] == (5, 8, None)
    routing = router.run(route.CUT_ROUNDS)
    assert routing.stats["shapes"] > 0


# placements from the command line


def test_route_of_missing_or_garbled_placement_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["route", "vimux_einv_1"]) == 1
    assert "vimux route:" in capsys.readouterr().err
    placed = tmp_path / "build" / "place"
    placed.mkdir(parents=True)
    (placed / "vimux_einv_1.json").write_text('{"slots": [[1, true]], "sites": 6, "tries": []}')
    assert cli.main(["route", "vimux_einv_1"]) == 1
    assert "neither a break width" in capsys.readouterr().err
    (placed / "vimux_einv_1.json").write_text('{"slots": [[1, true, true]')
    assert cli.main(["route", "vimux_einv_1"]) == 1
    assert "vimux route:" in capsys.readouterr().err


def test_route_of_garbled_topology_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('name = "case_garbled"\ninputs = ["A"\n')
    assert cli.main(["route", str(garbled)]) == 1
    assert "vimux route:" in capsys.readouterr().err
    assert cli.main(["route", str(tmp_path / "absent.toml")]) == 1
    assert "no such topology file" in capsys.readouterr().err


# contacts beside walls


def test_contact_position_beside_a_wall(kit):
    """a one-pitch break offers a position 0.34 um from each contact column, where a contact's
    Metal1 keeps exactly M1.b from a wall on that column"""
    template, rules = kit
    topology = cells.cell("vimux_mux2i_1")
    frame = generate.frame_for(topology, template, rules)
    columns = place.pair_columns(topology)
    index = {c.label: k for k, c in enumerate(columns)}
    slots = (place.Slot(index["MP_Y+MN_Y"], True, True), place.Break(4),
             place.Slot(index["MP_T1+MN_T1"], False, False), place.Slot(index["MP_T0+MN_T0"], True, True),
             place.Break(2), place.Slot(index["MP_S+MN_S"], False, False))
    placement = place.Placement(slots, frame.sites(sum(s.size if isinstance(s, place.Break) else 2 for s in slots)))
    assert placement.sites == 9 and place.fits(placement, columns)
    grid = lattice.build_grid(topology, placement, frame, columns)
    wall = 10 * frame.half_pitch
    reach = round((rules["M1_a"] + rules["M1_b"]) * 1000)
    assert reach == 340
    names = {e.name for e in grid.elements}
    for y in frame.poly_contacts:
        assert f"pc_{wall + reach}_{y}_v" in names
    contact = next(e for e in grid.elements if e.name == f"pc_{wall + reach}_{frame.poly_contacts[0]}_v")
    assert contact.shapes["M1"][0][0] - (wall + round(rules["M1_a"] * 500)) == round(rules["M1_b"] * 1000)


# a pin is one piece of metal1

def pin_grid(metal_way):
    """pieces 0 and 2 of signal net A, with metal1, joined by 1, which has poly alone; 3 and 4 are a
    metal1 way around it where metal_way is set"""
    boxes = {0: ("M1", (0, 0, 1, 1)), 1: ("poly", (1, 0, 2, 1)), 2: ("M1", (2, 0, 3, 1)),
             3: ("M1", (0, 1, 2, 2)), 4: ("M1", (2, 1, 3, 2))}
    edges = [(0, 1), (1, 2)] + ([(0, 3), (3, 4), (4, 2)] if metal_way else [])
    grid = chain_grid(edges, 5)
    for i, (layer, box) in boxes.items():
        grid.elements[i].shapes = {layer: [box]}
    for i in (0, 2):
        grid.elements[i].net = "A"
    grid.ports = ("A",)
    return grid


def test_pin_in_two_metal_pieces_is_joined_over_metal():
    sketcher = sketch.Sketcher(pin_grid(True))
    routes, clear = {"A": {1}}, {"A"}
    sketcher.join_pins(routes, clear, 0)
    assert routes["A"] == {1, 3, 4} and clear == {"A"}
    assert len(sketcher.metal_pieces(routes["A"] | {0, 2})) == 1


def test_pin_with_no_metal_way_is_not_clear():
    sketcher = sketch.Sketcher(pin_grid(False))
    routes, clear = {"A": {1}}, {"A"}
    sketcher.join_pins(routes, clear, 0)
    assert routes["A"] == {1} and clear == set()
