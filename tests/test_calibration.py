import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jelcal import calibration as cal
from jelcal import calibration_report as report
from jelcal.calibration import CalibrationError
from jelcal.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TT = report.Corner("tt", "tt", 3.3, 27.0)
BANK = cal.make_bank(0.02, 1.15)


def ngspice(deck: str, folder: Path) -> str:
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def echoed(text: str, name: str) -> float:
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert match, f"ngspice printed no {name}"
    return float(match.group(1))


# period

def test_period_by_hand():
    # 10 pF over 0.2 V at 20 uA is 100 ns a ramp, and each half period holds two 1 ns delays
    assert cal.period(10e-12, 0.2, 20e-6, 1e-9) == pytest.approx(204e-9, rel=1e-12)


@pytest.mark.parametrize("solve, value", [
    (lambda t: cal.cap_from_period(t, 0.2, 20e-6, 1e-9), 10e-12),
    (lambda t: cal.current_from_period(t, 10e-12, 0.2, 1e-9), 20e-6),
    (lambda t: cal.window_from_period(t, 10e-12, 20e-6, 1e-9), 0.2),
    (lambda t: cal.delay_from_period(t, 10e-12, 0.2, 20e-6), 1e-9),
])
def test_period_inverses(solve, value):
    assert solve(cal.period(10e-12, 0.2, 20e-6, 1e-9)) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda: cal.period(0, 0.2, 20e-6),
    lambda: cal.period(10e-12, -0.2, 20e-6),
    lambda: cal.period(10e-12, 0.2, float("nan")),
    lambda: cal.period(10e-12, 0.2, 20e-6, -1e-9),
    lambda: cal.cap_from_period(8e-9, 0.2, 20e-6, 2e-9),
    lambda: cal.delay_from_period(100e-9, 10e-12, 0.2, 20e-6),
])
def test_period_refuses_bad_values(call):
    with pytest.raises(CalibrationError):
        call()


def test_period_against_a_transient(tmp_path):
    # an ideal current into a capacitor, reversed one line delay after each threshold
    text = ngspice((CASES / "period_transient.sp").read_text(), tmp_path)
    simulated = echoed(text, "period")
    expected = cal.period(10e-12, 0.2, 20e-6, 10e-9)
    assert simulated == pytest.approx(expected, rel=0.005)
    assert abs(simulated / cal.period(10e-12, 0.2, 20e-6) - 1) > 0.1


def test_delay_error_by_hand():
    # R1: t_d at 5 % of the ramp gives 3.2 % at k = 0.742
    assert 100 * cal.delay_ratio_error(0.742, 1.0, 0.05) == pytest.approx(2 * 0.05 * 0.258 / (0.742 * 1.1) * 100)
    assert 100 * cal.delay_ratio_error(0.742, 1.0, 0.05) == pytest.approx(3.16, abs=0.01)
    assert cal.delay_ratio_error(1.15, 1.0, 0.05) < 0 < cal.delay_ratio_error(0.85, 1.0, 0.05)
    assert cal.delay_ratio_error(0.742, 1.0, 0.0) == 0


# counts

def test_quantization_by_hand():
    # 256 us at 10 MHz and at 10.5 MHz
    n_mim, n_mos = cal.count(100e-9), cal.count(1 / 10.5e6)
    assert (n_mim, n_mos) == (2560, 2688)
    assert cal.quantization_pct(n_mim, n_mos) == pytest.approx(100 * (0.000390625 + 1 / 2688), rel=1e-12)
    assert cal.quantization_pct(n_mim, n_mos) == pytest.approx(0.07626, abs=1e-5)


def test_count_drops_a_partial_period():
    assert cal.count(256e-6 / 2560.5) == 2560
    assert cal.count(256e-6 / 2559.999) == 2559


@pytest.mark.parametrize("mos, mim", [(0, 5), (5, 0), (-1, 5), (2.5, 5), (True, 5)])
def test_count_ratio_refuses_bad_counts(mos, mim):
    with pytest.raises(CalibrationError):
        cal.count_ratio(mos, mim)


# ACM fit

def test_inversion_solves_its_equation():
    gate = np.linspace(0.0, 3.0, 31)
    q = cal.inversion(gate, 0.5, 1.6, 0.0259)
    assert np.allclose(q + np.log(q), (gate - 0.5) / (1.6 * 0.0259) + 1, atol=1e-9)


def test_acm_limits():
    assert cal.acm_shape(np.array([30.0]), 0.5, 1.6, 0.0259)[0] == pytest.approx(1, abs=1e-3)
    assert cal.acm_shape(np.array([-3.0]), 0.5, 1.6, 0.0259)[0] == pytest.approx(0.6 / 1.6, rel=1e-6)


