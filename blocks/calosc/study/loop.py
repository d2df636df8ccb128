import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import perf_counter

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from jelcal import calibration as cal  # noqa: E402
from jelcal.measure import MeasureError, read_table  # noqa: E402
from jelcal.ngspice import CONTROL, NgspiceError, run_deck, sweep_control  # noqa: E402
from jelcal import oscbench  # noqa: E402
from jelcal.netlist import NetlistError  # noqa: E402
from jelcal.oscbench import BenchError, Point, crossings  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
SCHEMATIC = ROOT / "blocks/calosc/calosc.spice"
VIEWS = (ROOT / "views/jc_mimarray_u9x9_r6c10_cc.spice", ROOT / "views/jc_mosarray_n_w21l18p7_r3c3.spice")
MOS_REFERENCE = "jc_mosarray_n_w21l18p7_r3c3"
K_WORST = 0.742

# instances of the top cell by supply branch, for the supply table
BRANCHES = {
    "pump bias source": ("XBP",),
    "charging mirror and pump": ("XPUMP",),
    "comparator bias source": ("XBC",),
    "comparator": ("XCMP",),
    "threshold generator": ("XTH",),
}
OTHERS = "reference switch, select gates and output"
PUMP = BRANCHES["charging mirror and pump"]


class StudyError(Exception):
    pass


def top_cell(text: str) -> list[str]:
    match = re.search(r"^\.subckt calosc .*?^\.ends calosc", text, re.M | re.S)
    if not match:
        raise StudyError("no calosc subcircuit")
    return match.group(0).splitlines()


def split_supplies(lines: list[str]) -> tuple[list[str], list[str]]:
    """The top cell with each branch on its own supply net, and those nets."""
    groups = {name: branch for branch, names in BRANCHES.items() for name in names}
    nets = {}
    out = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            out.append(line)
            continue
        branch = groups.get(words[0].upper(), OTHERS)
        net = "vdd_" + re.sub(r"\W+", "_", branch)
        nets[net] = branch
        # a device's bulk and a cell's vdd port both take the branch's supply
        out.append(" ".join([words[0]] + [net if word == "vdd" else word for word in words[1:]]))
    if set(nets.values()) != set(BRANCHES) | {OTHERS}:
        raise StudyError("a branch of the supply table matches no instance")
    return out, sorted(nets)


def corner_header(run: Path, corner: str, mim: str = "1.0") -> Path:
    header = run / "spec" / "osc" / f"{corner}_mim_{mim}" / "header.spice"
    if not header.is_file():
        raise StudyError(f"{header} is missing; run signoff on signoff/calosc.toml first")
    return header.resolve()


def vdd_of(header: Path) -> float:
    match = re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M)
    if not match:
        raise StudyError(f"{header} names no vdd")
    return float(match.group(1))


def with_arrays(header: Path) -> str:
    return "\n".join(f".include {path}" for path in (header, SCHEMATIC, *VIEWS))


def prepared(run: Path, build: Path, corner: str, name: str) -> tuple[Path, float, Path]:
    header = corner_header(run, corner)
    folder = build / name
    folder.mkdir(parents=True, exist_ok=True)
    return header, vdd_of(header), folder


def waveform(path: Path) -> dict[str, np.ndarray]:
    try:
        names, rows = read_table(path)
    except MeasureError as error:
        raise StudyError(str(error)) from None
    data = np.array(rows)
    time = data[:, 0]
    return {"time": time, **{name: data[:, index] for index, name in enumerate(names) if name != "time"}}


def osc_waveform(run: Path, corner: str, mim: str) -> dict[str, np.ndarray]:
    return waveform(run / "spec" / "osc" / f"{corner}_mim_{mim}" / "osc" / "osc.dat")


# the reference switch kicks a threshold as it turns, which can carry it across sense again
QUIET = 10e-9


def threshold_crossings(time, sense, level, rising: bool, quiet: float = QUIET) -> np.ndarray:
    """Crossings of sense through a threshold at the threshold's level at that moment, without those that
    follow another crossing within quiet."""
    difference = sense - level
    every = np.sort(np.concatenate([crossings(time, difference, 0.0, True), crossings(time, difference, 0.0, False)]))
    return np.array([when for when in crossings(time, difference, 0.0, rising)
                     if not np.any((every < when) & (every > when - quiet))])


def wave_column(wave: dict[str, np.ndarray], name: str) -> np.ndarray:
    if name not in wave:
        raise StudyError(f"the waveform has no column {name}")
    values = np.asarray(wave[name], dtype=float)
    if "time" in wave and values.shape != np.shape(wave["time"]):
        raise StudyError(f"the waveform's column {name} is not as long as its time")
    if not np.all(np.isfinite(values)):
        raise StudyError(f"the waveform's column {name} holds a value that is not a number")
    return values


def edge_delays(wave: dict[str, np.ndarray], vdd: float, quiet: float = QUIET) -> dict[str, dict[str, float]]:
    """Delay from sense crossing each threshold to the comparator's output hi and to osc, in each mode, with
    the threshold taken at the crossing, before the reference switch moves it. The first reversal of each mode
    is left out."""
    time, select, sense = (wave_column(wave, name) for name in ("time", "v(sel_mim)", "v(xdut.sense)"))
    result = {}
    for mode, chosen in (("MIM", select > vdd / 2), ("MOS", select < vdd / 2)):
        figures = {}
        for name, threshold, rising in (("upper", wave_column(wave, "v(xdut.v2)"), True),
                                        ("lower", wave_column(wave, "v(xdut.v1)"), False)):
            starts = [when for when in threshold_crossings(time, sense, threshold, rising, quiet)
                      if chosen[np.searchsorted(time, when) - 1]][1:]
            for node, column, edge_rising in (("hi", "v(xdut.hi)", rising), ("osc", "v(osc)", not rising)):
                edges = crossings(time, wave_column(wave, column), vdd / 2, edge_rising)
                delays = [edges[edges > when - quiet][0] - when for when in starts if np.any(edges > when - quiet)]
                if not delays:
                    raise StudyError(f"no edge of {node} after a crossing of the {name} threshold in {mode} mode")
                figures[f"{name}_{node}"] = float(np.mean(delays))
        result[mode] = figures
    return result


CAPACITOR = {"MIM": "v(xdut.cmim)", "MOS": "v(xdut.cmos)"}
# stretches of a ramp for its lines, counted from the turn in fractions of the ramp's time from edge to edge
# of osc. After each turn the pump current settles for some 20 ns with a time constant near 5 ns, and lines
# fitted from 3 ns to 15 ns each side put the upper turn 0.1 ns to 0.2 ns late at ss_hot_3v0_low and
# fs_hot_3v0_low. The stretch after the turn starts at 0.45 of the ramp, 18 ns on the shortest ramp of
# those runs (fs_hot_3v0_low, mim 0.85); the one before it ends 0.10 of the ramp ahead of the turn, before
# the comparator begins to switch. As fractions the stretches lengthen with slower slopes, whose smaller
# currents settle more slowly, and the one after the turn ends before the next edge of osc
BEFORE_TURN = (0.35, 0.10)
AFTER_TURN = (0.45, 0.80)
FIT_SAMPLES = 5


