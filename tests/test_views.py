import re
from pathlib import Path

import pytest

from vimux import cells, characterise, clash, liberty, place, schematic, verilog

CASES = Path(__file__).parent / "cases"
TOPOLOGIES = list(cells.CELLS)
# the drawn cells, which have committed views, are the Makefile's
LIBRARY = re.search(r"^CELLS := (.*)$", Path("Makefile").read_text(), re.M).group(1).split()
BUFFERED = ["vimux_mux2_4", "vimux_mux4_2"]
TYPICAL = Path("lib/vimux_typ_1p20V_25C.lib")


# no cell of the kit again

@pytest.fixture(scope="module")
def kit_liberty():
    return clash.kit_liberty()


def test_no_cell_repeats_the_kit(kit_liberty):
    assert clash.clashes([clash.of_topology(cells.cell(name)) for name in TOPOLOGIES], kit_liberty) == []


@pytest.mark.parametrize("case", ["clash/ebufn_4.toml", "clash/ebufn_4_renamed.toml"])
def test_made_up_clash_is_found(kit_liberty, case):
    found = clash.clashes([clash.load(CASES / case)], kit_liberty)
    assert found and "sg13g2_ebufn_4" in found[0]


def test_same_function_at_another_drive_passes(kit_liberty):
    cell = clash.load(CASES / "clash" / "ebufn_4.toml")
    other = clash.Function("vimux_ebufn_3", cell.inputs, cell.functions, cell.three_state)
    assert clash.clashes([other], kit_liberty) == []


def test_kit_name_is_found(kit_liberty):
    cell = clash.Function("sg13g2_inv_1", ("A",), {"Y": "A"})
    assert "sg13g2_inv_1 is a kit cell's name" in clash.clashes([cell], kit_liberty)


