import shutil
from pathlib import Path

from ..cells import GuardRing, MimArray, MosArray
from ..kit import Kit


def build_gds(cell, kit: Kit, build: Path) -> Path:
    from . import guardring, mimarray, mosarray
    writers = {MimArray: mimarray.build, MosArray: mosarray.build, GuardRing: guardring.build}
    run = build / "run" / cell.name
    if run.exists():
        shutil.rmtree(run)
    return writers[type(cell)](cell, kit, run, build / "gds" / f"{cell.name}.gds")