def fitted_line(time, values, start: float, end: float) -> tuple[float, float]:
    inside = (time >= start) & (time <= end)
    if inside.sum() < FIT_SAMPLES:
        raise StudyError(f"{inside.sum()} samples from {start * 1e9:.2f} ns to {end * 1e9:.2f} ns, too few for a line")
    slope, offset = np.polyfit(time[inside], values[inside], 1)
    return float(slope), float(offset)


def meeting(first: tuple[float, float], second: tuple[float, float]) -> float:
    """The time at which two lines, each a slope and an offset, meet."""
    return (second[1] - first[1]) / (first[0] - second[0])


def turn(time, node, sense, threshold, previous: float, edge: float, following: float, rising: bool) -> tuple:
    """The sense node's crossing of the threshold and the turn of node that follows, at the edge of osc between
    the edges before and after it: lines fitted to sense and the threshold before the turn meet at the
    crossing, and lines fitted to node before and after it at the turn. Gives the crossing's time and level, the
    turn's time and voltage, and the slopes into and out of it."""
    into, out = edge - previous, following - edge
    near = (time > edge - into / 4) & (time < edge + out / 4)
    if not near.any():
        raise StudyError(f"no sample near the edge of osc at {edge * 1e9:.2f} ns")
    peak = time[near][np.argmax(node[near]) if rising else np.argmin(node[near])]
    before = (peak - BEFORE_TURN[0] * into, peak - BEFORE_TURN[1] * into)
    after = (peak + AFTER_TURN[0] * out, peak + AFTER_TURN[1] * out)
    line_in, line_out = fitted_line(time, node, *before), fitted_line(time, node, *after)
    sense_in, sense_out = fitted_line(time, sense, *before), fitted_line(time, sense, *after)
    sign = 1 if rising else -1
    if not (sign * sense_in[0] > 0 > sign * sense_out[0]):
        raise StudyError(f"no reversal of sense at the edge of osc at {edge * 1e9:.2f} ns")
    # sense reads the capacitor, so their ramps share a slope
    if not all(0.5 < line[0] / guide[0] < 2 for line, guide in ((line_in, sense_in), (line_out, sense_out))):
        raise StudyError(f"no reversal of the capacitor with sense at the edge of osc at {edge * 1e9:.2f} ns")
    if after[1] > following:
        raise StudyError(f"the turn at {peak * 1e9:.2f} ns lies too late in its ramp to fit the ramp after it")
    when = meeting(line_in, line_out)
    if not before[1] < when < after[0]:
        raise StudyError(f"the lines about the edge of osc at {edge * 1e9:.2f} ns meet at {when * 1e9:.2f} ns, "
                         "outside the gap between their stretches")
    level = fitted_line(time, threshold, *before)
    crossing = meeting(sense_in, level)
    if not before[0] < crossing < after[0]:
        raise StudyError(f"sense does not cross the threshold near the edge of osc at {edge * 1e9:.2f} ns")
    return (crossing, level[0] * crossing + level[1], when, line_in[0] * when + line_in[1], abs(line_in[0]),
            abs(line_out[0]))


def turn_delays(wave: dict[str, np.ndarray], vdd: float) -> dict[str, dict[str, float]]:
    """Delay from the sense node's crossing of each threshold to the turn of the selected capacitor's voltage, in
    each mode, with the turn's overshoot past the threshold, the slopes into and out of it, the threshold's level
    at the crossing, each a mean over the reversals, and their count. The first reversal of each mode is left
    out, and so is any whose ramps reach the change of sel_mim or that no edge of osc follows."""
    time, osc, select, sense = (wave_column(wave, name) for name in ("time", "v(osc)", "v(sel_mim)", "v(xdut.sense)"))
    thresholds = {"upper": (wave_column(wave, "v(xdut.v2)"), True), "lower": (wave_column(wave, "v(xdut.v1)"), False)}
    # osc falls at the upper reversal and rises at the lower
    falls, rises = crossings(time, osc, vdd / 2, rising=False), crossings(time, osc, vdd / 2, rising=True)
    every = np.sort(np.concatenate([falls, rises]))
    result = {}
    for mode, chosen in (("MIM", select > vdd / 2), ("MOS", select < vdd / 2)):
        node = wave_column(wave, CAPACITOR[mode])
        figures = {}
        for name, edges in (("upper", falls), ("lower", rises)):
            threshold, rising = thresholds[name]
            rows = []
            for edge in [edge for edge in edges if chosen[np.searchsorted(time, edge) - 1]][1:]:
                index = int(np.searchsorted(every, edge))
                if index == 0 or index + 1 >= len(every):
                    continue
                previous, following = every[index - 1], every[index + 1]
                if not chosen[(time >= previous) & (time <= following)].all():
                    continue
                crossing, level, when, volts, slope_in, slope_out = turn(time, node, sense, threshold, previous, edge,
                                                                         following, rising)
                rows.append((when - crossing, volts - level if rising else level - volts, slope_in, slope_out, level))
            if not rows:
                raise StudyError(f"no {name} reversal of {CAPACITOR[mode]} in {mode} mode")
            means = np.mean(rows, axis=0)
            figures |= {f"{name}{suffix}": float(value) for suffix, value in
                        zip(("", "_overshoot", "_slope_in", "_slope_out", "_level"), means)}
            figures[f"{name}_count"] = len(rows)
        result[mode] = figures
    return result


def overshoot_time(figures: dict[str, float]) -> float:
    """Time that the overshoots past both thresholds add to a period, out to each turn and back."""
    return sum(figures[f"{name}_overshoot"] * (1 / figures[f"{name}_slope_in"] + 1 / figures[f"{name}_slope_out"])
               for name in ("upper", "lower"))


def measured_ratio_error(mim_period: float, mos_period: float, mim_time: float, mos_time: float) -> float:
    """T_MIM / T_MOS against the same ratio with each mode's overshoot time taken out, as a fraction."""
    if not (mim_time < mim_period and mos_time < mos_period):
        raise StudyError("an overshoot time is not shorter than its period")
    return (mim_period / mos_period) / ((mim_period - mim_time) / (mos_period - mos_time)) - 1


def straight_line(points, values) -> tuple[float, float]:
    if len(points) < 2 or len(set(points)) != len(points):
        raise StudyError("the fit needs at least two MIM points")
    slope, intercept = np.polyfit(points, values, 1)
    return float(slope), float(intercept)


