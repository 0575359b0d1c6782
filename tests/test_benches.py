from pathlib import Path

import pytest

from vimux import benches, characterise
from vimux.benches import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
DRIVE = ROOT / "benches" / "drive.sp"
LEAK = ROOT / "benches" / "tristate_leak.sp"
CELLS = ("vimux_einv_1", "vimux_mux2i_1", "vimux_mux2_4", "sg13g2_inv_1", "sg13g2_einvn_2")
# the order in which benches/drive.sp prints its ratios
MUX2_4_RISE, MUX2_4_FALL = 4, 5


def netlists(*cells):
    # make check extracts every cell and both kit references before pytest
    return [EXTRACTED / f"{cell}.spice" for cell in cells]


@pytest.fixture(scope="module")
def typical():
    return characterise.corners(ROOT / "signoff" / "vimux.limits.toml")["typ_1p20V_25C"]


@pytest.fixture(scope="module")
def drive(typical, tmp_path_factory):
    return benches.run(DRIVE, typical, netlists(*CELLS), tmp_path_factory.mktemp("drive"), wanted=["ratio"])


def test_drive_bench_prints_a_ratio_for_each_cell_and_edge(drive):
    assert len(drive["ratio"]) == 6


def test_drive_ratio_against_two_separate_decks(drive, typical, tmp_path):
    # the hand calculation: vimux_mux2_4 at 1.2 pF and sg13g2_inv_1 at 0.3 pF, each in a deck of its own
    alone = benches.run(CASES / "drive_mux2_4_alone.sp", typical, netlists("vimux_mux2_4"), tmp_path / "mux2_4",
                        wanted=["rise", "fall"])
    reference = benches.run(CASES / "drive_inv_1_alone.sp", typical, netlists("sg13g2_inv_1"), tmp_path / "inv_1",
                            wanted=["rise", "fall"])
    assert drive["ratio"][MUX2_4_RISE] == pytest.approx(alone["rise"][0] / reference["rise"][0], rel=0.01)
    assert drive["ratio"][MUX2_4_FALL] == pytest.approx(alone["fall"][0] / reference["fall"][0], rel=0.01)
    # rise and fall differ by more than the tolerance, so a swapped edge would not pass
    assert abs(alone["rise"][0] / alone["fall"][0] - 1) > 0.1


def test_light_load_leaves_the_band(typical, tmp_path):
    # recorded case, not a gate: at 1 fF the internal stages set the transitions, and vimux_mux2_4's
    # ratio leaves 0.80 to 1.25 (0.45 rising and 0.52 falling at the typical corner, 2026-12-20),
    # which is why the drive row loads 0.3 pF per unit of drive
    light = benches.run(DRIVE, typical, netlists(*CELLS), tmp_path,
                        changes=[("cmux24 xmux24 0 1.2p", "cmux24 xmux24 0 1f"),
                                 ("ciref yiref 0 0.3p", "ciref yiref 0 1f")], wanted=["ratio"])
    for index in (MUX2_4_RISE, MUX2_4_FALL):
        assert not 0.80 <= light["ratio"][index] <= 1.25


def test_tristate_leak_bench_prints_four_ratios(typical, tmp_path):
    found = benches.run(LEAK, typical, netlists("vimux_einv_1", "sg13g2_einvn_2"), tmp_path, wanted=["ratio"])
    assert len(found["ratio"]) == 4


# inputs that must fail

def test_figures_are_read_from_echo_and_meas_lines():
    text = "ratio = 1.5\neinv_rise           =  2.417606e-09 targ=  9.2e-09 trig=  6.7e-09\nratio = abc\n  x = -3e-3\n"
    assert benches.figures(text) == {"ratio": [1.5], "einv_rise": [2.417606e-09], "x": [-3e-3]}


def test_missing_netlist_fails(typical, tmp_path):
    with pytest.raises(BenchError, match="no extracted netlist"):
        benches.run(DRIVE, typical, [tmp_path / "none.spice"], tmp_path)


def test_missing_deck_fails(typical, tmp_path):
    with pytest.raises(BenchError, match="no such deck"):
        benches.run(tmp_path / "none.sp", typical, [], tmp_path)


def test_change_of_a_line_not_in_the_deck_fails(typical, tmp_path):
    with pytest.raises(BenchError, match="0 times, not once"):
        benches.run(DRIVE, typical, netlists(*CELLS), tmp_path, changes=[("cmux24 xmux24 0 9p", "")])


def test_figure_not_printed_fails(typical, tmp_path):
    with pytest.raises(BenchError, match="printed no nothing"):
        benches.run(CASES / "drive_inv_1_alone.sp", typical, netlists("sg13g2_inv_1"), tmp_path, wanted=["nothing"])


def test_deck_that_ngspice_refuses_fails(typical, tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nxdut out in vdd 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        benches.run(deck, typical, netlists("sg13g2_inv_1"), tmp_path / "run", wanted=["ratio"])
