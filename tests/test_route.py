import dataclasses
import functools
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest
import z3

from vimux import __main__ as cli
from vimux import cells, draw, generate, lattice, place, route, sketch
from vimux.frame import nm
from vimux.rules import load_rules
from vimux.sketch import Sketcher
from vimux.topology import SUPPLIES, load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
CROWDED = CASES / "route_crowded.toml"
INVERTER = CASES / "inverter.toml"
LOOSENED = ROOT / "tests" / "faults" / "cnt_c_loosened.patch"
LIBRARY = ["vimux_einv_1", "vimux_mux2i_1"]
CORE_WORDS = ("short", "exclusive", "offset", "sketch")
CORE_NET_GROUPS = ("connect", "contacts", "pins", "width", "area", "corridor", "depth", "choice")


def grid_for(topology, placement, kit):
    template, rules = kit
    frame = generate.frame_for(topology, template, rules)
    return route.build_grid(topology, placement, frame, place.pair_columns(topology))


def first_placement(topology, kit):
    template, rules = kit
    return place.Placer(topology, generate.frame_for(topology, template, rules)).solve()


def placed_path(cell):
    path = BUILD / "place" / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: the library placement is built by make before pytest "
                    f"(make place, or make check)")
    return path


def placed(cell):
    return json.loads(placed_path(cell).read_text())


def built_file(kind, cell, suffix):
    path = BUILD / kind / f"{cell}.{suffix}"
    if not path.is_file():
        pytest.fail(f"{path} is missing: make builds it before pytest")
    return path


# checks on placement records


def tries_text(cell, data):
    lines = [f"{cell}: accepted {data['sites']} sites, {len(data['tries'])} tries"]
    for number, attempt in enumerate(data["tries"], 1):
        line = f"  {number}. {attempt['placement']}  ({attempt['sites']} sites) {attempt['status']}"
        if attempt["core"]:
            line += f", core: {', '.join(attempt['core'])}"
        lines.append(line)
    return "\n".join(lines)


def tries_faults(data):
    tries = data["tries"]
    if not tries:
        return ["no tries recorded"]
    faults = []
    first, last = tries[0], tries[-1]
    for number, attempt in enumerate(tries[:-1], 1):
        if attempt["status"] not in ("unsat", "unknown"):
            faults.append(f"try {number} ({attempt['placement']}) is {attempt['status']}, "
                          f"not a failure before the last try")
        elif attempt["status"] == "unsat" and not attempt["core"]:
            faults.append(f"try {number} ({attempt['placement']}) is unsat with no core")
    if last["status"] != "routed":
        faults.append(f"last try {last['placement']} is {last['status']}, not routed")
    if last["sites"] != data["sites"]:
        faults.append(f"last try takes {last['sites']} sites, the accepted placement {data['sites']}")
    if data["sites"] < first["sites"]:
        faults.append(f"accepted placement of {data['sites']} sites is narrower than the first tried "
                      f"({first['sites']} sites)")
    return faults


def record(sites_by_try, statuses, cores, accepted):
    tries = [{"placement": f"order {number}", "sites": sites, "status": status, "core": list(core)}
             for number, (sites, status, core) in enumerate(zip(sites_by_try, statuses, cores), 1)]
    return {"cell": "case", "slots": [], "sites": accepted, "tries": tries}


def test_tries_faults_accepts_iteration():
    data = record([6, 6, 7], ["unsat", "unknown", "routed"], [["pins:A"], [], []], 7)
    assert tries_faults(data) == []


def test_tries_faults_first_routed():
    # a kept placement that routes at once is one try
    assert tries_faults(record([6], ["routed"], [[]], 6)) == []


def test_tries_faults_routed_before_last():
    data = record([6, 6], ["routed", "routed"], [[], []], 6)
    assert any("not a failure before the last try" in fault for fault in tries_faults(data))


def test_tries_faults_empty_core():
    data = record([6, 6], ["unsat", "routed"], [[], []], 6)
    assert any("unsat with no core" in fault for fault in tries_faults(data))