def fitted_delay(periods: dict[float, float], fixed_share: float = 0.0,
                 windows: dict[float, float] | None = None) -> float:
    """Loop delay per threshold from T = 2 (k tau + 2 t_d) at three MIM points of one corner. Given a capacitance
    that does not follow the MIM point, as a share of the array at mim 1, and the window between the
    thresholds at each point, the periods are fitted against (k + share) times the window."""
    if not (math.isfinite(fixed_share) and fixed_share >= 0):
        raise StudyError(f"a fixed capacitance of {fixed_share!r} times the array is not a share")
    points = sorted(periods)
    scale = window_scale(points, windows)
    # T = (k C + C_fixed) (V2' - V1') (1 / I_up + 1 / I_down) + 4 t_d is a line in (k + C_fixed / C) (V2' - V1')
    # whose intercept is four delays; with one window that is (intercept - slope C_fixed / C) / 4
    _, intercept = straight_line([(point + fixed_share) * scale[point] for point in points],
                                 [periods[point] for point in points])
    return intercept / 4


def window_scale(points, windows: dict[float, float] | None) -> dict[float, float]:
    """Each point's window against their mean, or one at every point without windows."""
    if windows is None:
        return {point: 1.0 for point in points}
    if set(windows) != set(points) or not all(math.isfinite(value) and value > 0 for value in windows.values()):
        raise StudyError("the windows are not positive at the points of the periods")
    mean = float(np.mean([windows[point] for point in points]))
    return {point: windows[point] / mean for point in points}


def reconciling_share(periods: dict[float, float], times: dict[float, float], windows: dict[float, float]) -> float:
    """The fixed capacitance, as a share of the array at mim 1, with which the periods less the overshoots'
    time a period, over the window, run through zero at mim = -share."""
    points = sorted(periods)
    scale = window_scale(points, windows)
    slope, intercept = straight_line(points, [(periods[point] - times[point]) / scale[point] for point in points])
    return intercept / slope


def array_farads(run: Path, corner: str) -> float:
    """The MIM units with their top plate on cmim at mim 1, as the osc bench read them at the corner."""
    header = corner_header(run, corner)
    folder = (run / "spec" / "osc" / f"{corner}_mim_1.0").resolve()
    _, found = oscbench.prepare(Point(header, run_netlist(run), folder, vdd_of(header), 1.0, f"{corner}, mim 1.0"))
    units, under_test = oscbench.mim_devices(found)
    return float(oscbench.mim_farads(folder / "osc", len(units))[np.array(under_test)].sum())


def read_figures(log: Path) -> dict[str, float]:
    if not log.is_file():
        raise StudyError(f"{log} is missing")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise StudyError(f"{log}: {name} = {value} is not a number") from None
    return found


def figures(run: Path, corner: str, mim: str) -> dict[str, float]:
    return read_figures(run / "spec" / "osc" / f"{corner}_mim_{mim}" / "command.log")


def fastest_corner(run: Path) -> str:
    """The corner of the run's highest freq_max_mhz over its MIM points, mismatch samples left out."""
    pattern = re.compile(r"^(\w+)_mim_[\d.]+$")
    best = None
    for folder in sorted((run / "spec" / "osc").glob("*_mim_*")):
        match = pattern.match(folder.name)
        if not match:
            continue
        found = read_figures(folder / "command.log")
        if "freq_max_mhz" not in found:
            raise StudyError(f"{folder / 'command.log'} holds no freq_max_mhz")
        if best is None or found["freq_max_mhz"] > best[0]:
            best = (found["freq_max_mhz"], match.group(1))
    if best is None:
        raise StudyError(f"{run / 'spec' / 'osc'} holds no osc run; run signoff on signoff/calosc.toml first")
    return best[1]


DELAY_POINTS = ("0.85", "1.0", "1.15")


def delay_study(run: Path, corner: str, fixed: float = 0.0) -> list[str]:
    if not (math.isfinite(fixed) and fixed >= 0):
        raise StudyError(f"a fixed capacitance of {fixed!r} F is not a capacitance")
    header = corner_header(run, corner)
    vdd = vdd_of(header)
    logged = {mim: figures(run, corner, mim) for mim in DELAY_POINTS}
    lines = [f"loop delay at {corner}, from the sense node's crossing of the threshold at its level at that moment "
             "to the turn of the selected capacitor's voltage, where lines fitted to the ramps each side of it meet"]
    edges, times, windows = [], {}, {}
    for mim in DELAY_POINTS:
        wave = osc_waveform(run, corner, mim)
        for mode, values in turn_delays(wave, vdd).items():
            times[mim, mode] = overshoot_time(values)
            if mode == "MIM":
                windows[float(mim)] = values["upper_level"] - values["lower_level"]
            lines.append(f"  mim {mim} {mode}: upper {values['upper'] * 1e9:.3f} ns,"
                         f" lower {values['lower'] * 1e9:.3f} ns over {values['upper_count']} and"
                         f" {values['lower_count']} reversals; rising {values['upper_slope_in'] * 1e-6:.2f} mV/ns,"
                         f" falling {values['lower_slope_in'] * 1e-6:.2f} mV/ns; overshoots"
                         f" {values['upper_overshoot'] * 1e3:.2f} and"
                         f" {values['lower_overshoot'] * 1e3:.2f} mV, {times[mim, mode] * 1e9:.3f} ns a period;"
                         f" window {(values['upper_level'] - values['lower_level']) * 1e3:.2f} mV")
        for mode, values in edge_delays(wave, vdd).items():
            edges.append(f"  mim {mim} {mode}: hi upper {values['upper_hi'] * 1e9:.3f} ns,"
                         f" lower {values['lower_hi'] * 1e9:.3f} ns; osc upper {values['upper_osc'] * 1e9:.3f} ns,"
                         f" lower {values['lower_osc'] * 1e9:.3f} ns")
    fast = logged[DELAY_POINTS[0]]
    error = measured_ratio_error(fast["t_mim_ns"] * 1e-9, fast["t_mos_ns"] * 1e-9, times[DELAY_POINTS[0], "MIM"],
                                 times[DELAY_POINTS[0], "MOS"])
    lines.append(f"  ratio error from these delays at mim {DELAY_POINTS[0]}: {100 * error:.2f} % (T_MIM / T_MOS against"
                 " the same with each mode's overshoot time a period taken out)")
    lines.append("  from the sense node's own crossing of the threshold at its level at that moment to the comparator "
                 "output hi and to osc")
    lines += edges

    periods = {float(mim): logged[mim]["t_mim_ns"] * 1e-9 for mim in DELAY_POINTS}
    overshoots = {float(mim): times[mim, "MIM"] for mim in DELAY_POINTS}
    array = array_farads(run, corner)
    share = fixed / array
    raw = fitted_delay(periods)
    points = ", ".join(DELAY_POINTS)
    shown = ", ".join(f"{windows[mim] * 1e3:.2f}" for mim in windows)
    lines.append(f"  delay from T_MIM against mim at mim {points}: {raw * 1e9:.3f} ns per threshold")
    lines.append(f"    less {fixed * 1e12:.4f} pF fixed, against the array's {array * 1e12:.3f} pF at mim 1:"
                 f" {fitted_delay(periods, share) * 1e9:.3f} ns")
    lines.append(f"    against (mim + C_fixed / C_array) (V2' - V1'), with the MIM mode's window at the crossings of"
                 f" {shown} mV: {fitted_delay(periods, share, windows) * 1e9:.3f} ns")
    lines.append(f"    the MIM mode's overshoot time a period over four, fitted the same way:"
                 f" {fitted_delay(overshoots, share, windows) * 1e9:.3f} ns; the two agree at"
                 f" {reconciling_share(periods, overshoots, windows) * array * 1e12:.4f} pF fixed")
    ramp = fast["t_mos_ns"] * 1e-9 / 2 - 2 * raw
    lines.append(f"  MOS half period without the fitted delay: {ramp * 1e9:.2f} ns")
    lines.append(f"  ratio error from the fitted delay alone at k = {K_WORST}: "
                 f"{100 * cal.delay_ratio_error(K_WORST, ramp, raw):.2f} %")
    return lines


