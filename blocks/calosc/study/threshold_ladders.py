import re
import sys
import tempfile
from pathlib import Path

from jelcal.ngspice import NgspiceError, kit_library, run_deck

CORNERS = [("tt", 3.3, 27), ("ss", 3.0, -40), ("ff", 3.6, 125), ("sf", 3.0, -40), ("fs", 3.6, 125),
           ("tt", 3.0, 27), ("tt", 3.6, 27)]
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def transmission_gates(steps: int) -> list[str]:
    # nfet gate at vdd, pfet gate at vss, pfet wells on vdd
    return [line for k in range(steps) for line in (
        f"xn{k} n{k + 1} n{steps} n{k} 0 {NFET} W=0.42 L=20 nf=1",
        f"xp{k} n{k + 1} 0 n{k} n{steps} {PFET} W=1.2 L=20 nf=1")]


def pfet_triode(steps: int) -> list[str]:
    # gates at vss, each well on its own source
    return [f"xp{k} n{k} 0 n{k + 1} n{k + 1} {PFET} W=1 L=20 nf=1" for k in range(steps)]


def pfet_diodes(steps: int) -> list[str]:
    # diode-connected, each well on its own source, so every device sits at the same operating point
    return [f"xp{k} n{k} n{k} n{k + 1} n{k + 1} {PFET} W=1 L=4 nf=1" for k in range(steps)]


LADDERS = {"transmission gates, 16": (transmission_gates, 16), "pfet triode, 12": (pfet_triode, 12),
           "pfet diodes, 3": (pfet_diodes, 3), "pfet diodes, 5": (pfet_diodes, 5)}


def run(lines: list[str], steps: int, corner: str, vdd: float, temp: float, folder: Path) -> tuple[float, list[float]]:
    deck = [f"threshold ladder", f".lib {kit_library()} {corner}", f".temp {temp}", f"vdd n{steps} 0 {vdd}",
            "vgnd n0 0 0", *lines, ".control", "set num_threads=1", "op",
            "print " + " ".join(f"v(n{k})" for k in range(1, steps)), "print i(vdd)", ".endc", ".end", ""]
    text = run_deck("\n".join(deck), folder)
    values = dict(re.findall(r"v\(n(\d+)\) = (\S+)", text))
    current = re.search(r"i\(vdd\) = (\S+)", text)
    if current is None or len(values) != steps - 1:
        raise SystemExit(f"ngspice printed no tap voltages in {folder}")
    return -float(current.group(1)), [float(values[str(k)]) / vdd for k in range(1, steps)]


def main() -> int:
    try:
        return ladders()
    except NgspiceError as error:
        print(f"threshold_ladders: {error}", file=sys.stderr)
        return 2


def ladders() -> int:
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        for name, (maker, steps) in LADDERS.items():
            print(f"{name}: tap voltages as fractions of vdd, bottom tap first")
            for corner, vdd, temp in CORNERS:
                current, taps = run(maker(steps), steps, corner, vdd, temp, folder)
                print(f"  {corner} {vdd:g} V {temp:g} C: {current:.3e} A  " + " ".join(f"{tap:.3f}" for tap in taps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