def test_tries_faults_widths():
    # one site narrower fails, one site wider and equal pass
    narrower = record([7, 6], ["unsat", "routed"], [["short"], []], 6)
    wider = record([6, 7], ["unsat", "routed"], [["short"], []], 7)
    assert any("narrower" in fault for fault in tries_faults(narrower))
    assert tries_faults(wider) == []
    assert tries_faults(record([6, 6], ["unsat", "routed"], [["short"], []], 6)) == []


def test_tries_faults_last_unrouted():
    data = record([6, 6], ["unsat", "unsat"], [["short"], ["short"]], 6)
    assert any("last try" in fault for fault in tries_faults(data))


def test_tries_faults_accepted_differs():
    data = record([6, 7], ["unsat", "routed"], [["short"], []], 6)
    assert any("accepted placement 6" in fault for fault in tries_faults(data))


def test_tries_faults_garbled():
    with pytest.raises(KeyError):
        tries_faults({"cell": "case", "sites": 6})
    assert tries_faults({"cell": "case", "sites": 6, "tries": []}) == ["no tries recorded"]


# checks on drawn layouts


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def layout_faults(path, cell, ports, sites, template, least_area):
    """what the drawn GDS breaks of the template: M1_d pieces, pins and labels, boundary"""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS ({error})") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        return [f"top cells are {tops}, not {cell}"]
    top = layout.cell(cell)
    layers = template.layers
    scale = round(1 / layout.dbu)
    faults = []

    # metal1 area
    least = round(least_area * scale * scale)
    for polygon in region(layout, top, layers["Metal1"]).merged().each():
        if polygon.area() < least:
            faults.append(f"Metal1 piece at {polygon.bbox()} has {polygon.area()} dbu2, under {least}")

    # pins and labels
    metal = region(layout, top, layers["Metal1"])
    pins = region(layout, top, layers["Metal1.pin"])
    if not (pins - metal).is_empty():
        faults.append("pin shapes stick out of Metal1")
    labels = {}
    text_index = layout.find_layer(*layers["Metal1.text"])
    if text_index is not None:
        for shape in top.shapes(text_index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append(shape.text_pos)
    for port in ports:
        spots = labels.get(port, [])
        if len(spots) != 1:
            faults.append(f"port {port} has {len(spots)} labels")
            continue
        if not any(polygon.inside(spots[0]) for polygon in pins.each()):
            faults.append(f"label {port} at {spots[0]} is on no pin shape")
    for name in sorted(set(labels) - set(ports)):
        faults.append(f"label {name} names no port")

    # boundary of whole sites
    site = round(template.site_width * scale)
    height = round(template.height * scale)
    boundary = list(region(layout, top, layers["prBoundary"]).each())
    if len(boundary) != 1 or not boundary[0].is_box():
        return faults + [f"prBoundary is {len(boundary)} shapes, not one box"]
    box = boundary[0].bbox()
    if (box.left, box.bottom, box.top) != (0, 0, height) or box.right <= 0:
        faults.append(f"prBoundary is {box}, not 0,0 to a width by {height}")
    if box.right % site:
        faults.append(f"prBoundary width {box.right} is not whole sites of {site}")
    elif box.right // site != sites:
        faults.append(f"prBoundary is {box.right // site} sites wide, the placement states {sites}")
    return faults


def write_layout(path, template, metal, pins, texts, boundary, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layers = {key: layout.layer(*value) for key, value in template.layers.items()}
    for box in metal:
        top.shapes(layers["Metal1"]).insert(db.Box(*box))
    for box in pins:
        top.shapes(layers["Metal1.pin"]).insert(db.Box(*box))
    for text, x, y in texts:
        top.shapes(layers["Metal1.text"]).insert(db.Text(text, db.Trans(db.Vector(x, y))))
    top.shapes(layers["prBoundary"]).insert(db.Box(*boundary))
    layout.write(str(path))
    return path


def sample(tmp_path, template, pin=(300, 1000, 600, 1300), label=(450, 1150), width=960, name="sample"):
    rails = [(0, -220, width, 220), (0, 3560, width, 4000)]
    texts = [("A", *label), ("VSS", 480, 0), ("VDD", 480, 3780)]
    return write_layout(tmp_path / f"{name}.gds", template, rails + [pin], rails + [pin], texts,
                        (0, 0, width, 3780))


def sample_faults(path, kit, sites=2):
    template, rules = kit
    return layout_faults(path, "case", ("A", "VDD", "VSS"), sites, template, rules["M1_d"])


def test_layout_faults_clean(tmp_path, kit):
    assert sample_faults(sample(tmp_path, kit[0]), kit) == []


def test_layout_faults_area_at_limit(tmp_path, kit):
    # 300 x 300 nm is exactly M1_d, one row less is under it
    assert sample_faults(sample(tmp_path, kit[0], pin=(300, 1000, 600, 1300)), kit) == []
    faults = sample_faults(sample(tmp_path, kit[0], pin=(300, 1000, 600, 1299)), kit)
    assert len(faults) == 1 and "under 90000" in faults[0]


def test_layout_faults_label_off_pin(tmp_path, kit):
    faults = sample_faults(sample(tmp_path, kit[0], label=(450, 1400)), kit)
    assert faults == ["label A at 450,1400 is on no pin shape"]


def test_layout_faults_missing_label(tmp_path, kit):
    template, rules = kit
    path = sample(tmp_path, template)
    faults = layout_faults(path, "case", ("A", "B", "VDD", "VSS"), 2, template, rules["M1_d"])
    assert faults == ["port B has 0 labels"]


def test_layout_faults_boundary_off_sites(tmp_path, kit):
    faults = sample_faults(sample(tmp_path, kit[0], width=961), kit)
    assert any("not whole sites" in fault for fault in faults)


def test_layout_faults_width_mismatch(tmp_path, kit):
    path = sample(tmp_path, kit[0])
    assert any("2 sites wide, the placement states 3" in f for f in sample_faults(path, kit, sites=3))
    assert any("2 sites wide, the placement states 1" in f for f in sample_faults(path, kit, sites=1))


def test_layout_faults_wrong_top(tmp_path, kit):
    template, rules = kit
    path = sample(tmp_path, template)
    faults = layout_faults(path, "nokit_cell", ("A", "VDD", "VSS"), 2, template, rules["M1_d"])
    assert faults == ["top cells are ['case'], not nokit_cell"]


def test_layout_faults_missing_and_garbled(tmp_path, kit):
    with pytest.raises(FileNotFoundError):
        sample_faults(tmp_path / "absent.gds", kit)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(sample(tmp_path, kit[0]).read_bytes()[:100])
    with pytest.raises(ValueError, match="not a readable GDS"):
        sample_faults(garbled, kit)


@pytest.mark.parametrize("cell", LIBRARY)
def test_drawn_layout(cell, kit):
    template, rules = kit
    data = placed(cell)
    topology = cells.cell(cell)
    ports = tuple(topology.inputs) + tuple(topology.outputs) + SUPPLIES
    path = built_file("gds", cell, "gds")
    faults = layout_faults(path, cell, ports, data["sites"], template, rules["M1_d"])
    assert faults == [], f"{path}:\n" + "\n".join(faults)


# unroutable placement


def core_faults(core, topology, rules):
    nets = set(topology.nets()) | set(SUPPLIES)
    faults = []
    for name in core:
        group, _, subject = name.partition(":")
        if name in CORE_WORDS:
            continue
        if group in CORE_NET_GROUPS and subject.split(":")[0] in nets:
            continue
        if group == "space" and subject in rules:
            continue
        faults.append(name)
    return faults


def test_core_faults(kit):
    topology = load(CROWDED)
    named = ("connect:A", "contacts:Y", "pins:C", "connect:VDD", "space:M1_b", "short", "exclusive", "offset",
             "corridor:A:2", "corridor:B:whole:2")
    assert core_faults(named, topology, kit[1]) == []
    odd = ("connect:Q", "space:M9_z", "placement", "pins")
    assert core_faults(odd, topology, kit[1]) == list(odd)


@pytest.fixture(scope="module")
def crowded_error(kit):
    topology = load(CROWDED)
    grid = grid_for(topology, first_placement(topology, kit), kit)
    # the whole-lattice corridor model, the only proof of unroutable
    with pytest.raises(route.RouteError) as caught:
        route.route(grid, choose=False)
    return grid, caught.value


def test_crowded_fails_with_named_core(crowded_error, kit):
    grid, error = crowded_error
    assert error.status in ("unsat", "unknown")
    assert error.core, "a failure without a core"
    assert core_faults(error.core, grid.topology, kit[1]) == [], f"unnamed groups in {error.core}"
    assert grid.placement_text in str(error)


@pytest.mark.xfail(strict=True, reason="library:router:proofs: the crowded case is left undecided, not "
                                       "proved unroutable, when its depth labels reach their bound")
def test_crowded_proved_unroutable(crowded_error):
    assert crowded_error[1].status == "unsat"


def test_crowded_place_fails(crowded_error, tmp_path, monkeypatch, capsys):
    grid, error = crowded_error
    monkeypatch.chdir(tmp_path)
    # MAX_TRIES is bound as a default at import, so the limit goes in through the call
    monkeypatch.setattr(generate, "generate", functools.partial(generate.generate, max_tries=2))
    assert cli.main(["place", str(CROWDED)]) == 1
    err = capsys.readouterr().err
    assert "no routable placement in 2 tries" in err, err
    tried = [line.strip() for line in err.splitlines() if line.startswith("  ")]
    assert len(tried) == 2, err
    assert tried[0].startswith(f"{grid.placement_text}: {error.status}"), err
    assert tried[1].partition(": ")[0] != grid.placement_text, err

    assert cli.main(["draw", str(CROWDED)]) == 1
    assert not (tmp_path / "build" / "place").exists()
    assert not (tmp_path / "build" / "gds").exists()


# resource limit


@pytest.fixture(scope="module")
def inverter_grid(kit):
    topology = load(INVERTER)
    return grid_for(topology, first_placement(topology, kit), kit)


@pytest.fixture(scope="module")
def inverter_routing(inverter_grid):
    return route.route(inverter_grid)


def test_resource_limit_unknown(inverter_grid, inverter_routing):
    with pytest.raises(route.RouteError) as caught:
        route.route(inverter_grid, resource_limit=1000)
    assert caught.value.status == "unknown"
    assert caught.value.core == ()
    assert "resource limit" in str(caught.value)

    # the same grid routes under the default limit
    assert inverter_routing.stats["shapes"] > 0


def test_inverter_routing_draws(inverter_routing):
    layout = draw.layout(inverter_routing)
    assert layout.top_cells()[0].name == "case_inverter"


def test_resource_limit_place_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(generate, "route", functools.partial(route.route, resource_limit=1000))
    monkeypatch.setattr(generate, "generate", functools.partial(generate.generate, max_tries=2))
    assert cli.main(["place", str(INVERTER)]) == 1
    err = capsys.readouterr().err
    assert "no routable placement in 2 tries" in err and "unknown" in err, err
    assert not (tmp_path / "build" / "place").exists()
    assert not (tmp_path / "build" / "gds").exists()


# placement and routing iterate


class Refusing:
    """a stand-in for the router that refuses the first placements it is given"""

    def __init__(self, refusals, status="unsat"):
        self.refusals = refusals
        self.status = status
        self.seen = []

    def __call__(self, grid, **options):
        self.seen.append(grid.placement_text)
        if len(self.seen) <= self.refusals:
            raise route.RouteError("refused", ("short",) if self.status == "unsat" else (), self.status)
        return route.Routing(grid, grid.offsets[0], {}, {"seconds": 0.0, "shapes": 0})


@pytest.mark.parametrize("status", ["unsat", "unknown"])
def test_refused_placements_are_cut(kit, monkeypatch, status):
    template, rules = kit
    topology = load(CASES / "nand2.toml")
    refusing = Refusing(3, status)
    monkeypatch.setattr(generate, "route", refusing)
    result = generate.generate(topology, template, rules)
    assert [a.status for a in result.attempts] == [status] * 3 + ["routed"]
    assert len(set(refusing.seen)) == 4, refusing.seen
    # a refused placement and its mirror image never come back
    columns = place.pair_columns(topology)
    tried = [a.placement for a in result.attempts]
    assert tried == refusing.seen


def test_other_failure_stops_the_search(kit, monkeypatch):
    template, rules = kit
    monkeypatch.setattr(generate, "route", Refusing(1, "placement"))
    with pytest.raises(route.RouteError):
        generate.generate(template=kit[0], rules=kit[1], topology=load(CASES / "nand2.toml"))


@pytest.mark.parametrize("cell", LIBRARY)
def test_tries(cell):
    data = placed(cell)
    text = tries_text(cell, data)
    print(text)
    faults = tries_faults(data)
    assert faults == [], "\n".join(faults) + "\n" + text


@pytest.mark.parametrize("cell", LIBRARY)
def test_accepted_slots_match_last_try(cell):
    data = placed(cell)
    columns = place.pair_columns(cells.cell(cell))
    assert cli._placement(data).describe(columns) == data["tries"][-1]["placement"]


@pytest.mark.parametrize("cell", LIBRARY)
def test_first_try_is_kept_placement(cell, kit):
    data = placed(cell)
    topology = cells.cell(cell)
    kept = ROOT / "cells" / f"{cell}.place.json"
    columns = place.pair_columns(topology)
    first = cli._placement(json.loads(kept.read_text())) if kept.is_file() else first_placement(topology, kit)
    assert first.describe(columns) == data["tries"][0]["placement"]


def test_kept_placement_fits(kit):
    for path in sorted((ROOT / "cells").glob("*.place.json")):
        data = json.loads(path.read_text())
        assert data["generated"].startswith("by `make placements`")
        topology = cells.cell(data["cell"])
        assert place.fits(cli._placement(data), place.pair_columns(topology)), path


# determinism


@pytest.mark.parametrize("name", [CROWDED.stem, *LIBRARY])
def test_placement_repeats(name, kit):
    topology = load(CASES / f"{name}.toml") if name == CROWDED.stem else cells.cell(name)
    assert first_placement(topology, kit) == first_placement(topology, kit)


@dataclasses.dataclass
class Builds:
    copies: dict
    failures: dict


def copy_tree(destination, cell_names):
    for folder in ("vimux", "rules", "cells"):
        shutil.copytree(ROOT / folder, destination / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(CASES, destination / "tests" / "cases")
    (destination / "build" / "place").mkdir(parents=True)
    for cell in cell_names:
        shutil.copy(BUILD / "place" / f"{cell}.json", destination / "build" / "place")
    return destination


def run_steps(copy, cell, steps):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    for step in steps:
        done = subprocess.run([sys.executable, "-m", "vimux", step, cell], cwd=copy, env=environment,
                              capture_output=True, text=True)
        if done.returncode:
            return f"{step} {cell} in {copy.name}: exit {done.returncode}\n{done.stdout}{done.stderr}"
    return None


# the smallest cell shows that a rebuild is byte-equal, and the cell of the rule fault's build shows
# the loosened rule; make check has built both
SMALLEST = "vimux_einv_1"
LOOSENED_CELL = "vimux_mux2i_1"


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """route, draw and abstract the smallest cell from build/place, and the rule fault's cell with the loosened rule"""
    plain = [cell for cell in [SMALLEST] if (BUILD / "place" / f"{cell}.json").is_file()]
    patched = [cell for cell in [LOOSENED_CELL] if (BUILD / "place" / f"{cell}.json").is_file()]
    base = tmp_path_factory.mktemp("builds")
    copies = {"first": copy_tree(base / "first", plain), "patched": copy_tree(base / "patched", patched)}
    failures = {}
    applied = subprocess.run(["patch", "-p1", "-i", str(LOOSENED)], cwd=copies["patched"],
                             capture_output=True, text=True)
    if applied.returncode:
        failures.update({("patched", cell): f"patch failed:\n{applied.stdout}{applied.stderr}" for cell in patched})
    jobs = [("first", cell, ("route", "draw", "abstract")) for cell in plain]
    if not applied.returncode:
        jobs += [("patched", cell, ("route", "draw")) for cell in patched]
    with ThreadPoolExecutor(max_workers=len(jobs) or 1) as pool:
        results = list(pool.map(lambda job: run_steps(copies[job[0]], job[1], job[2]), jobs))
    for (name, cell, _), failure in zip(jobs, results):
        if failure:
            failures[name, cell] = failure
    return Builds(copies, failures)


def output(builds, name, cell, kind, suffix):
    placed_path(cell)
    assert (name, cell) not in builds.failures, builds.failures[name, cell]
    return builds.copies[name] / "build" / kind / f"{cell}.{suffix}"


def test_rebuild_is_byte_equal(builds):
    for kind, suffix in (("gds", "gds"), ("lef", "lef")):
        rebuilt = output(builds, "first", SMALLEST, kind, suffix).read_bytes()
        assert rebuilt == built_file(kind, SMALLEST, suffix).read_bytes(), \
            f"{SMALLEST}.{suffix} rebuilt from build/place differs from build/{kind}"


# rule fault


class PatchedBuildFailed(Exception):
    pass


@pytest.fixture(scope="module")
def loosened_rules(tmp_path_factory):
    copy = tmp_path_factory.mktemp("loosened")
    shutil.copytree(ROOT / "rules", copy / "rules")
    subprocess.run(["patch", "-p1", "-i", str(LOOSENED)], cwd=copy, check=True, capture_output=True)
    return load_rules(copy / "rules" / "sg13g2.toml")


def frame_of(cell, kit):
    template, rules = kit
    return generate.frame_for(cells.cell(cell), template, rules)


def strap_gap(upper, lower, frame):
    """Metal1 space between a strap's contact and a track, both given by their centre heights"""
    cap = nm(frame.rules["Cnt_a"]) // 2 + nm(frame.rules["M1_c1"])
    return (upper - cap) - (lower + nm(frame.rules["M1_a"]) // 2)


def test_raised_contact_opens_bottom_track(kit):
    frame = frame_of("vimux_einv_1", kit)
    space = nm(frame.rules["M1_b"])
    low, high = frame.strip_contacts("n", 0.74)
    bottom = frame.rows[0]
    assert strap_gap(high, bottom, frame) >= space
    assert strap_gap(low, bottom, frame) < space
    assert (bottom - nm(frame.rules["M1_a"]) // 2) - nm(kit[0].vss_rail[1]) == nm(frame.rules["M1_e"])


def test_short_pmos_strap_opens_top_track(kit):
    frame = frame_of("vimux_einv_1", kit)
    space = nm(frame.rules["M1_b"])
    rows = frame.strip_contacts("p", 1.12)
    top = frame.rows[-1]
    assert len(rows) == 3
    cap = nm(frame.rules["Cnt_a"]) // 2 + nm(frame.rules["M1_c1"])
    half = nm(frame.rules["M1_a"]) // 2
    assert (top - half) - (rows[-2] + cap) >= space
    assert (top - half) - (rows[-1] + cap) < space


def test_gap_rows_at_the_contact_pitch(kit):
    frame = frame_of("vimux_mux2i_1", kit)
    pitch = nm(frame.rules["M1_a"]) + nm(frame.rules["M1_b"])
    n_top, p_bottom = frame.strip_contacts("n", 0.74)[-1], frame.strip_contacts("p", 1.12)[0]
    # three wires fit between the innermost contacts, one above another
    apart = []
    for y in frame.rows:
        if n_top < y < p_bottom and (not apart or y - apart[-1] >= pitch):
            apart.append(y)
    assert len(apart) == 3, frame.rows
    assert set(frame.via_rows) <= set(frame.rows)


def test_poly_contacts_at_staggered_heights(kit):
    frame = frame_of("vimux_mux2i_1", kit)
    low, middle, high = frame.poly_contacts
    pad = nm(frame.rules["Cnt_a"]) // 2 + nm(frame.rules["Cnt_d"])
    # the lowest and highest contact of a split column keep Gat_b between their pads
    assert (high - pad) - (low + pad) >= nm(frame.rules["Gat_b"])
    assert low < middle < high




def activ(path, template):
    layout = db.Layout()
    layout.read(str(path))
    return region(layout, layout.top_cells()[0], template.layers["Activ"]).merged()


def test_loosened_rule_values(loosened_rules):
    assert load_rules(ROOT / "rules" / "sg13g2.toml")["Cnt_c"] == 0.07
    assert loosened_rules["Cnt_c"] == 0.05
    assert {k: v for k, v in loosened_rules.items() if k != "Cnt_c"} == \
        {k: v for k, v in load_rules(ROOT / "rules" / "sg13g2.toml").items() if k != "Cnt_c"}


def test_loosened_rule_moves_layout(builds, kit):
    cell = LOOSENED_CELL
    template = kit[0]
    original = built_file("gds", cell, "gds")
    if ("patched", cell) in builds.failures:
        raise PatchedBuildFailed(builds.failures["patched", cell])
    patched = output(builds, "patched", cell, "gds", "gds")
    assert patched.read_bytes() != original.read_bytes()

    # the diffusion shrinks around its contacts
    before, after = activ(original, template), activ(patched, template)
    assert not (before ^ after).is_empty()
    assert after.area() < before.area()


# cases that need one freedom of the lattice


FREEDOMS = ("library:router:freedom_cases: the case routes without the track it was written for, "
            "so it does not show that track in use")


@pytest.fixture(scope="module", params=["top_track", "bottom_track"])
def freedom_routing(request, kit):
    topology = load(CASES / f"{request.param}.toml")
    # the corridor model alone, whose depth labels these cases were written for
    return request.param, route.route(grid_for(topology, first_placement(topology, kit), kit), choose=False)


def test_freedom_case_routes(freedom_routing):
    stem, routing = freedom_routing
    assert {net for _, net in routing.used()} >= {"X", "W"}
    assert routing.stats["solves"] >= 1


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=FREEDOMS)
def test_freedom_case_uses_its_track(freedom_routing):
    stem, routing = freedom_routing
    rows = route.track_use(routing)
    track = routing.grid.frame.rows[-1] if stem == "top_track" else routing.grid.frame.rows[0]
    assert "X" in rows.get(track, [])


# reading a model


def test_true_names_match_the_api():
    solver = z3.SolverFor("QF_FD")
    solver.from_string("(declare-const |on_1_A| Bool)(declare-const |on_2_A| Bool)"
                       "(declare-const |track:short| Bool)(declare-const |offset_0| Bool)"
                       "(assert |track:short|)(assert (or |on_1_A| |on_2_A|))(assert (not |on_2_A|))"
                       "(assert (not |offset_0|))")
    assert solver.check() == z3.sat
    model = solver.model()
    expected = {f"|{d.name()}|" for d in model.decls() if z3.is_true(model[d])}
    assert route._true_names(model) == expected == {"|on_1_A|", "|track:short|"}


def test_true_names_of_an_empty_model():
    solver = z3.SolverFor("QF_FD")
    assert solver.check() == z3.sat
    assert route._true_names(solver.model()) == set()


# the sketch: nets joined without pins, then a way to a pin for each signal net


@pytest.fixture(scope="module")
def einv_grid(kit):
    topology = cells.cell("vimux_einv_1")
    kept = cli._placement(json.loads((ROOT / "cells" / "vimux_einv_1.place.json").read_text()))
    return grid_for(topology, kept, kit)


def test_sketch_reaches_each_pin(einv_grid):
    sketcher = Sketcher(einv_grid)
    joined, clear, _, _ = sketcher.negotiate(einv_grid.nets, None, sketch.ROUNDS)
    assert set(joined) == set(clear) == set(einv_grid.nets)
    elements = einv_grid.elements
    # without an offset no landing is taken
    assert not any(elements[i].kind == "landing" for shapes in joined.values() for i in shapes)
    result = sketcher.run()
    assert set(result.routes) == set(result.clear) == set(einv_grid.nets)
    assert result.pinned == {"A", "EN", "Z"}
    for port in ("A", "EN", "Z"):
        assert any(elements[i].kind == "landing" for i in result.routes[port]), port
    # each pin's way keeps clear of the other nets
    for net, shapes in result.routes.items():
        zone = sketcher.zone(shapes)
        assert not any(zone & other for name, other in result.routes.items() if name != net), net


def test_sketch_without_landings_pins_nothing(einv_grid):
    sketcher = Sketcher(einv_grid)
    sketcher.landing = [False] * len(einv_grid.elements)
    result = sketcher.run()
    assert set(result.routes) == set(einv_grid.nets)
    assert result.pinned == set()


def test_overlapping_contacts_never_both(einv_grid):
    elements = einv_grid.elements
    conts = {i: e.shapes["cont"][0] for i, e in enumerate(elements) if "cont" in e.shapes}
    close = {(i, j): fills for i, j, rule, fills in einv_grid.close}
    touch = set(einv_grid.touch)
    overlapping = same = 0
    for i, a in conts.items():
        for j, b in conts.items():
            if i >= j:
                continue
            if a == b:
                # one square, drawn from either element
                same += 1
                assert (i, j) in touch
            elif lattice.touching(a, b) or lattice.box_distance(a, b) < nm(einv_grid.frame.rules["Cnt_b"]):
                # two squares that would merge into a bar, or stand too near: never both
                overlapping += lattice.touching(a, b)
                assert close.get((i, j)) == (), (elements[i].name, elements[j].name)
    assert same and overlapping


def test_loose_pin_pieces():
    def element(name, kind, box):
        return lattice.Element(name, kind, {"M1": [box]}, None, None)

    elements = [element("landing", "landing", (0, 0, 300, 160)),
                element("wire", "edge", (200, 0, 600, 160)),
                element("apart", "edge", (1000, 0, 1400, 160)),
                element("landing2", "landing", (1300, 0, 1600, 160))]
    # one piece holding a landing: nothing to cut
    assert route._loose_pin_pieces(elements, {0: "A", 1: "A"}, ["A"]) == []
    # a port in two pieces has both cut, whichever comes first in the routing
    assert sorted(route._loose_pin_pieces(elements, {0: "A", 1: "A", 2: "A"}, ["A"]), key=str) == \
        [("A", {0, 1}), ("A", {2})]
    assert sorted(route._loose_pin_pieces(elements, {2: "A", 0: "A", 3: "A"}, ["A"]), key=str) == \
        [("A", {0}), ("A", {2, 3})]
    # a net that is no port is not looked at
    assert route._loose_pin_pieces(elements, {0: "M", 2: "M"}, ["A"]) == []


def test_wall_case_routes_over_the_strap(kit):
    topology = load(CASES / "wall_top.toml")
    columns = place.pair_columns(topology)
    index = {column.label: number for number, column in enumerate(columns)}
    frame = generate.frame_for(topology, *kit)
    placement = place.Placement((place.Slot(index["MP2+MN2"], True, True),
                                 place.Slot(index["MP1+MN1"], True, True)), frame.sites(4))
    assert place.fits(placement, columns)
    routing = route.route(grid_for(topology, placement, kit), choose=False)
    rows = route.track_use(routing)
    assert any("X" in nets for row, nets in rows.items() if row > frame.strip_contacts("p", 1.12)[0])


CHOICE = ("library:router:choice_cases: the choice among negotiated trees leaves the router's freedom "
          "cases undecided, which the corridor model alone routes")


@pytest.mark.xfail(strict=True, raises=route.RouteError, reason=CHOICE)
@pytest.mark.parametrize("stem", ["top_track", "bottom_track"])
def test_choice_routes_the_freedom_cases(stem, kit):
    topology = load(CASES / f"{stem}.toml")
    route.route(grid_for(topology, first_placement(topology, kit), kit))
