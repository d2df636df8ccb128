import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import calibration as cal
from .calibration import WINDOW
from .measure import MeasureError, read_table
from .netlist import NetlistError, read_netlist
from .ngspice import CONTROL, NgspiceError, kit_library, run_deck, sweep_control

LIMITS = Path("signoff/calosc.limits.toml")
SCHEMATIC = Path("blocks/calosc/calosc.spice")
TOP = "calosc"
REFERENCE_INSTANCE = "XCMOS"
SWEEP_STEP = 0.02
SWEEP_TOP = 3.6
WINDOW_WIDTH = 0.2 / 3.3
HEADROOM = 0.6
INVERSION = 0.8
LOW_SUPPLY = 3.0
WINDOW_STEP = 0.005
ERROR_BOUND = 0.5
NEGLIGIBLE = 0.05
WINDOWS = (0.1, 0.2, 0.3)

# bank and filter
EPSILON = 0.02
K_MAX = 1.15
K_MIN = 0.85
Q_TARGET = 40.0
OFF_TARGET = 0.02
F_CUTOFF = 4.8e9

# switch with the diffusion of 10 fingers of 2 um; E is the drawn source or drain length. The instance
# itself has nf = 1, because the kit's model stops ngspice (Pclm below zero) for nf > 1 at L = 0.5 um
# with 5 um fingers or less
SWITCH_W = 20.0
SWITCH_FINGERS = 10
SWITCH_L = 0.5
DIFFUSION = 0.29


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path: Path = LIMITS) -> list[Corner]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise cal.CalibrationError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise cal.CalibrationError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise cal.CalibrationError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
    if not corners:
        raise cal.CalibrationError(f"{path}: no [[corner]] entries")
    return corners


def reference_cell(path: Path = SCHEMATIC) -> str:
    """The cell of the oscillator's MOS reference, from its one instance in the schematic's top cell."""
    if not Path(path).is_file():
        raise cal.CalibrationError(f"{path}: no such file")
    try:
        cells = read_netlist(path)
    except NetlistError as error:
        raise cal.CalibrationError(str(error)) from None
    if TOP not in cells:
        raise cal.CalibrationError(f"{path}: no subcircuit {TOP}")
    found = [instance for instance in cells[TOP].instances if instance.name.upper() == REFERENCE_INSTANCE]
    if len(found) != 1:
        raise cal.CalibrationError(f"{path}: {len(found)} {REFERENCE_INSTANCE} lines, expected one")
    instance = found[0]
    if len(instance.nodes) != 2 or not instance.cell.startswith("jc_mosarray_"):
        raise cal.CalibrationError(f"{path}: {REFERENCE_INSTANCE} is not a mosarray on two nets: "
                                   f"{' '.join(instance.nodes)} {instance.cell}")
    return instance.cell


def header(corner: Corner) -> str:
    return "\n".join([f".lib {kit_library()} {corner.process}", f".temp {corner.temp:g}"])


def cv_deck(corner: Corner, view: Path) -> str:
    points = round(SWEEP_TOP / SWEEP_STEP) + 1
    return f"""calibration C-V sweep of {view.stem} at {corner.name}
{header(corner)}
.include {view.resolve()}
xref gate 0 {view.stem}
vgate gate 0 dc 0 ac 1
.control
{sweep_control(points, f"{SWEEP_STEP}*k")}
.endc
.end
"""


def switch_geometry() -> str:
    finger = SWITCH_W / SWITCH_FINGERS
    drains, sources = SWITCH_FINGERS // 2, SWITCH_FINGERS // 2 + 1
    return (f"w={SWITCH_W:g} l={SWITCH_L:g} nf=1 "
            f"ad={drains * finger * DIFFUSION:.4g} pd={drains * 2 * (finger + DIFFUSION):.4g} "
            f"as={sources * finger * DIFFUSION:.4g} ps={sources * 2 * (finger + DIFFUSION):.4g}")