def pump_deck(header: Path, vdd: float, level: float, charging: bool) -> str:
    lines = top_cell(SCHEMATIC.read_text())
    pump = [line for line in lines if line.split() and line.split()[0].upper() in PUMP]
    high, low = (vdd, 0.0) if charging else (0.0, vdd)
    return f"""pump currents
.include {header}
.include {SCHEMATIC}
.subckt pump_only vdd vss en enb lo hi pump
XBP en vdd vss nbp jc_bias
{chr(10).join(pump)}
.ends pump_only
x1 vdd 0 en enb lo hi pump pump_only
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vlo lo 0 {high}
vhi hi 0 {low}
vpump pump 0 {level}
.control
{CONTROL}
op
let current = i(vpump)
wrdata pump.dat current
.endc
.end
"""


def thresholds_deck(header: Path, vdd: float) -> str:
    return f"""thresholds
.include {header}
.include {SCHEMATIC}
x1 vdd 0 en v1 v2 vhold jc_thresholds
vsupply vdd 0 {vdd}
ven en 0 {vdd}
.control
{CONTROL}
op
let lower = v(v1)
let upper = v(v2)
wrdata thresholds.dat lower upper
.endc
.end
"""


def cv_deck(header: Path, low: float, high: float, points: int = 21) -> str:
    return f"""reference C-V
.include {header}
.include {VIEWS[1]}
x1 gate 0 {MOS_REFERENCE}
vgate gate 0 dc {low} ac 1
.control
{sweep_control(points, f"{low} + ({high} - {low})*k/{points - 1}")}
.endc
.end
"""


def single(folder: Path, deck: str, output: str, *wanted: str) -> list[float]:
    run_deck(deck, folder)
    names, rows = read_table(folder / output)
    missing = [name for name in wanted if name not in names]
    if missing:
        raise StudyError(f"{folder / output} lacks {' '.join(missing)}")
    return [rows[0][names.index(name)] for name in wanted]


def period_check(run: Path, build: Path) -> list[str]:
    corner = "tt"
    header = corner_header(run, corner)
    vdd = vdd_of(header)
    measured = figures(run, corner, "1.0")
    folder = build / "thresholds"
    folder.mkdir(parents=True, exist_ok=True)
    lower, upper = single(folder, thresholds_deck(header, vdd), "thresholds.dat", "lower", "upper")
    middle = (lower + upper) / 2
    currents = {}
    for name, charging in (("up", True), ("down", False)):
        folder = build / f"pump_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        currents[name] = abs(single(folder, pump_deck(header, vdd, middle, charging), "pump.dat", "current")[0])
    folder = build / "cv"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(cv_deck(header, lower, upper), folder)
    names, rows = read_table(folder / "cv.dat")
    data = np.array(rows)
    bias, cap = data[:, names.index("bias")], data[:, names.index("cap")]
    charge = np.trapezoid(cap, bias)
    delays = turn_delays(osc_waveform(run, corner, "1.0"), vdd)["MOS"]
    ramps = charge / currents["up"] + charge / currents["down"]
    predicted = ramps + 2 * (delays["upper"] + delays["lower"])
    overshoots = ramps + overshoot_time(delays)
    return [
        f"period equation at {corner}, mim 1.0, MOS mode",
        f"  V1 {lower:.4f} V, V2 {upper:.4f} V, mean C {charge / (upper - lower) * 1e12:.4f} pF",
        f"  I_B up {currents['up'] * 1e6:.3f} uA, down {currents['down'] * 1e6:.3f} uA",
        f"  t_d upper {delays['upper'] * 1e9:.3f} ns, lower {delays['lower'] * 1e9:.3f} ns, from the sense node's"
        " crossing to the turn of cmos",
        f"  period from the equation {predicted * 1e9:.2f} ns, from the transient {measured['t_mos_ns']:.2f} ns,"
        f" difference {100 * (predicted / (measured['t_mos_ns'] * 1e-9) - 1):+.2f} %",
        f"  with the overshoots over the slopes each side of the turns in place of 2 (t_upper + t_lower):"
        f" {overshoots * 1e9:.2f} ns, difference {100 * (overshoots / (measured['t_mos_ns'] * 1e-9) - 1):+.2f} %",
    ]


def supply_deck(header: Path, vdd: float, nets: list[str], top: list[str], horizon: float) -> str:
    sources = "\n".join(f"v{net} {net} vdd 0" for net in nets)
    start = 0.625 * vdd
    body = "\n".join(top).replace(".subckt calosc vdd", ".subckt calosc_split " + " ".join(nets) + " vdd", 1)
    body = body.replace(".ends calosc", ".ends calosc_split")
    currents = " ".join(f"i(v{net})" for net in nets)
    return f"""supply branches
{with_arrays(header)}
{body}
x1 {" ".join(nets)} vdd 0 en sel osc calosc_split
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vsel sel 0 {vdd}
{sources}
.ic v(x1.cmim)={start} v(x1.cmos)={start}
.option reltol=1e-4
.control
{CONTROL}
tran 1n {horizon} 0 1n
wrdata supply.dat v(osc) {currents}
.endc
.end
"""


