import argparse
import fcntl
import hashlib
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import calibration as cal
from .calibration import WINDOW, CalibrationError
from .measure import MeasureError, read_table
from .netlist import GLOBAL, Leaf, NetlistError, Subcircuit, digest, leaves, read_netlist
from .ngspice import CONTROL, NgspiceError, kit_section, run_deck, sweep_control

TOP = "calosc"
PORTS = ("vdd", "vss", "en", "sel_mim", "osc")
MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
MOS_DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
# the kit's MIM subcircuit holds one capacitor, c1, so a unit at xdut.x1 is c.xdut.x1.c1 to ngspice
MIM_ELEMENT = "c1"
PROBES = ("cmim", "cmos", "pump", "sense", "v1", "v2", "hi", "lo")
GROUNDS = ("vss", *GLOBAL)

# initial conditions of the osc bench, as a fraction of vdd; the idle MOS reference starts where the
# operating point puts it, at the hold tap
START = (WINDOW[0] + WINDOW[1]) / 2

PERIODS = 3
# each mode's three periods are measured after this many, in place of the count logic's wait. The
# periods settle within three, from the operating point and after the mode change alike, and with three
# skipped the figures agree with a run that skips thirty within 0.007 % of ratio error
SKIPPED = 3
SWITCH_LATE = 5e-9
WITHIN_LIMIT = 5.0
OSC_HORIZON = 12e-6
# a run that makes no progress must not resume for ever
MAX_STOPS = 100

ENABLE_AT = 100e-9
ENABLE_RISE = 1e-9
SETTLE_TOLERANCE = 0.02
# the run ends once this many periods follow the settle edge and last this share of the start-up; at
# half the start-up, startup_us read 0.07 us to 0.12 us early at the hot corners
SETTLED_PERIODS = 10
SETTLED_SHARE = 1.0
# while the bias comes up, osc chatters at about 110 MHz for some 0.4 us at tt, regularly enough to look
# settled; no settle is taken at a period the count logic's clock cannot count
SHORTEST_SETTLED = 1 / cal.CLOCK_HZ
STARTUP_HORIZON = 30e-6
STARTUP_EDGES = 1000

# a 2 ns step let the comparators' edges move the period by up to 0.8 % at ff_cold_3v6_low; 1 ns
# agrees with 0.5 ns there within 0.01 % of ratio error. In the startup bench 2 ns moved startup_us by
# 0.054 us at tt and saved no time, so both benches take 1 ns
PRINT_STEP = 1e-9
MAX_STEP = 1e-9
RELTOL = 1e-4
# with the default trtol of 7 the osc periods wander by up to 0.03 % at ss_hot_3v0_low as the threshold
# crossings slide along the 1 ns steps; trtol = 3 holds them within about 0.002 % for an eighth more
# steps, while trtol = 1 stops on a time step too small at the mode change
OSC_TRTOL = 3

CV_POINTS = 21

REFERENCE_PROCESS = "tt"
REFERENCE_TEMP = 27.0
# the MIM model takes no bias, so one supply serves every point
REFERENCE_VDD = 3.3
CACHE = Path("build/oscbench")

VARIABLES = ("HEADER", "NETLIST", "DIR", "VDD", "MIM")

class BenchError(Exception):
    pass


# measurement on waveforms

def crossings(time, values, level: float, rising: bool = True) -> np.ndarray:
    """Times at which values crosses level upwards (or downwards), interpolated between samples."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(values, dtype=float) - level
    if rising:
        index = np.nonzero((shifted[:-1] <= 0) & (shifted[1:] > 0))[0]
    else:
        index = np.nonzero((shifted[:-1] >= 0) & (shifted[1:] < 0))[0]
    fraction = shifted[index] / (shifted[index] - shifted[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_periods(edges, count: int = PERIODS, after: float = -math.inf) -> np.ndarray:
    """The first count + 1 edges after a time, which bound count whole periods."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > after]
    if len(edges) < count + 1:
        where = f" after {after * 1e6:.3f} us" if math.isfinite(after) else ""
        raise BenchError(f"only {len(edges)} rising edges of osc{where}, too few for {count} whole periods")
    return edges[:count + 1]


