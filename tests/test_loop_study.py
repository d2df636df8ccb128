import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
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


def with_comparator(wave: dict, vdd: float = 3.3, lead: float = 0.4e-9, kick: float = 0.03) -> dict:
    """hi as the inverse of osc lead seconds earlier, and both thresholds kicked towards sense by kick volts
    for 1 ns at each reversal, which carries them back across it."""
    time, osc = wave["time"], wave["v(osc)"]
    wave = dict(wave)
    wave["v(xdut.hi)"] = vdd - np.interp(time + lead, time, osc)
    kicked = np.zeros_like(time)
    for edge in np.concatenate([loop.crossings(time, osc, vdd / 2, True), loop.crossings(time, osc, vdd / 2, False)]):
        kicked[(time > edge) & (time < edge + 1e-9)] = kick
    wave["v(xdut.v1)"] = wave["v(xdut.v1)"] - kicked
    wave["v(xdut.v2)"] = wave["v(xdut.v2)"] + kicked
    return wave


@pytest.mark.parametrize("delay", [2e-9, 3e-9])
def test_edge_delays_take_the_level_at_the_crossing(delay):
    wave = with_comparator(triangle(delay))
    found = loop.edge_delays(wave, 3.3)
    for mode in ("MIM", "MOS"):
        for name in ("upper", "lower"):
            assert found[mode][f"{name}_osc"] == pytest.approx(delay, abs=0.1e-9)
            assert found[mode][f"{name}_hi"] == pytest.approx(delay - 0.4e-9, abs=0.1e-9)
    # the kicked thresholds cross sense again after each reversal, and only the quiet window keeps them out
    assert loop.edge_delays(wave, 3.3, quiet=0.0)["MIM"]["upper_hi"] > delay + 10e-9


def test_edge_delays_without_edges_fail():
    wave = with_comparator(triangle(2e-9))
    wave["v(xdut.hi)"] = np.zeros_like(wave["time"])
    with pytest.raises(loop.StudyError, match="no edge of hi"):
        loop.edge_delays(wave, 3.3)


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


@pytest.mark.parametrize("part, reason", [("settle", "spiceinit is missing"), ("offset", "spiceinit is missing"),
                                          ("drift", "spiceinit is missing"), ("skips", "spiceinit is missing"),
                                          ("spread", "holds no mismatch sample")])
def test_new_parts_on_a_missing_run_exit_2(tmp_path, capsys, part, reason):
    assert loop.main(["--run", str(tmp_path / "none"), "--build", str(tmp_path / "build"), part]) == 2
    assert reason in capsys.readouterr().err


# settling

def test_settles_at_a_known_index():
    # 0.5 %, 0.2 %, 0.1 % and 0.03 % out, then on the mean of the last five
    periods = [100.5, 100.2, 100.1, 100.03] + [100.0] * 8
    assert loop.settled_after(periods, 2e-4) == 4
    assert loop.settled_after(periods, 5e-4) == 3
    assert loop.deviations(periods)[:5] == pytest.approx([5e-3, 2e-3, 1e-3, 3e-4, 0], abs=1e-12)


@pytest.mark.parametrize("tolerance, deviation, count", [
    (2e-4, 2.1e-4, 1), (2e-4, 1.9e-4, 0), (5e-4, 5.1e-4, 1), (5e-4, 4.9e-4, 0)])
def test_settle_tolerance_just_over_and_under(tolerance, deviation, count):
    assert loop.settled_after([100 * (1 + deviation)] + [100.0] * 6, tolerance) == count


def test_periods_that_never_settle():
    # a drift of 0.1 % a period puts the last five 0.2 % apart
    with pytest.raises(loop.StudyError, match="never settle"):
        loop.settled_after([100 * 1.001 ** number for number in range(12)], 5e-4)


@pytest.mark.parametrize("periods", [[], [100.0] * 5])
def test_too_few_periods_to_settle(periods):
    with pytest.raises(loop.StudyError, match="too few"):
        loop.settled_after(periods, 2e-4)


# node drift

DECK = "calosc osc bench\n.control\nwrdata osc.dat v(osc) v(xdut.v1)\n.endc\n"


def test_drift_deck_adds_only_new_nets():
    deck = loop.drift_deck(DECK, ("v1", "xbc.pg"))
    assert "wrdata osc.dat v(osc) v(xdut.v1) v(xdut.xbc.pg)\n" in deck


@pytest.mark.parametrize("deck", [DECK.replace("wrdata osc.dat", "wrdata other.dat"), DECK + "wrdata osc.dat v(osc)\n"])
def test_drift_deck_needs_one_osc_wrdata(deck):
    with pytest.raises(loop.StudyError, match="single wrdata"):
        loop.drift_deck(deck, ("v1",))


def test_period_means_by_hand():
    # a ramp of 1 V/s has the mean of each period at its middle
    time = np.linspace(0, 10, 101)
    assert loop.period_means(time, time, [0, 2, 5, 10]) == pytest.approx([1.0, 3.5, 7.5])


def test_drift_rows_by_hand():
    settled, departures = loop.drift_rows(np.array([1.3, 1.1, 1.0, 1.0, 1.0, 1.0, 1.0]))
    assert settled == pytest.approx(1.0)
    assert departures[:3] == pytest.approx([0.3, 0.1, 0.0])


def test_drift_rows_too_few_periods():
    with pytest.raises(loop.StudyError, match="too few"):
        loop.drift_rows(np.ones(5))


