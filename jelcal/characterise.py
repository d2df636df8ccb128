import argparse
import fcntl
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .calibration import CalibrationError
from .calibration_report import LIMITS, Corner, load_corners
from .measure import MeasureError, read_table
from .netlist import Instance, NetlistError, Subcircuit, read_netlist
from .ngspice import NgspiceError, kit_section, run_deck
from .oscbench import crossings

BLOCK = Path("blocks/calosc")
SCHEMATIC = "calosc.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
EN_RISE = 1e-6
SETTLE_BAND = 0.02
SETTLE_HOLD = 2e-6
# a running source gives at least 8 uA at every corner, one held in its state without current picoamperes
ALIVE_UA = 1.0
# signoff runs every deck in this compatibility mode, and the extracted netlists will be judged there
SPICEINIT = "set ngbehavior=hsa\n"
SIZE_TOLERANCE = 0.01


@dataclass(frozen=True)
class Ramp:
    v1: float
    v2: float
    rise: float
    fall: float


# the oscillator's thresholds and sense-node slopes (V/s) at mim 0.85 in MIM mode, its fastest mode. The
# slopes were read off the osc bench's waveforms by blocks/calosc/study/loop.py delay (doc/calosc.rst,
# Comparator delay)
RAMPS = {
    "ss_hot_3v0_low": Ramp(1.7416, 1.9330, 4.37e6, 4.69e6),
    "fs_hot_3v0_low": Ramp(1.7666, 1.9448, 4.48e6, 4.69e6),
}
# inp runs this far past each threshold before it turns, so out has about 10 ns to switch
OVERDRIVE = 0.05
HOLD = 20e-9
REFERENCE_SWITCH = 0.5e-9
STEP = 20e-12


@dataclass(frozen=True)
class Bench:
    cell: str
    figures: tuple[str, ...]
    # corners it runs at; none means every locked corner
    corners: tuple[str, ...] = ()


BENCHES = {
    "bias_dc": Bench("jc_bias", ("iref_ua", "isupply_ua", "istart_na")),
    "bias_off": Bench("jc_bias", ("isupply_na", "iload_na")),
    "bias_startup": Bench("jc_bias", ("startup_us", "iref_final_ua")),
    "comparator_delay": Bench("jc_comparator", ("delay_rise_ns", "delay_fall_ns"), tuple(RAMPS)),
}


class CharacteriseError(Exception):
    pass


@dataclass
class Source:
    """What the decks include: the schematic, or the schematic with some cells taken from netlists. cells
    holds the schematic's subcircuits, replaced those taken from the netlists."""
    label: str
    include: Path
    cells: dict[str, Subcircuit]
    replaced: dict[str, Subcircuit] = field(default_factory=dict)


@dataclass
class Result:
    figures: dict[str, float | None]
    notes: list[str]


# figures

