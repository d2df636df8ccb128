import shutil
import subprocess
from pathlib import Path

from .kit import Kit, KitError


class MagicError(Exception):
    pass


def _params(values: dict) -> str:
    return " ".join(f"{key} {value}" for key, value in values.items())


def device_tcl(cell: str, generator: str, values: dict) -> str:
    return "\n".join([
        f"load {cell}",
        "box 0 0 0 0",
        f"set p [dict merge [sky130::{generator}_defaults] {{{_params(values)}}}]",
        f"set p [sky130::{generator}_check $p]",
        f"sky130::{generator}_draw $p",
        f"save {cell}",
        f"gds write {cell}.gds",
        "",
    ])


def _tap_types(kind: str) -> tuple[str, str]:
    return ("mvpsubdiff", "mvpsubdiffcont") if kind == "ptap" else ("mvnsubdiff", "mvnsubdiffcont")


def ring_tcl(cell: str, kind: str, outer_w: float, outer_h: float, width: float) -> str:
    """A closed tap ring with its lower left corner at the origin, in um."""
    diff, contact = _tap_types(kind)
    sides = [(0, 0, outer_w, width), (0, outer_h - width, outer_w, outer_h),
             (0, 0, width, outer_h), (outer_w - width, 0, outer_w, outer_h)]
    lines = [f"load {cell}", "snap internal"]
    if kind == "ntap":
        grow = 0.6
        lines += [f"box {-grow}um {-grow}um {outer_w + grow}um {outer_h + grow}um", "paint nwell",
                  f"box {width + grow}um {width + grow}um {outer_w - width - grow}um {outer_h - width - grow}um",
                  "erase nwell"]
    for x0, y0, x1, y1 in sides:
        lines += [f"box {x0}um {y0}um {x1}um {y1}um", f"paint {diff}", "paint locali", "paint metal1"]

    # the side arrays stop short of the corner squares so their cuts never meet
    inset, clear = 0.06, 0.3
    cuts = [(inset, inset, outer_w - inset, width - inset),
            (inset, outer_h - width + inset, outer_w - inset, outer_h - inset),
            (inset, width + clear, width - inset, outer_h - width - clear),
            (outer_w - width + inset, width + clear, outer_w - inset, outer_h - width - clear)]
    for x0, y0, x1, y1 in cuts:
        lines += [f"box {x0:.3f}um {y0:.3f}um {x1:.3f}um {y1:.3f}um", f"paint {contact}", "paint viali"]
    lines += [f"save {cell}", f"gds write {cell}.gds", ""]
    return "\n".join(lines)


def tap_tcl(cell: str, kind: str, length: float, width: float, reach: float = 0.0) -> str:
    """A contacted tap strip with its lower left corner at the origin, in um, whose li1 and met1 run on by reach at each end."""
    diff, contact = _tap_types(kind)
    inset = 0.06
    return "\n".join([
        f"load {cell}", "snap internal",
        f"box 0um 0um {length}um {width}um", "paint locali", "paint metal1",
        f"box {reach:.3f}um 0um {length - reach:.3f}um {width}um", f"paint {diff}",
        f"box {reach + inset:.3f}um {inset}um {length - reach - inset:.3f}um {width - inset:.3f}um",
        f"paint {contact}", "paint viali",
        f"save {cell}", f"gds write {cell}.gds", ""])


def run_magic(kit: Kit, folder: Path, script: str, log_name: str = "magic") -> None:
    if shutil.which("magic") is None:
        raise KitError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    tcl = folder / f"{log_name}.tcl"
    tcl.write_text(script + "quit -noprompt\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), tcl.name],
        cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{log_name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MagicError(f"magic failed in {folder} (exit {result.returncode}); see {log_name}.out")
    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith(("Error", "error:")) or ("couldn't" in line.lower() and "couldn't be read" not in line):
            raise MagicError(f"magic reported in {folder}: {line}")
