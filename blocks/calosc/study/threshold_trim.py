import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import thresholds  # noqa: E402
from thresholds import CONTROL, CELL, StudyError  # noqa: E402
from jelcal.measure import MeasureError  # noqa: E402
from jelcal.ngspice import NgspiceError  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
DECOUPLING = [f"XCV{tap}{number} vss v{tap} vss vss {NFET} W=20 L=18 nf=1" for tap in (1, 2) for number in (1, 2)]

# the kit's 5 V bins end at 20.2 um, and the margin keeps a step of the search inside them
SHORTEST = 4.0
LONGEST = 19.9
GRID = 0.005
STEP = 0.02

# tolerances that a residual of 1 stands for
TAP_VOLTS = 2e-3
TRACK_VOLTS = 2.3e-3
CURRENT_SHARE = 0.10
CURRENT_BAND = 0.001
RESISTANCE_SHARE = 0.004
INJECTED = 1e-7


@dataclass(frozen=True)
class Structure:
    """The ladders' devices: pfets above the upper tap (hold_top in the hold ladder, or as many as in the
    comparator ladder), the window pfet, pfets under the lower tap and nfets, the nfets at nfet_share of
    the pfets' width."""
    top: int = 4
    under: int = 2
    nfets: int = 6
    nfet_share: float = 1.0
    hold_top: int = 0

    def tops(self) -> tuple[int, int]:
        return self.top, self.hold_top or self.top


def ladder(prefix: str, width: float, structure: Structure, tops: int, lengths, upper: str, lower: str) -> list[str]:
    top, window, under, nfet = lengths
    lines, node = [], "vdd"
    for number in range(1, tops + 1):
        following = upper if number == tops else f"{prefix.lower()}{number}"
        lines.append(f"X{prefix}P{number} {following} vss {node} {node} {PFET} W={width:g} L={top:.6g} nf=1")
        node = following
    lines.append(f"X{prefix}PW {lower} vss {node} {node} {PFET} W={width:g} L={window:.6g} nf=1")
    node = lower
    for number in range(1, structure.under + 1):
        following = f"{prefix.lower()}b{number}"
        lines.append(f"X{prefix}PB{number} {following} vss {node} {node} {PFET} W={width:g} L={under:.6g} nf=1")
        node = following
    nfet_width = width * structure.nfet_share
    for number in range(1, structure.nfets + 1):
        following = "vss" if number == structure.nfets else f"{prefix.lower()}n{number}"
        lines.append(f"X{prefix}N{number} {node} en {following} vss {NFET} W={nfet_width:g} L={nfet:.6g} nf=1")
        node = following
    return lines


def cell(structure: Structure, lengths, name: str = CELL) -> str:
    """jc_thresholds of the structure; lengths holds top, window, under and nfet for the comparator ladder,
    then for the hold ladder."""
    lengths = list(lengths)
    if len(lengths) != 8:
        raise StudyError(f"{len(lengths)} lengths, not 8")
    if not all(SHORTEST <= length <= LONGEST + STEP for length in lengths):
        raise StudyError(f"a length outside {SHORTEST:g} um to {LONGEST:g} um: {lengths}")
    lines = [f".subckt {name} vdd vss en v1 v2 vhold",
             *ladder("M", 4, structure, structure.tops()[0], lengths[:4], "v2", "v1"),
             *ladder("H", 3, structure, structure.tops()[1], lengths[4:], "hw", "vhold"),
             *DECOUPLING, f".ends {name}"]
    return "\n".join(lines)


def start(structure: Structure) -> list[float]:
    """Lengths of the squares of the ladders with 48 devices, spread over the structure's devices."""
    top, hold_top = structure.tops()
    comparator = [40 / top, 4.6, 9 / structure.under, 110 * structure.nfet_share / structure.nfets]
    hold = [40 / hold_top, 4.6, 9.08 / structure.under, 110 * structure.nfet_share / structure.nfets]
    return [min(max(length, SHORTEST), LONGEST) for length in comparator + hold]


def taps_deck(corner, cells: list[str]) -> str:
    """Three copies of each cell: one as it is, and one with INJECTED amperes into V1 and into V2, which
    give the taps' resistance."""
    renamed = [text.replace(f".subckt {CELL} ", f".subckt c{number} ", 1).replace(f".ends {CELL}", f".ends c{number}")
               for number, text in enumerate(cells)]
    instances, probes = [], []
    for number in range(len(cells)):
        for copy, node in enumerate(("", "a", "b")):
            name = f"{number}_{copy}"
            instances += [f"vs{name} vdd{name} 0 dc {corner.vdd!r}",
                          f"x{name} vdd{name} 0 vdd{name} a{name} b{name} h{name} c{number}"]
            if node:
                instances.append(f"ii{name} 0 {node}{name} dc {INJECTED!r}")
        probes.append(f"v(a{number}_0) v(b{number}_0) v(h{number}_0) i(vs{number}_0) v(a{number}_1) v(b{number}_2)")
    return "\n".join([f"thresholds trim at {corner.name}", thresholds.header(corner), *renamed, *instances,
                      ".control", CONTROL, "op", f"wrdata op.dat {' '.join(probes)}", ".endc", ".end", ""])


