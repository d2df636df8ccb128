import argparse
import math
import os
import sys
from pathlib import Path

from .calibration import WINDOW
from .cells import MimArray, MosArray, ParameterError, load_cells

BIAS_TOLERANCE = 1e-6


class MeasureError(Exception):
    pass


def read_table(path: str | Path) -> tuple[list[str], list[list[float]]]:
    """Read a table that ngspice's wrdata wrote with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data under the header")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column in header {' '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} values under {len(names)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number}: a value is not finite")
        rows.append(row)
    return names, rows


def _positive(value: float, what: str) -> float:
    if not value > 0:
        raise MeasureError(f"{what}: capacitance {value:g} F is not positive")
    return value


def ratio_error_pct(c_ref: float, c_group: float, n_ref: int, n_group: int) -> float:
    """Error of c_group / c_ref against the unit count ratio n_group / n_ref."""
    _positive(c_ref, "reference group")
    _positive(c_group, "group")
    return 100 * abs((c_group / c_ref) / (n_group / n_ref) - 1)


def simpson(x: list[float], y: list[float]) -> float:
    intervals = len(x) - 1
    if len(y) != len(x) or intervals < 2 or intervals % 2:
        raise MeasureError(f"simpson: needs an odd number of points, at least 3, not {len(x)}")
    step = (x[-1] - x[0]) / intervals
    for index in range(1, len(x)):
        if abs(x[index] - x[index - 1] - step) > BIAS_TOLERANCE:
            raise MeasureError(f"simpson: step {x[index] - x[index - 1]:g} V before point {index} is not {step:g} V")
    inner = sum((4 if index % 2 else 2) * y[index] for index in range(1, intervals))
    return step / 3 * (y[0] + y[-1] + inner)


def nonlinearity_pct(bias: list[float], cap: list[float]) -> float:
    """Error of eq. (24) to (26): the MIM period from the mean of the end-point capacitances
    against the MOS period from the integral of C(v) over the window. I_B cancels."""
    for volts, farads in zip(bias, cap):
        _positive(farads, f"{volts:.4f} V")
    t_mos = simpson(bias, cap)
    t_mim = (cap[0] + cap[-1]) / 2 * (bias[-1] - bias[0])
    return 100 * abs(t_mim / t_mos - 1)


def window(vdd: float) -> tuple[float, float]:
    return WINDOW[0] * vdd, WINDOW[1] * vdd


def _cell(cells: dict, name: str, kind: type):
    cell = cells.get(name)
    if cell is None:
        raise MeasureError(f"{name} is not in cells.toml")
    if not isinstance(cell, kind):
        raise MeasureError(f"{name} is a {cell.primitive}, which this bench does not measure")
    return cell


def _same_columns(path, found: list[str], wanted: list[str]) -> None:
    missing = [name for name in wanted if name not in found]
    extra = [name for name in found if name not in wanted]
    if missing or extra:
        raise MeasureError(f"{path}: columns missing: {', '.join(missing) or 'none'}; "
                           f"not asked for: {', '.join(extra) or 'none'}")


def mimarray_figures(path: str | Path, cells: dict, arrays: list[str], osc: str | None) -> list[tuple[str, str, float]]:
    """(note, figure, value) for each group ratio and the oscillator array's capacitance.
    Columns are CELL_GROUP, in farads."""
    names, rows = read_table(path)
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows, not one")
    values = dict(zip(names[1:], rows[0][1:]))
    measured = arrays + ([osc] if osc else [])
    for name in measured:
        _cell(cells, name, MimArray)
    _same_columns(path, names[1:], [f"{name}_{group.name}" for name in measured for group in cells[name].groups])

    figures = []
    for name in arrays:
        groups = cells[name].groups
        if len(groups) < 2:
            raise MeasureError(f"{name} has one group, so it has no ratio")
        reference = groups[0]
        c_ref = _positive(values[f"{name}_{reference.name}"], f"{name} group {reference.name}")
        for group in groups[1:]:
            c_group = _positive(values[f"{name}_{group.name}"], f"{name} group {group.name}")
            note = (f"{name}: {group.name}/{reference.name} = {c_group / c_ref:.6f} "
                    f"({c_group * 1e15:.3f} fF / {c_ref * 1e15:.3f} fF), units {group.units}/{reference.units}")
            figures.append((note, "ratio_error_pct", ratio_error_pct(c_ref, c_group, reference.units, group.units)))
    if osc:
        total = sum(_positive(values[f"{osc}_{group.name}"], f"{osc} group {group.name}")
                    for group in cells[osc].groups)
        figures.append((f"{osc}: top to bottom plate", "osc_cap_pf", total * 1e12))
    return figures


def moscap_figures(path: str | Path, cells: dict, arrays: list[str], vdd: float,
                   points: int) -> list[tuple[str, str, float]]:
    """(note, figure, value): nonlinearity and the capacitance at the window's middle.
    The first column is the gate bias in volts, the others CELL in farads."""
    if points < 3 or points % 2 == 0:
        raise MeasureError(f"points must be odd and at least 3, not {points}")
    names, rows = read_table(path)
    if len(rows) != points:
        raise MeasureError(f"{path}: {len(rows)} bias points, not {points}")
    for name in arrays:
        _cell(cells, name, MosArray)
    _same_columns(path, names[1:], arrays)
    table = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    bias = table[names[0]]
    v1, v2 = window(vdd)
    if abs(bias[0] - v1) > BIAS_TOLERANCE or abs(bias[-1] - v2) > BIAS_TOLERANCE:
        raise MeasureError(f"{path}: bias runs from {bias[0]:.6f} V to {bias[-1]:.6f} V, "
                           f"not over the window {v1:.6f} V to {v2:.6f} V at vdd = {vdd:g} V")

    figures = []
    middle = points // 2
    for name in arrays:
        cap = table[name]
        note = (f"{name}: {cap[0] * 1e12:.5f} pF at {v1:.4f} V, {cap[middle] * 1e12:.5f} pF at "
                f"{bias[middle]:.4f} V, {cap[-1] * 1e12:.5f} pF at {v2:.4f} V")
        figures.append((note, "nonlinearity_pct", nonlinearity_pct(bias, cap)))
        figures.append((f"{name}: at the window's middle", "cap_pf", cap[middle] * 1e12))
    return figures


def _run_dir(option: str | None) -> Path:
    folder = option or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    return Path(folder)


def _vdd(option: float | None) -> float:
    if option is not None:
        return option
    text = os.environ.get("SIGNOFF_VDD")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"no supply: give --vdd or set SIGNOFF_VDD (now {text!r})") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m jelcal.measure")
    parser.add_argument("--cells", default="cells.toml", type=Path)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    sub = parser.add_subparsers(dest="bench", required=True)
    mim = sub.add_parser("mimarray", help="group ratio error of MIM arrays")
    mim.add_argument("arrays", nargs="+", help="arrays of two or more groups")
    mim.add_argument("--osc", help="one-group array whose capacitance is printed")
    mim.add_argument("--data", default="mimarray.dat")
    mos = sub.add_parser("moscap", help="nonlinearity of MOS capacitor arrays over the window")
    mos.add_argument("arrays", nargs="+")
    mos.add_argument("--points", type=int, required=True, help="bias points the deck sweeps")
    mos.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    mos.add_argument("--data", default="moscap.dat")
    args = parser.parse_args(argv)

    try:
        cells = load_cells(args.cells)
        path = _run_dir(args.dir) / args.data
        if args.bench == "mimarray":
            figures = mimarray_figures(path, cells, args.arrays, args.osc)
        else:
            figures = moscap_figures(path, cells, args.arrays, _vdd(args.vdd), args.points)
    except (MeasureError, ParameterError) as error:
        print(f"jelcal.measure: {error}", file=sys.stderr)
        return 1
    for note, name, value in figures:
        print(f"* {note}")
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
