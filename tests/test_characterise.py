import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from vimux import cells, characterise, liberty
from vimux.__main__ import main
from vimux.characterise import CharacteriseError

CASES = Path(__file__).parent / "cases"
BUILD = Path("build")
TYPICAL = "typ_1p20V_25C"


# measurement against hand calculations

def ramps():
    # the input rises from 0 to 1.2 V over 0 to 100 ps, the output falls from 50 to 150 ps, 1 uA from VDD throughout
    time = numpy.linspace(0, 1e-9, 1001)
    vin = numpy.clip(time / 100e-12, 0, 1) * 1.2
    vout = (1 - numpy.clip((time - 50e-12) / 100e-12, 0, 1)) * 1.2
    return {"time": time, "v(a)": vin, "v(z)": vout, "i(vdd)": numpy.full_like(time, -1e-6),
            "i(vin)": numpy.full_like(time, -2e-6)}


def test_edge_against_hand_calculation():
    edge = characterise.measure_edge(ramps(), "a", "z", 1.2, 0.0, 1e-9, True, False, True)
    assert edge.delay == pytest.approx(100e-12 - 50e-12, abs=1e-15)
    # 80 % to 20 % of a 100 ps linear fall
    assert edge.slew == pytest.approx(60e-12, abs=1e-15)
    assert edge.energy == pytest.approx(1.2 * 1e-6 * 1e-9, rel=1e-9)
    assert edge.charge == pytest.approx(2e-6 * 1e-9, rel=1e-9)
    assert edge.settled


@pytest.mark.parametrize("off, settled", [(0.019, True), (0.021, False)])
def test_settled_within_two_percent_of_the_rail(off, settled):
    waves = ramps()
    waves["v(z)"] = waves["v(z)"] + off * 1.2
    edge = characterise.measure_edge(waves, "a", "z", 1.2, 0.0, 1e-9, True, False, True)
    assert edge.settled is settled


def test_edge_of_the_wrong_sense_is_not_found():
    # the output falls, so looking for a rise must give nothing rather than the fall
    edge = characterise.measure_edge(ramps(), "a", "z", 1.2, 0.0, 1e-9, True, True, True)
    assert edge.delay is None and edge.slew is None and not edge.settled


def test_release_against_hand_calculation():
    # the held current falls linearly from 10 uA to 0 over 200 to 400 ps, the enable crosses 0.6 V at 250 ps
    time = numpy.linspace(0, 1e-9, 2001)
    current = 10e-6 * (1 - numpy.clip((time - 200e-12) / 200e-12, 0, 1))
    enable = (1 - numpy.clip((time - 200e-12) / 100e-12, 0, 1)) * 1.2
    waves = {"time": time, "v(en)": enable, "i(vhold)": current, "i(vdd)": numpy.zeros_like(time),
             "i(vin)": numpy.zeros_like(time)}
    edge = characterise.measure_release(waves, "en", 1.2, 150e-12, 150e-12, 1e-9, False)
    assert edge.delay == pytest.approx(380e-12 - 250e-12, abs=1e-15)
    assert edge.slew == pytest.approx(360e-12 - 240e-12, abs=1e-15)
    assert edge.settled


def test_release_needs_a_driven_output():
    time = numpy.linspace(0, 1e-9, 101)
    waves = {"time": time, "v(en)": (time < 5e-10) * 1.2, "i(vhold)": numpy.full_like(time, 1e-9),
             "i(vdd)": numpy.zeros_like(time), "i(vin)": numpy.zeros_like(time)}
    with pytest.raises(CharacteriseError, match="too little"):
        characterise.measure_release(waves, "en", 1.2, 4e-10, 4e-10, 1e-9, False)


def test_integral_of_a_ramp():
    time = numpy.array([0.0, 1.0, 2.0])
    assert characterise.integral(time, numpy.array([0.0, 1.0, 2.0]), 0.5, 1.5) == pytest.approx(1.0)


# side states

def test_slowest_side_state_either_order():
    slow, fast = object(), object()
    delays = {slow: [3.0, 4.0], fast: [3.0, 3.5]}
    assert characterise.slowest([slow, fast], delays) is slow
    assert characterise.slowest([fast, slow], delays) is slow


def test_slowest_of_equals_is_the_first():
    first, second = object(), object()
    delays = {first: [1.0], second: [1.0]}
    assert characterise.slowest([first, second], delays) is first


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        characterise.slowest([], {})