def evaluate(cells: list[str], grid, folder: Path, jobs: int) -> np.ndarray:
    """V1, V2, vhold, current and the resistance at V1 and at V2 of each cell at each corner, as
    [cell, corner, 6]."""
    def one(corner):
        data = thresholds.simulate(taps_deck(corner, cells), folder / corner.name, "op.dat")
        found = []
        for number in range(len(cells)):
            value = lambda name: float(thresholds.column(data, name)[0])
            taps = [value(f"v({prefix}{number}_0)") for prefix in "abh"]
            found.append(taps + [-value(f"i(vs{number}_0)"), (value(f"v(a{number}_1)") - taps[0]) / INJECTED,
                                 (value(f"v(b{number}_2)") - taps[1]) / INJECTED])
        return found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(one, grid))
    return np.transpose(np.array(found), (1, 0, 2))


def residual(values: np.ndarray, reference: np.ndarray, current: str = "free") -> np.ndarray:
    """Errors in units of their tolerance: the taps against the reference, vhold against V1, the current,
    and the resistance at V1 and V2 where it exceeds the reference's, which would slow the settling. With
    current "floor" only a current below the reference's counts, with "ceiling" only one above it."""
    taps = (values[:, :3] - reference[:, :3]).ravel() / TAP_VOLTS
    track = (values[:, 2] - values[:, 0]) / TRACK_VOLTS
    share = values[:, 3] / reference[:, 3] - 1
    drawn = {"free": share / CURRENT_SHARE, "floor": np.minimum(share, 0) / CURRENT_BAND,
             "ceiling": np.maximum(share, 0) / CURRENT_BAND}[current]
    resistance = np.maximum(values[:, 4:6] / reference[:, 4:6] - 1, 0).ravel() / RESISTANCE_SHARE
    return np.concatenate([taps, track, drawn, resistance])


