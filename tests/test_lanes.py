import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vimux import cells, draw, generate, lef, place, route
from vimux.__main__ import _described, ports_of
from vimux.frame import nm
from vimux.kit import read_template
from vimux.lattice import box_distance
from vimux.rules import load_rules
from vimux.topology import Topology, load

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def kit():
    rules = load_rules()
    return read_template(rules=rules), rules


def frame_for(topology, kit):
    template, rules = kit
    return generate.frame_for(topology, template, rules)


def widened(topology, names, width_n, width_p):
    devices = tuple(dataclasses.replace(d, width=width_n if d.kind == "n" else width_p) if d.name in names else d
                    for d in topology.devices)
    return dataclasses.replace(topology, devices=devices)


# frame

def test_lanes_from_the_ties_and_gat_d(kit):
    template, rules = kit
    frame = frame_for(cells.mux4_2(), kit)
    assert frame.lanes["n"] == (nm(template.sub_tie[1]) + nm(rules["Gat_d"]),
                                nm(template.sub_tie[1]) + nm(rules["Gat_d"]) + nm(rules["Gat_a"]))
    assert frame.lanes["p"] == (nm(template.well_tie[0]) - nm(rules["Gat_d"]) - nm(rules["Gat_a"]),
                                nm(template.well_tie[0]) - nm(rules["Gat_d"]))
    # the plan's figures
    assert frame.lanes == {"n": (220, 350), "p": (3430, 3560)}


def test_widest_devices_under_the_lanes(kit):
    frame = frame_for(cells.mux4_2(), kit)
    assert frame.lane_widest("n") == nm(cells.NMOS_PASS) == 510
    assert frame.lane_widest("p") == nm(cells.PMOS_PASS) == 890


@pytest.mark.parametrize("kind, width, leaves", [("n", 0.51, True), ("n", 0.515, False),
                                                 ("p", 0.89, True), ("p", 0.895, False),
                                                 ("n", 0.74, False), ("p", 1.12, False)])
def test_one_grid_step_wider_loses_the_lane(kit, kind, width, leaves):
    frame = frame_for(cells.mux4_2(), kit)
    assert frame.leaves_lane(kind, width) is leaves
    # the gate's end against the lane: Gat_b clear, or not
    low, high = frame.activ_span(kind, width)
    lane = frame.lanes[kind]
    if kind == "n":
        gap = low - frame.gate_extension - lane[1]
    else:
        gap = lane[0] - (high + frame.gate_extension)
    assert (gap >= nm(frame.rules["Gat_b"])) is leaves


def test_narrow_devices_sit_on_the_inner_edges(kit):
    frame = frame_for(cells.mux4_2(), kit)
    assert frame.activ_span("n", 0.51) == (710, 1220)
    assert frame.activ_span("n", 0.74) == (480, 1220)
    assert frame.activ_span("p", 0.89) == (2180, 3070)
    assert frame.activ_span("p", 1.12) == (2180, 3300)
    # the strip's contact rows that fit
    assert frame.strip_contacts("n", 0.51) == (970,)
    assert frame.strip_contacts("n", 0.74) == (630, 970)
    assert frame.strip_contacts("p", 0.89) == (2470, 2810)
    assert frame.strip_contacts("p", 1.12) == (2470, 2810, 3150)


def test_narrowed_devices_keep_the_strips_apart(kit):
    unit = frame_for(load(CASES / "tg_select_runs.toml"), kit)
    narrow = frame_for(load(CASES / "tg_select_runs_narrow.toml"), kit)
    assert (narrow.n_top, narrow.p_bottom, narrow.poly_contacts, narrow.rows) == \
        (unit.n_top, unit.p_bottom, unit.poly_contacts, unit.rows)


# placer

def test_unequal_widths_share_no_contact_column(kit):
    topology = load(CASES / "tg_select_runs_narrow.toml")
    columns = place.pair_columns(topology)
    narrow = next(c for c in columns if c.p.name == "MP_A0")
    wide = Topology("case_mixed", topology.inputs, topology.outputs,
                    widened(topology, {"MP_A1", "MN_A1"}, 0.74, 1.12).devices, topology.functions)
    mixed = place.pair_columns(wide)
    left = next(c for c in mixed if c.p.name == "MP_A0" and c.n.name == "MN_A0")
    right = next(c for c in mixed if c.p.name == "MP_A1" and c.n.name == "MN_A1")
    facing = place.Slot(0, False, False), place.Slot(1, True, True)
    # A0 runs to N01 and N01 back to A1: equal nets face each other
    assert place.ends(left.p, False)[1] == place.ends(right.p, True)[0]
    assert place.clash(left, right, *facing)
    same = next(c for c in columns if c.p.name == "MP_A1" and c.n.name == "MN_A1")
    assert not place.clash(narrow, same, *facing)


def test_placer_breaks_between_unequal_widths(kit):
    topology = load(CASES / "tgate.toml")
    devices = topology.devices + (dataclasses.replace(topology.devices[0], name="MP2", width=0.89),)
    topology = dataclasses.replace(topology, devices=devices)
    placer = place.Placer(topology, frame_for(topology, kit))
    placement = placer.solve()
    assert place.fits(placement, placer.columns)
    for left, right in zip(placement.slots, placement.slots[1:]):
        if isinstance(left, place.Slot) and isinstance(right, place.Slot):
            widths = {d.width for c in (left, right) for d in (placer.columns[c.column].p,) if d}
            assert len(widths) == 1, placement.describe(placer.columns)


# lattice

FIRST_STAGE = "MP_S0~+MN_S0~ |2| MP_A0+MN_A0 MP_A1~+MN_A1~ |2| MP_A3+MN_A3 MP_A2~+MN_A2~ |2|"


