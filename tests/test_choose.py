import json
from pathlib import Path

import pytest

from vimux import __main__ as cli
from vimux import cells, choose, generate, place, route
from vimux.choose import Candidate
from vimux.sketch import Sketcher
from vimux.topology import load

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
EVERY = frozenset(range(3))


def candidate(net, *shapes, offsets=EVERY):
    return Candidate(net, frozenset(shapes), frozenset(offsets))


# the choice

def test_only_clashing_candidates_are_unsat_with_both_nets():
    pool = [candidate("A", 1), candidate("B", 2), candidate("C", 3)]
    found = choose.choose(["A", "B", "C"], pool, [(0, 1)], 3)
    assert found.status == "unsat"
    assert found.core == ("choice:A", "choice:B")


def test_one_more_clear_candidate_is_chosen():
    pool = [candidate("A", 1), candidate("B", 2), candidate("C", 3), candidate("B", 4)]
    found = choose.choose(["A", "B", "C"], pool, [(0, 1)], 3)
    assert found.status == "sat"
    assert found.picks["A"] is pool[0] and found.picks["B"] is pool[3] and found.picks["C"] is pool[2]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cheaper_candidate_in_either_order(order):
    options = [candidate("A", 1, 2, 3), candidate("A", 4, 5, 6, 7, 8)]
    pool = [options[k] for k in order] + [candidate("B", 9)]
    found = choose.choose(["A", "B"], pool, [], 3)
    assert found.status == "sat"
    assert found.picks["A"] is options[0]


def test_candidates_share_one_offset():
    pool = [candidate("A", 1, offsets={0}), candidate("B", 2, offsets={1}), candidate("B", 3, offsets={0, 2})]
    found = choose.choose(["A", "B"], pool, [], 3)
    assert found.status == "sat" and found.offset == 0 and found.picks["B"] is pool[2]
    alone = choose.choose(["A", "B"], pool[:2], [], 3)
    assert alone.status == "unsat" and set(alone.core) <= {"choice:A", "choice:B", "offset"}


def test_net_without_candidates_is_the_core():
    found = choose.choose(["A", "B"], [candidate("A", 1)], [], 3)
    assert found.status == "unsat" and found.core == ("choice:B",)


# candidates keep the rules inside their own net

@pytest.fixture(scope="module")
def pair_grid(kit):
    template, rules = kit
    topology = load(CASES / "inverter.toml")
    frame = generate.frame_for(topology, template, rules)
    placement = place.Placer(topology, frame).solve()
    return route.build_grid(topology, placement, frame, place.pair_columns(topology))


def test_candidate_with_a_neck_is_mended_or_dropped(pair_grid):
    grid = pair_grid
    sketcher = Sketcher(grid)
    pool = choose.Pool(grid, sketcher)
    # the first two free metal1 shapes that touch at a corner under M1.a
    elements = grid.elements
    tree = net = None
    for i, j in grid.touch:
        a, b = elements[i], elements[j]
        if a.net or b.net or "M1" not in a.shapes or "M1" not in b.shapes or a.offsets or b.offsets:
            continue
        shared = [n for n in a.candidates if n in b.candidates]
        if shared and route._thin_joins(elements, {i: shared[0], j: shared[0]}, pool.widths):
            tree, net = {i, j}, shared[0]
            break
    assert tree, "the grid has no such corner"
    pool.offer([{net: tree}], 0)
    kept = [c for c in pool.candidates if c.net == net]
    for found in kept:
        assert found.shapes != frozenset(tree)
        assert not [b for b in pool.breaks(net, set(found.shapes)) if b[0] == "neck"]
    offered, mended, dropped = pool.counts[net]
    assert offered == 1 and mended == 1 and dropped == 1 - len(kept)


# the stated counts, on the narrowed first stage of vimux_mux4_2

FIRST_STAGE = "MP_S0~+MN_S0~ |2| MP_A0+MN_A0 MP_A1~+MN_A1~ |2| MP_A3+MN_A3 MP_A2~+MN_A2~ |2|"
# the trees of the first negotiation's rounds, without pins and then with them, that first make the choice sat
STAGE_SAT_ROUND = 3


@pytest.fixture(scope="module")
def stage_grid(kit):
    topology = load(CASES / "tg_select_runs_narrow.toml")
    template, rules = kit
    frame = generate.frame_for(topology, template, rules)
    columns = place.pair_columns(topology)
    return route.build_grid(topology, cli._described(FIRST_STAGE, columns, frame), frame, columns)


@pytest.fixture(scope="module")
def stage_rounds(stage_grid):
    """the trees of each round of the first negotiation, and the first round whose pool makes the choice sat"""
    grid = stage_grid
    sketcher = Sketcher(grid)
    pool = choose.Pool(grid, sketcher)
    sketcher.mender = pool.route_mended
    trees = []
    sketch = sketcher.run(choose.ROUNDS, choose.PIN_ROUNDS, trees=trees)
    return sketcher, trees, sketch.offset


def choice_after(grid, sketcher, trees, offset, count):
    pool = choose.Pool(grid, sketcher)
    pool.offer(trees[:count], offset)
    return choose.choose(list(grid.nets), pool.candidates, choose.conflicts(sketcher, pool.candidates),
                         len(grid.offsets))