def test_unreadable_liberty_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (broken) {\n  cell (x) {\n    area : 1;\n")
    with pytest.raises(clash.ClashError, match="not closed"):
        clash.clashes([clash.of_topology(cells.cell("vimux_einv_1"))], path)
    with pytest.raises(clash.ClashError, match="no such Liberty"):
        clash.clashes([clash.of_topology(cells.cell("vimux_einv_1"))], tmp_path / "none.lib")


def test_unknown_kit_fails():
    with pytest.raises(clash.ClashError, match="nokit"):
        clash.kit_liberty("nokit")


# sizing from each schematic

@pytest.mark.parametrize("cell", TOPOLOGIES)
def test_last_stage_has_the_widths_of_the_kit_inverter(cell):
    strength = characterise.drive(cell)
    topology = cells.cell(cell)
    unit = schematic.unit_widths(strength)
    assert schematic.sizing_faults(f"cells/{cell}.cdl", cell, topology.outputs, strength, unit) == []


def test_stack_of_the_wrong_width_fails():
    faults = schematic.sizing_faults(CASES / "einv_wide_stack.cdl", "vimux_einv_1", ["Z"], 1,
                                     schematic.unit_widths(1))
    assert len(faults) == 1 and "MP_E" in faults[0]


def test_stack_just_off_the_kit_width_fails(tmp_path):
    path = tmp_path / "einv.cdl"
    path.write_text(Path("cells/vimux_einv_1.cdl").read_text().replace("MN_E NX EN VSS VSS sg13_lv_nmos m=1 w=740.00n",
                                                                       "MN_E NX EN VSS VSS sg13_lv_nmos m=1 w=745.00n"))
    faults = schematic.sizing_faults(path, "vimux_einv_1", ["Z"], 1, schematic.unit_widths(1))
    assert len(faults) == 1 and "MN_E" in faults[0]


def test_stack_is_the_last_stage():
    ports, devices = schematic.read("cells/vimux_einv_1.cdl", "vimux_einv_1")
    assert [d.name for d in schematic.last_stage(ports, devices, "Z")] == ["MN_A", "MN_E", "MP_A", "MP_E"]


def fingered(text, name, count, width):
    """the schematic with one device written as count fingers of the given width"""
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    words = line.split()
    fingers = [" ".join([f"{name}_{index}", *words[1:6], f"m=1 w={width} l=130.00n ng=1"]) for index in range(count)]
    return text.replace(line, "\n".join(fingers))


def test_fingers_of_a_stage_are_added(tmp_path):
    text = Path("cells/vimux_mux2_4.cdl").read_text()
    for name, count, width in (("MP_X", 4, "1.12u"), ("MN_X", 4, "740.00n"), ("MP_XB", 2, "1.12u"), ("MN_XB", 2, "740.00n")):
        text = fingered(text, name, count, width)
    path = tmp_path / "fingers.cdl"
    path.write_text(text)
    assert schematic.sizing_faults(path, "vimux_mux2_4", ["X"], 4, schematic.unit_widths(4)) == []
    assert schematic.buffer_faults(path, "vimux_mux2_4", ["X"]) == []

    # a finger short
    path.write_text(text.replace("MP_X_3 X XB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n", ""))
    faults = schematic.sizing_faults(path, "vimux_mux2_4", ["X"], 4, schematic.unit_widths(4))
    assert faults == ["vimux_mux2_4: MP_X_0+MP_X_1+MP_X_2 is 3.36 um wide, sg13g2_inv_4's pmos is 4.48 um"]
    assert len(schematic.buffer_faults(path, "vimux_mux2_4", ["X"])) == 1


def test_stack_of_fingers_is_the_last_stage(tmp_path):
    text = Path("cells/vimux_einv_1.cdl").read_text()
    for name, width in (("MP_A", "560.00n"), ("MP_E", "560.00n"), ("MN_A", "370.00n"), ("MN_E", "370.00n")):
        text = fingered(text, name, 2, width)
    path = tmp_path / "einv.cdl"
    path.write_text(text)
    ports, devices = schematic.read(path, "vimux_einv_1")
    assert len(schematic.last_stage(ports, devices, "Z")) == 8
    assert schematic.sizing_faults(path, "vimux_einv_1", ["Z"], 1, schematic.unit_widths(1)) == []


# transmission gates: unit width in the 2:1 cells, the widest that leave the outer lanes in the 4:1 cells
PASS_WIDTHS = {"vimux_mux2i_1": (cells.PMOS_UNIT, cells.NMOS_UNIT), "vimux_mux2_4": (cells.PMOS_UNIT, cells.NMOS_UNIT),
               "vimux_mux4_2": (cells.PMOS_PASS, cells.NMOS_PASS)}


@pytest.mark.parametrize("cell", sorted(PASS_WIDTHS))
def test_pass_devices_have_their_widths(cell):
    _, devices = schematic.read(f"cells/{cell}.cdl", cell)
    found = schematic.pass_devices(devices)
    expected = {d.name for pair in place.transmission_gates(cells.cell(cell)) for d in pair}
    assert {d.name for d in found} == expected
    assert schematic.pass_faults(f"cells/{cell}.cdl", cell, dict(zip("pn", PASS_WIDTHS[cell]))) == []
    # the topology draws the widths that the schematic has
    drawn = {d.name: d.width for d in cells.cell(cell).devices}
    assert all(drawn[d.name] == pytest.approx(d.width) for d in found)


def test_pass_device_at_unit_width_in_the_tree_fails(tmp_path):
    path = tmp_path / "mux4.cdl"
    path.write_text(Path("cells/vimux_mux4_2.cdl").read_text().replace(
        "MN_B1 M S1 N23 VSS sg13_lv_nmos m=1 w=510.00n", "MN_B1 M S1 N23 VSS sg13_lv_nmos m=1 w=740.00n"))
    faults = schematic.pass_faults(path, "vimux_mux4_2", dict(zip("pn", PASS_WIDTHS["vimux_mux4_2"])))
    assert faults == ["vimux_mux4_2: MN_B1 is 0.74 um wide, its pass nmos should be 0.51 um"]


def test_pass_widths_of_a_missing_schematic_fail(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no such schematic"):
        schematic.pass_faults(tmp_path / "none.cdl", "vimux_mux4_2", {"p": 0.89, "n": 0.51})


def test_inverters_are_no_pass_devices():
    _, devices = schematic.read("cells/vimux_einv_1.cdl", "vimux_einv_1")
    assert schematic.pass_devices(devices) == []


# output buffer ratio

@pytest.mark.parametrize("cell", BUFFERED)
def test_first_buffer_inverter_is_half_the_second(cell):
    assert schematic.buffer_faults(f"cells/{cell}.cdl", cell, cells.cell(cell).outputs) == []


def test_equal_buffer_inverters_fail():
    faults = schematic.buffer_faults(CASES / "mux2_4_equal_buffer.cdl", "vimux_mux2_4", ["X"])
    assert faults == ["vimux_mux2_4: the nmos of the inverter onto XB is 2.96 um wide, not half of the 2.96 um onto X",
                      "vimux_mux2_4: the pmos of the inverter onto XB is 4.48 um wide, not half of the 4.48 um onto X"]
    # the last stage alone is still that of sg13g2_inv_4
    assert schematic.sizing_faults(CASES / "mux2_4_equal_buffer.cdl", "vimux_mux2_4", ["X"], 4,
                                   schematic.unit_widths(4)) == []


def test_unbuffered_cell_has_no_buffer():
    faults = schematic.buffer_faults("cells/vimux_mux2i_1.cdl", "vimux_mux2i_1", ["Y"])
    assert faults == ["vimux_mux2i_1: M, the input of the inverter onto Y, is not driven by an inverter"]
    faults = schematic.buffer_faults("cells/vimux_einv_1.cdl", "vimux_einv_1", ["Z"])
    assert faults == ["vimux_einv_1: Z is not driven by an inverter"]


def test_buffer_of_a_missing_or_garbled_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no such schematic"):
        schematic.buffer_faults(tmp_path / "none.cdl", "vimux_mux2_4", ["X"])
    text = Path("cells/vimux_mux2_4.cdl").read_text()
    path = tmp_path / "garbled.cdl"
    path.write_text(text[:text.index("MN_X X XB") + len("MN_X X XB")])
    with pytest.raises(schematic.SchematicError, match="MN_X has too few terminals"):
        schematic.buffer_faults(path, "vimux_mux2_4", ["X"])
    path.write_text(text.replace(".ENDS", ""))
    with pytest.raises(schematic.SchematicError, match="not closed"):
        schematic.buffer_faults(path, "vimux_mux2_4", ["X"])


def test_broken_schematic_fails(tmp_path):
    path = tmp_path / "x.cdl"
    path.write_text(".SUBCKT vimux_einv_1 Z A EN VDD VSS\nMP_A Z A PX VDD sg13_lv_pmos w=1.12u\n.ENDS\n")
    with pytest.raises(schematic.SchematicError, match="no 'l'"):
        schematic.read(path, "vimux_einv_1")
    with pytest.raises(schematic.SchematicError, match="no subcircuit"):
        schematic.read(path, "vimux_mux2i_1")
    with pytest.raises(schematic.SchematicError, match="nokit"):
        schematic.unit_widths(1, kit_name="nokit")


# Verilog from the committed typical Liberty

@pytest.fixture(scope="module")
def committed():
    assert TYPICAL.is_file(), f"{TYPICAL} is missing"
    return liberty.read(TYPICAL)


SPECIFY = re.compile(r"^\s*(?:if \((?P<when>[^)]*)\) )?\((?P<pin>\w+) => (?P<output>\w+)\) = \((?P<values>[^)]*)\);",
                     re.M)


@pytest.mark.parametrize("cell", LIBRARY)
def test_committed_verilog_is_rebuilt_from_the_committed_liberty(committed, cell):
    text = Path(f"verilog/{cell}.v").read_text()
    assert text.split("\n", 1)[1] == verilog.model(cells.cell(cell), committed)


@pytest.mark.parametrize("cell", LIBRARY)
def test_each_specify_delay_is_its_liberty_entry(committed, cell):
    group = committed.first("cell", cell)
    topology = cells.cell(cell)
    paths = list(SPECIFY.finditer(Path(f"verilog/{cell}.v").read_text()))
    assert paths
    for path in paths:
        values = [float(v) for v in path["values"].split(",")]
        pin, output = path["pin"], path["output"]
        when = path["when"].replace("~", "!") if path["when"] else None
        if pin in topology.three_state.get(output, ""):
            # (t01, t10, t0z, tz1, t1z, tz0)
            expected = [("three_state_enable", "rise"), ("three_state_enable", "fall"),
                        ("three_state_disable", "rise"), ("three_state_enable", "rise"),
                        ("three_state_disable", "fall"), ("three_state_enable", "fall")]
        else:
            expected = [("combinational", "rise"), ("combinational", "fall")]
        assert len(values) == len(expected)
        for number, (kind, edge) in zip(values, expected):
            # the second slew and the second load of the cell's drive
            entry = verilog.delay(group, output, pin, kind, edge, when)
            assert number == pytest.approx(round(entry, 3), abs=1e-9)


def test_stated_point():
    assert verilog.POINT == (1, 1)


def _scaled(text, cell, pin, kind, table, factor):
    """the Liberty text with the stated point of one table multiplied by factor"""
    start = text.index(f"cell ({cell})")
    timing = start
    while True:
        timing = text.index("timing () {", timing + 1)
        head = text[timing:text.index("cell_", timing)]
        if f'related_pin : "{pin}"' in head and f"timing_type : {kind};" in head:
            break
    at = text.index(f"{table} (", timing)
    rows = text.index('values ( \\\n', at)
    row = text.index('"', text.index("\n", rows) + 1)
    row = text.index('"', text.index("\n", row) + 1)
    end = text.index('"', row + 1)
    numbers = text[row + 1:end].split(", ")
    numbers[1] = f"{float(numbers[1]) * factor:.6g}"
    return text[:row + 1] + ", ".join(numbers) + text[end:]


def test_scaled_liberty_value_leaves_verilog(tmp_path, committed):
    # a rebuilt Liberty may differ by its 1 %, and the models read only the committed one
    rule = re.search(r"^build/verilog/%\.v:(.*)$", Path("Makefile").read_text(), re.M)
    assert "lib/vimux_typ_1p20V_25C.lib" in rule.group(1).split() and "build/lib" not in rule.group(1)
    text = TYPICAL.read_text()
    scaled = liberty.parse(_scaled(text, "vimux_einv_1", "A", "combinational", "cell_rise", 1.001))
    group = scaled.first("cell", "vimux_einv_1")
    assert verilog.delay(group, "Z", "A", "combinational", "rise") == \
        pytest.approx(1.001 * verilog.delay(committed.first("cell", "vimux_einv_1"), "Z", "A", "combinational", "rise"),
                      rel=1e-5)
    for cell in LIBRARY:
        assert Path(f"verilog/{cell}.v").read_text().split("\n", 1)[1] == verilog.model(cells.cell(cell), committed)
    # where a model built from such a copy would move after rounding to 1 ps
    moved = []
    for cell in LIBRARY:
        group = committed.first("cell", cell)
        for pin in group.all("pin"):
            for timing in pin.all("timing"):
                for table in timing.groups:
                    if table.kind.startswith("cell_"):
                        entry = liberty.table(table)[2][verilog.POINT[0]][verilog.POINT[1]]
                        if f"{entry:.3f}" != f"{entry * 1.001:.3f}":
                            moved.append(f"{cell} {timing.attributes['related_pin']} {table.kind} {entry}")
    print("specify delays that a 0.1 % change would move:", moved or "none")


def test_specify_delay_off_the_stated_point_fails(committed, tmp_path):
    text = TYPICAL.read_text().replace('index_2 ("0.001, 0.0234,', 'index_2 ("0.001, 0.0235,')
    path = tmp_path / "moved.lib"
    path.write_text(text)
    with pytest.raises(verilog.VerilogError, match="stated point"):
        verilog.model(cells.cell("vimux_einv_1"), liberty.read(path))