def grid_of(path, text, kit, topology=None):
    topology = topology or load(path)
    frame = frame_for(topology, kit)
    columns = place.pair_columns(topology)
    return route.build_grid(topology, _described(text, columns, frame), frame, columns)


def lane_shapes(grid, kind):
    lane = grid.frame.lanes[kind]
    return [e for e in grid.elements if e.kind in ("pnode", "pedge")
            and any((b[1] < lane[1]) if kind == "n" else (b[3] > lane[0]) for b in e.shapes["poly"])]


def test_unit_cells_have_no_lanes(kit):
    grid = grid_of(CASES / "tg_select_runs.toml", FIRST_STAGE, kit)
    assert lane_shapes(grid, "n") == [] and lane_shapes(grid, "p") == []


def test_lanes_pass_the_narrowed_gates_and_stop_at_the_inverter(kit):
    grid = grid_of(CASES / "tg_select_runs_narrow.toml", FIRST_STAGE, kit)
    gap = nm(grid.frame.rules["Gat_b"])
    for kind in ("n", "p"):
        shapes = lane_shapes(grid, kind)
        assert shapes
        gates = {e.name: e.shapes["poly"][0] for e in grid.elements if e.kind == "gate" and e.name[5] == kind}
        # the select inverter's gate is the first column's; no lane shape comes within Gat_b of it
        inverter = gates[f"gate_{kind}1"]
        assert all(box_distance(b, inverter) >= gap for e in shapes for b in e.shapes["poly"])
        # every narrowed gate is reached by a lane shape that touches its end
        for name, box in gates.items():
            if name == f"gate_{kind}1":
                continue
            assert any(box_distance(b, box) == 0 for e in shapes for b in e.shapes["poly"]), name


def test_one_grid_step_wider_gate_blocks_the_lane_under_it(kit):
    topology = load(CASES / "tg_select_runs_narrow.toml")
    wider = widened(topology, {"MP_A0", "MN_A0", "MP_A1", "MN_A1"}, 0.515, 0.895)
    narrow = grid_of(None, FIRST_STAGE, kit, topology)
    blocked = grid_of(None, FIRST_STAGE, kit, wider)
    for kind in ("n", "p"):
        names = {e.name for e in lane_shapes(narrow, kind)}
        kept = {e.name for e in lane_shapes(blocked, kind)}
        assert kept < names
        gate = next(e.shapes["poly"][0] for e in blocked.elements if e.name == f"gate_{kind}7")
        assert all(box_distance(b, gate) >= nm(blocked.frame.rules["Gat_b"])
                   for e in lane_shapes(blocked, kind) for b in e.shapes["poly"])


# the narrowed first stage of vimux_mux4_2, routed, drawn and through signoff's drc and lvs

NARROW_STAGE = CASES / "tg_select_runs_narrow.toml"
ROOT = CASES.parent.parent
UNFIXED = CASES / "width_cut_unfixed.patch"
# the unfixed width cut loops through all 200 rounds (177 s, 2026-12-21); this many show it
UNFIXED_ROUNDS = 10


@pytest.fixture(scope="module")
def first_stage(kit):
    return route.route(grid_of(NARROW_STAGE, FIRST_STAGE, kit))


def test_first_stage_routes_in_a_few_checks(first_stage):
    assert first_stage.stats["solves"] <= 4
    assert first_stage.stats["labelled"] == []


def test_first_stage_report_names_its_lanes(first_stage):
    lanes = route.lane_use(first_stage)
    assert "S0" in lanes["n"] + lanes["p"]
    report = generate.Result(first_stage).report()
    line = next(line for line in report.splitlines() if line.startswith("outer poly lanes: "))
    assert line == (f"outer poly lanes: below the nmos strip {', '.join(lanes['n']) or 'none'}; "
                    f"above the pmos strip {', '.join(lanes['p']) or 'none'}")


def test_first_stage_passes_drc_and_lvs(first_stage, kit):
    template, _ = kit
    name = first_stage.grid.topology.name
    folder = ROOT / "build" / "cases"
    draw.write(first_stage, folder / f"{name}.gds")
    lef.write(folder / f"{name}.gds", name, ports_of(first_stage.grid.topology), folder / f"{name}.lef",
              site=template.site, height=template.height)
    run = subprocess.run(["signoff", "run", "tests/cases/first_stage.toml", "--only", "drc,lvs"],
                         cwd=ROOT, capture_output=True, text=True)
    lines = run.stdout.splitlines()
    assert run.returncode == 0, run.stdout + run.stderr
    assert any(line.startswith("PASS  drc") for line in lines), run.stdout
    assert any(line.startswith("PASS  lvs") for line in lines), run.stdout


def test_unfixed_width_cut_loops(tmp_path):
    for folder in ("vimux", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(UNFIXED)], cwd=tmp_path, check=True, capture_output=True)
    script = ("from vimux import route\n"
              "from tests.test_lanes import FIRST_STAGE, NARROW_STAGE, grid_of, kit\n"
              "print(route.__file__)\n"
              "grid = grid_of(NARROW_STAGE, FIRST_STAGE, kit.__wrapped__())\n"
              "try:\n"
              f"    route.route(grid, rounds={UNFIXED_ROUNDS})\n"
              "    print('routed')\n"
              "except route.RouteError as error:\n"
              "    print(error.status, error)\n")
    # run in the copy, whose own vimux comes first on the path
    run = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PYTHONPATH": f"{tmp_path}{os.pathsep}{ROOT}"})
    assert run.returncode == 0, run.stderr
    where, outcome = run.stdout.splitlines()[:2]
    assert Path(where).is_relative_to(tmp_path)
    assert outcome.startswith("unknown"), run.stdout
    assert f"{UNFIXED_ROUNDS} rounds of connection, area and width cuts" in outcome