def figures_of(text: str, wanted: tuple[str, ...], where: str) -> dict[str, float]:
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise CharacteriseError(f"{where}: {name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise CharacteriseError(f"{where}: {name} = {value} is not finite")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CharacteriseError(f"{where}: ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def alive(name: str, value: float, where: str) -> float:
    if not value > ALIVE_UA:
        raise CharacteriseError(f"{where}: {name} = {value:g}, so the source sits in its state without current")
    return value


def settle_time(times: list[float], values: list[float], start: float, band: float = SETTLE_BAND,
                hold: float = SETTLE_HOLD) -> float:
    """Time from start to the last moment the waveform lies outside band of its final value; it must then
    stay inside for at least hold before the waveform ends."""
    if len(times) != len(values) or len(times) < 2:
        raise CharacteriseError("a waveform needs at least two points")
    if times[-1] <= start:
        raise CharacteriseError(f"the waveform ends at {times[-1]:g} s, before {start:g} s")
    final = values[-1]
    if final == 0:
        raise CharacteriseError("the waveform settles at zero, so no band can be drawn around it")
    last_out = start
    for time, value in zip(times, values):
        if time >= start and abs(value / final - 1) > band:
            last_out = time
    if last_out > times[-1] - hold:
        raise CharacteriseError(f"the waveform has not stayed inside its band for {hold:g} s at the end")
    return last_out - start


# comparator ramps

def schedule(ramp: Ramp) -> tuple[list, list, tuple[float, float], tuple[float, float], float]:
    """Points of inp and inn, the rising and falling ramps' spans and the end of the run. A first falling
    ramp through V1 brings out low, so both measured ramps follow a decision, as in the oscillator."""
    if not (0 < ramp.v1 < ramp.v2 and ramp.rise > 0 and ramp.fall > 0):
        raise CharacteriseError(f"no ramp can be drawn from {ramp}")
    low, high = ramp.v1 - OVERDRIVE, ramp.v2 + OVERDRIVE
    bottom = HOLD + 2 * OVERDRIVE / ramp.fall
    top = bottom + (high - low) / ramp.rise
    end = top + (high - low) / ramp.fall
    inp = [(0.0, ramp.v1 + OVERDRIVE), (HOLD, ramp.v1 + OVERDRIVE), (bottom, low), (top, high), (end, low)]
    inn = [(0.0, ramp.v1), (bottom, ramp.v1), (bottom + REFERENCE_SWITCH, ramp.v2), (top, ramp.v2),
           (top + REFERENCE_SWITCH, ramp.v1)]
    return inp, inn, (bottom, top), (top, end), end + HOLD


def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def ramp_delay(time, inp, inn, out, vdd: float, span: tuple[float, float], rising: bool) -> float:
    """Time from inp crossing inn to out crossing vdd / 2 the same way, within one ramp."""
    time, inp, inn, out = (np.asarray(values, dtype=float) for values in (time, inp, inn, out))
    way, level = ("rise", "V2") if rising else ("fall", "V1")
    inside = (time >= span[0]) & (time <= span[1])
    if inside.sum() < 2:
        raise CharacteriseError(f"no samples over the ramp towards {level}")
    crossing = crossings(time[inside], (inp - inn)[inside], 0.0, rising)
    if len(crossing) != 1:
        raise CharacteriseError(f"inp crosses inn {len(crossing)} times on the ramp towards {level}, not once")
    if (np.interp(span[0], time, out) > vdd / 2) == rising:
        raise CharacteriseError(f"out has not come back from the last decision when the ramp towards {level} begins")
    edges = crossings(time[inside], out[inside], vdd / 2, rising)
    if not len(edges):
        raise CharacteriseError(f"out does not {way} before the ramp towards {level} turns, "
                                f"{(span[1] - crossing[0]) * 1e9:.2f} ns after the crossing")
    return float(edges[0] - crossing[0])


def comparator_figures(path: Path, vdd: float, rising: tuple[float, float], falling: tuple[float, float]) -> dict:
    try:
        names, rows = read_table(path)
    except MeasureError as error:
        raise CharacteriseError(str(error)) from None
    wanted = ["time", "v(inp)", "v(inn)", "v(out)"]
    if names != wanted:
        raise CharacteriseError(f"{path} holds {' '.join(names)}, not {' '.join(wanted)}")
    columns = np.array(rows).T
    return {"delay_rise_ns": 1e9 * ramp_delay(*columns, vdd, rising, True),
            "delay_fall_ns": 1e9 * ramp_delay(*columns, vdd, falling, False)}


# netlists

def spice_number(text: str) -> float | None:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.strip().lower())
    if not match:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def sizes(instance: Instance) -> dict[str, float | None]:
    words = dict(word.lower().split("=", 1) for word in instance.parameters.split() if "=" in word)
    found = {key: spice_number(words[key]) if key in words else None for key in ("w", "l")}
    found["m"] = spice_number(words.get("m", words.get("mult", "1")))
    return found


def same_device(schematic: Instance, other: Instance) -> bool:
    """A device of the same model on the same gate and bulk between the same two nets, of the same size."""
    if other.cell != schematic.cell or len(other.nodes) != 4 or len(schematic.nodes) != 4:
        return False
    drain, gate, source, bulk = schematic.nodes
    if other.nodes[1] != gate or other.nodes[3] != bulk:
        return False
    if sorted((other.nodes[0], other.nodes[2])) != sorted((drain, source)):
        return False
    mine, theirs = sizes(schematic), sizes(other)
    return all(mine[key] is not None and theirs[key] is not None
               and abs(theirs[key] - mine[key]) <= SIZE_TOLERANCE * abs(mine[key]) for key in ("w", "l", "m"))


def instances_of(deck: str) -> dict[str, str]:
    found = {}
    for line in deck.splitlines():
        words = [word for word in line.lower().split() if "=" not in word]
        if len(words) > 2 and words[0].startswith("x"):
            found[words[0]] = words[-1]
    return found


NET_REFERENCE = re.compile(r"\bv\((\w+)\.(\w+)\)", re.I)
DEVICE_REFERENCE = re.compile(r"@(\w)\.(\w+)\.(\w+)\.(\w+)\[(\w+)\]", re.I)
NODESET_ENTRY = re.compile(r"v\([^)]*\)\s*=\s*\S+", re.I)
LET = re.compile(r"^\s*let\s+(\w+)\s*=", re.I)
ECHO = re.compile(r"^\s*echo\s+\"?(\w+)\s*=\s*\$&(\w+)", re.I)


