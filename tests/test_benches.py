from pathlib import Path

import pytest

from vimux import benches, characterise
from vimux.benches import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
DRIVE = ROOT / "benches" / "drive.sp"
LEAK = ROOT / "benches" / "tristate_leak.sp"
CELLS = ("vimux_einv_1", "vimux_mux2i_1", "vimux_mux2_4", "vimux_mux4_2", "sg13g2_inv_1", "sg13g2_einvn_2")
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
    assert len(drive["ratio"]) == 8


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


# narrowed transmission gates of vimux_mux4_2

NARROW_GATE = ROOT / "benches" / "review" / "narrow_gate.sp"
# pmos and nmos width of each transmission gate, um
NARROW_WIDTHS = (0.89, 0.51)
UNIT_WIDTHS = (1.12, 0.74)
BIASES = ("low", "mid", "high")
EDGES = ("rise", "fall")


@pytest.fixture(scope="module")
def slow():
    return characterise.corners(ROOT / "signoff" / "vimux.limits.toml")["slow_1p08V_125C"]


@pytest.fixture(scope="module")
def narrow_gate(slow, tmp_path_factory):
    wanted = [f"r_ratio_{point}" for point in BIASES]
    wanted += [f"{width}_{device}_mid_us" for width in ("narrow", "unit") for device in ("gp", "gn")]
    wanted += [f"{width}_{edge}_ps_{load}" for width in ("narrow", "unit") for edge in EDGES for load in ("23ff", "600ff")]
    return benches.run(NARROW_GATE, slow, [], tmp_path_factory.mktemp("narrow_gate"), wanted=wanted)


def test_narrow_gate_resistance_ratio_against_the_widths(narrow_gate):
    # recorded case, slow corner, 2026-12-21 (python -m pytest -q tests/test_benches.py -k "narrow or gate"):
    # on-resistance 2522 / 1666 ohm near 0 V, 26367 / 18590 ohm at mid-supply, 3397 / 2723 ohm near the
    # supply (narrow / unit), ratios 1.514, 1.418 and 1.248 against 1.451, 1.342 and 1.258 by hand.
    # The kit's narrow-width terms put the nmos 4 to 12 % past 1/W, so the tolerance is 10 %.
    unit_p, unit_n = UNIT_WIDTHS
    narrow_p, narrow_n = NARROW_WIDTHS
    scale_p = unit_p / narrow_p
    scale_n = unit_n / narrow_n
    ratio = {point: narrow_gate[f"r_ratio_{point}"][0] for point in BIASES}

    # first order: each device's resistance goes as 1/W, weighted by its own conductance at mid-supply
    unit_gp = narrow_gate["unit_gp_mid_us"][0]
    unit_gn = narrow_gate["unit_gn_mid_us"][0]
    by_hand = (unit_gp + unit_gn) / (unit_gp / scale_p + unit_gn / scale_n)
    assert ratio["mid"] == pytest.approx(by_hand, rel=0.1)

    # near the rails one device alone conducts
    assert ratio["low"] == pytest.approx(scale_n, rel=0.1)
    assert ratio["high"] == pytest.approx(scale_p, rel=0.1)
    assert all(value > 1 for value in ratio.values())

    # the gate conducts exactly what its two devices conduct alone
    narrow_sum = narrow_gate["narrow_gp_mid_us"][0] + narrow_gate["narrow_gn_mid_us"][0]
    assert ratio["mid"] == pytest.approx((unit_gp + unit_gn) / narrow_sum, rel=0.001)


def test_narrow_gate_delay_cost_shrinks_with_load(narrow_gate):
    # recorded case, slow corner, 2026-12-21 (python -m pytest -q tests/test_benches.py -k "narrow or gate"):
    # A0 to X, narrow / unit, at 23.4 fF 272.6 / 263.4 ps rising (+9.2 ps, 3.5 %) and 272.3 / 254.6 ps
    # falling (+17.7 ps, 7.0 %), at 0.6 pF 1517.6 / 1508.4 ps (+9.2 ps, 0.61 %) and 1331.3 / 1313.5 ps
    # (+17.8 ps, 1.36 %); output transitions move by 0.6 ps or less
    for edge in EDGES:
        added = {}
        for load in ("23ff", "600ff"):
            narrow = narrow_gate[f"narrow_{edge}_ps_{load}"][0]
            unit = narrow_gate[f"unit_{edge}_ps_{load}"][0]
            added[load] = (narrow - unit) / unit
        assert added["23ff"] > 0
        assert added["600ff"] < added["23ff"]


def test_narrow_gate_figure_not_printed_fails(slow, tmp_path):
    with pytest.raises(BenchError, match="printed no r_ratio_mid"):
        # the transient is left out, which the missing figure does not need
        benches.run(NARROW_GATE, slow, [], tmp_path, changes=[('echo "r_ratio_{$point} = $&ratio"', ""),
                                                             ("tran 2p 17.001n", "quit")],
                    wanted=["r_ratio_mid"])
