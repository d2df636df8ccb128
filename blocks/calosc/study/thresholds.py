import argparse
import math
import re
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from jelcal.calibration import CalibrationError  # noqa: E402
from jelcal.calibration_report import Corner, load_corners  # noqa: E402
from jelcal import oscbench  # noqa: E402
from jelcal.measure import MeasureError  # noqa: E402
from jelcal.ngspice import CONTROL, NgspiceError, kit_section  # noqa: E402
from jelcal.oscbench import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
SCHEMATIC = ROOT / "blocks/calosc/calosc.spice"
LIMITS = ROOT / "signoff/calosc.limits.toml"
CELL = "jc_thresholds"
PORTS = ("vdd", "vss", "en", "v1", "v2", "vhold")
TAPS = ("v1", "v2", "vhold")
SUPPLY_ENDS = (("tt_3v0", "tt", 3.0, 27.0), ("tt_3v6", "tt", 3.6, 27.0))

# the compatibility mode of signoff's runs, without which the kit's models give other figures
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ENABLE_AT = 100e-9
ENABLE_RISE = 1e-9
SETTLE_HORIZON = 20e-6
SETTLE_TOLERANCE = 2e-3

KICK_AT = 1e-6
KICK_RISE = 1e-9
KICK_VOLTS = 2.0
KICK_FARADS = 20e-15
KICK_HORIZON = 11e-6
KICK_TOLERANCE = 1e-3

SPREAD_CORNER = "tt"
QUIET_MULT = 1e6


class StudyError(Exception):
    pass


def corners(limits: Path = LIMITS) -> list[Corner]:
    """The locked corners of the oscillator, then tt at both ends of the supply."""
    try:
        found = load_corners(limits)
    except CalibrationError as error:
        raise StudyError(str(error)) from None
    return found + [Corner(*row) for row in SUPPLY_ENDS]


# netlist

def subcircuit(text: str, name: str = CELL) -> str:
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise StudyError(f"no subcircuit {name}")
    if tuple(match.group(1).split()) != PORTS:
        raise StudyError(f"{name} has the ports {match.group(1).strip()}, not {' '.join(PORTS)}")
    return match.group(0)


def devices(cell: str) -> Counter:
    """Device counts by model, W and L."""
    found = Counter()
    for line in cell.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "m" in sizes:
            raise StudyError(f"{words[0]} carries a multiplier; repeat the instance instead")
        model = next((word for word in words[1:] if "=" not in word and "fet" in word), None)
        if model is None or "w" not in sizes or "l" not in sizes:
            raise StudyError(f"{words[0]} is no sized transistor")
        kind = "nfet" if "nfet" in model else "pfet"
        found[(kind, float(sizes["w"]), float(sizes["l"]))] += 1
    if not found:
        raise StudyError("the subcircuit holds no transistor")
    return found


def quieten(cell: str, prefixes: list[str]) -> str:
    """The cell with the mismatch of every instance whose name starts with one of prefixes switched off. The
    kit's models use mult only to scale the mismatch, so a huge mult leaves the device as it was."""
    lines = []
    for line in cell.splitlines():
        name = line.split()[0].upper() if line.strip() else ""
        if name.startswith("X") and any(name.startswith(prefix.upper()) for prefix in prefixes):
            line += f" mult={QUIET_MULT:g}"
        lines.append(line)
    return "\n".join(lines)


# decks

def header(corner: Corner, seed: int | None = None) -> str:
    lines = kit_section(corner.process + ("_mm" if seed is not None else ""))
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join([*lines, f".temp {corner.temp!r}"])


def operating_deck(corner: Corner, cell: str) -> str:
    return f"""thresholds operating point at {corner.name}
{header(corner)}
{cell}
vsupply vdd 0 dc {corner.vdd!r}
xon vdd 0 vdd v1 v2 vhold {CELL}
voff vdd_off 0 dc {corner.vdd!r}
xoff vdd_off 0 0 off1 off2 offhold {CELL}
.control
{CONTROL}
op
let current = -i(vsupply)
let leakage = -i(voff)
wrdata op.dat v(v1) v(v2) v(vhold) current v(off1) v(off2) v(offhold) leakage
.endc
.end
"""


