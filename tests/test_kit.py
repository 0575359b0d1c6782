import dataclasses

import klayout.db as db
import pytest

from vimux.kit import KITS, KitError, Template, check_template, kit_dir, kit_file, read_template, template_margin
from vimux.rules import load_rules

PLAN = Template(
    kit="ihp-sg13g2",
    height=3.78,
    site="CoreSite",
    site_width=0.48,
    vss_rail=(-0.22, 0.22),
    vdd_rail=(3.56, 4.00),
    nwell=(1.75, 4.17),
    nwell_overhang=0.24,
    psd_tie=(-0.18, 0.18),
    psd_pmos=(1.76, 3.60),
    psd_overhang=0.07,
    sub_tie=(-0.15, 0.15),
    well_tie=(3.63, 3.93),
    tie_contact=(0.24, 0.48),
    pin_grid=(0.48, 0.42),
    layers={
        "Activ": (1, 0),
        "GatPoly": (5, 0),
        "Cont": (6, 0),
        "Metal1": (8, 0),
        "Metal1.pin": (8, 2),
        "Metal1.text": (8, 25),
        "pSD": (14, 0),
        "NWell": (31, 0),
        "prBoundary": (189, 4),
    },
    kit_margins={"Activ": 0.11, "GatPoly": 0.105, "Metal1": 0.105},
    margins={"Activ": 0.11, "GatPoly": 0.09, "Metal1": 0.09},
    tightest={
        "Activ": ["sg13g2_nand2b_2", "sg13g2_o21ai_1", "sg13g2_xor2_1"],
        "GatPoly": ["sg13g2_and2_1", "sg13g2_and2_2"],
        "Metal1": ["sg13g2_and2_1", "sg13g2_and2_2"],
    },
)

MARGIN_RULES = {"Activ": "Act_b", "GatPoly": "Gat_b", "Metal1": "M1_b"}
FIELDS = [field.name for field in dataclasses.fields(Template)]


@pytest.fixture(scope="module")
def template():
    return read_template()


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def fake_kit(root, gds=None, skip=()):
    # links the kit's own files into a tree under root, with the GDS replaced or left out
    kit = KITS["ihp-sg13g2"]
    for item in ("lef", "tech_lef", "layer_properties"):
        if item in skip:
            continue
        path = root / "ihp-sg13g2" / getattr(kit, item)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.symlink_to(kit_file(item=item))
    path = root / "ihp-sg13g2" / kit.gds
    path.parent.mkdir(parents=True, exist_ok=True)
    if isinstance(gds, bytes):
        path.write_bytes(gds)
    elif gds is not None:
        layout = db.Layout()
        layout.read(str(kit_file(item="gds")))
        gds(layout)
        layout.write(str(path))
    return root


def box(layout, x0, y0, x1, y1):
    return db.Box(*(int(round(value / layout.dbu)) for value in (x0, y0, x1, y1)))


def add(layout, cell, layer, x0, y0, x1, y1):
    layout.cell(cell).shapes(layout.layer(*PLAN.layers[layer])).insert(box(layout, x0, y0, x1, y1))


# template against the kit


@pytest.mark.parametrize("field", FIELDS)
def test_field_matches_plan(template, field):
    check_template(template, dataclasses.replace(template, **{field: getattr(PLAN, field)}))


def test_template_matches_plan(template):
    check_template(template, PLAN)


def test_caller_cannot_change_cache(template):
    first = read_template()
    first.margins["Activ"] = 1.0
    first.tightest["Activ"].append("sg13g2_inv_1")
    second = read_template()
    assert second.margins["Activ"] == 0.11
    assert "sg13g2_inv_1" not in second.tightest["Activ"]


# check_template limits


@pytest.mark.parametrize(
    "change",
    [
        {"height": 3.785},
        {"height": 3.775},
        {"vss_rail": (-0.22, 0.225)},
        {"vss_rail": (-0.215, 0.22)},
        {"vdd_rail": (3.555, 4.00)},
        {"vdd_rail": (3.56, 4.005)},
        {"nwell": (1.745, 4.17)},
        {"nwell_overhang": 0.245},
        {"psd_tie": (-0.18, 0.185)},
        {"psd_pmos": (1.765, 3.60)},
        {"psd_overhang": 0.065},
        {"sub_tie": (-0.15, 0.155)},
        {"well_tie": (3.625, 3.93)},
        {"tie_contact": (0.245, 0.48)},
        {"pin_grid": (0.48, 0.425)},
        {"site_width": 0.485},
        {"site": "CoreSiteX"},
        {"kit": "nokit"},
        {"margins": {"Activ": 0.105, "GatPoly": 0.09, "Metal1": 0.09}},
        {"margins": {"Activ": 0.11, "GatPoly": 0.085, "Metal1": 0.09}},
        {"margins": {"Activ": 0.11, "GatPoly": 0.09, "Metal1": 0.085}},
        {"kit_margins": {"Activ": 0.105, "GatPoly": 0.105, "Metal1": 0.105}},
        {"layers": {**PLAN.layers, "prBoundary": (189, 0)}},
        {"tightest": {**PLAN.tightest, "Metal1": ["sg13g2_and2_1"]}},
        {"margins": {"Activ": 0.11, "GatPoly": 0.09}},
    ],
)
def test_five_nanometres_off_fails(template, change):
    expected = dataclasses.replace(PLAN, **change)
    with pytest.raises(KitError, match=rf"(: |; ){next(iter(change))} is"):
        check_template(template, expected)