def supply_table(run: Path, build: Path) -> list[str]:
    top, nets = split_supplies(top_cell(SCHEMATIC.read_text()))
    lines = ["supply by branch, MIM mode, mim 1.0, mean over three whole periods after 1 us (uA)"]
    for corner in ("tt", "ff_hot_3v6_high", "ss_cold_3v0_high"):
        header, vdd, folder = prepared(run, build, corner, f"supply_{corner}")
        run_deck(supply_deck(header, vdd, nets, top, 3e-6), folder)
        names, rows = read_table(folder / "supply.dat")
        data = np.array(rows)
        time = data[:, 0]
        osc = data[:, names.index("v(osc)")]
        edges = crossings(time, osc, vdd / 2)
        edges = edges[edges > 1e-6][:4]
        if len(edges) < 4:
            raise StudyError(f"{corner}: fewer than three whole periods after 1 us")
        window = (time >= edges[0]) & (time <= edges[-1])
        total = 0.0
        for net in nets:
            current = data[:, names.index(f"i(v{net})")]
            # a branch draws from vdd into its net, against the sense of its 0 V source
            mean = -np.trapezoid(current[window], time[window]) / (edges[-1] - edges[0])
            total += mean
            lines.append(f"  {corner:18s} {net[4:].replace('_', ' '):34s} {mean * 1e6:7.2f}")
        lines.append(f"  {corner:18s} {'total':34s} {total * 1e6:7.2f}")
    return lines


def node_deck(header: Path, netlist: Path, vdd: float, top: list[str], select: float) -> str:
    body = [line for line in top if not (line.split() and line.split()[0].upper() in ("XCMIM", "XCMOS"))]
    text = "\n".join(body).replace(".subckt calosc vdd vss en sel_mim osc",
                                   ".subckt calosc_bare vdd vss en sel_mim osc pump", 1)
    text = text.replace(".ends calosc", ".ends calosc_bare")
    return f"""pump node capacitance without the capacitor arrays
.include {header}
.include {netlist}
{text}
x1 vdd 0 en sel osc pump calosc_bare
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vsel sel 0 {select}
vpump pump 0 dc {0.625 * vdd} ac 1
.control
{CONTROL}
ac lin 1 1meg 1meg
let cap = -imag(i(vpump))/(2*pi*1e6)
wrdata node.dat cap
.endc
.end
"""


def node_table(run: Path, build: Path, fastest: str) -> list[str]:
    netlist = run_netlist(run)
    top = top_cell(netlist.read_text())
    lines = ["capacitance on the pump node and, through the selected gates, the sense node, with both arrays "
             f"removed, on the run's netlist {netlist} (pF)"]
    for corner in ("tt", fastest):
        header = corner_header(run, corner)
        vdd = vdd_of(header)
        for mode, select in (("MIM", vdd), ("MOS", 0.0)):
            folder = build / f"node_{corner}_{mode}"
            folder.mkdir(parents=True, exist_ok=True)
            value = single(folder, node_deck(header, netlist, vdd, top, select), "node.dat", "cap")[0]
            lines.append(f"  {corner:16s} {mode} selected: {value * 1e12:.4f}")
    return lines


OPERATING_NETS = ("nbc", "nbp", "xpump.pd", "xpump.nd", "v1", "v2", "vhold", "xcmp.tail", "xcmp.a", "xcmp.b",
                  "xcmp.y", "xbp.pg", "xbp.z")


def operating_deck(header: Path, vdd: float) -> str:
    start = 0.625 * vdd
    nets = " ".join(f"v(x1.{net})" for net in OPERATING_NETS)
    return f"""operating point
{with_arrays(header)}
x1 vdd 0 en sel osc calosc
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vsel sel 0 {vdd}
.ic v(x1.cmim)={start} v(x1.cmos)={start} v(x1.sense)={start}
.control
{CONTROL}
op
wrdata op.dat {nets} i(vsupply)
.endc
.end
"""


def operating_point(run: Path, build: Path) -> list[str]:
    header, vdd, folder = prepared(run, build, "tt", "operating")
    wanted = [f"v(x1.{net})" for net in OPERATING_NETS]
    values = single(folder, operating_deck(header, vdd), "op.dat", *wanted)
    lines = ["operating point at tt with sense held at 0.625 vdd (V)"]
    lines += [f"  {net:10s} {value:.4f}" for net, value in zip(OPERATING_NETS, values)]
    return lines


# settling, comparator offset and mismatch spread

SETTLE_POINTS = (("tt", "1.0"), ("ss_hot_3v0_low", "0.85"))
SETTLE_SKIPPED = 40
SETTLE_TOLERANCES = (2e-4, 5e-4)
SETTLED_REFERENCE = 5
SHOWN_DEVIATIONS = 10

OFFSET_POINTS = (("ss_hot_3v0_low", "0.85"), ("tt", "1.0"))
OFFSET_VOLTS = (0.0, 0.045, -0.045)
# the half periods after the mode change need more periods than the bench's three
OFFSET_SKIPPED = 10
OFFSET_NET = "vref_offset"
SHOWN_HALVES = 4
SETTLED_HALVES = 3

SPREAD_CORNER = "ss_hot_3v0_low"
SPREAD_MIM = "0.85"
SPREAD_FIGURES = ("t_mim_ns", "t_mos_ns", "window_low_v", "window_high_v", "ratio_error_pct", "freq_max_mhz")


def spice_init(run: Path) -> Path:
    folder = run / "spice"
    if not (folder / ".spiceinit").is_file():
        raise StudyError(f"{folder / '.spiceinit'} is missing; the decks must run in the run's compatibility mode")
    return folder.resolve()


def run_netlist(run: Path) -> Path:
    path = run / "netlists" / "calosc.schematic.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run signoff on signoff/calosc.toml first")
    return path.resolve()


def run_point(run: Path, corner: str, mim: str, netlist: Path, folder: Path) -> Point:
    header = corner_header(run, corner, mim)
    folder.mkdir(parents=True, exist_ok=True)
    return Point(header, netlist, folder.resolve(), vdd_of(header), float(mim), f"{corner}, mim {mim}")


def parallel(jobs: int, tasks: list) -> list:
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda task: task(), tasks))


def switch_time(time: np.ndarray, select: np.ndarray, vdd: float) -> float:
    falls = crossings(time, select, vdd / 2, rising=False)
    if len(falls) == 0:
        raise StudyError("sel_mim never switched to the MOS reference")
    return float(falls[0])


def deviations(periods) -> np.ndarray:
    """Each period's departure from the mean of the last five, as a fraction."""
    periods = np.asarray(periods, dtype=float)
    if len(periods) <= SETTLED_REFERENCE:
        raise StudyError(f"{len(periods)} periods, too few to judge settling against the last {SETTLED_REFERENCE}")
    return periods / periods[-SETTLED_REFERENCE:].mean() - 1


