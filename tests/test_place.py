import itertools
import math
from pathlib import Path

import pytest

from vimux import cells, place
from vimux.generate import frame_for
from vimux.place import (Break, Placement, Placer, PlaceError, Slot, brute_force, clash, select_runs,
                         pair_columns, pairings, slots_for)
from vimux.topology import Topology, TopologyError, load

CASES = Path(__file__).resolve().parent / "cases"

# the router's capacity cases, run by make capacity
CAPACITY = tuple(CASES / f"{stem}.toml" for stem in ("tg_mux4_tree", "tg_select_runs", "tg_mux4_tree_narrow",
                                                     "tg_select_runs_narrow"))
# the track-capacity cases of 26 devices, which tests/test_tracks.py places in one row
TRACKS = tuple(CASES / f"track_capacity_{stem}.toml" for stem in ("full", "over"))

# the buffered mux cells (18 and 22 devices) are too large to enumerate, and CP-SAT proves no
# placement of them within its deterministic limit, as with the capacity case
SMALL_CELLS = sorted(name for name in cells.CELLS if len(cells.cell(name).devices) <= 8)


def case_params():
    # the capacity cases of the router are too large to enumerate
    paths = sorted(p for p in CASES.glob("*.toml") if p not in CAPACITY + TRACKS)
    assert paths, f"no topologies in {CASES}"
    return [pytest.param(path, id=path.stem) for path in paths]


def frame_of(topology, kit):
    template, rules = kit
    return frame_for(topology, template, rules)


def case(stem):
    return load(CASES / f"{stem}.toml")


def arrangements(topology, columns):
    for choice in pairings(topology, columns):
        choices = {c: list(itertools.product(*[(False, True) if d else (False,) for d in (columns[c].p, columns[c].n)]))
                   for c in choice}
        for order in itertools.permutations(choice):
            for flips in itertools.product(*[choices[c] for c in order]):
                yield order, flips


def halves(slots):
    return sum(s.size if isinstance(s, Break) else 2 for s in slots)


def narrowest(topology, columns, frame):
    placements = {}
    runs = select_runs(topology, columns)
    for order, flips in arrangements(topology, columns):
        slots = slots_for(columns, order, flips, runs)
        if slots is None:
            continue
        placements[slots] = frame.sites(halves(slots))
    least = min(placements.values())
    return {Placement(slots, sites) for slots, sites in placements.items() if sites == least}


def shape(placement):
    """a placement with its breaks told apart only by where they are, since the placer spends
    spare width of a site on wider breaks"""
    return tuple("|" if isinstance(s, Break) else s for s in placement.slots), placement.sites


def check_placement(placement, columns, frame):
    slots = placement.slots
    assert slots and isinstance(slots[0], Slot) and isinstance(slots[-1], Slot), f"break at an end: {slots}"
    assert place.fits(placement, columns), f"placement does not fit: {placement.describe(columns)}"
    for slot in slots:
        if isinstance(slot, Slot):
            assert not (slot.p_flip and columns[slot.column].p is None)
            assert not (slot.n_flip and columns[slot.column].n is None)
    assert placement.sites == frame.sites(placement.half_pitches)


def forced_breaks_only(placement, columns, topology):
    slots = placement.slots
    runs = select_runs(topology, columns)
    for index, slot in enumerate(slots):
        if not isinstance(slot, Break):
            continue
        left, right = slots[index - 1], slots[index + 1]
        # a stage beside a column whose gate it drives stands apart, in a break that the spare
        # width may widen
        drives = place.drives(columns[left.column], columns[right.column])
        if slot.size == 2:
            assert clash(columns[left.column], columns[right.column], left, right) or drives, \
                f"break between columns that could share: {placement.describe(columns)}"
        if slot.size > 2:
            assert runs or drives, f"wide break without a select run: {placement.describe(columns)}"