def best_step(errors: np.ndarray, jacobian: np.ndarray, spans: np.ndarray, rng, samples: int = 200000):
    """The step within spans whose linear prediction has the smallest largest error."""
    found, value = np.zeros(len(spans)), float(np.abs(errors).max())
    for _ in range(max(1, samples // 20000)):
        steps = rng.uniform(-1, 1, (20000, len(spans))) * spans
        predicted = np.abs(errors[None, :] + steps @ jacobian.T).max(axis=1)
        index = int(np.argmin(predicted))
        if predicted[index] < value:
            found, value = steps[index], float(predicted[index])
    return found, value


def jacobian_at(structure, lengths, reference, grid, folder, jobs, current, delta=STEP):
    cells = [cell(structure, lengths)] + [cell(structure, lengths + delta * unit) for unit in np.eye(len(lengths))]
    values = evaluate(cells, grid, folder, jobs)
    errors = residual(values[0], reference, current)
    jacobian = np.array([(residual(values[number + 1], reference, current) - errors) / delta
                         for number in range(len(lengths))]).T
    return values[0], errors, jacobian


def trim(structure, reference, grid, folder, jobs, rounds=16, current="free", seed=1, first=None):
    """Lengths on the drawing grid whose largest error is smallest, by rounds of search on the linear
    model about the best point so far, then the best rounding. A step that does not improve halves the
    search box about the best point."""
    rng = np.random.default_rng(seed)
    lengths = np.array(first if first is not None else start(structure), dtype=float)
    spans = np.array([0.5, 0.5, 0.05, 0.5] * 2)
    best = None
    for _ in range(rounds):
        _, errors, jacobian = jacobian_at(structure, lengths, reference, grid, folder, jobs, current)
        worst = float(np.abs(errors).max())
        if best is None or worst < best[0]:
            best = (worst, lengths.copy(), errors, jacobian)
        else:
            spans = spans / 2
        here = best[1]
        room = np.minimum(np.minimum(LONGEST - here, here - SHORTEST), spans)
        step, _ = best_step(best[2], best[3], np.maximum(room, 0), rng)
        lengths = here + step
        spans = np.maximum(np.abs(step) * 1.5, spans / 2)
    return snap(structure, best[1], best[2], best[3], reference, grid, folder, jobs, current)


def snap(structure, lengths, errors, jacobian, reference, grid, folder, jobs, current, kept=12):
    """The best of the grid points within one step of lengths, ranked by the linear model and then
    simulated."""
    floor = np.floor(lengths / GRID) * GRID
    offsets = np.array(list(itertools.product((0, 1), repeat=len(lengths)))) * GRID
    candidates = floor + offsets
    predicted = np.abs(errors[None, :] + (candidates - lengths) @ jacobian.T).max(axis=1)
    chosen = [np.round(candidates[index], 3) for index in np.argsort(predicted)[:kept]]
    values = evaluate([cell(structure, lengths) for lengths in chosen], grid, folder, jobs)
    scores = [float(np.abs(residual(found, reference, current)).max()) for found in values]
    index = int(np.argmin(scores))
    return chosen[index], values[index]


def report(structure, lengths, values, reference, grid) -> list[str]:
    change = 1e3 * (values[:, :3] - reference[:, :3])
    track = 1e3 * (values[:, 2] - values[:, 0])
    share = 100 * (values[:, 3] / reference[:, 3] - 1)
    resistance = 100 * (values[:, 4:6] / reference[:, 4:6] - 1)
    count = sum(structure.tops()) + 2 * (1 + structure.under + structure.nfets) + len(DECOUPLING)
    lines = [f"{count} devices; lengths (um) top, window, under, nfet: comparator "
             + " ".join(f"{length:g}" for length in lengths[:4]) + ", hold " + " ".join(f"{length:g}" for length in lengths[4:]),
             f"  change of V1 {change[:, 0].min():+.2f} to {change[:, 0].max():+.2f} mV, V2 {change[:, 1].min():+.2f} to"
             f" {change[:, 1].max():+.2f} mV, vhold {change[:, 2].min():+.2f} to {change[:, 2].max():+.2f} mV;"
             f" vhold - V1 {track.min():+.2f} to {track.max():+.2f} mV; current {share.min():+.1f} to {share.max():+.1f} %;"
             f" resistance at V1 and V2 {resistance.min():+.1f} to {resistance.max():+.1f} %"]
    for number, corner in enumerate(grid):
        lines.append(f"  {corner.name:18s} " + "  ".join(f"{tap} {change[number, index]:+.2f}" for index, tap in
                                                         enumerate(("V1", "V2", "vhold")))
                     + f"  vhold-V1 {track[number]:+.2f}  I {share[number]:+.1f} %"
                     + f"  R {resistance[number, 0]:+.1f} %, {resistance[number, 1]:+.1f} %")
    return lines


def lengths_list(text: str) -> list[float]:
    try:
        found = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of lengths") from None
    if len(found) != 8:
        raise argparse.ArgumentTypeError(f"{len(found)} lengths, not 8")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="trim the lengths of a structure of jc_thresholds onto the taps "
                                                 "of a reference netlist")
    parser.add_argument("--reference", type=Path, required=True, help=f"a netlist holding the reference {CELL}")
    parser.add_argument("--top", type=int, default=4, help="pfets above the upper tap")
    parser.add_argument("--hold-top", type=int, default=0, help="pfets above the hold ladder's window (default: --top)")
    parser.add_argument("--under", type=int, default=2, help="pfets under the lower tap")
    parser.add_argument("--nfets", type=int, default=6)
    parser.add_argument("--nfet-share", type=float, default=1.0, help="nfet width over the ladder's pfet width")
    parser.add_argument("--current", choices=("free", "floor", "ceiling"), default="free",
                        help="the current may move by 10 %%, or not fall, or not rise against the reference's")
    parser.add_argument("--rounds", type=int, default=16)
    parser.add_argument("--start", type=lengths_list, help="eight lengths in um to search from, with commas "
                                                           "between them (default: the squares of the reference)")
    parser.add_argument("--build", type=Path, default=thresholds.ROOT / "build/study/threshold_trim")
    parser.add_argument("--jobs", "-j", type=int, default=2)
    parser.add_argument("--write", type=Path, help="write the trimmed subcircuit here")
    args = parser.parse_args(argv)
    try:
        if min(args.top, args.under, args.nfets) < 1 or args.hold_top < 0 or args.nfet_share <= 0:
            raise StudyError("every group needs a device and a width")
        if args.rounds < 1:
            raise StudyError("the search needs a round")
        structure = Structure(args.top, args.under, args.nfets, args.nfet_share, args.hold_top)
        grid = thresholds.corners()
        folder = args.build.resolve()
        reference = evaluate([thresholds.subcircuit(args.reference.read_text())], grid, folder / "reference", args.jobs)[0]
        # a start outside the bins is refused before the search
        if args.start is not None:
            cell(structure, args.start)
        lengths, values = trim(structure, reference, grid, folder / "trim", args.jobs, args.rounds, args.current,
                               first=args.start)
        print("\n".join(report(structure, lengths, values, reference, grid)))
        if args.write:
            args.write.write_text(cell(structure, lengths) + "\n")
    except (StudyError, MeasureError, NgspiceError, OSError) as error:
        print(f"threshold trim: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
