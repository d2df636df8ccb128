from pathlib import Path

import pytest

from jelcal import characterise as ch
from jelcal.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]


def test_figures_are_read():
    text = "noise\niref_ua = 10.5\nisupply_ua = 14\nother = 3\n"
    assert ch.figures_of(text, ("iref_ua", "isupply_ua"), "here") == {"iref_ua": 10.5, "isupply_ua": 14.0}


@pytest.mark.parametrize("text, words", [
    ("iref_ua = 10.5\n", "printed no isupply_ua"),
    ("iref_ua = 10.5\nisupply_ua = ten\n", "not a number"),
    ("iref_ua = 10.5\nisupply_ua = inf\n", "not finite"),
    ("", "printed no iref_ua, isupply_ua"),
])
def test_bad_figures_fail(text, words):
    with pytest.raises(CharacteriseError, match=words):
        ch.figures_of(text, ("iref_ua", "isupply_ua"), "here")


def test_settle_time_by_hand():
    # en rises at 1 us; the current overshoots to 2, is 1.5 % high at 2 us and settles at 1
    times = [0.0, 1e-6, 1.5e-6, 2e-6, 3e-6, 4e-6]
    values = [0.0, 0.0, 2.0, 1.015, 1.0, 1.0]
    assert ch.settle_time(times, values, 1e-6) == pytest.approx(0.5e-6)
    assert ch.settle_time(times, values, 1e-6, hold=2.4e-6) == pytest.approx(0.5e-6)
    with pytest.raises(CharacteriseError, match="not stayed inside"):
        ch.settle_time(times, values, 1e-6, hold=2.6e-6)


@pytest.mark.parametrize("late, inside", [(1.0201, False), (1.0199, True)])
def test_settle_band_edges(late, inside):
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
    values = [0.0, 0.0, late, 1.0, 1.0, 1.0]
    expected = 0.0 if inside else 1e-6
    assert ch.settle_time(times, values, 1e-6) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("times, values, words", [
    ([0.0], [1.0], "two points"),
    ([0.0, 1e-6], [1.0], "two points"),
    ([0.0, 0.5e-6], [0.0, 1.0], "before"),
    ([0.0, 2e-6], [0.0, 0.0], "zero"),
    ([0.0, 2e-6, 3e-6, 4e-6], [0.0, 1.0, 1.5, 2.0], "not stayed inside"),
])
def test_bad_waveforms_fail(times, values, words):
    with pytest.raises(CharacteriseError, match=words):
        ch.settle_time(times, values, 1e-6)


def test_unknown_bench_fails(capsys):
    assert ch.main(["nosuchbench"]) == 2
    assert "unknown bench" in capsys.readouterr().err


def test_missing_bench_file_fails(tmp_path, capsys):
    assert ch.main(["bias_off", "--block", str(tmp_path), "--build", str(tmp_path / "build"),
                    "--limits", str(ROOT / "signoff" / "calosc.limits.toml")]) == 2
    assert "bias_off.sp" in capsys.readouterr().err


def test_failing_ngspice_fails(tmp_path, capsys):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "bias_off.sp").write_text("broken\nx1 a b nosuchsubckt\n.control\nop\n.endc\n.end\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    assert ch.main(["bias_off", "--block", str(tmp_path), "--build", str(tmp_path / "build"),
                    "--limits", str(limits)]) == 2
    assert "characterise:" in capsys.readouterr().err


def test_bias_source_at_tt(tmp_path):
    corner = ch.Corner("tt", "tt", 3.3, 27.0)
    figures = ch.run("bias_dc", corner, ROOT / "blocks" / "calosc", tmp_path)
    assert 8 < figures["iref_ua"] < 12
    # seven mirror units of I_REF / 5: one into each pair branch and five into the output diode
    assert figures["isupply_ua"] == pytest.approx(figures["iref_ua"] * 1.4, rel=0.05)