def test_within_tolerance_passes(template):
    check_template(template, dataclasses.replace(PLAN, height=3.78 + 5e-7, vss_rail=(-0.22 - 5e-7, 0.22)))


def test_every_differing_field_is_listed(template):
    expected = dataclasses.replace(PLAN, height=3.785, psd_overhang=0.065)
    with pytest.raises(KitError) as error:
        check_template(template, expected)
    assert "height" in str(error.value) and "psd_overhang" in str(error.value)


# R1 margins


def implant_floor(layer, template, rules):
    return rules["pSD_c"] - template.psd_overhang if layer == "Activ" else 0.0


@pytest.mark.parametrize("layer", MARGIN_RULES)
def test_margin_abuts_kit_and_itself(template, rules, layer):
    rule, margin, kit_margin = rules[MARGIN_RULES[layer]], template.margins[layer], template.kit_margins[layer]
    floor = implant_floor(layer, template, rules)
    assert margin + kit_margin >= rule - 1e-9
    assert 2 * margin >= rule - 1e-9
    assert margin >= floor - 1e-9
    less = margin - 0.005
    assert less + kit_margin < rule - 1e-9 or 2 * less < rule - 1e-9 or less < floor - 1e-9


def test_activ_margin_keeps_pmos_in_psd(template, rules):
    # a pmos strip at the edge has pSD psd_overhang past the cell edge, and pSD.c asks 0.18 um (R14)
    assert template.margins["Activ"] == 0.11
    assert round(template.margins["Activ"] + template.psd_overhang, 6) >= rules["pSD_c"]
    assert round(0.105 + template.psd_overhang, 6) < rules["pSD_c"]


def test_margin_implant_floor_wins():
    assert template_margin(0.21, 0.11, floor=0.11) == 0.11
    assert template_margin(0.21, 0.11, floor=0.104) == 0.105
    assert template_margin(0.21, 0.11, floor=0.1051) == 0.11


def test_margin_first_term_wins():
    assert template_margin(0.18, 0.05) == 0.13


def test_margin_half_rule_wins():
    assert template_margin(0.18, 0.105) == 0.09
    assert template_margin(0.21, 0.11) == 0.105


def test_margin_equal_terms():
    assert template_margin(0.2, 0.1) == 0.1


def test_margin_rounds_up_to_grid():
    assert template_margin(0.2, 0.043) == 0.16
    assert template_margin(0.2, 0.043, grid=0.01) == 0.16
    assert template_margin(0.21, 0.001, grid=0.01) == 0.21


def test_margin_rejects_zero_grid():
    with pytest.raises(ValueError):
        template_margin(0.18, 0.1, grid=0)


# kit files


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit_dir("nokit")
    with pytest.raises(KitError, match="nokit"):
        read_template("nokit")


