import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop", ROOT / "blocks/calosc/study/loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_fitted_delay_by_hand():
    # tau = 100 ns at mim 1, t_d = 3 ns: T = 2 (k 100 + 6) ns
    periods = {k: 2 * (k * 100e-9 + 6e-9) for k in (0.85, 1.0, 1.15)}
    assert loop.fitted_delay(periods) == pytest.approx(3e-9, rel=1e-9)


def test_fitted_delay_needs_two_points():
    with pytest.raises(loop.StudyError):
        loop.fitted_delay({1.0: 200e-9})


def triangle(delay: float, vdd: float = 3.3, slope: float = 4e6, lower: float = 1.9, upper: float = 2.1):
    """A relaxation waveform whose ramps reverse delay seconds after crossing each threshold, with osc
    high while charging and sel_mim high for the first half."""
    step = 0.05e-9
    time, sense, osc = [0.0], [lower], [vdd]
    value, rising = lower, True
    while time[-1] < 4e-6:
        value += slope * step if rising else -slope * step
        time.append(time[-1] + step)
        sense.append(value)
        osc.append(vdd if rising else 0.0)
        if rising and value >= upper + slope * delay:
            rising = False
        elif not rising and value <= lower - slope * delay:
            rising = True
    time = np.array(time)
    size = len(time)
    return {"time": time, "v(osc)": np.array(osc), "v(sel_mim)": np.where(time < 2e-6, vdd, 0.0),
            "v(xdut.sense)": np.array(sense), "v(xdut.v1)": np.full(size, lower), "v(xdut.v2)": np.full(size, upper)}


@pytest.mark.parametrize("delay", [2e-9, -1e-9])
def test_loop_delays_on_a_built_waveform(delay):
    found = loop.loop_delays(triangle(delay), 3.3)
    for mode in ("MIM", "MOS"):
        assert found[mode]["upper"] == pytest.approx(delay, abs=0.1e-9)
        assert found[mode]["lower"] == pytest.approx(delay, abs=0.1e-9)
        assert found[mode]["upper_slope"] == pytest.approx(4e6, rel=1e-3)


def test_loop_delays_without_reversals_fail():
    wave = triangle(2e-9)
    wave["v(osc)"] = np.zeros_like(wave["time"])
    with pytest.raises(loop.StudyError):
        loop.loop_delays(wave, 3.3)


def test_split_supplies_puts_each_branch_on_its_net():
    top = loop.top_cell(loop.SCHEMATIC.read_text())
    lines, nets = loop.split_supplies(top)
    assert len(nets) == len(loop.BRANCHES) + 1
    text = "\n".join(lines)
    assert " vdd " not in text.split("\n", 1)[1].replace(".ends calosc", "")
    assert "XBP en vdd_pump_bias_source vss nbp jc_bias" in text


def test_split_supplies_needs_every_branch():
    with pytest.raises(loop.StudyError):
        loop.split_supplies([".subckt calosc vdd vss en sel_mim osc", "XBP en vdd vss nbp jc_bias", ".ends calosc"])


def test_missing_run_folder_exits_2(tmp_path, capsys):
    assert loop.main(["--run", str(tmp_path / "none"), "--build", str(tmp_path / "build"), "delay"]) == 2
    assert "missing" in capsys.readouterr().err


def test_unknown_study_exits_2(tmp_path):
    assert loop.main(["--run", str(tmp_path), "--build", str(tmp_path), "noise"]) == 2


def osc_run(root: Path, figures: dict[str, str]) -> Path:
    for folder, value in figures.items():
        path = root / "spec" / "osc" / folder
        path.mkdir(parents=True)
        (path / "command.log").write_text(f"t_mim_ns = 80.1\nfreq_max_mhz = {value}\n")
    return root


@pytest.mark.parametrize("first, second, fastest", [("12.5", "12.4", "aa_hot"), ("12.4", "12.5", "bb_hot")])
def test_fastest_corner_either_way_round(tmp_path, first, second, fastest):
    run = osc_run(tmp_path, {"aa_hot_mim_0.85": first, "bb_hot_mim_1.15": second, "tt_mim_1.0": "7.1",
                             "tt_mim_0.85_sample_3": "30.0"})
    assert loop.fastest_corner(run) == fastest


def test_fastest_corner_of_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(loop.StudyError, match="holds no osc run"):
        loop.fastest_corner(tmp_path)
    run = osc_run(tmp_path / "garbled", {"tt_mim_1.0": "fast"})
    with pytest.raises(loop.StudyError, match="not a number"):
        loop.fastest_corner(run)