def switch_deck(corner: Corner) -> str:
    return f"""calibration switch constants at {corner.name}
{header(corner)}
xon drain_on gate_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 {switch_geometry()}
xoff drain_off 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 {switch_geometry()}
vgate gate_on 0 dc {corner.vdd:g}
von drain_on 0 dc 0 ac 1
voff drain_off 0 dc {corner.vdd:g} ac 1
.control
{CONTROL}
ac lin 1 1meg 1meg
let ron = 1/real(-i(von))
let coff = imag(-i(voff))/(2*pi*real(frequency))
wrdata switch.dat ron coff
.endc
.end
"""


def run_ngspice(deck: str, folder: Path, output: str) -> tuple[list[str], list[list[float]]]:
    run_deck(deck, folder, output)
    target = folder / output
    try:
        return read_table(target)
    except MeasureError as error:
        raise cal.CalibrationError(str(error)) from None


def column(names: list[str], rows: list[list[float]], name: str, where: Path) -> np.ndarray:
    if name not in names:
        raise cal.CalibrationError(f"{where}: no column {name}")
    return np.array([row[names.index(name)] for row in rows])


def sweep(corner: Corner, view: Path, build: Path) -> tuple[np.ndarray, np.ndarray]:
    folder = build / "cv" / corner.name
    names, rows = run_ngspice(cv_deck(corner, view), folder, "cv.dat")
    bias, cap = column(names, rows, "bias", folder), column(names, rows, "cap", folder)
    expected = np.arange(len(bias)) * SWEEP_STEP
    if len(bias) != round(SWEEP_TOP / SWEEP_STEP) + 1 or np.abs(bias - expected).max() > 1e-6:
        raise cal.CalibrationError(f"{folder}: the sweep's biases are not 0 to {SWEEP_TOP} V in {SWEEP_STEP} V steps")
    return bias, cap


def switch_constants(corner: Corner, build: Path) -> tuple[float, float]:
    """K_R in ohm um and K_C in F/um of nfet_g5v0d10v5, on with its gate at vdd and off with its drain at vdd."""
    folder = build / "switch" / corner.name
    names, rows = run_ngspice(switch_deck(corner), folder, "switch.dat")
    if len(rows) != 1:
        raise cal.CalibrationError(f"{folder}: expected one row of switch data, found {len(rows)}")
    ron, coff = column(names, rows, "ron", folder)[0], column(names, rows, "coff", folder)[0]
    if not (ron > 0 and coff > 0):
        raise cal.CalibrationError(f"{folder}: on-resistance {ron:g} ohm or off capacitance {coff:g} F is not positive")
    return ron * SWITCH_W, coff / SWITCH_W


@dataclass(frozen=True)
class WindowChoice:
    lowest: float
    highest: float
    bottom: float
    errors: dict[str, float]

    @property
    def top(self) -> float:
        return self.bottom + WINDOW_WIDTH


def window_choice(fits: dict[str, cal.Fit], corners: list[Corner]) -> WindowChoice:
    """Windows 0.2 V wide at 3.3 V, as fractions of vdd, on a 0.005 grid. A window is allowed where the
    MOS error is negligible and V1 lies INVERSION above V_T0 at every corner at its own supply, and vdd - V2
    is at least HEADROOM at 3.0 V. The choice is the allowed window nearest the middle of the allowed span,
    which balances the inversion margin against the headroom of the pump's PMOS side."""
    allowed = {}
    for index in range(round(0.2 / WINDOW_STEP), round(0.8 / WINDOW_STEP)):
        bottom = index * WINDOW_STEP
        top = bottom + WINDOW_WIDTH
        if LOW_SUPPLY * (1 - top) < HEADROOM - 1e-9:
            continue
        if any(bottom * corner.vdd - fits[corner.name].vt0 < INVERSION - 1e-9 for corner in corners):
            continue
        errors = {corner.name: cal.window_error_pct(fits[corner.name].cap, bottom * corner.vdd, top * corner.vdd)
                  for corner in corners}
        if max(errors.values()) <= NEGLIGIBLE:
            allowed[round(bottom, 6)] = errors
    if not allowed:
        raise cal.CalibrationError("no window keeps the MOS error negligible with the margins asked for")
    lowest, highest = min(allowed), max(allowed)
    bottom = min(allowed, key=lambda value: (abs(value - (lowest + highest) / 2), value))
    return WindowChoice(lowest, highest, bottom, allowed[bottom])


