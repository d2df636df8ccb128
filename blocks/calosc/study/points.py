import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import grid  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff/calosc.limits.toml"
MIM_POINTS = ("0.85", "1.0", "1.15")
FAULT = "doubled_mirror"

# figure, heading, format
COLUMNS = (("freq_mim_mhz", "f MIM (MHz)", ".2f"), ("freq_mos_mhz", "f MOS (MHz)", ".2f"),
           ("r_est", "R_est", ".4f"), ("r_ideal", "R_ideal", ".4f"), ("ratio_error_pct", "Ratio error (%)", ".2f"),
           ("window", "Swept window (V)", ""), ("supply_ua", "Supply (µA)", ".1f"),
           ("startup_us", "Start-up (µs)", ".2f"))


class PointsError(Exception):
    pass


def locked_corners(limits: Path = LIMITS) -> list[str]:
    try:
        data = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PointsError(f"{limits}: {error}") from None
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or not all(names):
        raise PointsError(f"{limits} names no corner")
    return names


def read_figures(log: Path, names: tuple[str, ...]) -> dict[str, float]:
    try:
        return grid.read_figures(log, names)
    except grid.GridError as error:
        raise PointsError(str(error)) from None


def point(run: Path, corner: str, mim: str) -> dict[str, float]:
    folder = f"{corner}_mim_{mim}"
    osc = read_figures(run / "spec/osc" / folder / "command.log",
                       ("freq_mim_mhz", "freq_mos_mhz", "r_est", "r_ideal", "ratio_error_pct", "window_low_v",
                        "window_high_v", "supply_ua"))
    return osc | read_figures(run / "spec/startup" / folder / "command.log", ("startup_us",))


def cell(figures: dict[str, float], name: str, form: str) -> str:
    if name == "window":
        return f"{figures['window_low_v']:.3f} to {figures['window_high_v']:.3f}"
    return f"{figures[name]:{form}}"


def list_table(title: str, headings: list[str], rows: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines += [f"   {'*' if index == 0 else ' '} - {text}" for index, text in enumerate(row)]
    return lines


def points_table(run: Path, corners: list[str]) -> list[str]:
    rows = []
    for corner in corners:
        for mim in MIM_POINTS:
            figures = point(run, corner, mim)
            rows.append([corner, mim] + [cell(figures, name, form) for name, _, form in COLUMNS])
    return list_table(f"The {len(rows)} locked points", ["Corner", "mim"] + [heading for _, heading, _ in COLUMNS],
                      rows)


def fault_table(run: Path, corners: list[str]) -> list[str]:
    folder = run / "faults" / FAULT / "run"
    rows = [[corner] + [f"{read_figures(folder / 'spec/osc' / f'{corner}_mim_{mim}' / 'command.log', ('freq_max_mhz',))['freq_max_mhz']:.2f}"
                        for mim in MIM_POINTS] for corner in corners]
    return list_table("Highest frequency with the charging mirror doubled (MHz)",
                      ["Corner"] + [f"mim {mim}" for mim in MIM_POINTS], rows)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="the oscillator document's tables of the locked points and of the "
                                                 "doubled-mirror fault, read from a finished signoff run")
    parser.add_argument("table", choices=("points", "fault"))
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/calosc",
                        help="folder of the signoff run (default: build/signoff/calosc)")
    args = parser.parse_args(argv)
    try:
        corners = locked_corners()
        lines = points_table(args.run, corners) if args.table == "points" else fault_table(args.run, corners)
    except (PointsError, OSError) as error:
        print(f"points: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
