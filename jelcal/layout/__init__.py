import shutil
from pathlib import Path

from ..cells import CapSwitch, GuardRing, Leaf, MimArray, Mirror, MosArray, Pair
from ..kit import Kit


def build_gds(cell, kit: Kit, build: Path) -> Path:
    from . import capswitch, columns, guardring, mimarray, mosarray, mosgrid, rows
    writers = {MimArray: mimarray.build, MosArray: mosarray.build, GuardRing: guardring.build,
               Mirror: mosgrid.build, Pair: mosgrid.build, CapSwitch: capswitch.build,
               Leaf: columns.build if isinstance(cell, Leaf) and cell.columns else rows.build}
    run = build / "run" / cell.name
    if run.exists():
        shutil.rmtree(run)
    return writers[type(cell)](cell, kit, run, build / "gds" / f"{cell.name}.gds")