def settled_after(periods, tolerance: float) -> int:
    """How many periods pass before every period lies within tolerance of the mean of the last five."""
    outside = np.nonzero(np.abs(deviations(periods)) > tolerance)[0]
    count = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if count > len(periods) - SETTLED_REFERENCE:
        raise StudyError(f"the periods never settle within {100 * tolerance:g} % of the mean of the last "
                         f"{SETTLED_REFERENCE}")
    return count


def mode_edges(data: dict[str, np.ndarray], vdd: float, where: Path) -> dict[str, np.ndarray]:
    """The rising edges of osc in each mode, split at the change of sel_mim."""
    time, osc, select = (oscbench.column(data, name, where) for name in ("time", "v(osc)", "v(sel_mim)"))
    switch = switch_time(time, select, vdd)
    rising = crossings(time, osc, vdd / 2)
    return {"MIM": rising[rising < switch], "MOS": rising[rising > switch]}


def mode_periods(data: dict[str, np.ndarray], vdd: float, where: Path) -> dict[str, np.ndarray]:
    return {mode: np.diff(edges) for mode, edges in mode_edges(data, vdd, where).items()}


def settle_point(run: Path, netlist: Path, build: Path, corner: str, mim: str) -> list[str]:
    point = run_point(run, corner, mim, netlist, build / f"settle_{corner}_mim_{mim}")
    _, found = oscbench.prepare(point)
    units, _ = oscbench.mim_devices(found)
    where = point.folder / "osc"
    data = oscbench.simulate(oscbench.osc_deck(point, units, SETTLE_SKIPPED), where, "osc.dat")
    lines = []
    for mode, periods in mode_periods(data, point.vdd, where).items():
        departures = deviations(periods)
        counts = []
        for tolerance in SETTLE_TOLERANCES:
            # a run that never settles within one tolerance still has its other figures printed
            try:
                counts.append(f"within {100 * tolerance:g} % after {settled_after(periods, tolerance)}")
            except StudyError:
                counts.append(f"never within {100 * tolerance:g} %")
        settled = periods[-SETTLED_REFERENCE:].mean()
        largest = np.abs(departures[len(periods) // 2:]).max()
        lines.append(f"  {corner} mim {mim} {mode}: {len(periods)} periods, settled {settled * 1e9:.4f} ns,"
                     f" {', '.join(counts)}; largest deviation over the second half {100 * largest:.4f} %")
        shown = " ".join(f"{100 * value:+.4f}" for value in departures[:SHOWN_DEVIATIONS])
        lines.append(f"    first deviations (%): {shown}")
    return lines


def point_study(run: Path, build: Path, jobs: int, part, points, heading: str) -> list[str]:
    """The heading, then the lines of part at each point, run in parallel on the run's netlist."""
    spice_init(run)
    netlist = run_netlist(run)
    tasks = [lambda corner=corner, mim=mim: part(run, netlist, build, corner, mim) for corner, mim in points]
    lines = [heading]
    for result in parallel(jobs, tasks):
        lines += result
    return lines


def settle_study(run: Path, build: Path, jobs: int) -> list[str]:
    return point_study(run, build, jobs, settle_point, SETTLE_POINTS,
                       f"settling of the osc bench's periods, {SETTLE_SKIPPED} skipped in each mode, against the mean "
                       f"of the mode's last {SETTLED_REFERENCE} (counted in periods before the settled run)")


DRIFT_POINTS = SETTLE_POINTS
DRIFT_SKIPPED = 20
DRIFT_NETS = ("nbc", "nbp", "xbc.pg", "xbc.na", "xbp.pg", "xbp.na", "xpump.pd", "xpump.nd", "xpump.pu", "xpump.pl",
              "xcmp.tail", "v1", "v2", "vhold", "vref")
# the idle capacitor, held at vhold
IDLE = {"MIM": "cmos", "MOS": "cmim"}
SHOWN_PERIODS = (1, 2, 3, 4, 6, 10)


def drift_deck(deck: str, nets: tuple[str, ...]) -> str:
    """The osc deck with every net of nets that it does not probe yet written beside its own probes."""
    found = re.findall(r"^wrdata osc\.dat .*$", deck, re.M)
    if len(found) != 1:
        raise StudyError("the osc deck has no single wrdata line for osc.dat")
    present = found[0].split()
    extra = [f"v(xdut.{net})" for net in nets if f"v(xdut.{net})" not in present]
    return deck.replace(found[0], " ".join([found[0], *extra]), 1)


def period_means(time, values, edges) -> np.ndarray:
    """The mean of values over each period between successive edges."""
    return np.array([oscbench.mean_between(time, values, start, end) for start, end in zip(edges[:-1], edges[1:])])


def drift_rows(means: np.ndarray) -> tuple[float, np.ndarray]:
    """The settled level (the mean of the last five periods' means) and each period's departure from it."""
    if len(means) <= SETTLED_REFERENCE:
        raise StudyError(f"{len(means)} periods, too few to judge drift against the last {SETTLED_REFERENCE}")
    settled = float(means[-SETTLED_REFERENCE:].mean())
    return settled, means - settled


def recovery(departures) -> float:
    """Periods for each e-fold of a decay, from its first and last departures, which must share a sign."""
    departures = np.asarray(departures, dtype=float)
    if len(departures) < 2 or not departures[0] * departures[-1] > 0 or abs(departures[-1]) >= abs(departures[0]):
        raise StudyError("the departures do not decay towards the level")
    return (len(departures) - 1) / math.log(departures[0] / departures[-1])


def drift_point(run: Path, netlist: Path, build: Path, corner: str, mim: str) -> list[str]:
    point = run_point(run, corner, mim, netlist, build / f"drift_{corner}_mim_{mim}")
    _, found = oscbench.prepare(point)
    units, _ = oscbench.mim_devices(found)
    where = point.folder / "osc"
    nets = DRIFT_NETS + tuple(IDLE.values())
    data = oscbench.simulate(drift_deck(oscbench.osc_deck(point, units, DRIFT_SKIPPED), nets), where, "osc.dat")
    time = oscbench.column(data, "time", where)
    hold = oscbench.column(data, "v(xdut.vhold)", where)
    modes = mode_edges(data, point.vdd, where)
    heading = " ".join(f"{k:>8d}" for k in SHOWN_PERIODS)
    lines = []
    for mode, edges in modes.items():
        lines.append(f"  {corner} mim {mim} {mode} ({len(edges) - 1} periods): departure of each period's mean "
                     f"from the settled level (mV) after period {heading}")
        for net in (*DRIFT_NETS, IDLE[mode]):
            settled, departures = drift_rows(period_means(time, oscbench.column(data, f"v(xdut.{net})", where),
                                                           edges))
            shown = " ".join(f"{1e3 * departures[k - 1]:+8.3f}" for k in SHOWN_PERIODS if k <= len(departures))
            lines.append(f"    {net:10s} settled {settled:.4f} V {shown}")
        if mode == "MOS":
            # vhold returns to its level before the change, to which the drift rows' last five are no guide
            level = oscbench.mean_between(time, hold, modes["MIM"][0], modes["MIM"][-1])
            back = period_means(time, hold, edges) - level
            lines.append(f"    vhold against its level of {level:.4f} V before the change (mV): first period "
                         f"{1e3 * back[0]:+.3f}, last {1e3 * back[-1]:+.3f}, {recovery(back):.2f} periods an e-fold")
        periods = np.diff(edges)
        settled, departures = drift_rows(periods)
        shown = " ".join(f"{100 * departures[k - 1] / settled:+8.4f}" for k in SHOWN_PERIODS if k <= len(departures))
        lines.append(f"    {'period':10s} settled {1e9 * settled:.4f} ns (departure in %) {shown}")
    return lines


def drift_study(run: Path, build: Path, jobs: int) -> list[str]:
    return point_study(run, build, jobs, drift_point, DRIFT_POINTS,
                       f"node drift over the osc bench's periods, {DRIFT_SKIPPED} skipped in each mode; each period's "
                       f"mean against the mean of the mode's last {SETTLED_REFERENCE}")


SKIP_POINTS = (("tt", "1.0"), ("ss_hot_3v0_low", "0.85"), ("sf_cold_3v0_high", "1.15"))
SKIP_COUNTS = (1, 2, 3, 5, 10)
SKIP_REFERENCE = 30


def skip_point(run: Path, netlist: Path, build: Path, corner: str, mim: str, skipped: int) -> dict:
    point = run_point(run, corner, mim, netlist, build / f"skip_{corner}_mim_{mim}_{skipped}")
    started = perf_counter()
    figures = oscbench.osc_bench(point, build / "cache", skipped)
    return {**figures, "seconds": perf_counter() - started}


def skip_changes(figures: dict[int, dict], reference: int = SKIP_REFERENCE) -> dict[int, tuple[float, float]]:
    """For each count of skipped periods but the reference, the change of ratio error (absolute, in % points) and
    of the highest frequency (in %) against the run that skips the reference count."""
    if reference not in figures:
        raise StudyError(f"no run that skips {reference} periods to compare with")
    base = figures[reference]
    return {count: (values["ratio_error_pct"] - base["ratio_error_pct"],
                    100 * (values["freq_max_mhz"] / base["freq_max_mhz"] - 1))
            for count, values in figures.items() if count != reference}


def skip_study(run: Path, build: Path, jobs: int) -> list[str]:
    spice_init(run)
    netlist = run_netlist(run)
    counts = (*SKIP_COUNTS, SKIP_REFERENCE)
    tasks = [lambda corner=corner, mim=mim, count=count: skip_point(run, netlist, build, corner, mim, count)
             for corner, mim in SKIP_POINTS for count in counts]
    results = iter(parallel(jobs, tasks))
    lines = [f"osc bench figures against a run that skips {SKIP_REFERENCE} periods in each mode (ratio error in % "
             f"points, frequency in %; seconds of each run beside {jobs - 1} others)"]
    for corner, mim in SKIP_POINTS:
        figures = {count: next(results) for count in counts}
        base = figures[SKIP_REFERENCE]
        lines.append(f"  {corner} mim {mim}: {SKIP_REFERENCE} skipped, ratio error {base['ratio_error_pct']:.4f} %, "
                     f"{base['freq_max_mhz']:.5f} MHz, {base['seconds']:.1f} s")
        for count, (ratio, frequency) in skip_changes(figures).items():
            lines.append(f"    {count:2d} skipped: ratio error {ratio:+.4f}, frequency {frequency:+.4f} %, "
                         f"{figures[count]['seconds']:.1f} s")
    return lines


def offset_netlist(text: str, volts: float) -> str:
    """The netlist with a source of volts in series with the inn input of XCMP in calosc."""
    if re.search(rf"\b{OFFSET_NET}\b", text):
        raise StudyError(f"the netlist already holds a net {OFFSET_NET}")
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(r"\.subckt\s+calosc\s", line, re.I)), None)
    if start is None:
        raise StudyError("no calosc subcircuit")
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0].upper() == "XCMP":
            if len(words) < 3 or words[2] != "vref":
                raise StudyError("XCMP does not take vref on its second node")
            words[2] = OFFSET_NET
            edited = [" ".join(words), f"voffset {OFFSET_NET} vref dc {volts!r}"]
            return "\n".join(lines[:index] + edited + lines[index + 1:]) + "\n" * text.endswith("\n")
    raise StudyError("the calosc subcircuit holds no instance XCMP")