def reversed_topology(topology):
    return Topology(topology.name, topology.inputs, topology.outputs, tuple(reversed(topology.devices)),
                    topology.functions, topology.three_state)


# solver against enumeration


@pytest.mark.parametrize("path", case_params())
def test_case_matches_brute_force(path, kit):
    topology = load(path)
    assert len(topology.devices) <= 6, f"{path.name}: brute force is run on six devices or fewer"
    frame = frame_of(topology, kit)
    least = brute_force(topology, frame)
    if least is None:
        # no order keeps every select run off the ends of the row
        with pytest.raises(PlaceError, match="no placement"):
            Placer(topology, frame).solve()
        return
    placement = Placer(topology, frame).solve()
    assert placement.sites == least


@pytest.mark.parametrize("name", SMALL_CELLS)
def test_cell_matches_brute_force(name, kit):
    topology = cells.cell(name)
    frame = frame_of(topology, kit)
    assert Placer(topology, frame).solve().sites == brute_force(topology, frame)


def test_einv_least_width(kit):
    topology = cells.einv_1()
    frame = frame_of(topology, kit)
    assert brute_force(topology, frame) == 6
    assert Placer(topology, frame).solve().sites == 6


def test_brute_force_flips_lone_nmos(kit):
    topology = case("pulldown_stack")
    frame = frame_of(topology, kit)
    least = min(placement.sites for placement in narrowest(topology, pair_columns(topology), frame))
    assert least == 5
    assert brute_force(topology, frame) == least


@pytest.mark.parametrize("stem", ["nand2", "aoi21", "tristate_stage"])
def test_reversed_devices(stem, kit):
    topology = case(stem)
    backward = reversed_topology(topology)
    frame = frame_of(topology, kit)
    forward_sites = Placer(topology, frame).solve().sites
    backward_sites = Placer(backward, frame).solve().sites
    assert forward_sites == brute_force(topology, frame)
    assert backward_sites == brute_force(backward, frame)
    assert forward_sites == backward_sites


# enumeration count


def test_six_singles_count(kit, monkeypatch):
    topology = case("six_singles")
    columns = pair_columns(topology)
    assert len(columns) == 6 and all(len(c.devices) == 1 for c in columns)
    assert sum(1 for _ in arrangements(topology, columns)) == 46080 == math.factorial(6) * 2 ** 6

    calls = []

    def counted(columns, order, flips, runs=()):
        calls.append((tuple(order), tuple(tuple(f) for f in flips)))
        return slots_for(columns, order, flips, runs)

    # every case is visited once, and no two alike
    monkeypatch.setattr(place, "slots_for", counted)
    brute_force(topology, frame_of(topology, kit))
    assert len(calls) == len(set(calls)) == 46080


# both pairings of a select pair, and the wide break of a driven run


def test_pair_columns_offers_both_pairings():
    topology = case("tg_pair")
    columns = pair_columns(topology)
    labels = [c.label for c in columns]
    assert labels[:4] == ["MP_T0+MN_T0", "MP_T1+MN_T1", "MP_T0+MN_T1", "MP_T1+MN_T0"]
    assert sorted(tuple(columns[c].label for c in choice) for choice in pairings(topology, columns)) == [
        ("MP_T0+MN_T0", "MP_T1+MN_T1", "MP_Y+MN_Y"), ("MP_T0+MN_T1", "MP_T1+MN_T0", "MP_Y+MN_Y")]
    assert select_runs(topology, columns) == [((0, 1, 2, 3), (4,))]


def test_select_run_without_a_driven_gate():
    topology = case("tgate")
    columns = pair_columns(topology)
    assert select_runs(topology, columns) == []
    # the mux's select pair drives the output inverter's gate, column 5
    mux = cells.mux2i_1()
    assert select_runs(mux, pair_columns(mux)) == [((0, 1, 2, 3), (5,))]