def test_probe_windows_follow_the_load():
    loads = characterise.loads(2)
    points = characterise.probe_points(characterise.SLEWS, loads)
    windows = [(p.load, p.first, p.second) for p in points[:4]]
    light, heavy = characterise.PROBE_LIGHT_WINDOW_NS, characterise.PROBE_WINDOW_NS
    assert light < heavy
    assert windows == [(loads[0], light, light), (loads[-1], heavy, heavy)] * 2
    assert points[4].first == characterise.CAPACITANCE_WINDOW_NS


def test_mux_arcs():
    found = {(a.pin, a.when): a for a in characterise.arcs(cells.cell("vimux_mux2i_1"))}
    # a data pin has one arc and two side states to compare
    assert len(found[("A0", None)].runs["rise"]) == 2
    assert found[("A0", None)].sense == "negative_unate"
    # the select pin moves the output both ways, so each sense has its own condition
    assert found[("S", "!A0&A1")].sense == "negative_unate"
    assert found[("S", "A0&!A1")].sense == "positive_unate"
    assert len(found) == 4


def test_tristate_arcs():
    found = {(a.pin, a.kind): a for a in characterise.arcs(cells.cell("vimux_einv_1"))}
    enable = found[("EN", "three_state_enable")]
    disable = found[("EN", "three_state_disable")]
    assert enable.sense == "positive_unate" and disable.sense == "negative_unate"
    # A low drives Z high: enable rises, and disable leaves 1 for Z (Liberty's fall)
    assert dict(enable.runs["rise"][0].state) == {"A": 0}
    assert dict(disable.runs["fall"][0].state) == {"A": 0}
    assert all(run.held for runs in disable.runs.values() for run in runs)
    assert dict(found[("A", "combinational")].runs["rise"][0].state) == {"EN": 1}


