import dataclasses
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vimux import cells, draw, generate, lef, place, route
from vimux.__main__ import _described, ports_of
from vimux.frame import nm
from vimux.lattice import box_distance
from vimux.topology import Topology, load

CASES = Path(__file__).resolve().parent / "cases"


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


@pytest.fixture(scope="module")
def narrow_grid(kit):
    return grid_of(CASES / "tg_select_runs_narrow.toml", FIRST_STAGE, kit)


def test_unit_cells_have_no_lanes(kit):
    grid = grid_of(CASES / "inverter.toml", "MP+MN", kit)
    assert lane_shapes(grid, "n") == [] and lane_shapes(grid, "p") == []


def test_lanes_pass_the_narrowed_gates_and_stop_at_the_inverter(narrow_grid):
    grid = narrow_grid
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


def test_one_grid_step_wider_gate_blocks_the_lane_under_it(kit, narrow_grid):
    topology = load(CASES / "tg_select_runs_narrow.toml")
    wider = widened(topology, {"MP_A0", "MN_A0", "MP_A1", "MN_A1"}, 0.515, 0.895)
    narrow = narrow_grid
    blocked = grid_of(None, FIRST_STAGE, kit, wider)
    for kind in ("n", "p"):
        names = {e.name for e in lane_shapes(narrow, kind)}
        kept = {e.name for e in lane_shapes(blocked, kind)}
        assert kept < names
        gate = next(e.shapes["poly"][0] for e in blocked.elements if e.name == f"gate_{kind}7")
        assert all(box_distance(b, gate) >= nm(blocked.frame.rules["Gat_b"])
                   for e in lane_shapes(blocked, kind) for b in e.shapes["poly"])


# the narrowed first stage of vimux_mux4_2, routed, drawn and through signoff's drc and lvs

ROOT = CASES.parent.parent
UNFIXED = CASES / "width_cut_unfixed.patch"


@pytest.fixture(scope="module")
def first_stage(narrow_grid):
    return route.route(narrow_grid)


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
    run = subprocess.run(["signoff", "run", "tests/cases/signoff/first_stage.toml", "--only", "drc,lvs"],
                         cwd=ROOT, capture_output=True, text=True)
    lines = run.stdout.splitlines()
    assert run.returncode == 0, run.stdout + run.stderr
    assert any(line.startswith("PASS  drc") for line in lines), run.stdout
    assert any(line.startswith("PASS  lvs") for line in lines), run.stdout


NECK_SCRIPT = """
import json, sys
import z3
from vimux import route
from tests.conftest import kit
from tests.test_lanes import CASES, grid_of
grid = grid_of(CASES / "inverter.toml", "MP+MN", kit.__wrapped__())
elements = grid.elements
widths = {"M1": 160, "poly": 130}
# a diffusion contact and a free metal1 shape of its net that overlap it by a sliver: a neck that the
# contact covers
for i, j in grid.touch:
    contact, wire = elements[i], elements[j]
    if contact.kind != "contact":
        i, j, contact, wire = j, i, wire, contact
    if contact.kind != "contact" or wire.net or "M1" not in wire.shapes or contact.net not in wire.candidates:
        continue
    net = contact.net
    drawn = {i: net, j: net}
    for name, layer, group, spot in route._thin_joins(elements, drawn, widths):
        on = {(k, n): ("true" if elements[k].net and elements[k].kind != "contact" else f"|on_{k}|")
              for k, e in enumerate(elements) for n in e.candidates}
        cut = route._valid_width_cut(elements, on, grid.neighbours, net, layer, group, spot)
        names = sorted({term.strip("|()") for term in cut.replace("(", " ").replace(")", " ").split()
                        if term.startswith("|")})
        values = {n: z3.Bool(n) for n in names}
        text = "".join(f"(declare-const |{n}| Bool)" for n in names) + f"(assert {cut})"
        term = z3.parse_smt2_string(text)[0]
        model = [(values[f"on_{k}"], z3.BoolVal(k in drawn)) for k in (i, j) if f"on_{k}" in values]
        model += [(v, z3.BoolVal(False)) for n, v in values.items() if n not in (f"on_{i}", f"on_{j}")]
        met = z3.is_true(z3.simplify(z3.substitute(term, *model)))
        print(json.dumps({"contact": contact.name, "wire": wire.name, "met": met}))
        sys.exit(0)
print(json.dumps({"contact": None}))
"""


def neck_cut(folder):
    """whether the width cut of a neck that a drawn diffusion contact covers is met by the drawing as it
    stands, with the router in folder"""
    run = subprocess.run([sys.executable, "-c", NECK_SCRIPT], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "PYTHONPATH": f"{folder}{os.pathsep}{ROOT}"})
    assert run.returncode == 0, run.stderr
    found = json.loads(run.stdout.splitlines()[-1])
    assert found["contact"], "the inverter has no such neck"
    return found


def test_width_cut_keeps_a_drawn_contact_in_its_premise():
    assert neck_cut(ROOT)["met"] is False


def test_unfixed_width_cut_is_met_as_it_stands(tmp_path):
    # the cut that the router made before R27, which looped through all 200 rounds on the first stage
    for folder in ("vimux", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(UNFIXED)], cwd=tmp_path, check=True, capture_output=True)
    assert neck_cut(tmp_path)["met"] is True


def test_mux4_2_report_prints_its_track_use():
    # make writes the report of each drawn cell before pytest
    path = ROOT / "build" / "reports" / "vimux_mux4_2.place.txt"
    if not path.is_file():
        pytest.fail(f"{path} is missing: make place writes it")
    lines = path.read_text().splitlines()
    start = lines.index("metal1 tracks with horizontal runs:")
    rows = [line for line in lines[start + 1:] if line.startswith("  y ")]
    assert rows, "no track is listed"
    assert all(line.split(": ")[1] for line in rows)
    assert any(line.startswith("outer poly lanes: ") and "none; above" not in line for line in lines)
    across = next(line for line in lines if line.startswith("metal1 tracks across one column: "))
    offered = int(across.split("the template offers ")[1].split()[0])
    most = int(across.split("the most, ")[1].split(",")[0])
    assert offered == 7 and 2 <= most <= offered