def test_fit_finds_known_parameters():
    bias = np.arange(0, 3.61, 0.02)
    phit = cal.thermal_voltage(27)
    cap = 10e-12 * cal.acm_shape(bias, 0.5, 1.6, phit)
    fit = cal.fit_acm(bias, cap, 27)
    assert (fit.cox, fit.vt0, fit.slope) == (pytest.approx(10e-12, rel=1e-4), pytest.approx(0.5, abs=2e-3),
                                             pytest.approx(1.6, abs=5e-3))
    assert fit.worst_pct < 0.01


@pytest.mark.parametrize("bias, cap, words", [
    ([0, 1, 2], [1, 2, 3], "five"),
    ([0, 1, 2, 3, 4, 5], [1, 2, float("nan"), 3, 4, 5], "positive finite"),
    ([0, 1, 2, 3, 4, 5], [1, 2, -3, 3, 4, 5], "positive finite"),
    ([0, 1, 1, 3, 4, 5], [1, 2, 3, 3, 4, 5], "rise"),
])
def test_fit_refuses_bad_data(bias, cap, words):
    with pytest.raises(CalibrationError, match=words):
        cal.fit_acm(bias, cap, 27)


def test_fit_against_ngspice_at_one_bias(tmp_path):
    view = ROOT / "views" / f"{report.reference_cell(ROOT / report.SCHEMATIC)}.spice"
    bias, cap = report.sweep(TT, view, tmp_path)
    fit = cal.fit_acm(bias, cap, TT.temp)
    middle = round(sum(cal.WINDOW) / 2 * TT.vdd / report.SWEEP_STEP)
    assert fit.cap(bias[middle]) / cap[middle] == pytest.approx(1, abs=0.005)
    # 9 units of 21 um x 18.70 um at the thick oxide's 3.45 fF/um2 (12.19 pF), less the depletion share
    assert 9.5e-12 < cap[middle] < 12.19e-12


# the reference's cell

def test_reference_is_the_oscillators():
    assert report.reference_cell(ROOT / report.SCHEMATIC) == "jc_mosarray_n_w21l18p7_r3c3"


@pytest.mark.parametrize("text, words", [
    ("XCMIM cmim vss vss jc_mimarray_u9x9_r6c10_cc\n", "0 XCMOS lines"),
    ("XCMOS cmos vss jc_mosarray_n_w5l4_r4c4\nxcmos cmos vss jc_mosarray_n_w5l4_r4c4\n", "2 XCMOS lines"),
    ("XCMOS cmos vss\n", "not a mosarray"),
    ("XCMOS cmos vss vss jc_mimarray_u9x9_r6c10_cc\n", "not a mosarray"),
])
def test_reference_line_missing_or_garbled(tmp_path, text, words):
    schematic = tmp_path / "calosc.spice"
    schematic.write_text(f".subckt calosc vdd vss en sel_mim osc\n{text}.ends calosc\n")
    with pytest.raises(CalibrationError, match=words):
        report.reference_cell(schematic)


def test_reference_outside_the_top_cell_fails(tmp_path):
    schematic = tmp_path / "calosc.spice"
    schematic.write_text(".subckt other a b\nXCMOS a b jc_mosarray_n_w5l4_r4c4\n.ends other\n")
    with pytest.raises(CalibrationError, match="no subcircuit calosc"):
        report.reference_cell(schematic)


def test_reference_without_schematic_fails(tmp_path):
    with pytest.raises(CalibrationError, match="no such file"):
        report.reference_cell(tmp_path / "calosc.spice")


def test_reference_view_is_swept(tmp_path):
    view = tmp_path / "jc_mosarray_n_w5l4_r4c4.spice"
    deck = report.cv_deck(TT, view)
    assert "\nxref gate 0 jc_mosarray_n_w5l4_r4c4\n" in deck
    assert f".include {view.resolve()}" in deck


# window error of eq. (24) to (26)

def test_window_error_of_a_line_is_zero():
    assert cal.window_error_pct(lambda v: 1e-11 * (1 + 0.1 * v), 1.0, 1.2) == pytest.approx(0, abs=1e-10)


def test_window_error_by_hand():
    # C = C0 (1 + a (v - vm)^2) over v1 to v2 with half width h: T_MIM / T_MOS = (1 + a h^2) / (1 + a h^2 / 3)
    a, vm, h = 0.5, 2.0, 0.1
    expected = 100 * ((1 + a * h * h) / (1 + a * h * h / 3) - 1)
    found = cal.window_error_pct(lambda v: 1e-11 * (1 + a * (v - vm) ** 2), vm - h, vm + h)
    assert found == pytest.approx(expected, rel=1e-9)


def test_window_error_needs_a_rising_window():
    with pytest.raises(CalibrationError):
        cal.window_error_pct(lambda v: v, 2.0, 1.8)


