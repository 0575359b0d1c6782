import dataclasses
from pathlib import Path

import pytest

from vimux import __main__ as cli
from vimux import generate, lattice, place, route
from vimux.frame import nm
from vimux.topology import SUPPLIES, load

CASES = Path(__file__).resolve().parent / "cases"
INVERTER = CASES / "inverter.toml"
ROW = " ".join(f"MP_{gate}+MN_{gate}" for gate in
               [f"G{i}" for i in range(1, 7)] + ["W"] + [f"H{i}" for i in range(6, 0, -1)])


def grid_of(stem, kit):
    template, rules = kit
    topology = load(CASES / f"{stem}.toml")
    frame = generate.frame_for(topology, template, rules)
    columns = place.pair_columns(topology)
    return route.build_grid(topology, cli._described(ROW, columns, frame), frame, columns)


def crossing(grid):
    """the wall's x, and the signal nets with diffusion terminals on both sides of it"""
    wall = next(e.shapes["poly"][0] for e in grid.elements if e.kind == "gate" and e.net == "W")
    x = (wall[0] + wall[2]) // 2
    sides = {}
    for terminal in grid.terminals:
        if terminal.net not in SUPPLIES:
            sides.setdefault(terminal.net, set()).add(terminal.x < x)
    return x, sorted(net for net, found in sides.items() if found == {True, False})


def test_track_capacity_of_the_template(kit):
    template, rules = kit
    frame = generate.frame_for(load(INVERTER), template, rules)
    taken = frame.track_capacity()
    pitch = nm(rules["M1_a"]) + nm(rules["M1_b"])
    assert taken == (520, 970, 1360, 2040, 2470, 2810, 3150)
    assert all(b - a >= pitch for a, b in zip(taken, taken[1:]))
    # rows one pitch apart both count, and one grid step closer only one
    assert dataclasses.replace(frame, rows=(520, 520 + pitch)).track_capacity() == (520, 520 + pitch)
    assert dataclasses.replace(frame, rows=(520, 520 + pitch - 5)).track_capacity() == (520,)
    # the row above a close pair is kept in either order of the pair's gaps
    assert len(dataclasses.replace(frame, rows=(0, 200, 340)).track_capacity()) == 2
    assert len(dataclasses.replace(frame, rows=(0, 140, 340)).track_capacity()) == 2
    with pytest.raises(ValueError):
        dataclasses.replace(frame, rows=()).track_capacity()


def _runs(spans, frame):
    """a routing of bare horizontal metal1 runs, each (left, right, y, net) in nm"""
    half = nm(frame.rules["M1_a"]) // 2
    elements = [lattice.Element(f"m1h_{left}_{y}", "edge", {"M1": [(left - half, y - half, right + half, y + half)]})
                for left, right, y, net in spans]
    grid = lattice.Grid.__new__(lattice.Grid)
    grid.elements, grid.frame = elements, frame
    return route.Routing(grid, 0, {i: span[3] for i, span in enumerate(spans)}, {})


@pytest.mark.parametrize("order", [1, -1])
def test_column_use_picks_the_busiest_span(kit, order):
    template, rules = kit
    frame = generate.frame_for(load(INVERTER), template, rules)
    two = [(0, 255, 520, "A"), (0, 255, 970, "B")]
    three = [(510, 765, 520, "C"), (510, 765, 970, "D"), (510, 765, 1360, "E")]
    spans = (two + three)[::order]
    assert route.column_use(_runs(spans, frame)) == (510, 765, ["C", "D", "E"])
    # two runs of one net across a span count once
    assert route.column_use(_runs([(0, 255, 520, "A"), (0, 255, 970, "A"), (510, 765, 520, "B")][::order],
                                  frame)) == (0, 255, ["A"])
    assert route.column_use(_runs([], frame)) is None
    garbled = _runs([(0, 255, 520, "A")], frame)
    garbled.grid.elements[0].shapes = {"poly": garbled.grid.elements[0].shapes["M1"]}
    with pytest.raises(KeyError):
        route.column_use(garbled)


def test_the_template_capacity_crosses_the_wall(kit):
    grid = grid_of("track_capacity_full", kit)
    x, nets = crossing(grid)
    assert len(nets) == len(grid.frame.track_capacity()) == 7
    routing = route.route(grid)
    left, right, across = route.column_use(routing)
    assert x in (left, right)
    assert across == nets


def test_one_track_past_the_capacity_fails_with_a_named_core(kit):
    grid = grid_of("track_capacity_over", kit)
    x, nets = crossing(grid)
    assert len(nets) == len(grid.frame.track_capacity()) + 1
    with pytest.raises(route.RouteError) as failure:
        route.route(grid)
    named = [group.partition(":")[2] for group in failure.value.core]
    assert len(named) >= 2 and set(named) <= set(nets), failure.value.core
