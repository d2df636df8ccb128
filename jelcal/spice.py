from pathlib import Path

from .cells import DEVICES, MIM, CapSwitch, GuardRing, Leaf, MimArray, Mirror, MosArray, Pair, number_tag


def _um(value: float) -> str:
    return number_tag(value).replace("p", ".")


def _mimarray(cell: MimArray) -> list[str]:
    size = f"W={_um(cell.unit_w)} L={_um(cell.unit_l)}"
    lines = []
    for group in cell.groups:
        for index in range(group.units):
            lines.append(f"XC{group.name}_{index} top {group.name} {MIM} {size}")
    for index in range(cell.dummies):
        lines.append(f"XD{index} vss vss {MIM} {size}")
    return lines


def _mosarray(cell: MosArray) -> list[str]:
    size = f"W={_um(cell.w)} L={_um(cell.l)} nf=1"
    lines = [f"XM{index} bot gate bot bot {cell.model} {size}" for index in range(cell.rows * cell.columns)]
    lines += [f"XD{index} bot bot bot bot {cell.model} {size}" for index in range(cell.dummies)]
    return lines


def _fingered(w: float, l: float, fingers: int) -> str:
    return f"W={_um(w * fingers)} L={_um(l)} nf={fingers}"


def _mirror(cell: Mirror) -> list[str]:
    size = _fingered(cell.w, cell.l, cell.fingers)
    lines = [f"XR{index} in in s b {cell.model} {size}" for index in range(cell.ref)]
    lines += [f"XO{index} out in s b {cell.model} {size}" for index in range(cell.out)]
    lines += [f"XD{index} s s s b {cell.model} {size}" for index in range(cell.dummies)]
    return lines


def _pair(cell: Pair) -> list[str]:
    size = _fingered(cell.w, cell.l, cell.fingers)
    lines = [f"XA{index} da ga s b {cell.model} {size}" for index in range(2)]
    lines += [f"XB{index} db gb s b {cell.model} {size}" for index in range(2)]
    lines += [f"XD{index} s s s b {cell.model} {size}" for index in range(cell.dummies)]
    return lines


def _capswitch(cell: CapSwitch) -> list[str]:
    return [f"XN d ctl s vss {DEVICES['nfet']} {_fingered(cell.w, cell.l, cell.fingers)}",
            f"XP d ctl vdd vdd {DEVICES['pfet']} {_fingered(cell.pull_w, cell.pull_l, 1)}"]


def _leaf(cell: Leaf) -> list[str]:
    return [f"{device.name.upper()} {' '.join(device.nets)} {device.model} "
            f"{_fingered(device.w / device.fingers, device.l, device.fingers)}" for device in cell.devices]


def subckt(cell) -> str:
    if isinstance(cell, MimArray):
        body = _mimarray(cell)
    elif isinstance(cell, MosArray):
        body = _mosarray(cell)
    elif isinstance(cell, Mirror):
        body = _mirror(cell)
    elif isinstance(cell, Pair):
        body = _pair(cell)
    elif isinstance(cell, CapSwitch):
        body = _capswitch(cell)
    elif isinstance(cell, GuardRing):
        body = []
    elif isinstance(cell, Leaf):
        body = _leaf(cell)
    else:
        raise TypeError(f"no SPICE writer for {type(cell).__name__}")
    source = cell.schematic if isinstance(cell, Leaf) else "cells.toml"
    lines = [f"* {cell.name}, written by jelcal.spice from {source}",
             f".subckt {cell.name} {' '.join(cell.ports)}", *body, f".ends {cell.name}", ""]
    return "\n".join(lines)


def write_spice(cell, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt(cell))
    return path