def mean_period(edges) -> float:
    return float(np.mean(np.diff(edges)))


def mean_between(time, values, start: float, end: float) -> float:
    """Time average of values from start to end, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= start < end <= time[-1]):
        raise BenchError(f"no data over {start:g} s to {end:g} s")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]])
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (end - start))


def higher(first: float, second: float) -> float:
    return max(first, second)


def largest_change(time, values, start: float, end: float) -> float:
    """The largest departure of values over (start, end] from their value at start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before = np.interp(start, time, values)
    inside = (time > start) & (time <= end)
    if not inside.any():
        return 0.0
    return float(np.max(np.abs(values[inside] - before)))


def longest_interval(time, first, second, level: float, start: float) -> float:
    """The longest stretch after start with both signals above level."""
    time = np.asarray(time, dtype=float)
    keep = time >= start
    time = time[keep]
    both = np.minimum(np.asarray(first, dtype=float)[keep], np.asarray(second, dtype=float)[keep])
    above = both > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - both[changes]) / (both[changes + 1] - both[changes])
    bounds = time[changes] + fraction * (time[changes + 1] - time[changes])
    if len(time) and above[0]:
        bounds = np.concatenate([[time[0]], bounds])
    if len(time) and above[-1]:
        bounds = np.concatenate([bounds, [time[-1]]])
    if len(bounds) == 0:
        return 0.0
    return float(np.max(bounds[1::2] - bounds[0::2]))


def settle_time(edges, tolerance: float = SETTLE_TOLERANCE) -> tuple[float, float, int]:
    """(settle edge, settled period, periods after it). The settled period is the mean of the last three,
    and the settle edge is the first rising edge after which every period lies within tolerance of it."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < PERIODS + 1:
        raise BenchError(f"{len(edges)} rising edges of osc, too few to judge settling")
    periods = np.diff(edges)
    settled = float(np.mean(periods[-PERIODS:]))
    outside = np.nonzero(np.abs(periods / settled - 1) > tolerance)[0]
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if first >= len(periods):
        raise BenchError("osc never settles: its last period lies more than "
                         f"{100 * tolerance:g} % from the mean of the last three")
    return float(edges[first]), settled, len(periods) - first


def within(error_pct: float, limit: float = WITHIN_LIMIT) -> int:
    return int(error_pct <= limit)


def ratio_figures(t_mim: float, t_mos: float, r_ideal: float) -> dict:
    r_est = t_mim / t_mos
    n_mim, n_mos = cal.count(t_mim), cal.count(t_mos)
    error = 100 * abs(r_est / r_ideal - 1) + cal.quantization_pct(n_mim, n_mos)
    return {"r_est": r_est, "r_ideal": r_ideal, "n_mim": n_mim, "n_mos": n_mos,
            "ratio_error_pct": error, "within_5pct": within(error)}


def mode_figures(t_mim: float, t_mos: float, supply_mim: float, supply_mos: float) -> dict:
    freq_mim, freq_mos = 1e-6 / t_mim, 1e-6 / t_mos
    return {"t_mim_ns": t_mim * 1e9, "t_mos_ns": t_mos * 1e9, "freq_mim_mhz": freq_mim, "freq_mos_mhz": freq_mos,
            "freq_max_mhz": higher(freq_mim, freq_mos), "supply_ua": 1e6 * higher(supply_mim, supply_mos)}


# netlist

def ground(node: str) -> bool:
    return node in GROUNDS


def mim_devices(found: list[Leaf]) -> tuple[list[Leaf], list[bool]]:
    """Every MIM unit, and whether its top plate is on cmim."""
    units = [leaf for leaf in found if leaf.cell == MIM_DEVICE]
    if any(len(unit.nodes) != 2 for unit in units):
        raise BenchError(f"a {MIM_DEVICE} instance does not have two nodes")
    under_test = [unit.nodes[0] == "cmim" for unit in units]
    if not any(under_test):
        raise BenchError(f"no {MIM_DEVICE} has its top plate on cmim")
    return units, under_test


def mos_reference(found: list[Leaf]) -> list[Leaf]:
    devices = [leaf for leaf in found if leaf.cell == MOS_DEVICE and len(leaf.nodes) == 4 and leaf.nodes[1] == "cmos"
               and all(ground(node) for node in (leaf.nodes[0], leaf.nodes[2], leaf.nodes[3]))]
    if not devices:
        raise BenchError(f"no {MOS_DEVICE} has its gate on cmos and its other terminals on vss")
    return devices


def missing_probes(cells: dict[str, Subcircuit]) -> list[str]:
    return [net for net in PROBES if net not in cells[TOP].nets]


# run point

@dataclass(frozen=True)
class Point:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    mim: float
    title: str


def _number(name: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} is {text!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"SIGNOFF_{name} is {text!r}, not a positive number")
    return value


def point_from(environment) -> Point:
    missing = [f"SIGNOFF_{name}" for name in VARIABLES if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    header, netlist, folder = (Path(environment[f"SIGNOFF_{name}"]) for name in ("HEADER", "NETLIST", "DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    vdd, mim = _number("VDD", environment["SIGNOFF_VDD"]), _number("MIM", environment["SIGNOFF_MIM"])
    words = [environment.get("SIGNOFF_CORNER") or "an unnamed corner", f"mim {mim:g}"]
    if environment.get("SIGNOFF_SEED"):
        words.append(f"seed {environment['SIGNOFF_SEED']}")
    return Point(header.resolve(), netlist.resolve(), folder.resolve(), vdd, mim, ", ".join(words))


# decks

def capacitance_vector(unit: Leaf) -> str:
    return f"@c.{unit.path}.{MIM_ELEMENT}[capacitance]"


def mim_block(units: list[Leaf], mim: float | None) -> str:
    """Control lines that read every MIM unit into mim.dat and, given mim, scale each by it."""
    lines = ["setplot new", f"let index = vector({len(units)})", f"let farads = vector({len(units)})"]
    lines += [f"let farads[{number}] = {capacitance_vector(unit)}" for number, unit in enumerate(units)]
    if mim is not None:
        lines += [f"alter {capacitance_vector(unit)} = {mim!r}*farads[{number}]" for number, unit in enumerate(units)]
    lines += ["wrdata mim.dat farads"]
    return "\n".join(lines)


def ports(vdd: float, enable: str) -> str:
    return f"""xdut vdd 0 en sel_mim osc {TOP}