def test_load_index_follows_the_kit_cell_of_equal_drive():
    library = liberty.read(Path(characterise.model_folder())
                           / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    for strength in (1, 2, 4):
        timing = library.first("cell", f"sg13g2_inv_{strength}").first("pin", "Y").first("timing")
        slews, loads, _ = liberty.table(timing.first("cell_rise"))
        assert characterise.loads(strength) == pytest.approx(loads)
        assert characterise.SLEWS == pytest.approx(slews)


@pytest.mark.parametrize("corner", [TYPICAL, "slow_1p08V_125C"])
def test_each_cell_has_the_load_index_of_the_kit_inverter_of_its_drive(corner):
    # R6: read from the committed Liberty, each output's tables span the loads of sg13g2_inv_N
    kit = liberty.read(Path(characterise.model_folder())
                       / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib")
    ours = liberty.read(Path("lib") / f"vimux_{corner}.lib")
    checked = []
    for name in cells.CELLS:
        cell = ours.first("cell", name)
        if cell is None:
            continue
        strength = characterise.drive(name)
        _, expected, _ = liberty.table(kit.first("cell", f"sg13g2_inv_{strength}").first("pin", "Y")
                                       .first("timing").first("cell_rise"))
        for output in cells.cell(name).outputs:
            for timing in cell.first("pin", output).all("timing"):
                for kind in ("cell_rise", "cell_fall"):
                    group = timing.first(kind)
                    if group is not None:
                        assert liberty.table(group)[1] == pytest.approx(expected), (name, kind)
        checked.append(name)
    assert "vimux_mux2_4" in checked and "vimux_einv_1" in checked


# inputs that must fail

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.subcircuit(tmp_path / "none.spice", "vimux_einv_1", ("Z", "A", "EN", "VDD", "VSS"))


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no .subckt"),
    (".subckt vimux_einv_1 Z A VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n", "has ports"),
    (".subckt vimux_einv_1 Z A EN VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "not closed"),
    (".subckt vimux_einv_1 Z A EN VDD VSS\nCw0 A Z 1f\n.ends\n", "no device"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "vimux_einv_1.spice"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.subcircuit(path, "vimux_einv_1", ("Z", "A", "EN", "VDD", "VSS"))


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "p0.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.read_raw(path)
    with pytest.raises(CharacteriseError, match="no waveform"):
        characterise.read_raw(tmp_path / "p1.raw")


def test_unread_leakage_fails():
    topology = cells.cell("vimux_einv_1")
    text = "state 0\nvdd#branch = -1e-11\nva#branch = 0\nven#branch = 0\nstate 1\nvdd#branch = x\n"
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_leakage(text, topology, ["vdd", "va", "ven"], 1.2)
    with pytest.raises(CharacteriseError, match="lacks"):
        characterise.read_leakage(text.split("state 1")[0], topology, ["vdd", "va", "ven"], 1.2)


def test_corners_need_the_limits(tmp_path):
    with pytest.raises(CharacteriseError, match="no such file"):
        characterise.corners(tmp_path / "none.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[[corner]]\nname = 'typ'\n")
    with pytest.raises(CharacteriseError, match="lacks"):
        characterise.corners(broken)


def _scratch(tmp_path, netlist_text):
    root = Path.cwd()
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    shutil.copy(root / "signoff" / "vimux.limits.toml", tmp_path / "signoff")
    shutil.copy(root / "lef" / "vimux_einv_1.lef", tmp_path / "build" / "lef")
    if netlist_text is not None:
        (tmp_path / "build" / "extracted" / "vimux_einv_1.spice").write_text(netlist_text)


def test_ngspice_error_leaves_no_liberty(tmp_path, monkeypatch, capsys):
    # a device model that the kit does not have makes ngspice stop
    _scratch(tmp_path, ".subckt vimux_einv_1 Z A EN VDD VSS\n"
                       "X0 Z A VSS VSS nokit_nmos w=0.74u l=0.13u\n"
                       "X1 Z A VDD VDD nokit_pmos w=1.12u l=0.13u\n.ends\n")
    monkeypatch.chdir(tmp_path)
    assert main(["characterise", "vimux_einv_1", "--corner", TYPICAL, "--jobs", "2"]) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "build" / "lib").exists()


def test_ngspice_notes_stay_out_of_the_printed_lines(tmp_path, monkeypatch):
    # a note on stderr in the middle of a printed line, as gmin stepping wrote into a leakage run
    def run(command, cwd, stdout, stderr, stdin):
        stdout.write("state 13\nvdd#branch = -1.97e-10\nva0#br")
        stdout.flush()
        stderr.write("Note: Starting dynamic gmin stepping\n")
        stdout.write("anch = -3.9e-13\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(characterise.subprocess, "run", run)
    text = characterise.ngspice(tmp_path)
    assert "va0#branch = -3.9e-13" in text.splitlines()
    assert "Note" not in text


def test_ngspice_error_on_stderr_fails(tmp_path, monkeypatch):
    def run(command, cwd, stdout, stderr, stdin):
        stderr.write("Error: unknown subckt: x1 a b nokit\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(characterise.subprocess, "run", run)
    with pytest.raises(characterise.CharacteriseError, match="unknown subckt"):
        characterise.ngspice(tmp_path)


def test_missing_netlist_leaves_no_liberty(tmp_path, monkeypatch, capsys):
    _scratch(tmp_path, None)
    monkeypatch.chdir(tmp_path)
    assert main(["characterise", "vimux_einv_1", "--corner", TYPICAL, "--jobs", "1"]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "build" / "lib").exists()


# each figure kind against a second simulation or a hand calculation, at one point

@pytest.fixture(scope="module")
def typical():
    path = BUILD / "lib" / f"vimux_{TYPICAL}.lib"
    assert path.is_file(), f"{path} is missing: make characterise builds it"
    return liberty.read(path).first("cell", "vimux_einv_1")


@pytest.fixture(scope="module")
def corner():
    return characterise.corners()[TYPICAL]


def second(deck, tmp_path, corner, **values):
    netlist = (BUILD / "extracted" / "vimux_einv_1.spice").resolve()
    assert netlist.is_file(), f"{netlist} is missing: make extract writes it"
    settings = {"process": corner.process, "netlist": netlist, "temp": corner.temp, "vdd": corner.vdd,
                "half": corner.vdd / 2, "low": 0.2 * corner.vdd, "high": 0.8 * corner.vdd, **values}
    text = (CASES / deck).read_text()
    for key, value in settings.items():
        text = text.replace("{" + key + "}", f"{value}")
    folder = tmp_path / deck.removesuffix(".sp")
    folder.mkdir()
    (folder / ".spiceinit").write_text(characterise.spiceinit())
    (folder / "deck.sp").write_text(text)
    log = characterise.ngspice(folder)
    match = re.search(r"^result (.*)$", log, re.M)
    assert match, f"{folder}: no result line"
    return [float(v) for v in match.group(1).split()]


def value(cell, output, pin, kind, table, i, j, when=None):
    for timing in cell.first("pin", output).all("timing"):
        a = timing.attributes
        if a["related_pin"] == pin and a["timing_type"] == kind and a.get("when") == when:
            return liberty.table(timing.first(table))[2][i][j]
    raise AssertionError(f"no {kind} {table} from {pin}")


POINT = (1, 3)


def test_delay_and_slew_against_a_second_deck(typical, corner, tmp_path):
    slew, load = characterise.SLEWS[POINT[0]], characterise.loads(1)[POINT[1]]
    fall, rise, fall_slew, rise_slew = second("second_delay.sp", tmp_path, corner,
                                              ramp=characterise.ramp(slew), load=load)
    # rise and fall differ by about a quarter, so a swapped edge fails as a factor of two does
    assert value(typical, "Z", "A", "combinational", "cell_fall", *POINT) == pytest.approx(fall * 1e9, rel=0.02)
    assert value(typical, "Z", "A", "combinational", "cell_rise", *POINT) == pytest.approx(rise * 1e9, rel=0.02)
    assert value(typical, "Z", "A", "combinational", "fall_transition", *POINT) == pytest.approx(fall_slew * 1e9,
                                                                                                 rel=0.02)
    assert value(typical, "Z", "A", "combinational", "rise_transition", *POINT) == pytest.approx(rise_slew * 1e9,
                                                                                                 rel=0.02)


def test_energy_against_a_second_deck(typical, corner, tmp_path):
    slew, load = characterise.SLEWS[POINT[0]], characterise.loads(1)[POINT[1]]
    (charge,) = second("second_energy.sp", tmp_path, corner, ramp=characterise.ramp(slew), load=load)
    supplied = -charge * corner.vdd * 1e12
    for power in typical.first("pin", "Z").all("internal_power"):
        if power.attributes["related_pin"] == "A":
            rise = liberty.table(power.first("rise_power"))[2][POINT[0]][POINT[1]]
            fall = liberty.table(power.first("fall_power"))[2][POINT[0]][POINT[1]]
    # the internal energies of both edges and the load's CV2, which the rising edge took from VDD
    assert rise + fall + load * corner.vdd ** 2 == pytest.approx(supplied, rel=0.03)


def test_leakage_against_a_second_deck(typical, corner, tmp_path):
    currents = second("second_leakage.sp", tmp_path, corner)
    watts = -sum(currents) * corner.vdd
    for group in typical.all("leakage_power"):
        if group.attributes["when"] == "A&EN":
            assert float(group.attributes["value"]) == pytest.approx(watts * 1e12, rel=0.01)
            return
    raise AssertionError("no leakage state A&EN")


def test_pin_capacitance_against_gate_area(typical):
    # the gates that EN drives, times the oxide capacitance of the kit's models
    oxide = {}
    text = (characterise.model_folder() / characterise.MODELS / "sg13g2_moslv_parm.lib").read_text()
    for kind in ("nmos", "pmos"):
        match = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}_toxo'", text)
        oxide[kind[0]] = 3.9 * 8.854e-12 / float(match.group(1)) * 1e-12
    area = {"n": 0.0, "p": 0.0}
    for device in cells.cell("vimux_einv_1").devices:
        if device.gate == "EN":
            area[device.kind] += device.width * device.length
    hand = (area["n"] * oxide["n"] + area["p"] * oxide["p"]) * 1e12
    measured = float(typical.first("pin", "EN").attributes["capacitance"])
    # the channel is not inverted over the whole swing, so charge over swing lies below the full oxide figure
    assert 0.55 < measured / hand < 1.45


def test_off_capacitance_against_small_signal(typical, corner, tmp_path):
    values = []
    for a in (0, 1):
        folder = tmp_path / f"a{a}"
        folder.mkdir()
        values.append(second("second_off_capacitance.sp", folder, corner, a=a * corner.vdd)[0])
    small_signal = sum(values) / len(values) * 1e12
    measured = float(typical.first("pin", "Z").attributes["capacitance"])
    assert 0.75 < measured / small_signal < 1.3


def test_disable_against_a_second_deck(typical, corner, tmp_path):
    slew = characterise.SLEWS[POINT[0]]
    ramp = characterise.ramp(slew)
    # A low drives Z high, so the disable is Liberty's fall (1 to Z), and A high its rise
    for a, table in ((0, "cell_fall"), (1, "cell_rise")):
        folder = tmp_path / f"a{a}"
        folder.mkdir()
        middle, released = second("second_disable.sp", folder, corner, a=a * corner.vdd, ramp=ramp)
        delay = (released - middle) * 1e9
        assert value(typical, "Z", "EN", "three_state_disable", table, POINT[0], 0) == pytest.approx(delay, abs=0.002)


def test_disable_energy_against_a_second_deck(typical, corner, tmp_path):
    slew = characterise.SLEWS[POINT[0]]
    load = characterise.loads(1)[0]
    energies = []
    for a in (0, 1):
        folder = tmp_path / f"a{a}"
        folder.mkdir()
        (charge,) = second("second_disable_energy.sp", folder, corner, a=a * corner.vdd,
                           ramp=characterise.ramp(slew), load=load, driven=(1 - a) * corner.vdd)
        energies.append(-charge * corner.vdd * 1e12)
    fall = liberty.table(typical.first("pin", "EN").first("internal_power").first("fall_power"))[2][0][POINT[0]]
    assert fall == pytest.approx(sum(energies) / 2, rel=0.05)