def localise(deck: str, source: Source) -> tuple[str, dict[str, str], list[str]]:
    """The deck with the inner nets and devices of every netlist cell renamed as that netlist names them.
    Returns the deck, the figures that cannot be read with the reason for each, and notes on what was left
    out. A net keeps its name in an extraction; a device is found by its model, nets and size."""
    if not source.replaced:
        return deck, {}, []
    cells = {instance: source.replaced[cell] for instance, cell in instances_of(deck).items()
             if cell in source.replaced}
    schematic = {name: source.cells[name] for name in source.replaced}
    notes, vectors, figures, out = [], {}, {}, []

    def net_missing(instance: str, net: str) -> str | None:
        cell = cells.get(instance.lower())
        if cell is None or net.lower() in cell.nets:
            return None
        return f"{cell.name} of {source.label} has no net {net.lower()}"

    def rename(match: re.Match, reasons: list[str]) -> str:
        letter, instance, device, inner, parameter = match.groups()
        cell = cells.get(instance.lower())
        if cell is None:
            return match.group(0)
        original = [item for item in schematic[cell.name].instances if item.name == device.lower()]
        if len(original) != 1:
            reasons.append(f"the schematic's {cell.name} has no device {device.lower()}")
            return match.group(0)
        found = [item for item in cell.instances if same_device(original[0], item)]
        if len(found) != 1:
            drain, gate, source_net, _ = original[0].nodes
            reasons.append(f"{cell.name} of {source.label} has {len(found)} devices like {device.lower()} "
                           f"({original[0].cell} {original[0].parameters}, gate {gate} between {drain} and "
                           f"{source_net}), not one")
            return match.group(0)
        return f"@{letter}.{instance}.{found[0].name}.{inner}[{parameter}]"

    for line in deck.splitlines():
        if line.lower().startswith(".nodeset"):
            kept = []
            for entry in NODESET_ENTRY.findall(line):
                reference = NET_REFERENCE.search(entry)
                reason = reference and net_missing(*reference.groups())
                if reason:
                    notes.append(f"nodeset {entry.split('=')[0].strip()} left out: {reason}")
                else:
                    kept.append(entry)
            if kept:
                out.append(".nodeset " + " ".join(kept))
            continue

        reasons = [reason for reason in (net_missing(*match.groups()) for match in NET_REFERENCE.finditer(line))
                   if reason]
        line = DEVICE_REFERENCE.sub(lambda match: rename(match, reasons), line)
        reasons += [vectors[name.lower()] for name in re.findall(r"\$&(\w+)", line) if name.lower() in vectors]
        if not reasons:
            out.append(line)
            continue
        let, echo = LET.match(line), ECHO.match(line)
        if let:
            vectors[let.group(1).lower()] = "; ".join(reasons)
        elif echo:
            figures[echo.group(1)] = "; ".join(reasons)
        else:
            raise CharacteriseError(f"{source.label}: a deck line names what the netlist lacks and is no let or "
                                    f"echo: {line.strip()}")
    return "\n".join(out) + "\n", figures, notes


def cells_of(path: Path) -> dict:
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file")
    try:
        return read_netlist(path)
    except NetlistError as error:
        raise CharacteriseError(str(error)) from None


def schematic_source(block: Path) -> Source:
    path = block / SCHEMATIC
    return Source("the schematic", path.resolve(), cells_of(path))


def without(text: str, names: set[str]) -> str:
    """Netlist text with the named subcircuits taken out."""
    out, skipping = [], None
    for line in text.splitlines():
        words = line.lower().split()
        if skipping is None and len(words) > 1 and words[0] == ".subckt" and words[1] in names:
            skipping = words[1]
        elif skipping is None:
            out.append(line)
        elif words and words[0] == ".ends":
            skipping = None
    if skipping:
        raise CharacteriseError(f".subckt {skipping} has no .ends")
    return "\n".join(out) + "\n"