vsupply vdd 0 dc {vdd!r}
ven en 0 {enable}
vsel sel_mim 0 dc {vdd!r}"""


def next_edge(half: float, end: float) -> str:
    """Loop lines that leave the loop at the horizon, or else run to the first step past the next edge of osc
    and leave its index in last."""
    return f"""  if time[last] ge {end!r}
    break
  end
  delete all
  if v(osc)[last] gt {half!r}
    stop when v(osc) lt {half!r}
  else
    stop when v(osc) gt {half!r}
  end
  resume
  let last = length(time) - 1"""


def osc_deck(point: Point, units: list[Leaf], skipped: int = SKIPPED) -> str:
    half = point.vdd / 2
    start = START * point.vdd
    probes = " ".join(f"v(xdut.{net})" for net in ("cmim", "cmos", "sense", "v1", "v2", "hi", "lo"))
    # the horizon and the stops grow with the periods waited for
    scale = (skipped + PERIODS) / (SKIPPED + PERIODS)
    horizon = OSC_HORIZON * scale
    stops = math.ceil(MAX_STOPS * scale)
    end = horizon * (1 - 1e-9)
    return f"""calosc osc bench at {point.title}
.include {point.header}
.include {point.netlist}
.option reltol={RELTOL} trtol={OSC_TRTOL}
{ports(point.vdd, f"dc {point.vdd!r}")}
.ic v(xdut.cmim)={start:.6g} v(xdut.sense)={start:.6g}
.control
{CONTROL}
{mim_block(units, point.mim)}