def flat_fit(vt0: float) -> cal.Fit:
    return cal.Fit(10e-12, vt0, 1.6, cal.thermal_voltage(27), 0.5, 3.6, 0.0, 0.0)


def test_window_choice_margins():
    corners = [report.Corner("low", "tt", 3.0, 27.0), report.Corner("high", "tt", 3.6, 27.0)]
    choice = report.window_choice({"low": flat_fit(0.5), "high": flat_fit(0.5)}, corners)
    # V1 = 0.8 V above 0.5 V at 3.0 V, and 0.6 V left over V2 at 3.0 V
    assert choice.lowest == pytest.approx(0.435)
    assert choice.highest == pytest.approx(0.735)
    assert 3.0 * (1 - (choice.highest + report.WINDOW_WIDTH)) >= report.HEADROOM - 1e-9
    assert 3.0 * (1 - (choice.highest + 0.005 + report.WINDOW_WIDTH)) < report.HEADROOM
    assert choice.bottom == pytest.approx(0.585)


@pytest.mark.parametrize("first, second", [(0.5, 0.62), (0.62, 0.5)])
def test_window_choice_follows_the_highest_threshold(first, second):
    corners = [report.Corner("one", "tt", 3.0, 27.0), report.Corner("two", "tt", 3.0, 27.0)]
    choice = report.window_choice({"one": flat_fit(first), "two": flat_fit(second)}, corners)
    assert choice.lowest == pytest.approx(0.475)


def test_no_window_fails():
    corners = [report.Corner("tt", "tt", 3.0, 27.0)]
    with pytest.raises(CalibrationError, match="no window"):
        report.window_choice({"tt": flat_fit(1.9)}, corners)


# bank and thresholds

def test_bank_against_the_paper():
    values = [BANK.nominal, *BANK.steps]
    for value, paper in zip(values, cal.PAPER_BANK.values()):
        assert value == pytest.approx(paper, rel=0.02)
    assert BANK.nominal == pytest.approx(1.02 / 1.15, rel=1e-12)


def test_thresholds_by_hand():
    assert BANK.thresholds()[0] == pytest.approx(0.98 / (1.02 / 1.15), rel=1e-12)
    assert len(BANK.thresholds()) == 7
    assert BANK.thresholds() == sorted(BANK.thresholds(), reverse=True)


def test_bank_error_over_the_range():
    low, high = BANK.range()
    for k in np.linspace(low, high, 30001):
        assert BANK.error(float(k)) <= BANK.epsilon + 1e-12


@pytest.mark.parametrize("k, code", [(0.742, 7), (1.306, 0), (1.15, 0), (1.0, 3), (0.85, 7)])
def test_codes(k, code):
    assert BANK.code(k) == code


def test_saturation_outside_the_range():
    assert BANK.error(0.742) > BANK.epsilon
    assert BANK.error(1.306) > BANK.epsilon


@pytest.mark.parametrize("count_mim", [690, 2560, 4096])
def test_count_boundaries(count_mim):
    fixed = cal.fixed_thresholds(BANK)
    for step, (value, exact) in enumerate(zip(fixed, BANK.thresholds()), start=1):
        edge = -(-value * count_mim // 2 ** cal.FRACTION_BITS)
        below = cal.code_from_counts(edge - 1, count_mim, fixed)
        at = cal.code_from_counts(edge, count_mim, fixed)
        above = cal.code_from_counts(edge + 1, count_mim, fixed)
        # one count under the edge takes code s, the edge and one count over it keep s - 1
        assert (below, at, above) == (step, step - 1, step - 1)
        assert abs(edge - exact * count_mim) <= 1


@pytest.mark.parametrize("k, code", [(0.742, 7), (1.306, 0)])
def test_count_codes_saturate(k, code):
    count_mim = 2560
    assert cal.code_from_counts(round(k * count_mim), count_mim, cal.fixed_thresholds(BANK)) == code


def test_committed_header_is_fresh(tmp_path):
    fresh = tmp_path / "cal_thresholds.vh"
    report.write_header(fresh, BANK)
    assert (ROOT / "rtl" / "cal_thresholds.vh").read_text() == fresh.read_text()
    assert "generated by" in fresh.read_text().splitlines()[0]


# filter and switches

def test_chebyshev_table():
    assert cal.chebyshev(5, 0.5) == pytest.approx([1.7058, 1.2296, 2.5408, 1.2296, 1.7058], abs=1e-4)


def test_largest_shunt_cap_by_hand():
    edge = 4.8e9 / math.cosh(math.acosh(1 / math.sqrt(10 ** 0.05 - 1)) / 5)
    assert edge == pytest.approx(4.5315e9, rel=1e-4)
    assert cal.largest_shunt_cap() == pytest.approx(2.5408 / (2 * math.pi * edge * 50), rel=1e-4)


def test_switch_widths_hold_equal_ratios_and_the_q():
    widths = cal.switch_widths(BANK, 1.78e-12, 3000.0, 40, 4.8e9, 0.85)
    ratios = [step / width for step, width in zip(BANK.steps, widths)]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-12)
    assert cal.switch_q(BANK, 1.78e-12, 3000.0, widths, 4.8e9, 0.85) == pytest.approx(40, rel=1e-12)