def half_periods(time, osc, select, vdd: float) -> tuple[list[tuple[str, float]], dict[str, float]]:
    """MOS half periods from the edge of osc that led to the mode change, each named by the pump's direction
    (osc is high while it charges), and each direction's settled half period, the mean of its last three."""
    switch = switch_time(time, select, vdd)
    edges = sorted([(edge, "charge") for edge in crossings(time, osc, vdd / 2)]
                   + [(edge, "discharge") for edge in crossings(time, osc, vdd / 2, rising=False)])
    before = [index for index, (edge, _) in enumerate(edges) if edge <= switch]
    if not before:
        raise StudyError("no edge of osc before the mode change")
    edges = edges[before[-1]:]
    halves = [(kind, later - edge) for (edge, kind), (later, _) in zip(edges[:-1], edges[1:])]
    settled = {}
    for kind in ("charge", "discharge"):
        values = [value for name, value in halves if name == kind]
        if len(values) < SHOWN_HALVES + SETTLED_HALVES:
            raise StudyError(f"{len(values)} MOS {kind} half periods, too few to compare with the settled one")
        settled[kind] = float(np.mean(values[-SETTLED_HALVES:]))
    return halves, settled


def halves_line(wave: dict[str, np.ndarray], vdd: float, where: Path) -> str:
    time, osc, select = (oscbench.column(wave, name, where) for name in ("time", "v(osc)", "v(sel_mim)"))
    halves, settled = half_periods(time, osc, select, vdd)
    first = ", ".join(f"{kind} {value * 1e9:.2f} ({100 * (value / settled[kind] - 1):+.1f} %)"
                      for kind, value in halves[:SHOWN_HALVES])
    return (f"    first MOS half periods (ns): {first}; settled charge {settled['charge'] * 1e9:.2f},"
            f" discharge {settled['discharge'] * 1e9:.2f}")