* each stop lands on the first step past an edge of osc
stop when time gt {PRINT_STEP!r}
tran {PRINT_STEP!r} {horizon!r} 0 {MAX_STEP!r}
let mode = 0
let rises = 0
let stops = 0
let last = length(time) - 1
while stops lt {stops}
  let stops = stops + 1
{next_edge(half, end)}
  if v(osc)[last] gt {half!r}
    let rises = rises + 1
    if mode eq 1
      if rises gt {skipped + PERIODS}
        break
      end
    end
  else
    if mode eq 0
      if rises gt {skipped + PERIODS}
        * the upper crossing after the MIM periods: select the MOS reference
        alter vsel dc = 0
        let mode = 1
        let rises = 0
      end
    end
  end
end
wrdata osc.dat v(osc) v(sel_mim) i(vsupply) {probes}
.endc
.end
"""


def startup_deck(point: Point, units: list[Leaf], horizon: float) -> str:
    enable = f"pwl(0 0 {ENABLE_AT!r} 0 {ENABLE_AT + ENABLE_RISE!r} {point.vdd!r})"
    half = point.vdd / 2
    end = horizon * (1 - 1e-9)
    return f"""calosc start-up bench at {point.title}
.include {point.header}
.include {point.netlist}
.option reltol={RELTOL}
{ports(point.vdd, enable)}
.control
{CONTROL}
{mim_block(units, point.mim)}

* each stop lands on the first step past an edge of osc; rising edges are kept, interpolated
stop when time gt {ENABLE_AT!r}
tran {PRINT_STEP!r} {horizon!r} 0 {MAX_STEP!r}
let edges = vector({STARTUP_EDGES})
let count = 0
let last = length(time) - 1
while count lt {STARTUP_EDGES}
{next_edge(half, end)}
  * only a new rising edge, not one at the horizon, can change the settle
  if v(osc)[last] le {half!r}
    continue
  end
  if time[last] ge {end!r}
    continue
  end
  let before = last - 1
  let edges[count] = time[before] + ({half!r} - v(osc)[before])*(time[last] - time[before])/(v(osc)[last] - v(osc)[before])
  let count = count + 1
  * the settle edge ends the last period outside the tolerance of the mean of the last three
  if count gt 3
    let settled = (edges[count - 1] - edges[count - 4])/3
    let first = count - 1
    let walking = 1
    while walking gt 0
      if first lt 1
        let walking = 0
      else
        if abs((edges[first] - edges[first - 1])/settled - 1) gt {SETTLE_TOLERANCE!r}
          let walking = 0
        else
          let first = first - 1
        end
      end
    end
    if count - 1 - first ge {SETTLED_PERIODS}
      if edges[count - 1] - edges[first] ge {SETTLED_SHARE!r}*(edges[first] - {ENABLE_AT!r})
        if settled ge {SHORTEST_SETTLED!r}
          break
        end
      end
    end
  end
end
wrdata startup.dat v(osc)
.endc
.end
"""


def reference_deck(netlist: Path, units: list[Leaf]) -> str:
    models = "\n".join(kit_section(REFERENCE_PROCESS))
    return f"""calosc MIM capacitance at {REFERENCE_PROCESS}, mim 1, no mismatch
{models}
.temp {REFERENCE_TEMP:g}
.param vdd={REFERENCE_VDD!r}
.param mim=1
.include {netlist}
{ports(REFERENCE_VDD, "dc 0")}
.control
{CONTROL}
op
{mim_block(units, None)}
.endc
.end
"""


def cv_deck(point: Point, devices: list[Leaf], low: float, high: float) -> str:
    copies = "\n".join(f"xref{number} 0 gate 0 0 {MOS_DEVICE} {device.parameters}"
                       for number, device in enumerate(devices))
    step = (high - low) / (CV_POINTS - 1)
    return f"""calosc MOS reference C-V over {low:.4f} V to {high:.4f} V at {point.title}