def netlist_source(files: list[Path], block: Path, folder: Path) -> Source:
    """The schematic with every subcircuit that the files also define taken from the files."""
    schematic = schematic_source(block)
    replaced, found = {}, {}
    for path in files:
        cells = cells_of(path)
        found.update(cells)
        shared = [name for name in cells if name in schematic.cells]
        if not shared:
            raise CharacteriseError(f"{path} holds no subcircuit of the schematic "
                                    f"(it defines {', '.join(cells) or 'none'})")
        for name in shared:
            cell, drawn = cells[name], schematic.cells[name]
            if name in replaced:
                raise CharacteriseError(f"{path}: .subckt {name} is given twice")
            if cell.ports != drawn.ports:
                raise CharacteriseError(f"{path}: .subckt {name} has ports {' '.join(cell.ports)}, "
                                        f"not the schematic's {' '.join(drawn.ports)}")
            if not cell.instances:
                raise CharacteriseError(f"{path}: .subckt {name} holds no device")
            replaced[name] = cell
    known = set(schematic.cells) | set(found)
    for name, cell in replaced.items():
        unknown = sorted({item.cell for item in cell.instances
                          if item.cell not in known and not item.cell.startswith("sky130_fd_pr__")})
        if unknown:
            raise CharacteriseError(f".subckt {name} uses {', '.join(unknown)}, which neither the netlist, "
                                    f"the schematic nor the kit defines")

    label = ", ".join(str(path) for path in files)
    text = without(schematic.include.read_text(), set(replaced))
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "cells.spice"
    include.write_text(f"* written by jelcal.characterise: {schematic.include} with "
                       f"{', '.join(replaced)} taken from {label}\n" + text
                       + "".join(f".include {path.resolve()}\n" for path in files))
    return Source(label, include.resolve(), schematic.cells, replaced)


# runs

def deck(bench: str, corner: Corner, block: Path, source: Source) -> tuple[str, tuple]:
    template = (block / "benches" / f"{bench}.sp").read_text()
    values = dict(models="\n".join(kit_section(corner.process)), temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                  vpg=f"{corner.vdd - 1.5:.3f}", cells=source.include)
    spans = ()
    if bench == "comparator_delay":
        ramp = RAMPS[corner.name]
        inp, inn, rising, falling, stop = schedule(ramp)
        values.update(inp=pwl(inp), inn=pwl(inn), middle=f"{(ramp.v1 + ramp.v2) / 2:.4f}", stop=f"{stop:.6g}",
                      step=f"{STEP:g}")
        spans = (rising, falling)
    return template.format(**values), spans


def run(bench: str, corner: Corner, block: Path, source: Source, build: Path) -> Result:
    text, spans = deck(bench, corner, block, source)
    text, lost, notes = localise(text, source)
    folder = build / bench / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = run_deck(text, folder, "*.dat")
    where = str(folder)
    notes += [f"{name} not read: {reason}" for name, reason in lost.items()]

    if bench == "bias_startup":
        try:
            names, rows = read_table(folder / "startup.dat")
        except MeasureError as error:
            raise CharacteriseError(str(error)) from None
        if names[:2] != ["time", "iref"]:
            raise CharacteriseError(f"{folder}: startup.dat holds {' '.join(names)}, not time and iref")
        times, values = [row[0] for row in rows], [row[1] for row in rows]
        alive("iref_final_ua", values[-1], where)
        figures = {"startup_us": 1e6 * settle_time(times, values, EN_RISE), "iref_final_ua": values[-1]}
    elif bench == "comparator_delay":
        figures = comparator_figures(folder / "comparator.dat", corner.vdd, *spans)
    else:
        figures = figures_of(log, tuple(name for name in BENCHES[bench].figures if name not in lost), where)
        if bench == "bias_dc":
            alive("iref_ua", figures["iref_ua"], where)
    return Result({name: figures.get(name) for name in BENCHES[bench].figures}, notes)


# tables

def number(value: float | None) -> str:
    return "not read" if value is None else f"{value:.4g}"


def title(bench: str, source: Source) -> str:
    if not source.replaced:
        return f"{bench}, schematic"
    return f"{bench}, {', '.join(source.replaced)} of {source.label}"


def ramp_lines(bench: str, corners: list[Corner]) -> list[str]:
    if bench != "comparator_delay":
        return []
    return [f"  {corner.name}: V2 {RAMPS[corner.name].v2:.4f} V rising at {RAMPS[corner.name].rise * 1e-6:.2f} mV/ns, "
            f"V1 {RAMPS[corner.name].v1:.4f} V falling at {RAMPS[corner.name].fall * 1e-6:.2f} mV/ns"
            for corner in corners]


def note_lines(results: list[Result]) -> list[str]:
    notes = []
    for result in results:
        notes += [note for note in result.notes if note not in notes]
    return [f"note: {note}" for note in notes]


