import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from vimux.lef import LefError, abstract, write

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"

PORTS = {
    "Y": ("OUTPUT", "SIGNAL"),
    "A": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

METAL1, PIN, LABEL, BOUNDARY = (8, 0), (8, 2), (8, 25), (189, 4)


def three_site():
    rails = [(0, 3560, 1440, 4000), (0, -220, 1440, 220)]
    strap = (1100, 2800, 1300, 3560)
    a = (140, 1500, 400, 2100)
    y = [(700, 600, 950, 3000), (950, 1500, 1250, 1750)]
    internal = (140, 600, 400, 1200)
    return {
        "cell": "demo",
        METAL1: rails + [strap, a] + y + [internal],
        PIN: rails + [a] + y,
        LABEL: [("VDD", 720, 3780), ("VSS", 720, 0), ("A", 270, 1800), ("Y", 825, 1000)],
        BOUNDARY: [(0, 0, 1440, 3780)],
        "parent": None,
    }


def build(folder, spec, name="demo.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(spec["cell"])
    for layer in (METAL1, PIN, BOUNDARY):
        index = layout.layer(*layer)
        for box in spec[layer]:
            cell.shapes(index).insert(db.Box(*box))
    index = layout.layer(*LABEL)
    for text, x, y in spec[LABEL]:
        cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
    if spec["parent"]:
        parent = layout.create_cell(spec["parent"])
        parent.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def pins(text):
    found = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M):
        found[name] = rects(body)
    return found


def rects(body):
    return sorted(tuple(float(value) for value in line.split()) for line in re.findall(r"RECT ([-\d. ]+) ;", body))


def obstructions(text):
    match = re.search(r"^  OBS\n(.*?)^  END$", text, re.S | re.M)
    return rects(match.group(1)) if match else []


@pytest.fixture
def demo(tmp_path):
    return build(tmp_path, three_site())


def test_size_and_site(demo):
    text = abstract(demo, "demo", PORTS)
    assert "  SIZE 1.44 BY 3.78 ;\n" in text
    assert "  SITE CoreSite ;\n" in text
    assert "  FOREIGN demo 0 0 ;\n" in text
    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert text.endswith("END demo\n\nEND LIBRARY\n")


def test_pin_rects(demo):
    text = abstract(demo, "demo", PORTS)
    assert pins(text) == {
        "Y": [(0.7, 0.6, 0.95, 3.0), (0.95, 1.5, 1.25, 1.75)],
        "A": [(0.14, 1.5, 0.4, 2.1)],
        "VDD": [(0.0, 3.56, 1.44, 4.0), (1.1, 2.8, 1.3, 3.56)],
        "VSS": [(0.0, -0.22, 1.44, 0.22)],
    }
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == list(PORTS)


def test_supply_pins_abut(demo):
    text = abstract(demo, "demo", PORTS)
    for name, (_, use) in PORTS.items():
        body = re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", text, re.S | re.M).group(1)
        assert (f"    USE {use} ;" in body) and (("SHAPE ABUTMENT" in body) == (use != "SIGNAL"))


def test_obstruction_is_internal_piece(demo):
    assert obstructions(abstract(demo, "demo", PORTS)) == [(0.14, 0.6, 0.4, 1.2)]


def test_no_obstruction_section_without_internal_metal(tmp_path):
    spec = three_site()
    spec[METAL1].remove((140, 600, 400, 1200))
    assert "OBS" not in abstract(build(tmp_path, spec), "demo", PORTS)


def test_deterministic(demo, tmp_path):
    first = abstract(demo, "demo", PORTS)
    second = abstract(build(tmp_path, three_site(), "again.gds"), "demo", PORTS)
    assert first == second
    assert first == (CASES / "lef_three_site.lef").read_text()


def test_shape_order_does_not_matter(demo, tmp_path):
    spec = three_site()
    for layer in (METAL1, PIN, LABEL):
        spec[layer].reverse()
    assert abstract(build(tmp_path, spec, "reversed.gds"), "demo", PORTS) == abstract(demo, "demo", PORTS)


def test_write(demo, tmp_path):
    out = tmp_path / "lef" / "demo.lef"
    write(demo, "demo", PORTS, out, site="CoreSite")
    assert out.read_text() == abstract(demo, "demo", PORTS)


def test_numbers_trimmed(demo):
    text = abstract(demo, "demo", PORTS)
    for value in re.findall(r"RECT ([-\d. ]+) ;", text):
        for number in value.split():
            assert re.fullmatch(r"-?\d+(\.\d{0,2}[1-9])?", number), number


def test_whole_sites_pass(tmp_path):
    spec = three_site()
    spec[BOUNDARY] = [(0, 0, 1920, 3780)]
    assert "  SIZE 1.92 BY 3.78 ;\n" in abstract(build(tmp_path, spec), "demo", PORTS)


def test_missing_gds(tmp_path):
    with pytest.raises(LefError, match="no such file"):
        abstract(tmp_path / "none.gds", "demo", PORTS)


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(LefError, match="cannot read"):
        abstract(path, "demo", PORTS)


def test_no_cell_of_that_name(demo):
    with pytest.raises(LefError, match="no cell named other"):
        abstract(demo, "other", PORTS)


def test_cell_not_top(tmp_path):
    spec = three_site()
    spec["parent"] = "wrapper"
    with pytest.raises(LefError, match="not a top cell"):
        abstract(build(tmp_path, spec), "demo", PORTS)


def broken(change):
    spec = three_site()
    change(spec)
    return spec


def foreign_pin(spec):
    spec[PIN].append((1100, 2900, 1300, 3100))
    spec[LABEL].append(("Y", 1200, 3000))


FAULTS = {
    "no boundary": (lambda spec: spec[BOUNDARY].clear(), "has no prBoundary"),
    "boundary of two boxes": (lambda spec: spec[BOUNDARY].append((2000, 0, 2480, 3780)), "not one rectangle"),
    "boundary off origin": (lambda spec: spec[BOUNDARY].__setitem__(0, (480, 0, 1920, 3780)), r"starts at \(0.48, 0\)"),
    "height 5 nm over": (lambda spec: spec[BOUNDARY].__setitem__(0, (0, 0, 1440, 3785)), "height .* 3.785 um"),
    "height 5 nm under": (lambda spec: spec[BOUNDARY].__setitem__(0, (0, 0, 1440, 3775)), "height .* 3.775 um"),
    "width 5 nm over": (lambda spec: spec[BOUNDARY].__setitem__(0, (0, 0, 1445, 3780)), "width .* 1.445 um"),
    "width 5 nm under": (lambda spec: spec[BOUNDARY].__setitem__(0, (0, 0, 1435, 3780)), "width .* 1.435 um"),
    "port without pin shape": (lambda spec: spec[PIN].remove((140, 1500, 400, 2100)), "label A .* lies on no pin shape"),
    "port without label": (lambda spec: spec[LABEL].pop(2), "pin shape at .* has no label"),
    "label with no port": (lambda spec: spec[LABEL].append(("B", 170, 700)), "label B .* names no port"),
    "label off its pin": (lambda spec: spec[LABEL].append(("A", 270, 900)), r"label A at \(0.27, 0.9\) lies on no pin shape"),
    "pin beyond Metal1": (lambda spec: spec[PIN].append((140, 2100, 400, 2200)), "pin shape of A .* not covered by Metal1"),
    "two labels on one pin": (lambda spec: spec[LABEL].append(("A", 825, 2000)), "short, one pin shape .* carries labels A, Y"),
    "Metal1 bridge": (lambda spec: spec[METAL1].append((400, 1600, 700, 1700)), "short, Metal1 .* touches pin shapes of A, Y"),
    "pin on foreign Metal1": (foreign_pin, "short, Metal1 .* touches pin shapes of VDD, Y"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_faults(tmp_path, fault):
    change, message = FAULTS[fault]
    path = build(tmp_path, broken(change))
    with pytest.raises(LefError, match=message):
        abstract(path, "demo", PORTS)


def test_diagonal_metal(tmp_path):
    path = build(tmp_path, three_site())
    layout = db.Layout()
    layout.read(str(path))
    triangle = db.Polygon([db.Point(140, 2400), db.Point(400, 2400), db.Point(140, 2660)])
    layout.cell("demo").shapes(layout.layer(*METAL1)).insert(triangle)
    layout.write(str(path))
    with pytest.raises(LefError, match=r"Metal1 shape at \(0.14, 2.4\) is not Manhattan"):
        abstract(path, "demo", PORTS)


def test_port_missing_from_layout(demo):
    with pytest.raises(LefError, match="port B has no labelled pin shape"):
        abstract(demo, "demo", {**PORTS, "B": ("INPUT", "SIGNAL")})


@pytest.mark.parametrize("entry, message", [
    (("IN", "SIGNAL"), "direction 'IN'"),
    (("INPUT", "CLOCKED"), "use 'CLOCKED'"),
    ("INPUT", "expected"),
])
def test_bad_port_entry(demo, entry, message):
    with pytest.raises(LefError, match=message):
        abstract(demo, "demo", {**PORTS, "A": entry})


def test_no_ports(demo):
    with pytest.raises(LefError, match="no ports"):
        abstract(demo, "demo", {})


def test_unknown_layer_key(demo):
    with pytest.raises(LefError, match="unknown layer key 'via1'"):
        abstract(demo, "demo", PORTS, layers={"via1": (19, 0)})


def test_layer_override(tmp_path):
    spec = three_site()
    spec[BOUNDARY] = []
    layout_path = build(tmp_path, spec)
    layout = db.Layout()
    layout.read(str(layout_path))
    layout.cell("demo").shapes(layout.layer(235, 0)).insert(db.Box(0, 0, 1440, 3780))
    layout.write(str(layout_path))
    assert "  SIZE 1.44 BY 3.78 ;\n" in abstract(layout_path, "demo", PORTS, layers={"boundary": (235, 0)})


def kit_pins(cell):
    text = (KIT / "lef" / "sg13g2_stdcell.lef").read_text()
    match = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", text, re.S | re.M)
    assert match, f"MACRO {cell} not found in the kit LEF"
    found = pins(match.group(1))
    assert found and all(found.values()), f"no PIN rectangles parsed for {cell}"
    return found


def union(boxes):
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.Box(*(round(value * 1000) for value in box)))
    return shapes.merged()


def test_kit_inverter_matches_kit_lef():
    text = abstract(KIT / "gds" / "sg13g2_stdcell.gds", "sg13g2_inv_1", {
        "Y": ("OUTPUT", "SIGNAL"),
        "A": ("INPUT", "SIGNAL"),
        "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
    })
    assert "  SIZE 1.44 BY 3.78 ;\n" in text
    assert "OBS" not in text
    ours, kit = pins(text), kit_pins("sg13g2_inv_1")
    assert sorted(ours) == sorted(kit) == ["A", "VDD", "VSS", "Y"]
    for name in kit:
        mine, theirs = union(ours[name]), union(kit[name])
        assert mine.area() == theirs.area() > 0, name
        assert (mine ^ theirs).is_empty(), name