def test_run_at_an_end_has_no_placement(kit):
    # tg_pair has the run and its output inverter only, so the run ends the row in every order
    topology = case("tg_pair")
    frame = frame_of(topology, kit)
    assert brute_force(topology, frame) is None
    with pytest.raises(PlaceError, match="no placement"):
        Placer(topology, frame).solve()


def test_mux2i_brute_force_and_side_breaks(kit):
    topology = cells.mux2i_1()
    frame = frame_of(topology, kit)
    columns = pair_columns(topology)
    least = brute_force(topology, frame)
    placement = Placer(topology, frame).solve()
    assert placement.sites == least == 10
    # the run has a two-pitch break towards the output inverter and one of 1.5 pitches or more
    # towards the select inverter
    slots = placement.slots
    run = [i for i, s in enumerate(slots) if isinstance(s, Slot) and s.column in (0, 1, 2, 3)]
    left, right = slots[run[0] - 1], slots[run[-1] + 1]
    assert isinstance(left, Break) and isinstance(right, Break), placement.describe(columns)
    output = next(i for i, s in enumerate(slots) if isinstance(s, Slot) and s.column == 5)
    towards, away = (left, right) if output < run[0] else (right, left)
    assert towards.size == 4 and away.size >= 3, placement.describe(columns)
    check_placement(placement, columns, frame)


def test_side_break_sizes():
    topology = cells.mux2i_1()
    columns = pair_columns(topology)
    runs = select_runs(topology, columns)
    flips = ((False, False), (False, False), (True, True), (True, True))
    # select inverter left of the run and output inverter right of it, then the other way
    left = slots_for(columns, (4, 0, 1, 5), flips, runs)
    right = slots_for(columns, (5, 0, 1, 4), flips, runs)
    assert [s.size for s in left if isinstance(s, Break)] == [3, 4]
    assert [s.size for s in right if isinstance(s, Break)] == [4, 3]
    # a run at either end of the row has no slots
    assert slots_for(columns, (0, 1, 4, 5), flips, runs) is None
    assert slots_for(columns, (4, 5, 0, 1), flips, runs) is None


