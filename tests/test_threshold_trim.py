import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "blocks/calosc/study"
sys.path.insert(0, str(STUDY))
spec = importlib.util.spec_from_file_location("threshold_trim", STUDY / "threshold_trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

SCHEMATIC_LENGTHS = [9.62, 4.555, 4.455, 18.02, 8.17, 4.09, 4.65, 18.705]
SCHEMATIC = trim.Structure(hold_top=5)


def instances(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_cell_rebuilds_the_schematic():
    built = instances(trim.cell(SCHEMATIC, SCHEMATIC_LENGTHS))
    schematic = instances(trim.thresholds.subcircuit(trim.thresholds.SCHEMATIC.read_text()))
    assert sorted(built) == sorted(schematic)


def test_cell_of_another_structure():
    text = trim.cell(trim.Structure(top=2, under=1, nfets=3, nfet_share=0.5), [19.0, 4.6, 9.0, 18.3] * 2)
    found = instances(text)
    assert len(found) == 2 * (2 + 1 + 1 + 3) + 4
    chain = [words[1:4] for words in found if words[0].startswith("XM")]
    # each device's source is the drain of the one above, from vdd to vss
    assert chain[0][2] == "vdd" and chain[-1][2] == "vss"
    assert [words[0] for words in chain[1:3]] == ["v2", "v1"]
    assert {words[6] for words in found if words[0].startswith("XHN")} == {"W=1.5"}


@pytest.mark.parametrize("lengths", [[10.0] * 7, [3.9] + [10.0] * 7, [21.0] + [10.0] * 7])
def test_cell_refuses_lengths(lengths):
    with pytest.raises(trim.StudyError):
        trim.cell(trim.Structure(), lengths)


def test_start_spreads_the_squares():
    assert trim.start(trim.Structure()) == pytest.approx([10, 4.6, 4.5, 110 / 6, 10, 4.6, 4.54, 110 / 6])
    assert trim.start(SCHEMATIC)[4] == pytest.approx(8)
    # one device cannot take the eleven nfets' length, so the start is clipped to the bins
    assert trim.start(trim.Structure(top=1, nfets=1))[0] == trim.LONGEST


def test_residual_by_hand():
    reference = np.array([[1.900, 2.100, 1.901, 10e-6, 100e3, 100e3]])
    values = np.array([[1.902, 2.099, 1.9043, 10.5e-6, 101e3, 99e3]])
    found = trim.residual(values, reference)
    # only a resistance above the reference's counts, since it slows the settling
    assert found == pytest.approx([1.0, -0.5, 1.65, 2.3e-3 / trim.TRACK_VOLTS, 0.5, 0.01 / trim.RESISTANCE_SHARE, 0])
    low = values.copy()
    low[0, 3] = 9.9e-6
    assert trim.residual(low, reference, current="floor")[4] == pytest.approx(-0.01 / trim.CURRENT_BAND)
    assert trim.residual(values, reference, current="floor")[4] == 0
    assert trim.residual(values, reference, current="ceiling")[4] == pytest.approx(0.05 / trim.CURRENT_BAND)
    assert trim.residual(low, reference, current="ceiling")[4] == 0


def test_best_step_on_a_linear_model():
    # errors 1 and -1 that two knobs remove with a step of (0.5, 0.25)
    errors = np.array([1.0, -1.0])
    jacobian = np.array([[-2.0, 0.0], [0.0, 4.0]])
    step, value = trim.best_step(errors, jacobian, np.array([1.0, 1.0]), np.random.default_rng(1))
    assert step == pytest.approx([0.5, 0.25], abs=0.02)
    assert value < 0.05


def test_best_step_stays_still_when_nothing_helps():
    step, value = trim.best_step(np.array([0.5]), np.zeros((1, 1)), np.array([1.0]), np.random.default_rng(1))
    assert step == pytest.approx([0.0]) and value == 0.5


def test_taps_deck_renames_each_cell():
    corner = trim.thresholds.Corner("tt", "tt", 3.3, 27.0)
    text = trim.cell(SCHEMATIC, SCHEMATIC_LENGTHS)
    deck = trim.taps_deck(corner, [text, text])
    assert ".subckt c0 " in deck and ".ends c1" in deck and trim.CELL not in deck
    assert "x1_2 vdd1_2 0 vdd1_2 a1_2 b1_2 h1_2 c1" in deck
    # the second and third copies take the injected current at V1 and at V2
    assert [line.split()[2] for line in deck.splitlines() if line.startswith("ii1")] == ["a1_1", "b1_2"]


@pytest.mark.parametrize("argv", [["--top", "0"], ["--hold-top", "-1"], ["--nfet-share", "0"]])
def test_bad_structure_exits_2(tmp_path, capsys, argv):
    reference = tmp_path / "ref.spice"
    reference.write_text("")
    assert trim.main(["--reference", str(reference), "--build", str(tmp_path), *argv]) == 2
    assert "every group" in capsys.readouterr().err


def test_no_round_exits_2(tmp_path, capsys):
    reference = tmp_path / "ref.spice"
    reference.write_text("")
    assert trim.main(["--reference", str(reference), "--build", str(tmp_path), "--rounds", "0"]) == 2
    assert "needs a round" in capsys.readouterr().err


def test_missing_reference_exits_2(tmp_path, capsys):
    assert trim.main(["--reference", str(tmp_path / "none.spice"), "--build", str(tmp_path)]) == 2
    assert "none.spice" in capsys.readouterr().err


def test_hold_ladder_with_its_own_count():
    found = instances(trim.cell(SCHEMATIC, SCHEMATIC_LENGTHS))
    assert len(found) == 31
    assert sum(words[0].startswith("XHP") and words[0][3:].isdigit() for words in found) == 5
    assert sum(words[0].startswith("XMP") and words[0][3:].isdigit() for words in found) == 4


@pytest.mark.parametrize("text", ["1,2,3", "a,b,c,d,e,f,g,h"])
def test_start_lengths_refused(text):
    with pytest.raises(Exception):
        trim.lengths_list(text)