def worst_constants(switches: dict[str, tuple[float, float]]) -> tuple[float, float]:
    """The highest K_R (least Q) and the highest K_C (most off error) over the corners."""
    if not switches:
        raise cal.CalibrationError("no switch constants")
    return max(value[0] for value in switches.values()), max(value[1] for value in switches.values())


def characterise(corners: list[Corner], view: Path, build: Path, workers: int) -> dict:
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = dict(zip([corner.name for corner in corners],
                          pool.map(lambda corner: sweep(corner, view, build), corners)))
        switches = dict(zip([corner.name for corner in corners],
                            pool.map(lambda corner: switch_constants(corner, build), corners)))
    fits = {corner.name: cal.fit_acm(*sweeps[corner.name], corner.temp) for corner in corners}
    return {"reference": view.stem, "sweeps": sweeps, "switches": switches, "fits": fits}


def report(corners: list[Corner], results: dict) -> list[str]:
    fits, sweeps, switches = results["fits"], results["sweeps"], results["switches"]
    lines = [f"C-V fit of the MOS reference {results['reference']}, eq. (21) to (23)",
             f"{'corner':18} {'C_ox (pF)':>10} {'V_T0 (V)':>9} {'n':>6} {'range (V)':>12} {'rms %':>7} {'max %':>7}"]
    for corner in corners:
        fit = fits[corner.name]
        lines.append(f"{corner.name:18} {fit.cox * 1e12:10.4f} {fit.vt0:9.3f} {fit.slope:6.3f} "
                     f"{fit.low:5.2f}-{fit.high:4.2f} {fit.rms_pct:7.3f} {fit.worst_pct:7.3f}")

    lines += ["", "MOS error of eq. (24) to (26) (%), worst over V1 from 1.0 V to 2.6 V, by window"]
    for width in WINDOWS:
        worst = {corner.name: max(cal.window_error_pct(fits[corner.name].cap, v1, v1 + width)
                                  for v1 in np.arange(1.0, 2.6 + 1e-9, 0.1)) for corner in corners}
        name = max(worst, key=worst.get)
        lines.append(f"V2 - V1 = {width:.1f} V: {worst[name]:.4f} at {name}")

    choice = window_choice(fits, corners)
    lines += ["", f"allowed window bottoms: {choice.lowest:.3f} vdd to {choice.highest:.3f} vdd; "
                  f"chosen V1 = {choice.bottom:.3f} vdd, V2 = {choice.top:.4f} vdd "
                  f"({choice.bottom * 3.3:.3f} V to {choice.top * 3.3:.3f} V at 3.3 V, "
                  f"headroom {LOW_SUPPLY * (1 - choice.top):.3f} V at 3.0 V)",
              f"project window (jelcal.calibration.WINDOW): {WINDOW[0]:.3f} vdd to {WINDOW[1]:.4f} vdd",
              f"{'corner':18} {'V1 (V)':>7} {'V2 (V)':>7} {'V1-V_T0':>8} {'fit %':>8} {'sim %':>8} "
              f"{'fit-sim at middle %':>20} {'C mean (pF)':>12} {'from tt %':>10}"]
    means = {}
    for corner in corners:
        bias, cap = sweeps[corner.name]
        volts = np.linspace(WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd, 201)
        means[corner.name] = float(np.mean(np.interp(volts, bias, cap)))
    typical = means.get("tt", means[corners[0].name])
    for corner in corners:
        fit = fits[corner.name]
        bias, cap = sweeps[corner.name]
        v1, v2 = WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd
        own = cal.window_error_pct(fit.cap, v1, v2)
        simulated = cal.window_error_pct(lambda volts: np.interp(volts, bias, cap), v1, v2)
        middle = round((v1 + v2) / 2 / SWEEP_STEP)
        difference = 100 * (fit.cap(bias[middle]) / cap[middle] - 1)
        lines.append(f"{corner.name:18} {v1:7.3f} {v2:7.3f} {v1 - fit.vt0:8.3f} {own:8.4f} {simulated:8.4f} "
                     f"{difference:13.3f} at {bias[middle]:.2f} V {means[corner.name] * 1e12:12.4f} "
                     f"{100 * (means[corner.name] / typical - 1):10.3f}")
    if abs(choice.bottom - WINDOW[0]) > 1e-9 or abs(choice.top - WINDOW[1]) > 1e-9:
        raise cal.CalibrationError(f"the chosen window {choice.bottom:.3f} vdd to {choice.top:.4f} vdd is not the "
                                   f"project's {WINDOW[0]:.3f} vdd to {WINDOW[1]:.4f} vdd")

    bank = cal.make_bank(EPSILON, K_MAX)
    recomputed = {"nominal": bank.nominal, "C1": bank.steps[0], "C2": bank.steps[1], "C3": bank.steps[2]}
    lines += ["", f"bank, eq. (1) to (3), epsilon = {EPSILON}, k_max = {K_MAX}",
              f"{'capacitor':10} {'recomputed':>11} {'paper':>7} {'difference %':>13}"]
    for name, value in recomputed.items():
        paper = cal.PAPER_BANK[name]
        lines.append(f"{name:10} {value:11.5f} {paper:7.4f} {100 * (value / paper - 1):13.2f}")
    low, high = bank.range()
    lines += ["", f"thresholds k_s = (1 - epsilon) / T(s - 1), Q{16 - cal.FRACTION_BITS}.{cal.FRACTION_BITS} in the header; "
                  f"covered range {low:.4f} to {high:.4f}",
              f"{'s':>2} {'T(s-1)':>8} {'k_s':>8} {'K_s':>6}"]
    for code, (threshold, fixed) in enumerate(zip(bank.thresholds(), cal.fixed_thresholds(bank)), start=1):
        lines.append(f"{code:2d} {bank.total(code - 1):8.5f} {threshold:8.5f} {fixed:6d}")
    ks = np.linspace(low, high, 20001)
    worst = max(bank.error(float(k)) for k in ks)
    lines.append(f"largest bank error over the range: {100 * worst:.4f} % (limit {100 * EPSILON:g} %)")

    c_nom = cal.largest_shunt_cap()
    k_r, k_c = worst_constants(switches)
    widths = cal.switch_widths(bank, c_nom, k_r, Q_TARGET, F_CUTOFF, K_MIN)
    lines += ["", f"filter: fifth-order 0.5 dB Chebyshev, 3 dB at {F_CUTOFF / 1e9:g} GHz, 50 ohm; "
                  f"largest shunt capacitor {c_nom * 1e12:.4f} pF (ripple edge "
                  f"{cal.ripple_edge(F_CUTOFF, 5, 0.5) / 1e9:.4f} GHz, g = "
                  f"{', '.join(f'{g:.4f}' for g in cal.chebyshev(5, 0.5))})",
              f"{'corner':18} {'K_R (ohm um)':>13} {'K_C (fF/um)':>12}"]
    for corner in corners:
        value = switches[corner.name]
        lines.append(f"{corner.name:18} {value[0]:13.1f} {value[1] * 1e15:12.4f}")
    lines += [f"switch widths for Q = {Q_TARGET:g} at {F_CUTOFF / 1e9:g} GHz, k_min = {K_MIN}, worst K_R "
              f"{k_r:.1f} ohm um: " + ", ".join(f"W{index} = {width:.2f} um" for index, width in enumerate(widths, 1)),
              f"Q with those widths: {cal.switch_q(bank, c_nom, k_r, widths, F_CUTOFF, K_MIN):.2f}; "
              f"off error of eq. (10) at k_max = {K_MAX} with the worst K_C {k_c * 1e15:.4f} fF/um: "
              f"{100 * cal.off_error(bank, c_nom, k_c, widths, K_MAX):.3f} %",
              f"Q at {F_CUTOFF / 1e9:g} GHz for an off error of {100 * OFF_TARGET:g} % with the same constants: "
              f"{cal.q_for_off_error(bank, k_r, k_c, F_CUTOFF, K_MIN, K_MAX, OFF_TARGET):.2f}"]
    return lines


