from pathlib import Path

import klayout.db as db

from ..cells import MosArray
from ..kit import Kit
from ..magic import MagicError
from .common import Canvas, bbox_of, grid, make_device, make_ring, make_tap, shapes_of

GAP_X = 1000
BUS = 500
BUS_SPACE = 400
GATE_PAD = 400
RING = 500
RING_CLEAR = 1000
SPINE = 600
TAP_GAP = 700


def build(cell: MosArray, kit: Kit, run: Path, out: Path) -> Path:
    canvas = Canvas.new(cell.name)
    unit = make_device(kit, run, canvas, f"{cell.name}_unit", "sky130_fd_pr__nfet_g5v0d10v5", {
        "w": cell.w, "l": cell.l, "nf": 1, "guard": 0, "topc": 1, "botc": 0})
    layout = canvas.layout
    diff = bbox_of(unit, layout, "diff")
    frame = unit.bbox()
    metal = shapes_of(unit, layout, "met1")
    gate = [box for box in metal if box.bottom >= diff.top]
    sides = sorted((box for box in metal if box.overlaps(diff)), key=lambda box: box.left)
    if len(gate) != 1 or len(sides) != 2:
        raise MagicError(f"{unit.name}: expected one gate strap and two source/drain straps in met1")
    gate = gate[0]
    pad = db.Box(gate.left, gate.bottom, gate.right, gate.bottom + GATE_PAD)

    top = max(frame.top, pad.top)
    pitch_x = grid(frame.width() + GAP_X)
    pitch_y = grid(top - frame.bottom + BUS + 2 * BUS_SPACE)
    columns, rows = cell.columns + 2, cell.rows + 2

    def origin(i: int, j: int) -> db.Vector:
        return db.Vector(i * pitch_x - frame.left, j * pitch_y - frame.bottom + BUS + 2 * BUS_SPACE)

    def shifted(box: db.Box, i: int, j: int) -> db.Box:
        return box.moved(origin(i, j))

    array_w = (columns - 1) * pitch_x + frame.width()
    array_h = rows * pitch_y
    inner = db.Box(-RING_CLEAR, -RING_CLEAR, array_w + RING_CLEAR, array_h + RING_CLEAR)

    # units, with source and drain run down to the row's bus
    for i in range(columns):
        for j in range(rows):
            canvas.place(unit, origin(i, j).x, origin(i, j).y)
            bus_top = j * pitch_y + BUS_SPACE + BUS
            for strap in sides:
                here = shifted(strap, i, j)
                canvas.box("met1", here.left, bus_top - 10, here.right, here.bottom + 10)
            active = 1 <= i <= cell.columns and 1 <= j <= cell.rows
            if active:
                canvas.via("via1", shifted(pad, i, j))
            else:
                here = shifted(gate, i, j)
                for strap in sides:
                    side = shifted(strap, i, j)
                    canvas.box("met1", min(side.left, here.left), side.top - 10, max(side.right, here.right), here.top)

    # bot buses under every row, each on a tap strip that keeps the units close to a tap; the strips'
    # diffusion stops short of the ring so that the ring stays one tap loop with one hole
    tap = make_tap(kit, run, canvas, f"{cell.name}_tap", "ptap", inner.width() + 20, BUS, TAP_GAP + 10)
    for j in range(rows):
        canvas.place(tap, inner.left - 10, j * pitch_y + BUS_SPACE)

    # implants and the thick-oxide marker, one piece for each row
    for j in range(rows):
        row = db.Box(shifted(frame, 0, j).left, shifted(frame, 0, j).bottom,
                     shifted(frame, columns - 1, j).right, shifted(frame, columns - 1, j).top)
        for name in ("nsdm", "hvntm"):
            for reach in shapes_of(unit, layout, name):
                canvas.box(name, row.left + reach.left - frame.left, row.bottom + reach.bottom - frame.bottom,
                           row.right + reach.right - frame.right, row.top + reach.top - frame.top)

    # gate buses in met2 over the active rows, to a spine left of the ring
    spine_right = inner.left - RING - 600
    spine_left = spine_right - SPINE
    gate_rows = [shifted(pad, 1, j) for j in range(1, cell.rows + 1)]
    for row in gate_rows:
        canvas.box("met2", spine_left, row.bottom, shifted(pad, cell.columns, 1).right, row.top)
    canvas.box("met2", spine_left, gate_rows[0].bottom, spine_right, gate_rows[-1].top)
    canvas.pin("met2", "gate", db.Box(spine_left, gate_rows[0].bottom, spine_right, gate_rows[0].top))

    _, outer = make_ring(kit, run, canvas, f"{cell.name}_ring", "ptap", inner, RING)
    canvas.box("hvi", outer.left - 200, outer.bottom - 200, outer.right + 200, outer.top + 200)
    canvas.pin("met1", "bot", db.Box(outer.left, outer.bottom, outer.left + RING, outer.bottom + RING))
    return canvas.write(out)
