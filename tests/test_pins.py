from pathlib import Path

import klayout.db as db
import pytest

from vimux.pins import PinError, landings
from vimux.topology import SUPPLIES

BUILD = Path(__file__).resolve().parent.parent / "build"
TWO_LANDINGS = "library:pins:two_landings: pins cover one Via1 landing of the block router's grid, not two"


def pin_cell(path, template, boxes, label="A"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case_pin")
    metal = layout.layer(*template.layers["Metal1"])
    pin = layout.layer(*template.layers["Metal1.pin"])
    text = layout.layer(*template.layers["Metal1.text"])
    for box in boxes:
        top.shapes(metal).insert(db.Box(*box))
        top.shapes(pin).insert(db.Box(*box))
    x0, y0, x1, y1 = boxes[0]
    top.shapes(text).insert(db.Text(label, db.Trans(db.Vector((x0 + x1) // 2, (y0 + y1) // 2))))
    layout.write(str(path))
    return path


def test_bar_over_two_points(tmp_path, kit):
    # a 0.29 x 0.21 landing at x 0.48 and 0.96, y 1.26, joined by a bar
    path = pin_cell(tmp_path / "two.gds", kit[0], [(335, 1155, 1105, 1365)])
    assert landings(path, "case_pin", *kit)["A"] == [(480, 1260), (960, 1260)]


def test_bar_5_nm_short_of_the_second_point(tmp_path, kit):
    path = pin_cell(tmp_path / "short.gds", kit[0], [(335, 1155, 1100, 1365)])
    assert landings(path, "case_pin", *kit)["A"] == [(480, 1260)]


def test_bar_5_nm_too_thin(tmp_path, kit):
    path = pin_cell(tmp_path / "thin.gds", kit[0], [(335, 1160, 1105, 1365)])
    assert landings(path, "case_pin", *kit)["A"] == []


def test_upright_landing(tmp_path, kit):
    path = pin_cell(tmp_path / "upright.gds", kit[0], [(375, 1115, 585, 1405)])
    assert landings(path, "case_pin", *kit)["A"] == [(480, 1260)]


def test_missing_and_garbled_layout(tmp_path, kit):
    with pytest.raises(PinError):
        landings(tmp_path / "none.gds", "case_pin", *kit)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02junk" * 8)
    with pytest.raises(PinError):
        landings(garbled, "case_pin", *kit)


def test_unlabelled_cell_fails(tmp_path, kit):
    layout = db.Layout()
    layout.create_cell("case_pin")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(PinError):
        landings(path, "case_pin", *kit)


def built_pins(cell, kit):
    path = BUILD / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: make builds it before pytest")
    return {name: points for name, points in landings(path, cell, *kit).items() if name not in SUPPLIES}


@pytest.mark.parametrize("cell", ["vimux_einv_1", "vimux_mux2i_1"])
def test_pins_cover_one_landing(cell, kit):
    for name, points in built_pins(cell, kit).items():
        assert points, f"{cell} pin {name} covers no Via1 landing"


@pytest.mark.xfail(strict=True, reason=TWO_LANDINGS)
@pytest.mark.parametrize("cell", ["vimux_einv_1", "vimux_mux2i_1"])
def test_pins_cover_two_landings(cell, kit):
    for name, points in built_pins(cell, kit).items():
        assert len(points) >= 2, f"{cell} pin {name} covers {len(points)} landings: {points}"