def test_missing_kit_folder(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        kit_dir(pdk_root=tmp_path)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_dir()


def test_missing_gds(tmp_path):
    fake_kit(tmp_path)
    with pytest.raises(KitError, match="sg13g2_stdcell.gds is missing"):
        read_template(pdk_root=tmp_path)


def test_garbled_gds(tmp_path):
    fake_kit(tmp_path, gds=bytes(range(256)) * 16)
    with pytest.raises(KitError, match="cannot read kit GDS .*sg13g2_stdcell.gds"):
        read_template(pdk_root=tmp_path)


@pytest.mark.parametrize("item, name", [("lef", "sg13g2_stdcell.lef"), ("tech_lef", "sg13g2_tech.lef"), ("layer_properties", "sg13g2.lyp")])
def test_missing_kit_file(tmp_path, item, name):
    fake_kit(tmp_path, gds=lambda layout: None, skip=(item,))
    with pytest.raises(KitError, match=f"{name} is missing"):
        read_template(pdk_root=tmp_path)


def test_garbled_lef(tmp_path):
    fake_kit(tmp_path, gds=lambda layout: None, skip=("lef",))
    own_file(tmp_path, "lef").write_text("VERSION 5.7 ;\nSITE Core\nEND Core\n")
    with pytest.raises(KitError, match="sg13g2_stdcell.lef has no SITE CoreSite"):
        read_template(pdk_root=tmp_path)


def own_file(root, item):
    path = root / "ihp-sg13g2" / getattr(KITS["ihp-sg13g2"], item)
    path.parent.mkdir(parents=True, exist_ok=True)
    return path


def test_garbled_layer_properties(tmp_path):
    fake_kit(tmp_path, gds=lambda layout: None, skip=("layer_properties",))
    own_file(tmp_path, "layer_properties").write_text("<layer-properties><properties>")
    with pytest.raises(KitError, match="sg13g2.lyp"):
        read_template(pdk_root=tmp_path)


def test_layer_properties_without_entry(tmp_path):
    fake_kit(tmp_path, gds=lambda layout: None, skip=("layer_properties",))
    text = kit_file(item="layer_properties").read_text().replace("<name>pSD.drawing</name>", "<name>pSD.other</name>")
    own_file(tmp_path, "layer_properties").write_text(text)
    with pytest.raises(KitError, match="no layer pSD.drawing"):
        read_template(pdk_root=tmp_path)


# kit cells that disagree or lack a layer


def test_missing_layer(tmp_path):
    fake_kit(tmp_path, gds=lambda layout: layout.delete_layer(layout.find_layer(*PLAN.layers["pSD"])))
    with pytest.raises(KitError, match=r"no layer pSD \(14/0\)"):
        read_template(pdk_root=tmp_path)


def test_rail_moved_in_one_cell(tmp_path):
    fake_kit(tmp_path, gds=lambda layout: add(layout, "sg13g2_inv_1", "Metal1", 0, 3.99, 1.44, 4.005))
    with pytest.raises(KitError, match="disagree on Metal1 rails.*sg13g2_inv_1"):
        read_template(pdk_root=tmp_path)


def test_nwell_moved_at_one_edge(tmp_path):
    fake_kit(tmp_path, gds=lambda layout: add(layout, "sg13g2_inv_1", "NWell", 1.0, 1.745, 1.44, 2.0))
    with pytest.raises(KitError, match="disagree on NWell at the cell edges.*sg13g2_inv_1 right"):
        read_template(pdk_root=tmp_path)


def widen_left(overhang):
    def widen(layout):
        for cell in layout.each_cell():
            add(layout, cell.name, "NWell", -overhang, 1.75, 0, 4.17)

    return widen


def test_overhang_without_majority(tmp_path):
    # 84 left edges at 0.31 um against 84 right edges at other values
    fake_kit(tmp_path, gds=widen_left(0.31))
    with pytest.raises(KitError, match="no NWell overhang holds a majority"):
        read_template(pdk_root=tmp_path)


def test_overhang_with_majority_of_two(tmp_path):
    # two kit cells draw 0.30 um on the right, so 86 of 168 edges hold 0.30 um
    fake_kit(tmp_path, gds=widen_left(0.30))
    assert read_template(pdk_root=tmp_path).nwell_overhang == 0.30


def test_tie_contact_off_pitch(tmp_path):
    fake_kit(tmp_path, gds=lambda layout: add(layout, "sg13g2_inv_1", "Cont", 0.40, -0.08, 0.56, 0.08))
    with pytest.raises(KitError, match="sg13g2_inv_1 has a tie contact off the pitch"):
        read_template(pdk_root=tmp_path)


def test_least_margin_on_either_edge(tmp_path, rules):
    def narrow(layout):
        add(layout, "sg13g2_inv_1", "Activ", 0.10, 1.40, 0.30, 1.60)
        add(layout, "sg13g2_inv_1", "Metal1", 1.44 - 0.40, 1.30, 1.44 - 0.095, 1.50)
        add(layout, "sg13g2_inv_2", "Metal1", 0.10, 1.30, 0.40, 1.50)

    fake_kit(tmp_path, gds=narrow)
    measured = read_template(pdk_root=tmp_path)
    assert measured.kit_margins == {"Activ": 0.10, "GatPoly": 0.105, "Metal1": 0.095}
    assert measured.tightest["Activ"] == ["sg13g2_inv_1"]
    assert measured.tightest["Metal1"] == ["sg13g2_inv_1"]
    assert measured.margins["Activ"] == template_margin(rules["Act_b"], 0.10) == 0.11
    assert measured.margins["Metal1"] == template_margin(rules["M1_b"], 0.095) == 0.09


@pytest.mark.parametrize("low, high, margin", [(0.20, 0.29, 0.105), (0.20, 0.31, 0.05), (3.49, 3.60, 0.105), (3.47, 3.60, 0.05)])
def test_margin_band_ends(tmp_path, low, high, margin):
    fake_kit(tmp_path, gds=lambda layout: add(layout, "sg13g2_inv_1", "GatPoly", 0.05, low, 0.30, high))
    assert read_template(pdk_root=tmp_path).kit_margins["GatPoly"] == margin