def plot_window_error(path: Path, corners: list[Corner], fits: dict[str, cal.Fit]) -> None:
    """Eq. (24) to (26) against V1 for each window width, at tt and at the corner where it is worst."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    volts = np.arange(0.8, 2.8 + 1e-9, 0.02)
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for width, colour in zip(WINDOWS, ("tab:green", "tab:purple", "tab:blue")):
        curves = {corner.name: [cal.window_error_pct(fits[corner.name].cap, v1, v1 + width) for v1 in volts]
                  for corner in corners}
        worst = max(curves, key=lambda name: max(curves[name]))
        axes.semilogy(volts, curves["tt"], color=colour, label=f"{width:.1f} V, tt")
        axes.semilogy(volts, curves[worst], color=colour, linestyle="--", label=f"{width:.1f} V, {worst}")
    axes.axvspan(WINDOW[0] * 3.0, WINDOW[0] * 3.6, color="0.85", label="V1 of the window, 3.0 V to 3.6 V")
    axes.axhline(ERROR_BOUND, color="tab:red", linewidth=0.8, label="0.5 %")
    axes.set_xlabel("V1 (V)")
    axes.set_ylabel("error of eq. (24) to (26) (%)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "python3 -m jelcal.calibration_report run --plot (generated)"})
    pyplot.close(figure)


def write_header(path: Path, bank: cal.Bank) -> None:
    fixed = cal.fixed_thresholds(bank)
    lines = ["// generated by python3 -m jelcal.calibration_report header; do not edit",
             f"// thresholds k_s = (1 - epsilon) / T(s - 1) for epsilon = {bank.epsilon}, k_max = {bank.k_max},",
             f"// as unsigned Q{16 - cal.FRACTION_BITS}.{cal.FRACTION_BITS}: the code counts the thresholds for which "
             f"COUNT_MOS * 2**{cal.FRACTION_BITS} < K_s * COUNT_MIM",
             f"localparam integer CAL_WINDOW_CYCLES = {cal.WINDOW_CYCLES};",
             f"localparam integer CAL_FRACTION_BITS = {cal.FRACTION_BITS};"]
    for code, (value, exact) in enumerate(zip(fixed, bank.thresholds()), start=1):
        lines.append(f"localparam [15:0] CAL_K{code} = 16'd{value};  // {exact:.6f}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m jelcal.calibration_report")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="simulate at every corner and print the calibration tables")
    run.add_argument("--limits", type=Path, default=LIMITS)
    run.add_argument("--view", type=Path, help="the reference's view (default: views/CELL.spice of the schematic's "
                     f"{REFERENCE_INSTANCE})")
    run.add_argument("--build", type=Path, default=Path("build") / "calibration")
    run.add_argument("-j", "--jobs", type=int, default=2)
    run.add_argument("--out", type=Path, help="also write the tables to this file")
    run.add_argument("--plot", type=Path, help="also draw the window error against V1 into this PNG")
    made = sub.add_parser("header", help="write the Verilog header of the thresholds")
    made.add_argument("path", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "header":
            write_header(args.path, cal.make_bank(EPSILON, K_MAX))
            print(args.path)
            return 0
        view = args.view or Path("views") / f"{reference_cell()}.spice"
        if not view.is_file():
            raise cal.CalibrationError(f"{view}: no such file")
        corners = load_corners(args.limits)
        results = characterise(corners, view, args.build, max(1, args.jobs))
        lines = report(corners, results)
        if args.plot:
            plot_window_error(args.plot, corners, results["fits"])
    except (cal.CalibrationError, NgspiceError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 2
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