def table(bench: str, corners: list[Corner], results: list[Result], source: Source) -> list[str]:
    names = BENCHES[bench].figures
    lines = [title(bench, source), *ramp_lines(bench, corners),
             f"{'corner':18} " + " ".join(f"{name:>14}" for name in names)]
    for corner, result in zip(corners, results):
        lines.append(f"{corner.name:18} " + " ".join(f"{number(result.figures[name]):>14}" for name in names))
    return lines + note_lines(results)


def comparison(bench: str, corners: list[Corner], schematic: list[Result], netlist: list[Result],
               source: Source) -> list[str]:
    lines = [f"{bench}, schematic against {', '.join(source.replaced)} of {source.label}", *ramp_lines(bench, corners),
             f"{'corner':18} {'figure':14} {'schematic':>10} {'netlist':>10} {'difference':>11} {'change':>9}"]
    for corner, ours, theirs in zip(corners, schematic, netlist):
        for name in BENCHES[bench].figures:
            drawn, extracted = ours.figures[name], theirs.figures[name]
            difference = change = ""
            if drawn is not None and extracted is not None:
                difference = f"{extracted - drawn:+.4g}"
                change = f"{100 * (extracted - drawn) / abs(drawn):+.2f} %" if drawn else "-"
            lines.append(f"{corner.name:18} {name:14} {number(drawn):>10} {number(extracted):>10} "
                         f"{difference:>11} {change:>9}")
    return lines + note_lines(schematic + netlist)


def corners_of(bench: str, corners: list[Corner]) -> list[Corner]:
    wanted = BENCHES[bench].corners
    if not wanted:
        return corners
    named = {corner.name: corner for corner in corners}
    missing = [name for name in wanted if name not in named]
    if missing:
        raise CharacteriseError(f"bench {bench} runs at {', '.join(missing)}, which the limits do not lock")
    return [named[name] for name in wanted]


def chosen(benches: list[str], netlist: Source | None) -> list[str]:
    unknown = [name for name in benches if name not in BENCHES]
    if unknown:
        raise CharacteriseError(f"unknown bench {', '.join(unknown)}; known: {', '.join(BENCHES)}")
    if netlist is None:
        return benches or list(BENCHES)
    if not benches:
        benches = [name for name, bench in BENCHES.items() if bench.cell in netlist.replaced]
        if not benches:
            raise CharacteriseError(f"{netlist.label} holds none of the cells that the benches test "
                                    f"({', '.join(sorted({bench.cell for bench in BENCHES.values()}))})")
    for name in benches:
        if BENCHES[name].cell not in netlist.replaced:
            raise CharacteriseError(f"{netlist.label} holds no .subckt {BENCHES[name].cell}, which bench {name} tests")
    return benches


def hold_build(build: Path):
    """The build folder for this run alone; a second run at once would rewrite the cells file that the
    first one's decks include."""
    build.mkdir(parents=True, exist_ok=True)
    handle = open(build / ".lock", "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        raise CharacteriseError(f"another run is using {build}; give another --build") from None
    return handle


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m jelcal.characterise")
    parser.add_argument("benches", nargs="*", help=f"benches (default: all of {', '.join(BENCHES)}, or with "
                                                   "--netlist those whose cell it holds)")
    parser.add_argument("--netlist", type=Path, action="append", default=[], metavar="FILE",
                        help="take every subcircuit that FILE defines in place of the schematic's (repeatable)")
    parser.add_argument("--compare", action="store_true",
                        help="run the schematic too and print both figures with the difference")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--block", type=Path, default=BLOCK)
    parser.add_argument("--build", type=Path, default=Path("build/characterise"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if args.compare and not args.netlist:
            raise CharacteriseError("--compare needs --netlist")
        lock = hold_build(args.build)
        schematic = schematic_source(args.block)
        netlist = netlist_source(args.netlist, args.block, args.build / "netlist") if args.netlist else None
        benches = chosen(args.benches, netlist)
        corners = load_corners(args.limits)
        sources = [(schematic, args.build)] if netlist is None else [(netlist, args.build / "netlist")]
        if args.compare:
            sources.insert(0, (schematic, args.build))
        tasks = [(bench, corner, source, build) for bench in benches for source, build in sources
                 for corner in corners_of(bench, corners)]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = iter(list(pool.map(lambda task: run(task[0], task[1], args.block, task[2], task[3]), tasks)))
        lines = []
        for bench in benches:
            points = corners_of(bench, corners)
            found = [[next(results) for _ in points] for _ in sources]
            if args.compare:
                lines += comparison(bench, points, found[0], found[1], netlist) + [""]
            else:
                lines += table(bench, points, found[0], sources[0][0]) + [""]
    except (CharacteriseError, CalibrationError, NgspiceError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    lock.close()
    print("\n".join(lines), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