def spread_deck(corner: Corner, cell: str, seed: int, copies: int) -> str:
    """copies instances, each with its own draw of mismatch."""
    instances = "\n".join(f"x{number} vdd 0 vdd a{number} b{number} h{number} {CELL}" for number in range(copies))
    probes = " ".join(f"v(a{number}) v(b{number}) v(h{number})" for number in range(copies))
    return f"""thresholds mismatch at {corner.name}, seed {seed}
{header(corner, seed)}
{cell}
vsupply vdd 0 dc {corner.vdd!r}
{instances}
.control
{CONTROL}
op
wrdata spread.dat {probes}
.endc
.end
"""


def settle_deck(corner: Corner, cell: str) -> str:
    enable = f"pwl(0 0 {ENABLE_AT!r} 0 {ENABLE_AT + ENABLE_RISE!r} {corner.vdd!r})"
    return f"""thresholds after enable at {corner.name}
{header(corner)}
{cell}
vsupply vdd 0 dc {corner.vdd!r}
ven en 0 {enable}
x1 vdd 0 en v1 v2 vhold {CELL}
.control
{CONTROL}
tran 2n {SETTLE_HORIZON!r} 0 10n
wrdata settle.dat v(v1) v(v2) v(vhold)
.endc
.end
"""


def kick_deck(corner: Corner, cell: str) -> str:
    """One copy kicked on v1 and one on v2, each through its own capacitor from one step."""
    step = f"pwl(0 0 {KICK_AT!r} 0 {KICK_AT + KICK_RISE!r} {KICK_VOLTS!r})"
    return f"""thresholds kicked at {corner.name}
{header(corner)}
{cell}
vsupply vdd 0 dc {corner.vdd!r}
vkick kick 0 {step}
xa vdd 0 vdd a1 a2 ahold {CELL}
ca kick a1 {KICK_FARADS!r}
xb vdd 0 vdd b1 b2 bhold {CELL}
cb kick b2 {KICK_FARADS!r}
.control
{CONTROL}
tran 1n {KICK_HORIZON!r} 0 5n
wrdata kick.dat v(a1) v(b2)
.endc
.end
"""


def simulate(deck: str, folder: Path, output: str) -> dict[str, np.ndarray]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    try:
        return oscbench.simulate(deck, folder, output)
    except BenchError as error:
        raise StudyError(str(error)) from None


def column(data: dict[str, np.ndarray], name: str) -> np.ndarray:
    if name not in data:
        raise StudyError(f"no column {name} in the simulation's table")
    return data[name]


# measurement

def settle_time(time: np.ndarray, values: np.ndarray, final: float, tolerance: float, start: float) -> float:
    """Time from start until values stay within tolerance of final."""
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return math.inf
    # the crossing into the band, between the last sample outside and the next
    before, after = abs(values[last] - final), abs(values[last + 1] - final)
    share = (before - tolerance) / (before - after) if before != after else 1.0
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def kick_figures(time: np.ndarray, values: np.ndarray) -> tuple[float, float]:
    """Largest excursion after the kick, and the time until the tap stays within KICK_TOLERANCE of its
    level before it."""
    before = time < KICK_AT
    if not before.any() or before.all():
        raise StudyError("the kick's run holds no samples on both sides of the kick")
    level = float(values[before][-1])
    after = ~before
    peak = float(np.max(np.abs(values[after] - level)))
    return peak, settle_time(time[after], values[after], level, KICK_TOLERANCE, KICK_AT)


def spread(samples: np.ndarray) -> tuple[float, float]:
    if len(samples) < 2:
        raise StudyError(f"{len(samples)} mismatch samples, too few for a spread")
    return float(np.mean(samples)), float(np.std(samples, ddof=1))


# studies

def folder_name(label: str, corner: Corner, part: str) -> str:
    return f"{label}_{corner.name}_{part}"


def operating(cell: str, corner: Corner, folder: Path) -> dict[str, float]:
    data = simulate(operating_deck(corner, cell), folder, "op.dat")
    found = {tap: float(column(data, f"v({tap})")[0]) for tap in TAPS}
    found["current"] = float(column(data, "current")[0])
    found["leakage"] = float(column(data, "leakage")[0])
    # with en low every tap must sit at vdd
    found["off_low"] = min(float(column(data, f"v({net})")[0]) for net in ("off1", "off2", "offhold"))
    return found