def test_recovery_by_hand():
    # halving every period is 1 / ln 2 periods an e-fold
    assert loop.recovery([8.0, 4.0, 2.0, 1.0]) == pytest.approx(1 / np.log(2))


@pytest.mark.parametrize("departures", [[1.0, 2.0], [1.0, -0.5], [-1.0, -1.0], [1.0]])
def test_recovery_needs_a_decay(departures):
    with pytest.raises(loop.StudyError, match="do not decay"):
        loop.recovery(departures)


# skipped periods

@pytest.mark.parametrize("ratio, frequency", [(2.51, 10.01), (2.49, 9.99)])
def test_skip_changes_either_sense(ratio, frequency):
    figures = {30: {"ratio_error_pct": 2.50, "freq_max_mhz": 10.0}, 2: {"ratio_error_pct": ratio, "freq_max_mhz": frequency}}
    change = loop.skip_changes(figures)
    assert list(change) == [2]
    assert change[2][0] == pytest.approx(ratio - 2.50)
    assert change[2][1] == pytest.approx(10 * (frequency - 10.0))


def test_skip_changes_need_the_reference_run():
    with pytest.raises(loop.StudyError, match="skips 30"):
        loop.skip_changes({2: {"ratio_error_pct": 2.5, "freq_max_mhz": 10.0}})


# comparator offset

def test_offset_goes_in_series_with_inn_once():
    text = (CASES / "loop_offset.spice").read_text()
    edited = loop.offset_netlist(text, -0.045)
    before, after = text.splitlines(), edited.splitlines()
    index = before.index("XCMP sense vref hi en enb vdd vss nbc jc_comparator",
                         before.index(".subckt calosc vdd vss en sel_mim osc"))
    assert after[index:index + 2] == ["XCMP sense vref_offset hi en enb vdd vss nbc jc_comparator",
                                      "voffset vref_offset vref dc -0.045"]
    assert after[:index] + after[index + 2:] == before[:index] + before[index + 1:]
    assert edited.count("vref_offset") == 2 and edited.endswith("\n")


def test_offset_needs_the_comparator():
    with pytest.raises(loop.StudyError, match="no instance XCMP"):
        loop.offset_netlist((CASES / "loop_offset_without_comparator.spice").read_text(), 0.045)


def test_half_periods_after_the_mode_change():
    # MIM periods of 100 ns, the switch 2 ns after the fall at 160 ns, then 5 ns of discharge, one charge of
    # 90 ns and settled halves of 60 ns charging and 40 ns discharging
    edges = [0, 60, 100, 160, 165, 255]
    for _ in range(9):
        edges += [edges[-1] + 40, edges[-1] + 100]
    time = np.arange(0, edges[-1] + 20, 0.01) * 1e-9
    osc = np.where(np.searchsorted(np.array(edges) * 1e-9, time, side="right") % 2 == 1, 3.3, 0.0)
    select = np.where(time < 162e-9, 3.3, 0.0)
    halves, settled = loop.half_periods(time, osc, select, 3.3)
    assert [kind for kind, _ in halves[:4]] == ["discharge", "charge", "discharge", "charge"]
    assert [value for _, value in halves[:4]] == pytest.approx([5e-9, 90e-9, 40e-9, 60e-9], abs=0.02e-9)
    assert settled == pytest.approx({"charge": 60e-9, "discharge": 40e-9}, abs=0.02e-9)


# mismatch spread

def sample_run(root: Path, names: list[str], corner: str = "ss_hot_3v0_low") -> Path:
    for number, name in enumerate(names, 1):
        folder = root / "spec" / "osc" / f"{corner}_mim_0.85_sample_{number}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"loop_spread_{name}.txt", folder / "command.log")
    return root


def test_spread_by_hand(tmp_path, capsys):
    run = sample_run(tmp_path, ["a", "b", "c"])
    # samples at another corner and the nominal point stay out
    sample_run(tmp_path, ["garbled"], corner="tt")
    shutil.copytree(run / "spec/osc/ss_hot_3v0_low_mim_0.85_sample_1", run / "spec/osc/ss_hot_3v0_low_mim_0.85")

    # T_MIM 102, 98, 100 ns: 2 ns of 100 ns; T_MOS 123, 117, 120 ns: 3 ns of 120 ns; window 202, 198, 200 mV
    found = loop.spread_figures(loop.read_samples(run, "ss_hot_3v0_low", "0.85"))
    assert (found["t_mim_ns"], found["t_mos_ns"], found["window"]) == pytest.approx((2.0, 2.5, 1.0))
    assert found["t_mim_ns_current"] == pytest.approx(3 ** 0.5)
    assert found["t_mos_ns_current"] == pytest.approx(5.25 ** 0.5)

    assert loop.main(["--run", str(run), "spread"]) == 0
    assert "spread over 3 mismatch samples" in capsys.readouterr().out


@pytest.mark.parametrize("names, worst, fastest", [(["a", "b", "c"], 1, 2), (["b", "a", "c"], 2, 1)])
def test_spread_worst_either_way_round(tmp_path, names, worst, fastest):
    found = loop.spread_figures(loop.read_samples(sample_run(tmp_path, names), "ss_hot_3v0_low", "0.85"))
    assert (found["worst"], found["fastest"]) == (worst, fastest)


@pytest.mark.parametrize("name, reason", [("missing", "holds no window_high_v"), ("garbled", "not a number")])
def test_spread_of_a_bad_log(tmp_path, name, reason):
    with pytest.raises(loop.StudyError, match=reason):
        loop.read_samples(sample_run(tmp_path, ["a", name]), "ss_hot_3v0_low", "0.85")
