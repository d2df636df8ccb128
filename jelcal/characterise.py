import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .calibration import CalibrationError
from .calibration_report import LIMITS, Corner, load_corners
from .measure import MeasureError, read_table
from .ngspice import NgspiceError, kit_library, run_deck

BLOCK = Path("blocks/calosc")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
EN_RISE = 1e-6
SETTLE_BAND = 0.02
SETTLE_HOLD = 2e-6

# bench: figures that it must print, and whether it writes a start-up waveform
BENCHES = {
    "bias_dc": (("iref_ua", "isupply_ua", "istart_na"), False),
    "bias_off": (("isupply_na", "iload_na"), False),
    "bias_startup": ((), True),
}


class CharacteriseError(Exception):
    pass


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


def run(bench: str, corner: Corner, block: Path, build: Path) -> dict[str, float]:
    wanted, waveform = BENCHES[bench]
    template = (block / "benches" / f"{bench}.sp").read_text()
    deck = template.format(library=kit_library(), process=corner.process, temp=f"{corner.temp:g}",
                           vdd=f"{corner.vdd:g}", vpg=f"{corner.vdd - 1.5:.3f}", block=block.resolve())
    folder = build / bench / corner.name
    text = run_deck(deck, folder, "*.dat")
    figures = figures_of(text, wanted, str(folder))
    if waveform:
        try:
            names, rows = read_table(folder / "startup.dat")
        except MeasureError as error:
            raise CharacteriseError(str(error)) from None
        if names[:2] != ["time", "iref"]:
            raise CharacteriseError(f"{folder}: startup.dat holds {' '.join(names)}, not time and iref")
        times, values = [row[0] for row in rows], [row[1] for row in rows]
        figures["startup_us"] = 1e6 * settle_time(times, values, EN_RISE)
        figures["iref_final_ua"] = values[-1]
    return figures


def table(bench: str, corners: list[Corner], block: Path, build: Path, jobs: int) -> list[str]:
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda corner: run(bench, corner, block, build), corners))
    names = list(results[0])
    lines = [f"{bench}", f"{'corner':18} " + " ".join(f"{name:>14}" for name in names)]
    for corner, figures in zip(corners, results):
        lines.append(f"{corner.name:18} " + " ".join(f"{figures[name]:14.4g}" for name in names))
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m jelcal.characterise")
    parser.add_argument("benches", nargs="*", help=f"benches (default: all of {', '.join(BENCHES)})")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--block", type=Path, default=BLOCK)
    parser.add_argument("--build", type=Path, default=Path("build/characterise"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        unknown = [name for name in args.benches if name not in BENCHES]
        if unknown:
            raise CharacteriseError(f"unknown bench {', '.join(unknown)}; known: {', '.join(BENCHES)}")
        corners = load_corners(args.limits)
        lines = []
        for bench in args.benches or list(BENCHES):
            lines += table(bench, corners, args.block, args.build, max(1, args.jobs)) + [""]
    except (CharacteriseError, CalibrationError, NgspiceError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