def test_switch_width_by_hand():
    # equal r/W: Q = sum(r) / (omega k_min C K_R (r/W) sum(steps))
    widths = cal.switch_widths(BANK, 1e-12, 1000.0, 10, 1e9, 1.0)
    per_width = (BANK.nominal + sum(BANK.steps)) / (2 * math.pi * 1e9 * 1e-12 * 1000.0 * 10 * sum(BANK.steps))
    assert widths[0] == pytest.approx(BANK.steps[0] / per_width, rel=1e-12)


def test_off_error_meets_the_bound_of_equal_ratios():
    # eq. (14) holds with equality under eq. (16), so the Q for the off error found returns the same Q
    widths = cal.switch_widths(BANK, 1.78e-12, 3000.0, 40, 4.8e9, 0.85)
    error = cal.off_error(BANK, 1.78e-12, 0.4e-15, widths, 1.15)
    assert cal.q_for_off_error(BANK, 3000.0, 0.4e-15, 4.8e9, 0.85, 1.15, error) == pytest.approx(40, rel=1e-9)


def test_off_error_by_hand():
    error = cal.off_error(BANK, 1e-12, 1e-15, [100.0, 100.0, 100.0], 1.0)
    expected = sum(step / (1 + step * 1e-12 / 1e-13) for step in BANK.steps)
    assert error == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("first, second", [((2000.0, 0.3e-15), (3000.0, 0.4e-15)), ((3000.0, 0.4e-15), (2000.0, 0.3e-15))])
def test_worst_constants_in_both_orders(first, second):
    assert report.worst_constants({"a": first, "b": second}) == (3000.0, 0.4e-15)


def test_worst_constants_pick_each_alone():
    assert report.worst_constants({"a": (2000.0, 0.5e-15), "b": (3000.0, 0.4e-15)}) == (3000.0, 0.5e-15)


def test_switch_constants_against_a_second_simulation(tmp_path):
    k_r, k_c = report.switch_constants(TT, tmp_path)
    deck = (CASES / "switch_second.sp").read_text()
    deck = deck.replace(".include KIT_HEADER", report.header(TT)).replace("GEOMETRY", report.switch_geometry())
    text = ngspice(deck, tmp_path)
    assert k_r == pytest.approx(echoed(text, "ron") * report.SWITCH_W, rel=0.02)
    assert k_c == pytest.approx(echoed(text, "coff") / report.SWITCH_W, rel=0.02)


# ngspice output

def test_missing_output_fails(tmp_path):
    with pytest.raises(CalibrationError, match="no such file"):
        report.run_ngspice("no output\nv1 a 0 1\nr1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path, "cv.dat")


def test_failed_ngspice_fails(tmp_path):
    with pytest.raises(NgspiceError, match="ngspice failed"):
        report.run_ngspice("broken\n.control\nsource nosuchfile.sp\nquit 1\n.endc\n.end\n", tmp_path, "cv.dat")


def test_garbled_output_fails(tmp_path):
    deck = "garbled\nv1 a 0 1\nr1 a 0 1\n.control\nop\necho bias cap > cv.dat\necho 0.0 x >> cv.dat\n.endc\n.end\n"
    with pytest.raises(CalibrationError, match="not a number"):
        report.run_ngspice(deck, tmp_path, "cv.dat")


def test_sweep_with_the_wrong_biases_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "SWEEP_STEP", 0.05)
    with pytest.raises(CalibrationError, match="biases"):
        view = ROOT / "views" / f"{report.reference_cell(ROOT / report.SCHEMATIC)}.spice"
        names = ["bias", "cap"]
        rows = [[0.02 * k, 1e-11] for k in range(73)]
        monkeypatch.setattr(report, "run_ngspice", lambda deck, folder, output: (names, rows))
        report.sweep(TT, view, tmp_path)


def test_corners_file_missing_or_garbled(tmp_path):
    with pytest.raises(CalibrationError, match="no such file"):
        report.load_corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(CalibrationError):
        report.load_corners(garbled)
    short = tmp_path / "short.toml"
    short.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(CalibrationError, match="lacks"):
        report.load_corners(short)


def test_locked_corners_are_read():
    corners = report.load_corners(ROOT / "signoff" / "calosc.limits.toml")
    assert [corner.name for corner in corners][:2] == ["tt", "ss_cold_3v0_high"]
    assert len(corners) == 11