def test_both_pairings_come(kit):
    topology = cells.mux2i_1()
    frame = frame_of(topology, kit)
    columns = pair_columns(topology)
    expected = narrowest(topology, columns, frame)
    kinds = {frozenset(s.column for s in p.slots if isinstance(s, Slot)) for p in expected}
    assert kinds == {frozenset({0, 1, 4, 5}), frozenset({2, 3, 4, 5})}
    # every placement the solver gives at the least width is one of the enumerated orders
    placer = Placer(topology, frame)
    found = set()
    least = next(iter(expected)).sites
    # a cut takes a placement and its mirror, so half the enumerated placements come at most
    for _ in range(len(expected) // 2 + 1):
        placement = placer.solve()
        assert placement.sites == least
        assert shape(placement) in {shape(p) for p in expected}
        found.add(frozenset(s.column for s in placement.slots if isinstance(s, Slot)))
        if found == kinds:
            break
        placer.cut(placement)
        placer.cut(placement.mirrored(columns))
    assert found == kinds


def test_mirrored_keeps_break_widths():
    topology = case("tg_pair")
    columns = pair_columns(topology)
    placement = Placement((Slot(4, True, False), Break(4), Slot(0, False, False), Slot(1, True, True)), 8)
    mirror = placement.mirrored(columns)
    assert mirror.slots[2] == Break(4)
    assert mirror.slots[0] == Slot(1, False, False) and mirror.slots[-1] == Slot(4, False, True)
    assert mirror.mirrored(columns) == placement


# least width


def test_hand_placements(kit):
    topology = case("nand2")
    frame = frame_of(topology, kit)
    columns = pair_columns(topology)
    assert [c.label for c in columns] == ["MP_A+MN_A", "MP_B+MN_B"]
    shared = Placement((Slot(1, False, False), Slot(0, True, False)), frame.sites(4))
    broken = Placement((Slot(0, False, False), Break(2), Slot(1, False, False)), frame.sites(6))
    assert not clash(columns[1], columns[0], shared.slots[0], shared.slots[1])
    assert clash(columns[0], columns[1], broken.slots[0], broken.slots[2])
    for placement in (shared, broken):
        check_placement(placement, columns, frame)
    assert shared.sites < broken.sites

    for first, second in ((shared, broken), (broken, shared)):
        placer = Placer(topology, frame)
        placer.cut(first)
        placer.cut(second)
        found = placer.solve()
        assert found.sites == shared.sites
        assert found not in (shared, broken)
        check_placement(found, columns, frame)


@pytest.mark.parametrize("stem", ["inverter", "nand2", "nor2", "aoi21", "tristate_stage", "pulldown_stack"])
def test_narrowest_come_first(stem, kit):
    topology = case(stem)
    frame = frame_of(topology, kit)
    columns = pair_columns(topology)
    expected = narrowest(topology, columns, frame)
    least = next(iter(expected)).sites

    placer = Placer(topology, frame)
    found = set()
    for _ in expected:
        placement = placer.solve()
        check_placement(placement, columns, frame)
        found.add(shape(placement))
        placer.cut(placement)
    assert found == {shape(p) for p in expected}
    if stem == "inverter":
        with pytest.raises(PlaceError) as error:
            placer.solve()
        assert sorted(error.value.core) == [f"cut_{i}" for i in range(len(expected))]
    else:
        assert placer.solve().sites == least + 1


def test_einv_narrowest_come_first(kit):
    topology = cells.einv_1()
    frame = frame_of(topology, kit)
    columns = pair_columns(topology)
    expected = narrowest(topology, columns, frame)
    # 32 before the break between a stage and the gate it drives; 12 keep the EN inverter off MP_E
    assert len(expected) == 12
    placer = Placer(topology, frame)
    found = set()
    for _ in expected:
        placement = placer.solve()
        assert placement.sites == 6
        found.add(shape(placement))
        placer.cut(placement)
    assert found == {shape(p) for p in expected}
    assert placer.solve().sites == 7


# placements are legal


@pytest.mark.parametrize("path", [p for p in case_params() if p.id != "tg_pair"])
def test_first_placement_legal(path, kit):
    # tg_pair has no placement, see test_run_at_an_end_has_no_placement
    topology = load(path)
    frame = frame_of(topology, kit)
    columns = pair_columns(topology)
    placement = Placer(topology, frame).solve()
    check_placement(placement, columns, frame)
    forced_breaks_only(placement, columns, topology)


@pytest.mark.parametrize("name", SMALL_CELLS)
def test_cell_placement_legal(name, kit):
    topology = cells.cell(name)
    frame = frame_of(topology, kit)
    columns = pair_columns(topology)
    placement = Placer(topology, frame).solve()
    check_placement(placement, columns, frame)
    forced_breaks_only(placement, columns, topology)


def test_no_trailing_break_after_cuts(kit):
    topology = case("nand2")
    frame = frame_of(topology, kit)
    columns = pair_columns(topology)
    placer = Placer(topology, frame)
    for _ in range(8):
        placement = placer.solve()
        check_placement(placement, columns, frame)
        placer.cut(placement)


def test_no_trailing_break_with_min_sites(kit):
    topology = case("nor2")
    frame = frame_of(topology, kit)
    placer = Placer(topology, frame)
    placer.min_sites = placer.solve().sites + 1
    check_placement(placer.solve(), pair_columns(topology), frame)


def test_min_sites(kit):
    topology = case("aoi21")
    frame = frame_of(topology, kit)
    placer = Placer(topology, frame)
    least = placer.solve().sites
    placer.min_sites = least + 1
    assert placer.solve().sites == least + 1

    # three columns and two pairs of breaks of two pitches take 22 half pitches at most
    placer.min_sites = frame.sites(22)
    assert placer.solve().sites == frame.sites(22)
    placer.min_sites = frame.sites(22) + 1
    with pytest.raises(PlaceError) as error:
        placer.solve()
    assert error.value.core == (f"min_sites>={frame.sites(22) + 1}",)


# infeasible


@pytest.mark.parametrize("stem", ["nand2", "aoi21", "six_singles"])
def test_max_sites(stem, kit):
    topology = case(stem)
    frame = frame_of(topology, kit)
    least = brute_force(topology, frame)
    assert Placer(topology, frame, max_sites=least).solve().sites == least
    with pytest.raises(PlaceError) as error:
        Placer(topology, frame, max_sites=least - 1).solve()
    assert error.value.core == (f"max_sites<={least - 1}",)
    assert f"max_sites<={least - 1}" in str(error.value)


def test_max_sites_einv(kit):
    topology = cells.einv_1()
    frame = frame_of(topology, kit)
    assert Placer(topology, frame, max_sites=6).solve().sites == 6
    with pytest.raises(PlaceError) as error:
        Placer(topology, frame, max_sites=5).solve()
    assert list(error.value.core) == ["max_sites<=5"]


# determinism and cuts


@pytest.mark.parametrize("stem", ["aoi21", "six_singles"])
def test_deterministic(stem, kit):
    topology = case(stem)
    frame = frame_of(topology, kit)
    assert Placer(topology, frame).solve() == Placer(topology, frame).solve()


def test_deterministic_einv(kit):
    topology = cells.einv_1()
    frame = frame_of(topology, kit)
    first, second = Placer(topology, frame), Placer(topology, frame)
    for _ in range(3):
        a, b = first.solve(), second.solve()
        assert a == b
        first.cut(a)
        second.cut(b)


@pytest.mark.parametrize("stem", ["nand2", "nor2", "aoi21", "tristate_stage", "six_singles"])
def test_cut_then_solve(stem, kit):
    topology = case(stem)
    frame = frame_of(topology, kit)
    placer = Placer(topology, frame)
    first = placer.solve()
    placer.cut(first)
    second = placer.solve()
    assert second != first
    assert second.sites >= first.sites


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_devices_fit_their_strip(name):
    for device in cells.cell(name).devices:
        assert device.width <= {"n": cells.NMOS_UNIT, "p": cells.PMOS_UNIT}[device.kind], device.name


@pytest.mark.parametrize("name, sizes", [("vimux_mux2_4", [2, 4]), ("vimux_mux4_2", [2])])
def test_buffer_fingers_are_alike(name, sizes):
    columns = pair_columns(cells.cell(name))
    groups = {group for group in place.alike(columns) if len(group) > 1}
    assert sorted(len(group) for group in groups) == sizes
    assert all(columns[c].label.startswith("MP_X") for group in groups for c in group)


def fingers_swapped(placement, first, second):
    trade = {first: second, second: first}
    return Placement(tuple(s if isinstance(s, Break) else Slot(trade.get(s.column, s.column), s.p_flip, s.n_flip)
                           for s in placement.slots), placement.sites)


def test_cut_takes_swapped_fingers(kit):
    topology = case("buffer_fingers")
    frame = frame_of(topology, kit)
    columns = pair_columns(topology)
    assert [c.label for c in columns] == ["MP_XB+MN_XB", "MP_X_0+MN_X_0", "MP_X_1+MN_X_1"]
    assert place.alike(columns) == [(0,), (1, 2), (1, 2)]

    def blind(placement, sized=False):
        # the placement with its fingers told apart only by where they stand
        return tuple((f"|{s.size}" if sized else "|") if isinstance(s, Break)
                     else (columns[s.column].p.gate, s.p_flip, s.n_flip) for s in placement.slots)

    placer = Placer(topology, frame)
    first = placer.solve()
    twin = fingers_swapped(first, 1, 2)
    assert twin != first and place.fits(twin, columns) and blind(twin) == blind(first)
    placer.cut(first)

    # after the cut each placement of the least width comes once up to its fingers, never the twin
    least = narrowest(topology, columns, frame)
    expected = {blind(p) for p in least}
    assert len(least) == 2 * len(expected)
    offered = [first]
    # the break before the fingers may be one pitch or one and a half at the same width
    for _ in range(2 * len(least) + 1):
        placement = placer.solve()
        if placement.sites > first.sites:
            break
        offered.append(placement)
        placer.cut(placement)
    assert placement.sites == first.sites + 1
    assert twin not in offered
    assert len({blind(p, sized=True) for p in offered}) == len(offered)
    assert {blind(p) for p in offered} == expected


# topology files


def test_missing_topology(tmp_path):
    with pytest.raises(TopologyError, match="no such topology file"):
        load(tmp_path / "nokit.toml")


def test_garbled_topology(tmp_path):
    text = (CASES / "inverter.toml").read_text()
    path = tmp_path / "garbled.toml"
    path.write_text(text[:text.index("kind") + 8])
    with pytest.raises(TopologyError, match="garbled.toml"):
        load(path)


def test_topology_entry_missing(tmp_path):
    text = (CASES / "inverter.toml").read_text()
    path = tmp_path / "gateless.toml"
    path.write_text(text.replace('gate = "A"\n', "", 1))
    with pytest.raises(TopologyError, match="gate"):
        load(path)


def test_tgate_loads():
    assert len(case("tgate").devices) == 2


def test_describe_tells_flips_apart():
    columns = pair_columns(load(CASES / "inverter.toml"))
    p_flipped = Placement((Slot(0, True, False),), 3).describe(columns)
    n_flipped = Placement((Slot(0, False, True),), 3).describe(columns)
    assert p_flipped != n_flipped
    wide = Placement((Slot(0, False, False), Break(3), Slot(0, False, False)), 3).describe(columns)
    assert "|1.5|" in wide


# a placement kept from an earlier build


def test_fits(kit):
    topology = case("nand2")
    columns = pair_columns(topology)
    placement = Placer(topology, frame_of(topology, kit)).solve()
    assert placement.breaks == 0 and len(placement.slots) == 2
    assert place.fits(placement, columns)

    # the first PMOS turned round faces the second with its other net
    left, right = placement.slots
    turned = Placement((Slot(left.column, not left.p_flip, left.n_flip), right), placement.sites)
    assert clash(columns[left.column], columns[right.column], turned.slots[0], right)
    assert not place.fits(turned, columns)

    # a column missing, or placed twice
    assert not place.fits(Placement((left,), placement.sites), columns)
    assert not place.fits(Placement((left, right, Break(2), left), placement.sites), columns)
    assert not place.fits(Placement((), 0), columns)

    # a break of a width the placer never offers
    assert place.fits(Placement((left, Break(4), right), placement.sites), columns)
    assert not place.fits(Placement((left, Break(5), right), placement.sites), columns)


def test_stage_that_drives_a_gate_stands_apart(kit):
    # XB, the first inverter's output, is the gate of both X fingers: the first inverter shares no
    # contact column with a finger, in CP-SAT's placement and in the brute force's alike
    topology = case("buffer_fingers")
    frame = frame_of(topology, kit)
    columns = pair_columns(topology)
    first, finger = columns[0], columns[1]
    assert place.drives(first, finger) and place.drives(finger, first)
    assert not place.drives(columns[1], columns[2])
    placement = Placer(topology, frame).solve()
    slots = placement.slots
    for left, right in zip(slots, slots[1:]):
        if isinstance(left, Slot) and isinstance(right, Slot):
            assert 0 not in (left.column, right.column), placement.describe(columns)
    assert placement.sites == brute_force(topology, frame)
