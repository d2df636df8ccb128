import importlib.util
import re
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


# an array of 8 pF at mim 1 with 0.4 pF fixed beside it, (V2' - V1') (1 / I_up + 1 / I_down) = 25 ns/pF and
# t_d = 3 ns: T = (8 k + 0.4) 25 ns + 12 ns, whose intercept is 22 ns
FIXED_PERIODS = {k: (8 * k + 0.4) * 25e-9 + 12e-9 for k in (0.85, 1.0, 1.15)}


def test_fitted_delay_less_a_fixed_capacitance_by_hand():
    assert loop.fitted_delay(FIXED_PERIODS) == pytest.approx(5.5e-9, rel=1e-9)
    assert loop.fitted_delay(FIXED_PERIODS, 0.4 / 8) == pytest.approx(3e-9, rel=1e-9)


def test_fitted_delay_with_the_window_by_hand():
    # the window widens by 0.5 % a point, which alone lowers the plain fit
    windows = {0.85: 0.199, 1.0: 0.200, 1.15: 0.201}
    periods = {k: (8 * k + 0.4) * 25e-9 * windows[k] / 0.2 + 12e-9 for k in windows}
    assert loop.fitted_delay(periods, 0.4 / 8) < 2.5e-9
    assert loop.fitted_delay(periods, 0.4 / 8, windows) == pytest.approx(3e-9, rel=1e-6)
    times = {k: 12e-9 for k in windows}
    assert loop.reconciling_share(periods, times, windows) == pytest.approx(0.4 / 8, rel=1e-6)


@pytest.mark.parametrize("share, windows", [(-0.01, None), (float("nan"), None), (0.0, {0.85: 0.2, 1.0: 0.2}),
                                            (0.0, {0.85: 0.2, 1.0: 0.2, 1.15: 0.0})])
def test_fitted_delay_of_a_bad_share_or_window(share, windows):
    with pytest.raises(loop.StudyError):
        loop.fitted_delay(FIXED_PERIODS, share, windows)


def test_negative_fixed_capacitance_exits_2(tmp_path, capsys):
    assert loop.main(["--run", str(tmp_path), "--build", str(tmp_path), "--corner", "tt", "--fixed-pf", "-0.1",
                      "delay"]) == 2
    assert "not a capacitance" in capsys.readouterr().err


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


def turning(upper: float, lower: float, vdd: float = 3.3, rising: float = 4e6, falling: float = 4.5e6,
            low: float = 1.9, high: float = 2.1, width: float = 0.5e-9, hold: float = 2.0,
            settling: tuple[float, float] = (0.0, 0.0), constant: float = 5e-9):
    """A relaxation waveform whose capacitor turns upper seconds after the line of its ramp crosses the upper
    threshold and lower seconds after it crosses the lower, its slope changing linearly over width about each
    turn. After the upper turn the falling slope starts settling[0] above its settled value and decays to it
    with the time constant, and after the lower turn the rising slope does with settling[1]. osc flips at each
    turn and is high while charging; sel_mim is high for the first half, and the idle capacitor holds hold."""
    # each corner's time, voltage, slopes in and out, and the step that the settling adds to the line out
    corners = [(0.0, low, rising, rising, 0.0)]
    charging = True
    while corners[-1][0] < 4e-6:
        when, value, _, _, step = corners[-1]
        start = value + step
        if charging:
            later = when + (high - start) / rising + upper
            step = -settling[0] * falling * constant
            corners.append((later, start + rising * (later - when), rising, -falling, step))
        else:
            later = when + (start - low) / falling + lower
            step = settling[1] * rising * constant
            corners.append((later, start - falling * (later - when), -falling, rising, step))
        charging = not charging
    times, values, slopes_in, slopes_out, steps = (np.array(column) for column in zip(*corners))
    time = np.arange(0.0, 4e-6, 0.05e-9)
    last = np.searchsorted(times, time, side="right") - 1
    since = time - times[last]
    node = values[last] + steps[last] + slopes_out[last] * since - steps[last] * np.exp(-since / constant)
    # round each corner into a parabola over width
    nearest = np.clip(np.searchsorted(times, time - width / 2), 1, len(times) - 1)
    into = time - (times[nearest] - width / 2)
    bend = (into >= 0) & (into <= width)
    change = (slopes_out - slopes_in)[nearest]
    node += np.where(bend, change * (into ** 2 / (2 * width) - np.maximum(into - width / 2, 0)), 0.0)
    osc = np.where(last % 2 == 0, vdd, 0.0)
    select = np.where(time < 2e-6, vdd, 0.0)
    chosen = select > vdd / 2
    return {"time": time, "v(osc)": osc, "v(sel_mim)": select, "v(xdut.sense)": node,
            "v(xdut.cmim)": np.where(chosen, node, hold), "v(xdut.cmos)": np.where(chosen, hold, node),
            "v(xdut.v1)": np.full(len(time), low), "v(xdut.v2)": np.full(len(time), high)}


SETTLING = (0.06, -0.04)
# where the lines of the settled ramps meet: the settling moves the upper turn 0.06 4.5 5 / 8.5 ns earlier
# and the lower one 0.04 4 5 / 8.5 ns later
SHIFTS = (-0.06 * 4.5 * 5e-9 / 8.5, 0.04 * 4 * 5e-9 / 8.5)