def settling(cell: str, corner: Corner, finals: dict[str, float], folder: Path) -> dict[str, float]:
    data = simulate(settle_deck(corner, cell), folder, "settle.dat")
    time = column(data, "time")
    return {tap: settle_time(time, column(data, f"v({tap})"), finals[tap], SETTLE_TOLERANCE, ENABLE_AT + ENABLE_RISE)
            for tap in TAPS}


def kicks(cell: str, corner: Corner, folder: Path) -> dict[str, tuple[float, float]]:
    data = simulate(kick_deck(corner, cell), folder, "kick.dat")
    time = column(data, "time")
    return {"v1": kick_figures(time, column(data, "v(a1)")), "v2": kick_figures(time, column(data, "v(b2)"))}


def mismatch(cell: str, corner: Corner, seed: int, copies: int, folder: Path) -> np.ndarray:
    """Rows of v1, v2 and vhold, one a copy."""
    data = simulate(spread_deck(corner, cell, seed, copies), folder, "spread.dat")
    return np.array([[float(column(data, f"v({prefix}{number})")[0]) for prefix in "abh"]
                     for number in range(copies)])


def parallel(jobs: int, tasks: list) -> list:
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda task: task(), tasks))


def device_lines(labels: list[str], cells: list[str]) -> list[str]:
    lines = ["devices of jc_thresholds (type, W um, L um: count)"]
    for label, cell in zip(labels, cells):
        counted = devices(cell)
        listed = ", ".join(f"{kind} {w:g}/{l:g}: {count}" for (kind, w, l), count in sorted(counted.items()))
        lines.append(f"  {label}: {sum(counted.values())} devices; {listed}")
    return lines


def operating_lines(labels, cells, grid, build, jobs) -> tuple[list[str], dict]:
    tasks = [lambda label=label, cell=cell, corner=corner: operating(
        cell, corner, build / folder_name(label, corner, "op")) for label, cell in zip(labels, cells) for corner in grid]
    found = iter(parallel(jobs, tasks))
    results = {(label, corner.name): next(found) for label in labels for corner in grid}
    first = labels[0]
    lines = ["operating point, en high (V1, V2, vhold in V; vhold - V1 in mV; current in uA), "
             "and en low (current in nA; lowest tap below vdd in mV)"]
    for label in labels:
        lines.append(f"  {label}")
        for corner in grid:
            point = results[(label, corner.name)]
            text = (f"    {corner.name:18s} V1 {point['v1']:.4f}  V2 {point['v2']:.4f}  vhold {point['vhold']:.4f}"
                    f"  vhold-V1 {1e3 * (point['vhold'] - point['v1']):+6.2f}  I {1e6 * point['current']:6.2f}"
                    f"  off {1e9 * point['leakage']:.3g} nA, {1e3 * (corner.vdd - point['off_low']):.3g} mV")
            if label != first:
                base = results[(first, corner.name)]
                moved = "  ".join(f"{tap} {1e3 * (point[tap] - base[tap]):+.2f}" for tap in TAPS)
                text += f"  against {first}: {moved} mV, I {100 * (point['current'] / base['current'] - 1):+.1f} %"
            lines.append(text)
    return lines, results


def settle_lines(labels, cells, grid, operated, build, jobs) -> list[str]:
    tasks = [lambda label=label, cell=cell, corner=corner: settling(
        cell, corner, operated[(label, corner.name)], build / folder_name(label, corner, "settle"))
        for label, cell in zip(labels, cells) for corner in grid]
    found = iter(parallel(jobs, tasks))
    lines = [f"settling within {1e3 * SETTLE_TOLERANCE:g} mV of the operating point after en rises (us)"]
    for label in labels:
        lines.append(f"  {label}")
        for corner in grid:
            times = next(found)
            lines.append(f"    {corner.name:18s} " + "  ".join(f"{tap} {1e6 * times[tap]:.2f}" for tap in TAPS))
    return lines