def test_last_round_makes_the_choice_and_one_fewer_does_not(stage_grid, stage_rounds):
    sketcher, trees, offset = stage_rounds
    answers = [choice_after(stage_grid, sketcher, trees, offset, count).status for count in range(1, len(trees) + 1)]
    assert "sat" in answers, answers
    first = answers.index("sat") + 1
    assert first == STAGE_SAT_ROUND, answers
    fewer = choice_after(stage_grid, sketcher, trees, offset, first - 1)
    assert fewer.status == "unsat" and fewer.core
    assert all(name.startswith("choice:") for name in fewer.core)


# an undecided choice cuts nothing but its placement (R29)

def test_undecided_choice_cuts_its_placement_and_mirror_only(kit, monkeypatch):
    # vimux_mux2i_1's committed placement with a pool of one round without pins and one with them,
    # which leaves the choice unsat
    template, rules = kit
    monkeypatch.setattr(choose, "NEGOTIATIONS", 1)
    monkeypatch.setattr(choose, "ROUNDS", 1)
    monkeypatch.setattr(choose, "PIN_ROUNDS", 1)
    topology = cells.mux2i_1()
    kept = cli._placement(json.loads((ROOT / "cells" / "vimux_mux2i_1.place.json").read_text()))
    cuts = []
    real_cut = place.Placer.cut

    def cut(self, placement):
        cuts.append(placement)
        real_cut(self, placement)

    monkeypatch.setattr(place.Placer, "cut", cut)
    monkeypatch.setattr(place.Placer, "solve", lambda self: pytest.fail("a second placement was sought"))
    with pytest.raises(route.RouteError) as caught:
        generate.generate(topology, template, rules, max_tries=1, first=kept)
    assert caught.value.status == "unknown"
    assert "unknown, choice:" in str(caught.value)
    columns = place.pair_columns(topology)
    assert [c.slots for c in cuts] == [kept.slots, kept.mirrored(columns).slots]


# garbled or missing inputs end the step with a message

@pytest.mark.parametrize("negotiations, message", [
    ("many", "negotiations is not a list"),
    ([{"weight": 1.0}], "is not a weight and a list of dearer nets"),
    ([{"weight": -1.0, "dearer": []}], "is not a weight and a list of dearer nets"),
    ([{"weight": 1.0, "dearer": "A"}], "is not a weight and a list of dearer nets"),
])
def test_garbled_negotiation_setting_fails(tmp_path, monkeypatch, capsys, negotiations, message):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "place").mkdir(parents=True)
    kept = json.loads((ROOT / "cells" / "vimux_einv_1.place.json").read_text())
    kept["negotiations"] = negotiations
    (tmp_path / "build" / "place" / "vimux_einv_1.json").write_text(json.dumps(kept))
    assert cli.main(["place", "vimux_einv_1"]) == 1
    assert message in capsys.readouterr().err


def test_garbled_placement_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "place").mkdir(parents=True)
    (tmp_path / "build" / "place" / "vimux_einv_1.json").write_text('{"slots": [[0, true')
    assert cli.main(["place", "vimux_einv_1"]) == 1
    assert "is not a placement" in capsys.readouterr().err


def test_missing_topology_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["place", str(tmp_path / "none.toml")]) == 1
    assert "no such topology file" in capsys.readouterr().err


def test_route_step_without_a_placement_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["route", "vimux_einv_1"]) == 1
    assert "vimux route" in capsys.readouterr().err


# the sketch's steps and the conflicts between trees

def shape(name, box, layer="M1"):
    from vimux.lattice import Element
    return Element(name, "edge", {layer: [box]})


@pytest.mark.parametrize("overlap, wide", [(159, False), (160, True)])
def test_joint_just_under_the_width_rule_is_no_step(overlap, wide):
    from vimux.sketch import _wide_joint
    widths = {"M1": 160, "poly": 130}
    a = shape("a", (0, 0, 160, 1000))
    b = shape("b", (160 - overlap, 990, 2000, 1150))
    assert _wide_joint(a, b, widths) is wide
    assert _wide_joint(b, a, widths) is wide


def test_shapes_that_touch_on_no_width_layer_are_a_step():
    from vimux.sketch import _wide_joint
    contact = shape("c", (0, 0, 160, 160), "cont")
    other = shape("d", (0, 0, 160, 160), "cont")
    assert _wide_joint(contact, other, {"M1": 160, "poly": 130})


def test_conflicts_are_touching_or_near_shapes_of_other_nets(pair_grid):
    grid = pair_grid
    sketcher = Sketcher(grid)
    free = [i for i, e in enumerate(grid.elements) if not e.net and e.kind == "node" and not e.offsets]
    first = free[0]
    beside = sorted(sketcher.neighbours[first])[0]
    near = sorted(grid.near[first])[0] if grid.near[first] else None
    far = next(i for i in free if i not in sketcher.zones[first])
    pool = [candidate("A", first), candidate("B", beside), candidate("B", far), candidate("A", beside)]
    found = choose.conflicts(sketcher, pool)
    assert (0, 1) in found and (0, 2) not in found
    # trees of one net never conflict, and one shape in two nets always does
    assert (0, 3) not in found and (1, 3) in found
    if near is not None:
        assert (0, 1) in choose.conflicts(sketcher, [candidate("A", first), candidate("B", near)])


def test_sketch_command_prints_each_net(capsys):
    assert cli.main(["sketch", str(CASES / "inverter.toml"), "MP+MN"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert {line.split(":")[0].strip() for line in lines[1:-1]} == {"A", "Y", "VDD", "VSS"}
    assert all(line.split(": ")[1] in ("clear", "in clashes", "not joined") for line in lines[1:-1])
    assert lines[-1].endswith("0 not joined")
