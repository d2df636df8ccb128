import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("thresholds", ROOT / "blocks/calosc/study/thresholds.py")
thresholds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thresholds)


# corners and netlist

def test_locked_corners_then_both_supply_ends():
    grid = thresholds.corners()
    assert len(grid) == 13
    assert grid[0] == thresholds.Corner("tt", "tt", 3.3, 27.0)
    assert [corner.name for corner in grid[-2:]] == ["tt_3v0", "tt_3v6"]
    assert [corner.vdd for corner in grid[-2:]] == [3.0, 3.6]


def test_corners_of_another_limits_file():
    grid = thresholds.corners(CASES / "thresholds_limits.toml")
    assert grid[0] == thresholds.Corner("ss_hot", "ss", 3.0, 125.0)
    assert len(grid) == 3


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = \"tt\"\n", "not toml ["])
def test_corners_missing_or_garbled(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(thresholds.StudyError):
        thresholds.corners(path)


def test_subcircuit_and_its_devices():
    cell = thresholds.subcircuit((CASES / "thresholds_cell.spice").read_text())
    assert cell.startswith(".subckt jc_thresholds") and cell.endswith(".ends jc_thresholds")
    assert "R1" not in cell
    assert thresholds.devices(cell) == {("pfet", 4.0, 10.0): 2, ("pfet", 4.0, 4.6): 1, ("nfet", 4.0, 18.36): 2}


def test_schematic_holds_31_devices():
    cell = thresholds.subcircuit(thresholds.SCHEMATIC.read_text())
    counted = thresholds.devices(cell)
    assert sum(counted.values()) == 31
    assert counted[("nfet", 20.0, 18.0)] == 4


@pytest.mark.parametrize("case, message", [("thresholds_ports.spice", "has the ports"),
                                           ("thresholds_multiplier.spice", "multiplier")])
def test_refused_cells(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(thresholds.StudyError, match=message):
        thresholds.devices(thresholds.subcircuit(text))


def test_missing_cell():
    with pytest.raises(thresholds.StudyError, match="no subcircuit"):
        thresholds.subcircuit(".subckt other a b\n.ends other\n")


# measurement

def test_settle_time_of_an_exponential():
    # 1 V falling with 1 us: within 2 mV after ln(500) us
    time = np.linspace(0, 20e-6, 20001)
    values = 1.0 + np.exp(-time / 1e-6)
    found = thresholds.settle_time(time, values, 1.0, 2e-3, 0.0)
    assert found == pytest.approx(1e-6 * math.log(500), abs=2e-9)
    assert thresholds.settle_time(time, values, 1.0, 2e-3, 1e-6) == pytest.approx(found - 1e-6)


def test_settle_time_already_settled_or_never():
    time = np.linspace(0, 1e-6, 101)
    assert thresholds.settle_time(time, np.full(101, 1.0005), 1.0, 1e-3, 0.0) == 0.0
    assert thresholds.settle_time(time, np.linspace(1.0, 1.1, 101), 1.0, 1e-3, 0.0) == math.inf


def test_kick_figures_by_hand():
    # 18 mV up at the kick, back with 0.5 us: within 1 mV after 0.5 us ln(18)
    time = np.linspace(0, 8e-6, 80001)
    after = np.clip(time - thresholds.KICK_AT, 0, None)
    values = 1.9 + np.where(time >= thresholds.KICK_AT, 0.018 * np.exp(-after / 0.5e-6), 0.0)
    peak, back = thresholds.kick_figures(time, values)
    assert peak == pytest.approx(0.018, rel=1e-6)
    assert back == pytest.approx(0.5e-6 * math.log(18), abs=2e-9)


def test_kick_figures_need_both_sides():
    time = np.linspace(0, 0.5e-6, 11)
    with pytest.raises(thresholds.StudyError, match="both sides"):
        thresholds.kick_figures(time, np.ones(11))


def test_spread_by_hand():
    assert thresholds.spread(np.array([1.0, 2.0, 3.0])) == pytest.approx((2.0, 1.0))
    with pytest.raises(thresholds.StudyError, match="too few"):
        thresholds.spread(np.array([1.0]))


# decks and command

def test_spread_deck_has_one_instance_a_copy():
    corner = thresholds.Corner("tt", "tt", 3.3, 27.0)
    deck = thresholds.spread_deck(corner, ".subckt jc_thresholds vdd vss en v1 v2 vhold\n.ends jc_thresholds",
                                  seed=7, copies=3)
    assert ".option seed=7" in deck
    assert "MC_MM_SWITCH=1" in deck.replace(" ", "")
    assert [line.split()[0] for line in deck.splitlines() if line.startswith("x")] == ["x0", "x1", "x2"]
    assert "v(a2) v(b2) v(h2)" in deck


def test_unknown_part_exits_2(tmp_path, capsys):
    assert thresholds.main(["--build", str(tmp_path), "noise"]) == 2
    assert "no study noise" in capsys.readouterr().err


def test_missing_netlist_exits_2(tmp_path, capsys):
    assert thresholds.main(["--netlist", str(tmp_path / "none.spice"), "--build", str(tmp_path), "devices"]) == 2
    assert "none.spice" in capsys.readouterr().err


def test_devices_part_prints_the_count(capsys):
    assert thresholds.main(["--netlist", str(CASES / "thresholds_cell.spice"), "devices"]) == 0
    assert "thresholds_cell: 5 devices" in capsys.readouterr().out


@pytest.mark.slow
def test_schematic_taps_at_tt(tmp_path):
    corner = thresholds.corners()[0]
    cell = thresholds.subcircuit(thresholds.SCHEMATIC.read_text())
    found = thresholds.operating(cell, corner, tmp_path)
    assert found["v1"] == pytest.approx(1.925, abs=0.005)
    assert 0.2 < found["v2"] - found["v1"] < 0.22
    assert abs(found["vhold"] - found["v1"]) < 2.4e-3
    assert found["current"] == pytest.approx(10.9e-6, rel=0.05)
    assert found["leakage"] < 1e-9
    assert corner.vdd - found["off_low"] < 1e-3


def test_quieten_marks_only_the_named_instances():
    cell = thresholds.subcircuit((CASES / "thresholds_cell.spice").read_text())
    quiet = thresholds.quieten(cell, ["XN", "xp3"])
    marked = [line.split()[0] for line in quiet.splitlines() if line.endswith(" mult=1e+06")]
    assert marked == ["XP3", "XN1", "XN2"]
    assert thresholds.devices(quiet) == thresholds.devices(cell)
    assert thresholds.quieten(cell, []) == cell