def kick_lines(labels, cells, grid, build, jobs) -> list[str]:
    tasks = [lambda label=label, cell=cell, corner=corner: kicks(cell, corner, build / folder_name(label, corner, "kick"))
             for label, cell in zip(labels, cells) for corner in grid]
    found = iter(parallel(jobs, tasks))
    lines = [f"{KICK_VOLTS:g} V step through {KICK_FARADS * 1e15:g} fF (largest move in mV, "
             f"then us to return within {1e3 * KICK_TOLERANCE:g} mV)"]
    for label in labels:
        lines.append(f"  {label}")
        for corner in grid:
            moved = next(found)
            lines.append(f"    {corner.name:18s} " + "  ".join(
                f"{tap} {1e3 * moved[tap][0]:.2f} mV {1e6 * moved[tap][1]:.2f} us" for tap in ("v1", "v2")))
    return lines


def spread_lines(labels, cells, corner, seeds, copies, build, jobs) -> list[str]:
    tasks = [lambda label=label, cell=cell, seed=seed: mismatch(
        cell, corner, seed, copies, build / f"{label}_{corner.name}_spread_{seed}")
        for label, cell in zip(labels, cells) for seed in range(1, seeds + 1)]
    found = iter(parallel(jobs, tasks))
    lines = [f"mismatch at {corner.name}, {seeds} seeds of {copies} copies each (mean and sample "
             "standard deviation in mV)"]
    for label in labels:
        taps = np.vstack([next(found) for _ in range(seeds)])
        figures = {"V2 - V1": taps[:, 1] - taps[:, 0], "V1 - vhold": taps[:, 0] - taps[:, 2], "V1": taps[:, 0]}
        text = []
        for name, values in figures.items():
            mean, deviation = spread(values)
            text.append(f"{name} {1e3 * mean:.2f} sd {1e3 * deviation:.3f}")
        lines.append(f"  {label} ({len(taps)} samples): " + ", ".join(text))
    return lines


PARTS = ("devices", "operating", "settle", "kick", "spread")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="taps, current, settling and mismatch of jc_thresholds")
    parser.add_argument("--netlist", type=Path, action="append",
                        help=f"a netlist holding {CELL}, given once for each to compare (default: the schematic)")
    parser.add_argument("--build", type=Path, default=ROOT / "build/study/thresholds")
    parser.add_argument("--jobs", "-j", type=int, default=2)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--copies", type=int, default=10, help="copies of the cell in each mismatch run")
    parser.add_argument("--quiet", action="append", default=[],
                        help="switch off the mismatch of the instances whose names start with this, in every netlist")
    parser.add_argument("parts", nargs="*", default=list(PARTS))
    args = parser.parse_args(argv)
    netlists = args.netlist or [SCHEMATIC]
    try:
        unknown = [part for part in args.parts if part not in PARTS]
        if unknown:
            raise StudyError(f"no study {', '.join(unknown)}")
        labels = [path.stem for path in netlists]
        if len(set(labels)) != len(labels):
            raise StudyError("two netlists share a name")
        cells = [quieten(subcircuit(path.read_text()), args.quiet) for path in netlists]
        grid = corners()
        build = args.build.resolve()
        operated = None
        for part in args.parts:
            if part == "devices":
                lines = device_lines(labels, cells)
            elif part == "operating":
                lines, operated = operating_lines(labels, cells, grid, build, args.jobs)
            elif part == "settle":
                # the settling is measured against each corner's operating point
                if operated is None:
                    _, operated = operating_lines(labels, cells, grid, build, args.jobs)
                lines = settle_lines(labels, cells, grid, operated, build, args.jobs)
            elif part == "kick":
                lines = kick_lines(labels, cells, grid, build, args.jobs)
            else:
                spot = next((corner for corner in grid if corner.name == SPREAD_CORNER), None)
                if spot is None:
                    raise StudyError(f"no corner {SPREAD_CORNER}")
                lines = spread_lines(labels, cells, spot, args.seeds, args.copies, build, args.jobs)
            print("\n".join(lines), flush=True)
    except (StudyError, MeasureError, NgspiceError, OSError) as error:
        print(f"thresholds study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