def offset_study(run: Path, build: Path, jobs: int) -> list[str]:
    spice_init(run)
    text = run_netlist(run).read_text()
    copies = build / "offset_netlists"
    copies.mkdir(parents=True, exist_ok=True)
    points = []
    for volts in OFFSET_VOLTS:
        name = "none" if volts == 0 else f"{'plus' if volts > 0 else 'minus'}_{abs(volts) * 1e3:.0f}mv"
        netlist = copies / f"calosc_{name}.spice"
        netlist.write_text(offset_netlist(text, volts))
        for corner, mim in OFFSET_POINTS:
            points.append((corner, mim, volts, run_point(run, corner, mim, netlist.resolve(),
                                                         build / f"offset_{corner}_mim_{mim}_{name}")))
    cache = build / "oscbench"
    tasks = []
    for *_, point in points:
        tasks += [lambda point=point: oscbench.osc_bench(point, cache, OFFSET_SKIPPED),
                  lambda point=point: oscbench.startup_bench(point)]
    results = parallel(jobs, tasks)

    lines = [f"comparator offset as an ideal source in series with inn, osc bench with {OFFSET_SKIPPED} periods skipped "
             "and startup bench"]
    for (corner, mim) in OFFSET_POINTS:
        for index, (at, at_mim, volts, point) in enumerate(points):
            if (at, at_mim) != (corner, mim):
                continue
            osc, startup = results[2 * index], results[2 * index + 1]
            lines.append(f"  {corner} mim {mim}, {volts * 1e3:+.0f} mV: t_mim_ns {osc['t_mim_ns']:.4f},"
                         f" t_mos_ns {osc['t_mos_ns']:.4f}, ratio_error_pct {osc['ratio_error_pct']:.4f},"
                         f" startup_us {startup['startup_us']:.4f}")
            where = point.folder / "osc"
            lines.append(halves_line(waveform(where / "osc.dat"), point.vdd, where))
    return lines


def spread_figures(samples: dict[int, dict[str, float]]) -> dict:
    """Sample standard deviations in % of the mean, the part of each period's that the window does not explain,
    and the samples of the worst ratio error and the highest frequency."""
    if len(samples) < 2:
        raise StudyError(f"{len(samples)} mismatch samples, too few for a spread")
    numbers = sorted(samples)

    def relative(values: list[float]) -> float:
        return float(100 * np.std(values, ddof=1) / np.mean(values))

    result = {name: relative([samples[number][name] for number in numbers]) for name in ("t_mim_ns", "t_mos_ns")}
    result["window"] = relative([samples[number]["window_high_v"] - samples[number]["window_low_v"]
                                 for number in numbers])
    for name in ("t_mim_ns", "t_mos_ns"):
        rest = result[name] ** 2 - result["window"] ** 2
        result[f"{name}_current"] = math.sqrt(rest) if rest >= 0 else None
    result["worst"] = max(numbers, key=lambda number: samples[number]["ratio_error_pct"])
    result["fastest"] = max(numbers, key=lambda number: samples[number]["freq_max_mhz"])
    return result


def read_samples(run: Path, corner: str, mim: str) -> dict[int, dict[str, float]]:
    pattern = re.compile(rf"{re.escape(corner)}_mim_{re.escape(mim)}_sample_(\d+)")
    samples = {}
    for folder in (run / "spec" / "osc").glob(f"{corner}_mim_{mim}_sample_*"):
        match = pattern.fullmatch(folder.name)
        if not match:
            continue
        log = folder / "command.log"
        found = read_figures(log)
        missing = [name for name in SPREAD_FIGURES if name not in found]
        if missing:
            raise StudyError(f"{log} holds no {', '.join(missing)}")
        garbled = [name for name in SPREAD_FIGURES if not math.isfinite(found[name])]
        if garbled:
            raise StudyError(f"{log}: {', '.join(garbled)} is not a number")
        samples[int(match.group(1))] = found
    if not samples:
        raise StudyError(f"{run / 'spec' / 'osc'} holds no mismatch sample at {corner}, mim {mim}")
    return samples


def spread_study(run: Path, corner: str) -> list[str]:
    samples = read_samples(run, corner, SPREAD_MIM)
    found = spread_figures(samples)
    share = lambda name: "none" if found[name] is None else f"{found[name]:.4f} %"
    worst, fastest = found["worst"], found["fastest"]
    return [
        f"spread over {len(samples)} mismatch samples at {corner}, mim {SPREAD_MIM}"
        " (sample standard deviation in % of the mean)",
        f"  T_MIM {found['t_mim_ns']:.4f} %, T_MOS {found['t_mos_ns']:.4f} %,"
        f" window (high - low) {found['window']:.4f} %",
        f"  current's share, the part that the window does not explain, sqrt(sd_T^2 - sd_window^2):"
        f" T_MIM {share('t_mim_ns_current')}, T_MOS {share('t_mos_ns_current')}",
        f"  worst ratio_error_pct {samples[worst]['ratio_error_pct']:.4f} at sample {worst},"
        f" highest freq_max_mhz {samples[fastest]['freq_max_mhz']:.5f} at sample {fastest}",
    ]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="loop delay, period equation and supply branches of the oscillator")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/calosc")
    parser.add_argument("--build", type=Path, default=ROOT / "build/study/loop")
    parser.add_argument("--corner", help="corner of the delay study (default: the run's fastest) and of the spread "
                                         f"(default: {SPREAD_CORNER})")
    parser.add_argument("--jobs", "-j", type=int, default=3, help="simulations at once in settle and offset")
    parser.add_argument("--fixed-pf", type=float, default=0.0,
                        help="capacitance on the pump and sense nodes that does not follow the MIM point, taken out "
                             "of the delay study's fit (pF)")
    parser.add_argument("parts", nargs="*", default=["operating", "delay", "period", "supply", "nodes", "spread"],
                        help="also settle, drift, skips and offset, which simulate for minutes")
    args = parser.parse_args(argv)
    # the run's start-up file selects the compatibility mode its decks ran in
    if (args.run / "spice" / ".spiceinit").is_file():
        os.environ["SPICE_USERINIT_DIR"] = str((args.run / "spice").resolve())
    studies = {"delay": lambda: delay_study(args.run, args.corner or fastest_corner(args.run), args.fixed_pf * 1e-12),
               "period": lambda: period_check(args.run, args.build),
               "supply": lambda: supply_table(args.run, args.build),
               "nodes": lambda: node_table(args.run, args.build, fastest_corner(args.run)),
               "operating": lambda: operating_point(args.run, args.build),
               "settle": lambda: settle_study(args.run, args.build, args.jobs),
               "drift": lambda: drift_study(args.run, args.build, args.jobs),
               "skips": lambda: skip_study(args.run, args.build, args.jobs),
               "offset": lambda: offset_study(args.run, args.build, args.jobs),
               "spread": lambda: spread_study(args.run, args.corner or SPREAD_CORNER)}
    try:
        for part in args.parts:
            if part not in studies:
                raise StudyError(f"no study {part}")
            print("\n".join(studies[part]()))
    except (StudyError, BenchError, MeasureError, NetlistError, NgspiceError, cal.CalibrationError,
            OSError) as error:
        print(f"loop study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