.include {point.header}
{copies}
vgate gate 0 dc {low!r} ac 1
.control
{sweep_control(CV_POINTS, f"{low!r} + {step!r}*k")}
.endc
.end
"""


# runs

def simulate(deck: str, folder: Path, output: str) -> dict[str, np.ndarray]:
    run_deck(deck, folder, "*.dat")
    try:
        names, rows = read_table(folder / output)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    table = np.array(rows)
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def column(data: dict[str, np.ndarray], name: str, where: Path) -> np.ndarray:
    if name not in data:
        raise BenchError(f"{where}: no column {name}")
    return data[name]


def mim_farads(folder: Path, count: int) -> np.ndarray:
    try:
        names, rows = read_table(folder / "mim.dat")
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if "farads" not in names or len(rows) != count:
        raise BenchError(f"{folder / 'mim.dat'}: expected {count} MIM capacitances under the column farads")
    farads = np.array([row[names.index("farads")] for row in rows])
    if not np.all(farads > 0):
        raise BenchError(f"{folder / 'mim.dat'}: a MIM capacitance is not positive")
    return farads


def reference_folder(netlist: Path, units: list[Leaf], cache: Path) -> Path:
    """The folder of the reference deck of this netlist, named by the deck with the netlist's content in
    place of its path."""
    deck = reference_deck(Path("NETLIST"), units)
    key = hashlib.sha256(f"{digest(netlist)}\n{deck}".encode()).hexdigest()[:20]
    return cache / "reference" / key


def nominal_farads(netlist: Path, units: list[Leaf], cache: Path) -> np.ndarray:
    """Every MIM unit's capacitance at tt, 27 C, mim 1 and no mismatch. It depends on the netlist alone, so
    the first point of a netlist runs the deck and the others read its result, waiting while it runs."""
    folder = reference_folder(netlist, units, cache)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (folder / "mim.dat").exists():
            simulate(reference_deck(netlist, units), folder, "mim.dat")
        return mim_farads(folder, len(units))


def prepare(point: Point) -> tuple[dict[str, Subcircuit], list[Leaf]]:
    cells = read_netlist(point.netlist)
    found = leaves(cells, TOP, "xdut")
    if cells[TOP].ports != PORTS:
        raise BenchError(f"{TOP} has the ports {' '.join(cells[TOP].ports)}, not {' '.join(PORTS)}")
    absent = missing_probes(cells)
    if absent:
        raise BenchError(f"{TOP} has no net {', '.join(absent)} to probe")
    return cells, found


def osc_bench(point: Point, cache: Path = CACHE, skipped: int = SKIPPED) -> dict:
    _, found = prepare(point)
    units, under_test = mim_devices(found)
    devices = mos_reference(found)
    selected = np.array(under_test)

    nominal = nominal_farads(point.netlist, units, cache)
    run = point.folder / "osc"
    data = simulate(osc_deck(point, units, skipped), run, "osc.dat")
    scaled = point.mim * mim_farads(run, len(units))
    r_ideal = float(scaled[selected].sum() / nominal[selected].sum())

    time = column(data, "time", run)
    osc, select = column(data, "v(osc)", run), column(data, "v(sel_mim)", run)
    supply = -column(data, "i(vsupply)", run)
    cmos, lower, upper = (column(data, f"v(xdut.{net})", run) for net in ("cmos", "v1", "v2"))
    hi, lo = column(data, "v(xdut.hi)", run), column(data, "v(xdut.lo)", run)
    half = point.vdd / 2

    # the last sample with sel_mim high is where the bench stopped and altered it
    low_select = np.nonzero(select < half)[0]
    if len(low_select) == 0 or low_select[0] == 0:
        raise BenchError(f"{run}: sel_mim never switched to the MOS reference")
    switch, switched = float(time[low_select[0] - 1]), float(time[low_select[0]])
    rising = crossings(time, osc, half)
    mim_edges = whole_periods(rising[rising < switch][skipped:])
    upper_crossing = crossings(time, osc, half, rising=False)
    upper_crossing = upper_crossing[(upper_crossing > mim_edges[-1]) & (upper_crossing <= switch)]
    if len(upper_crossing) == 0 or switched - upper_crossing[0] > SWITCH_LATE:
        raise BenchError(f"{run}: sel_mim switched more than {SWITCH_LATE * 1e9:g} ns after the upper crossing")
    mos_edges = whole_periods(rising[rising > switch][skipped:])

    t_mim, t_mos = mean_period(mim_edges), mean_period(mos_edges)
    swept = (time >= mos_edges[0]) & (time <= mos_edges[-1])
    window_low, window_high = float(cmos[swept].min()), float(cmos[swept].max())
    if not window_high > window_low:
        raise BenchError(f"{run}: cmos did not move over the MOS periods")

    cv = point.folder / "cv"
    sweep = simulate(cv_deck(point, devices, window_low, window_high), cv, "cv.dat")
    bias, cap = column(sweep, "bias", cv), column(sweep, "cap", cv)
    if len(bias) != CV_POINTS or not np.all(cap > 0):
        raise BenchError(f"{cv / 'cv.dat'}: expected {CV_POINTS} positive capacitances")
    nonlinearity = cal.window_error_pct(lambda volts: np.interp(volts, bias, cap), window_low, window_high,
                                        points=CV_POINTS)

    figures = mode_figures(t_mim, t_mos, mean_between(time, supply, mim_edges[0], mim_edges[-1]),
                           mean_between(time, supply, mos_edges[0], mos_edges[-1]))
    figures |= ratio_figures(t_mim, t_mos, r_ideal)
    figures |= {"window_low_v": window_low, "window_high_v": window_high, "nonlinearity_pct": nonlinearity,
                "disturb_v1_mv": 1e3 * largest_change(time, lower, switch, mos_edges[-1]),
                "disturb_v2_mv": 1e3 * largest_change(time, upper, switch, mos_edges[-1]),
                "both_asserted_ns": 1e9 * longest_interval(time, hi, lo, half, switch)}
    return figures


def startup_figures(time, osc, vdd: float) -> tuple[dict, bool]:
    """The figures, and whether the run shows them clearly: at least SETTLED_PERIODS follow the settle edge,
    they last at least SETTLED_SHARE of the start-up itself, and the settled period is one that the count
    logic can count."""
    edges = crossings(time, osc, vdd / 2)
    edges = edges[edges > ENABLE_AT]
    settle, period, after = settle_time(edges)
    clear = (after >= SETTLED_PERIODS and edges[-1] - settle >= SETTLED_SHARE * (settle - ENABLE_AT)
             and period >= SHORTEST_SETTLED)
    return {"startup_us": 1e6 * (settle - ENABLE_AT), "settled_period_ns": 1e9 * period}, clear


def startup_bench(point: Point) -> dict:
    _, found = prepare(point)
    units, _ = mim_devices(found)
    run = point.folder / "startup"
    data = simulate(startup_deck(point, units, STARTUP_HORIZON), run, "startup.dat")
    figures, clear = startup_figures(column(data, "time", run), column(data, "v(osc)", run), point.vdd)
    if not clear:
        raise BenchError(f"{run}: osc shows no clear settle by {STARTUP_HORIZON * 1e6:g} us")
    return figures


FORMATS = {"t_mim_ns": ".4f", "t_mos_ns": ".4f", "freq_mim_mhz": ".5f", "freq_mos_mhz": ".5f", "freq_max_mhz": ".5f",
           "r_est": ".6f", "r_ideal": ".6f", "n_mim": "d", "n_mos": "d", "ratio_error_pct": ".4f", "within_5pct": "d",
           "supply_ua": ".3f", "window_low_v": ".5f", "window_high_v": ".5f", "nonlinearity_pct": ".5f",
           "disturb_v1_mv": ".3f", "disturb_v2_mv": ".3f", "both_asserted_ns": ".3f",
           "startup_us": ".4f", "settled_period_ns": ".4f"}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m jelcal.oscbench",
                                     description="command benches of calosc, driven by the SIGNOFF_ variables")
    parser.add_argument("bench", choices=("osc", "startup"))
    parser.add_argument("--cache", type=Path, default=CACHE, help=f"results kept across runs (default: {CACHE})")
    args = parser.parse_args(argv)
    try:
        point = point_from(os.environ)
        figures = osc_bench(point, args.cache) if args.bench == "osc" else startup_bench(point)
    except (BenchError, CalibrationError, MeasureError, NetlistError, NgspiceError) as error:
        reason = " ".join(str(error).split())
        print(f"oscbench {args.bench}: {reason}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS[name]}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
