from pathlib import Path

import klayout.db as db

from ..cells import GuardRing
from ..kit import Kit
from .common import Canvas, make_ring, nm


def build(cell: GuardRing, kit: Kit, run: Path, out: Path) -> Path:
    canvas = Canvas.new(cell.name)
    width = nm(cell.ring_w)
    inner = db.Box(0, 0, nm(cell.inner_w), nm(cell.inner_h))
    _, outer = make_ring(kit, run, canvas, f"{cell.name}_ring", cell.type, inner, width)
    canvas.pin("met1", cell.net, db.Box(outer.left, outer.bottom, outer.left + width, outer.bottom + width))
    return canvas.write(out)
