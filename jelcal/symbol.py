import re
from pathlib import Path

from .cells import CapSwitch, GuardRing, Leaf, MimArray, Mirror, MosArray, Pair

HEADER = "v {xschem version=3.4.7 file_version=1.2}"
PIN_X = -150
BOX_X = 130
PITCH = 20

PIN_LINE = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$")


class SymbolError(Exception):
    pass


def _number(value: float) -> str:
    return f"{value:g}"


def _header(cell) -> list[str]:
    # the subcircuit comes from the spice view beside the symbol, found on
    # XSCHEM_LIBRARY_PATH, because without spice_sym_def xschem writes an
    # empty .subckt of the same name into every netlist
    include = f"tcleval(.include [file normalize [abs_sym_path {cell.name}.spice]])"
    return [
        HEADER,
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'spice_sym_def="{include}"',
        f'generator="jelcal.symbol from cells.toml, {cell.primitive}"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]


def symbol_text(cell) -> str:
    if not isinstance(cell, (MimArray, MosArray, GuardRing, Mirror, Pair, CapSwitch, Leaf)):
        raise TypeError(f"no symbol writer for {type(cell).__name__}")
    ports = cell.ports
    top = -PITCH
    bottom = PITCH * len(ports)

    lines = _header(cell)

    # pin stubs
    for index in range(len(ports)):
        y = PITCH * index
        lines.append(f"L 7 {PIN_X} {y} {PIN_X + 20} {y} {{}}")

    # body
    lines.append(f"B 4 {-BOX_X} {top} {BOX_X} {bottom} {{fill=0}}")

    # pins, in .subckt order
    for index, port in enumerate(ports):
        y = PITCH * index
        box = (PIN_X - 2.5, y - 2.5, PIN_X + 2.5, y + 2.5)
        lines.append(f"B 5 {' '.join(_number(v) for v in box)} {{name={port} dir=inout}}")

    # labels
    for index, port in enumerate(ports):
        lines.append(f"T {{{port}}} {PIN_X + 25} {PITCH * index - 6} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-BOX_X} {bottom + 5} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} {BOX_X} {top} 2 1 0.2 0.2 {{}}")
    lines.append(f"T {{{cell.primitive}}} {BOX_X - 5} {top + 4} 0 1 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def read_pins(text: str) -> list[tuple[str, float, float]]:
    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        match = PIN_LINE.match(line)
        if not match:
            raise SymbolError(f"unreadable pin line: {line}")
        x1, y1, x2, y2 = (float(v) for v in match.group(1, 2, 3, 4))
        pins.append((match.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    if not pins:
        raise SymbolError("symbol has no pins")
    return pins


def write_symbol(cell, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(symbol_text(cell))
    return path