# two unequal delays either way round, which catches a swap of the thresholds, and a comparator that trips before
# the lower threshold, where sense turns without crossing it
@pytest.mark.parametrize("upper, lower", [(2.5e-9, 1.5e-9), (1.5e-9, 2.5e-9), (2.0e-9, -0.5e-9)])
@pytest.mark.parametrize("settling, shifts", [((0.0, 0.0), (0.0, 0.0)), (SETTLING, SHIFTS)])
def test_turn_delays_recover_the_delay_at_each_threshold(upper, lower, settling, shifts):
    found = loop.turn_delays(turning(upper, lower, settling=settling), 3.3)
    upper, lower = upper + shifts[0], lower + shifts[1]
    for mode in ("MIM", "MOS"):
        values = found[mode]
        assert values["upper"] == pytest.approx(upper, abs=0.05e-9)
        assert values["lower"] == pytest.approx(lower, abs=0.05e-9)
        assert values["upper_count"] >= 10 and values["lower_count"] >= 10
        assert (values["upper_slope_in"], values["upper_slope_out"]) == pytest.approx((4e6, 4.5e6), rel=1e-3)
        assert (values["lower_slope_in"], values["lower_slope_out"]) == pytest.approx((4.5e6, 4e6), rel=1e-3)
        assert (values["upper_level"], values["lower_level"]) == pytest.approx((2.1, 1.9), abs=1e-6)
        assert values["upper_overshoot"] == pytest.approx(4e6 * upper, abs=0.2e-3)
        # out past each threshold and back: upper (1 + 4 / 4.5) + lower (1 + 4.5 / 4)
        period = upper * (1 + 4 / 4.5) + lower * (1 + 4.5 / 4)
        assert loop.overshoot_time(values) == pytest.approx(period, abs=0.1e-9)


def test_lines_inside_the_settling_miss_the_turn(monkeypatch):
    # from about 3 ns to 15 ns after the turn, as 0.06 to 0.30 of the 50 ns ramps
    monkeypatch.setattr(loop, "AFTER_TURN", (0.06, 0.30))
    found = loop.turn_delays(turning(2e-9, 1e-9, settling=SETTLING), 3.3)
    assert abs(found["MIM"]["upper"] - (2e-9 + SHIFTS[0])) > 0.05e-9


def test_turn_delays_take_the_selected_capacitor():
    # the idle capacitor swapped in for the selected one holds still and has no reversal
    wave = turning(2e-9, 1e-9)
    wave["v(xdut.cmim)"], wave["v(xdut.cmos)"] = wave["v(xdut.cmos)"], wave["v(xdut.cmim)"]
    with pytest.raises(loop.StudyError, match="no reversal"):
        loop.turn_delays(wave, 3.3)


@pytest.mark.parametrize("change", ["flat", "ramp", "no osc"])
def test_turn_delays_without_a_reversal_fail(change):
    wave = turning(2e-9, 1e-9)
    time = wave["time"]
    if change == "flat":
        wave["v(xdut.cmim)"] = np.full_like(time, 2.0)
    elif change == "ramp":
        wave["v(xdut.cmim)"] = 1.9 + 1e5 * time
    else:
        wave["v(osc)"] = np.zeros_like(time)
    with pytest.raises(loop.StudyError, match="no reversal|no upper reversal"):
        loop.turn_delays(wave, 3.3)


@pytest.mark.parametrize("column", ["time", "v(osc)", "v(sel_mim)", "v(xdut.sense)", "v(xdut.v1)", "v(xdut.v2)",
                                    "v(xdut.cmim)", "v(xdut.cmos)"])
def test_turn_delays_need_every_column(column):
    wave = turning(2e-9, 1e-9)
    del wave[column]
    with pytest.raises(loop.StudyError, match=f"no column {re.escape(column)}"):
        loop.turn_delays(wave, 3.3)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_turn_delays_of_a_garbled_column(garble):
    wave = turning(2e-9, 1e-9)
    if garble == "nan":
        wave["v(xdut.cmos)"][5000] = np.nan
    else:
        wave["v(xdut.sense)"] = wave["v(xdut.sense)"][:-10]
    with pytest.raises(loop.StudyError, match="not a number|not as long"):
        loop.turn_delays(wave, 3.3)


def test_overshoot_time_by_hand():
    # 8 mV at 4 mV/ns in and 5 out is 3.6 ns; 6 mV at 3 and 2 is 5 ns
    figures = {"upper_overshoot": 8e-3, "upper_slope_in": 4e6, "upper_slope_out": 5e6,
               "lower_overshoot": 6e-3, "lower_slope_in": 3e6, "lower_slope_out": 2e6}
    assert loop.overshoot_time(figures) == pytest.approx(8.6e-9)


def test_measured_ratio_error_with_one_delay_is_the_budget_formula():
    # ramp 50 ns, t_d 1.5 ns at k = 0.742: T_MIM = 2 (k 50 + 3) ns, T_MOS = 2 (50 + 3) ns
    k, ramp, delay = 0.742, 50e-9, 1.5e-9
    found = loop.measured_ratio_error(2 * (k * ramp + 2 * delay), 2 * (ramp + 2 * delay), 4 * delay, 4 * delay)
    assert found == pytest.approx(loop.cal.delay_ratio_error(k, ramp, delay), rel=1e-9)
    # a delay that scales with the capacitor leaves the ratio alone
    scaling = loop.measured_ratio_error(2 * k * (ramp + 3e-9), 2 * (ramp + 3e-9), 6e-9 * k, 6e-9)
    assert scaling == pytest.approx(0, abs=1e-12)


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
