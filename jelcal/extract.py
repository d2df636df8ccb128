import shutil
from pathlib import Path

from .magic import MagicError, run_magic


def extract_tcl(cell: str, gds: Path) -> str:
    return "\n".join([
        "gds readonly true",
        "gds flatglob *_unit",
        f"gds read {gds}",
        f"load {cell}",
        "select top cell",
        "extract all",
        "ext2spice hierarchy off",
        "ext2spice format ngspice",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        f"ext2spice -o {cell}.spice",
        "",
    ])


def extract(cell, kit, build: Path) -> Path:
    gds = build / "gds" / f"{cell.name}.gds"
    if not gds.is_file():
        raise MagicError(f"{gds} is missing; build the layout first")
    run = build / "run" / f"{cell.name}_ext"
    if run.exists():
        shutil.rmtree(run)
    run_magic(kit, run, extract_tcl(cell.name, gds.resolve()), log_name="extract")
    netlist = run / f"{cell.name}.spice"
    if not netlist.is_file() or ".subckt" not in netlist.read_text():
        raise MagicError(f"magic wrote no netlist for {cell.name}; see {run / 'extract.out'}")
    out = build / "ext" / f"{cell.name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, out)
    return out
